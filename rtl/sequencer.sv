// Stage clock sequencer for the three-stage charge pump.
//
// Each VCO period is one slot, and every stage walks a 12-slot one-hot ring
// from which its four clocks and two capacitor segments are registered. Stage
// k+1 copies the ring of stage k one slot late, or, with align set, the next
// ring value of stage 1, so all stages run on the same slots. A low en parks
// every stage asynchronously in slot 0, and range and align are taken by
// latches that are open only while parked.

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       en,
    input  logic       range_i,
    input  logic       align,
    output logic [2:0] cka,
    output logic [2:0] ckb,
    output logic [2:0] cka2,
    output logic [2:0] ckb2,
    output logic [2:0] ga,
    output logic [2:0] gb,
    output logic       range_q
);

  localparam int Slots = 12;

  logic             align_q;
  logic [Slots-1:0] ring    [3];

  // settings, open while parked
  always_latch begin
    if (!en) begin
      range_q = range_i;
      align_q = align;
    end
  end

  // slot rings
  always_ff @(posedge clk or negedge en) begin
    if (!en) ring[0] <= Slots'(1);
    else     ring[0] <= {ring[0][Slots-2:0], ring[0][Slots-1]};
  end

  for (genvar k = 1; k < 3; k++) begin : g_ring
    always_ff @(posedge clk or negedge en) begin
      if (!en)          ring[k] <= Slots'(1);
      else if (align_q) ring[k] <= {ring[0][Slots-2:0], ring[0][Slots-1]};
      else              ring[k] <= ring[k-1];
    end
  end

  // Each clock is set on entering its first high slot and cleared on leaving
  // its last, one slot after the ring, so every output comes straight from a
  // flop. A segment rises three slots after its main clock and falls with it,
  // so each transfer lands as two packets inside the same PMOS window.
  for (genvar k = 0; k < 3; k++) begin : g_stage
    output_flop #(.Park(1'b1)) u_cka  (.clk, .en, .q(cka[k]),  .d((ring[k][0] | cka[k])  & ~ring[k][7]));
    output_flop #(.Park(1'b1)) u_ckb  (.clk, .en, .q(ckb[k]),  .d((ring[k][6] | ckb[k])  & ~ring[k][1]));
    output_flop #(.Park(1'b0)) u_cka2 (.clk, .en, .q(cka2[k]), .d((ring[k][3] | cka2[k]) & ~ring[k][7]));
    output_flop #(.Park(1'b1)) u_ckb2 (.clk, .en, .q(ckb2[k]), .d((ring[k][9] | ckb2[k]) & ~ring[k][1]));
    output_flop #(.Park(1'b0)) u_ga   (.clk, .en, .q(ga[k]),   .d((ring[k][8] | ga[k])   & ~ring[k][11]));
    output_flop #(.Park(1'b0)) u_gb   (.clk, .en, .q(gb[k]),   .d((ring[k][2] | gb[k])   & ~ring[k][5]));
  end

endmodule

// Output flop, parked at Park while en is low: the kit's scan flop with its
// scan input off. At the slow corner its Q settles within 0.75 ns, against
// 0.82 ns for the plain reset flop and 1.16 ns for the plain set flop, and
// no inverter follows it.
module output_flop #(
    parameter bit Park = 1'b0
) (
    input  logic clk,
    input  logic en,
    input  logic d,
    output logic q
);

  if (Park) begin : g_set
    sky130_fd_sc_hd__sdfstp_1 u_flop (.CLK(clk), .D(d), .SCD(1'b0), .SCE(1'b0), .SET_B(en), .Q(q));
  end else begin : g_reset
    sky130_fd_sc_hd__sdfrtp_1 u_flop (.CLK(clk), .D(d), .SCD(1'b0), .SCE(1'b0), .RESET_B(en), .Q(q));
  end

endmodule
