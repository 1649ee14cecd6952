`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam int Width = 19;

  logic       clk = 1'b0;
  logic       en = 1'bx;
  logic       range_i = 1'bx;
  logic       align = 1'bx;
  logic [2:0] cka, ckb, cka2, ckb2, ga, gb;
  logic       range_q;

  sequencer dut (.*);

  logic [Width-1:0] outputs;
  logic [Width-1:0] unknown = '0;
  bit               armed = 1'b0;
  int               at_start = 0;

  assign outputs = {range_q, gb, ga, ckb2, cka2, ckb, cka};

  function automatic string name(input int bit_index);
    string names [7];
    names = '{"cka", "ckb", "cka2", "ckb2", "ga", "gb", "range_q"};
    if (bit_index == Width - 1) name = "range_q";
    else name = $sformatf("%s[%0d]", names[bit_index / 3], bit_index % 3);
  endfunction

  function automatic bit known(input logic value);
    known = value === 1'b0 || value === 1'b1;
  endfunction

  // each output bit is reported once
  task automatic look(input string when);
    for (int b = 0; b < Width; b++)
      if (!known(outputs[b]) && !unknown[b]) begin
        unknown[b] = 1'b1;
        $display("unknown at %0.3f ns, %s: %s is %b", $realtime, when, name(b), outputs[b]);
      end
  endtask

  task automatic period(input real length);
    #(length / 2) clk = 1'b1;
    #(length / 2) clk = 1'b0;
  endtask

  // Changes are read 1 ps later, because within one time step the latch can
  // settle before the flops' reset lands.
  always @(outputs)
    if (armed) begin
      #0.001;
      look("after a change");
    end

  initial begin
    // unknown enable with a running clock
    repeat (24) period(5.0);
    for (int b = 0; b < Width; b++) if (!known(outputs[b])) at_start++;

    // settings ahead of the park
    range_i = 1'b1;
    align = 1'b0;
    #3.0;

    // the clock runs on for a few periods after the park, then stops
    armed = 1'b1;
    en = 1'b0;
    #0.001 look("at the park");
    repeat (4) period(5.0);
    #40.0 look("parked");

    // staggered stage periods
    en = 1'b1;
    #10.0;
    repeat (3 * 12) begin
      period(4.0);
      look("staggered");
    end

    // aligned stage periods
    en = 1'b0;
    #0.001 look("at the second park");
    #20.0;
    align = 1'b1;
    range_i = 1'b0;
    #20.0 look("parked");
    en = 1'b1;
    #10.0;
    repeat (2 * 12) begin
      period(4.0);
      look("aligned");
    end

    $display("unknown before reset: %0d of %0d bits", at_start, Width);
    $display("x_after_reset = %0d", $countones(unknown));
    $finish;
  end

endmodule
