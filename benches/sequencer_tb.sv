`timescale 1ns / 1ps

module sequencer_tb;

  localparam int Slots = 12;
  localparam int Stages = 3;
  localparam int Shown = 20;

  // stage table, slots 0 to 11 from the left
  localparam logic [8*Slots-1:0] CkaRow = "111111100000";
  localparam logic [8*Slots-1:0] CkbRow = "100000111111";
  localparam logic [8*Slots-1:0] GaRow  = "000000001110";
  localparam logic [8*Slots-1:0] GbRow  = "001110000000";

  // {cka, ckb, cka2, ckb2, ga, gb}
  localparam logic [5:0] Parked = 6'b110100;

  logic       clk = 1'b0;
  logic       en;
  logic       range_i = 1'b0;
  logic       align = 1'b0;
  logic [2:0] cka, ckb, cka2, ckb2, ga, gb;
  logic       range_q;

  sequencer dut (.*);

  integer     seed = 7411;
  integer     toggle_seed = 2903;
  int         errors = 0;
  int         edges = 0;
  bit         aligned = 1'b0;
  bit         toggling = 1'b0;
  logic       range_taken;
  realtime    last_rise = -1.0;
  realtime    last_park = -1.0;
  logic [5:0] previous [Stages];
  bit         parked_from [2][Stages][Slots];

  // reporting
  task automatic fail(input string message);
    errors++;
    if (errors <= Shown) $display("error at %0.3f ns: %s", $realtime, message);
    if (errors == Shown) $display("further errors not shown");
  endtask

  function automatic int pick(input int low, input int high);
    pick = low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // expected clocks
  function automatic bit high(input logic [8*Slots-1:0] row, input int slot);
    high = row[8 * (Slots - 1 - (slot + Slots) % Slots) +: 8] == "1";
  endfunction

  // a segment is high once its main clock has been high for three slots
  function automatic bit segment(input logic [8*Slots-1:0] row, input int slot);
    segment = high(row, slot) && high(row, slot - 1) && high(row, slot - 2) && high(row, slot - 3);
  endfunction

  function automatic logic [5:0] expected(input int slot);
    expected = {high(CkaRow, slot), high(CkbRow, slot), segment(CkaRow, slot),
                segment(CkbRow, slot), high(GaRow, slot), high(GbRow, slot)};
  endfunction

  // The outputs are registered from the ring, so a stage shows the slot that
  // its ring held before the last edge. Stage k starts k edges late unless aligned.
  function automatic int position(input int stage);
    position = edges - 1 - (aligned ? 0 : stage);
  endfunction

  function automatic int slot_of(input int stage);
    slot_of = position(stage) < 0 ? 0 : position(stage) % Slots;
  endfunction

  function automatic logic [5:0] phases(input int stage);
    phases = {cka[stage], ckb[stage], cka2[stage], ckb2[stage], ga[stage], gb[stage]};
  endfunction

  function automatic string name(input int bit_index, input int stage);
    string names [6];
    names = '{"gb", "ga", "ckb2", "cka2", "ckb", "cka"};
    name = $sformatf("%s[%0d]", names[bit_index], stage);
  endfunction

  // checks of one slot
  task automatic check_slot(input bit closing);
    logic [5:0] now [Stages];
    logic [5:0] want;
    int         rising;

    for (int k = 0; k < Stages; k++) now[k] = phases(k);

    // table
    for (int k = 0; k < Stages; k++) begin
      want = expected(slot_of(k));
      for (int b = 0; b < 6; b++)
        if (now[k][b] !== want[b])
          fail($sformatf("%s is %b, slot %0d wants %b", name(b, k), now[k][b], slot_of(k), want[b]));
    end

    // four phases
    for (int k = 0; k < Stages; k++) begin
      if (ga[k] !== 1'b0 && !(cka[k] === 1'b0 && ckb[k] === 1'b1))
        fail($sformatf("ga[%0d] high with cka %b and ckb %b", k, cka[k], ckb[k]));
      if (gb[k] !== 1'b0 && !(ckb[k] === 1'b0 && cka[k] === 1'b1))
        fail($sformatf("gb[%0d] high with cka %b and ckb %b", k, cka[k], ckb[k]));
      if (cka[k] !== 1'b1 && ckb[k] !== 1'b1)
        fail($sformatf("cka[%0d] and ckb[%0d] both low", k, k));
    end

    // stagger
    rising = 0;
    for (int k = 0; k < Stages; k++)
      if ((cka[k] === 1'b1 && previous[k][5] === 1'b0) || (ckb[k] === 1'b1 && previous[k][4] === 1'b0))
        rising++;
    if (!aligned && rising > 1) fail($sformatf("%0d stages raise a main clock in one slot", rising));
    for (int k = 1; k < Stages; k++) begin
      if (aligned && now[k] !== now[0])
        fail($sformatf("stage %0d shows %b while aligned stage 0 shows %b", k, now[k], now[0]));
      if (!aligned && now[k] !== previous[k-1])
        fail($sformatf("stage %0d shows %b, one slot behind stage %0d wants %b", k, now[k], k - 1, previous[k-1]));
    end

    // settings
    if (en === 1'b1 && range_q !== range_taken)
      fail($sformatf("range_q is %b while running, taken as %b", range_q, range_taken));

    if (closing)
      for (int k = 0; k < Stages; k++) previous[k] = now[k];
  endtask

  // One VCO period from its rising edge. A halt holds the clock high, as the
  // VCO stops with its output high.
  task automatic vco_period(input int period_ps, input int halt_ps);
    check_slot(1'b1);
    last_rise = $realtime;
    clk = 1'b1;
    edges++;
    #(period_ps / 2000.0);
    if (halt_ps > 0) begin
      #(halt_ps / 1000.0);
      check_slot(1'b0);
    end
    clk = 1'b0;
    #(period_ps / 2000.0);
  endtask

  function automatic int next_period(input int base);
    next_period = base + pick(-base / 10, base / 10);
    if (next_period < 2100) next_period = 2100;
    if (next_period > 20000) next_period = 20000;
  endfunction

  // park without a clock edge
  task automatic park();
    for (int k = 0; k < Stages; k++)
      if (position(k) >= 0) parked_from[aligned][k][slot_of(k)] = 1'b1;
    toggling = 1'b0;
    last_park = $realtime;
    en = 1'b0;
    #0.001;
    edges = 0;
    for (int k = 0; k < Stages; k++)
      if (phases(k) !== Parked) fail($sformatf("stage %0d parks at %b", k, phases(k)));
    if (range_q !== range_i) fail($sformatf("range_q is %b, parked with range_i %b", range_q, range_i));
    for (int k = 0; k < Stages; k++) previous[k] = Parked;
    check_slot(1'b1);
  endtask

  // settings while parked, then the wake
  task automatic wake(input bit range_setting, input bit align_setting);
    #(pick(5000, 60000) / 1000.0);
    range_i = range_setting;
    align = align_setting;
    #0.001;
    if (range_q !== range_i) fail($sformatf("range_q is %b, parked with range_i %b", range_q, range_i));
    #(pick(5000, 60000) / 1000.0);
    check_slot(1'b1);
    range_taken = range_i;
    aligned = align;
    en = 1'b1;

    // the VCO resumes from where it stopped
    #(pick(1000, 20000) / 1000.0);
    if (clk) begin
      clk = 1'b0;
      #(pick(1050, 10000) / 1000.0);
    end
  endtask

  // A burst of the given number of rising edges at a drifting rate with
  // halts, parked during its last period with the clock high or low.
  task automatic burst(input int periods);
    int base;
    int period;
    int halt;

    base = pick(2100, 20000);
    toggling = 1'b1;
    for (int n = 1; n < periods; n++) begin
      if (pick(0, 15) == 0) base = pick(2100, 20000);
      halt = pick(0, 11) == 0 ? pick(5000, 300000) : 0;
      vco_period(next_period(base), halt);
    end

    period = next_period(base);
    check_slot(1'b1);
    last_rise = $realtime;
    clk = 1'b1;
    edges++;
    if (pick(0, 1)) begin
      #(pick(1, period / 2 - 1) / 1000.0);
    end else begin
      #(period / 2000.0);
      clk = 1'b0;
      #(pick(1, period / 2 - 1) / 1000.0);
    end
    check_slot(1'b0);
    park();
  endtask

  // settings move while running
  initial forever begin
    #($unsigned($random(toggle_seed)) % 40000 / 1000.0 + 3.0);
    if (toggling) begin
      if ($random(toggle_seed) & 1) range_i = ~range_i;
      if ($random(toggle_seed) & 1) align = ~align;
    end
  end

  // outputs move only on a clock edge or the park
  always @(cka, ckb, cka2, ckb2, ga, gb)
    if ($realtime > 2.0 && $realtime != last_rise && $realtime != last_park)
      fail("stage clocks moved without a clock edge or park");

  always @(range_q)
    if (en !== 1'b0) fail("range_q moved while running");

  initial begin
    en = 1'bx;
    #1.0;
    last_park = $realtime;
    en = 1'b0;
    #5.0;
    for (int k = 0; k < Stages; k++) previous[k] = Parked;
    check_slot(1'b1);

    // park from every slot, staggered then aligned
    for (int mode = 0; mode < 2; mode++)
      for (int slot = 0; slot < Slots; slot++) begin
        wake(pick(0, 1), mode);
        burst(Slots * pick(1, 3) + slot + 1);
      end

    // short and random bursts
    for (int n = 0; n < 16; n++) begin
      wake(pick(0, 1), pick(0, 1));
      burst(n < 4 ? n + 1 : pick(1, 40));
    end

    // coverage of the parks
    for (int mode = 0; mode < 2; mode++)
      for (int k = 0; k < Stages; k++)
        for (int slot = 0; slot < Slots; slot++)
          if (!parked_from[mode][k][slot])
            fail($sformatf("no park from slot %0d of stage %0d with align %0d", slot, k, mode));

    $display("errors = %0d", errors);
    $finish;
  end

endmodule
