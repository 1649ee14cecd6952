`timescale 1ns / 1ps

// stimpump model under a resistive and a constant load, VOUT written as wrdata columns
module stimpump_tb;

  logic en, range_select, align;
  real vddh, load_current, vout;
  real load_resistance, load_fixed, setting, en_time, stop_time, sample;
  integer range_bit, file;
  string path;

  stimpump dut (
    .en(en), .range_select(range_select), .align(align),
    .vddh(vddh), .load_current(load_current), .vout(vout)
  );

  always @(vout) load_current = load_fixed + ((load_resistance > 0.0) ? vout / load_resistance : 0.0);

  initial begin
    if (!$value$plusargs("vddh=%f", vddh)) $fatal(1, "no +vddh");
    if (!$value$plusargs("range=%d", range_bit)) $fatal(1, "no +range");
    if (!$value$plusargs("setting=%f", setting)) $fatal(1, "no +setting");
    if (!$value$plusargs("en=%f", en_time)) $fatal(1, "no +en");
    if (!$value$plusargs("stop=%f", stop_time)) $fatal(1, "no +stop");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out");
    if (!$value$plusargs("load_resistance=%f", load_resistance)) load_resistance = 0.0;
    if (!$value$plusargs("load_current=%f", load_fixed)) load_fixed = 0.0;
    if (!$value$plusargs("sample=%f", sample)) sample = 0.1e-9;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "can't write %s", path);

    en = 1'b0;
    range_select = range_bit[0];
    align = 1'b0;
    load_current = load_fixed;
    #(en_time * 1e9) en = 1'b1;
  end

  // samples: time, VOUT, time, setting, time, VCO rate
  initial begin
    #0.001;
    while ($realtime * 1e-9 < stop_time) begin
      $fwrite(file, "%.6e %.6e %.6e %.6e %.6e %.6e\n", $realtime * 1e-9, vout, $realtime * 1e-9, setting,
              $realtime * 1e-9, dut.rate);
      #(sample * 1e9);
    end
    $fclose(file);
    $finish;
  end

endmodule
