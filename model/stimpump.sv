`timescale 1ns / 1ps

// Real-number model of stimpump for Icarus. The pump is the three-stage chain's charge per slot,
// delivered at the output stage's slots as a main packet and a segment packet per branch, with the
// VCO, error amplifier, compensation, window comparator, wake delay and divider around it.
// Every corner figure comes from stimpump_parameters.svh, which scripts/model.py writes from block
// simulations; the analog nodes advance by a fixed step of 50 ps, a tenth of the shortest slot.
module stimpump (
  input  logic en,
  input  logic range_select,
  input  logic align,
  input  real  vddh,
  input  real  load_current,
  output real  vout
);

  localparam real STEP = 50e-12;
  localparam integer SLOTS = 12;
  localparam integer TABLE = 1024;
  // wire estimate of the control node; the VCO's gate adds little
  localparam real CONTROL_CAPACITANCE = 30e-15;

  // corner parameters
  real vddh_corner;
  real wake_delay;
  real vreg, tap_ratio_high, tap_ratio_low, divider_resistance_high, divider_resistance_low;
  real boost_pct, stop_pct, boost_delay, stop_delay, boost_release_delay;
  real amp_tap_first, amp_tap_step, amp_current_first, amp_current_step, amp_current_zero;
  integer amp_count, amp_current_count;
  real amp_out [0:TABLE-1];
  real amp_current_table [0:TABLE-1];
  real comp_resistance_high, comp_resistance_low, comp_capacitance;
  real steer_first, steer_step;
  integer steer_count;
  real steer_high [0:TABLE-1];
  real steer_low [0:TABLE-1];
  real sink_high [0:TABLE-1];
  real sink_low [0:TABLE-1];
  real integrator_high [0:TABLE-1];
  integer vco_count;
  real vco_control [0:TABLE-1];
  real vco_rate [0:TABLE-1];
  real vco_top, vco_boost_top, vco_release_tau, vco_kick_rate, vco_kick_time;
  real pump_slow_rate, pump_slow_charge, pump_rate_slope, pump_line_vout;
  integer pump_count;
  real pump_vout [0:TABLE-1];
  real pump_top_charge [0:TABLE-1];
  real main_share, transfer_tau, chain_capacitance, chain_tau;
  real park_first, park_step;
  integer park_count;
  real park_current [0:TABLE-1];
  real output_capacitance;

  `include "stimpump_parameters.svh"

  // state
  logic range_q, align_q;
  logic wake, boost, stop, boost_seen, stop_seen, running;
  real en_rise, boost_change, stop_change, boost_rise, boost_fall;
  real tap, vctl, comp, amp_current, series_current, steer_current, sink_current, integrator_current, rate, phase;
  real pending, delivered, parked, divider_current, chain_level, chain_current;
  integer slot;

  // uniform tables, held at their ends
  function automatic real uniform(input real x, input real first, input real step, input integer count, input integer which);
    real position, share, low, high;
    integer index;
    position = (x - first) / step;
    if (position <= 0.0) position = 0.0;
    if (position >= count - 1) position = count - 1 - 1e-9;
    index = $rtoi(position);
    share = position - index;
    case (which)
      0: begin low = steer_high[index]; high = steer_high[index + 1]; end
      1: begin low = steer_low[index]; high = steer_low[index + 1]; end
      2: begin low = amp_current_table[index]; high = amp_current_table[index + 1]; end
      4: begin low = sink_high[index]; high = sink_high[index + 1]; end
      5: begin low = integrator_high[index]; high = integrator_high[index + 1]; end
      6: begin low = sink_low[index]; high = sink_low[index + 1]; end
      default: begin low = park_current[index]; high = park_current[index + 1]; end
    endcase
    return low + share * (high - low);
  endfunction

  // tap at which the amplifier holds its output, from its DC sweep, whose output falls with the tap
  function automatic real balance(input real output_level);
    integer low, high, middle;
    low = 0;
    high = amp_count - 1;
    if (output_level >= amp_out[low]) return amp_tap_first;
    if (output_level <= amp_out[high]) return amp_tap_first + high * amp_tap_step;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (amp_out[middle] > output_level) low = middle;
      else high = middle;
    end
    return amp_tap_first + amp_tap_step * (low + (amp_out[low] - output_level) / (amp_out[low] - amp_out[high]));
  endfunction

  // VCO law, log-linear between points, clamped at the top
  function automatic real vco_law(input real control);
    integer index;
    real slope;
    if (control >= vco_control[vco_count - 1]) return vco_top;
    index = 0;
    while (index < vco_count - 2 && control > vco_control[index + 1]) index = index + 1;
    slope = ($ln(vco_rate[index + 1]) - $ln(vco_rate[index])) / (vco_control[index + 1] - vco_control[index]);
    return $exp($ln(vco_rate[index]) + slope * (control - vco_control[index]));
  endfunction

  // charge per slot at the top rate against VOUT
  function automatic real top_charge(input real level);
    integer index;
    index = 0;
    while (index < pump_count - 2 && level > pump_vout[index + 1]) index = index + 1;
    return pump_top_charge[index] + (pump_top_charge[index + 1] - pump_top_charge[index])
           * (level - pump_vout[index]) / (pump_vout[index + 1] - pump_vout[index]);
  endfunction

  // Charge per slot of the chain: linear in the rate above the slower run, its VOUT dependence
  // from the top-rate runs. A higher VDDH raises the chain's open-circuit output by four times
  // the change, so VOUT is shifted by that much.
  function automatic real slot_charge(input real slot_rate, input real level);
    real shifted, charge;
    shifted = level - 4.0 * (vddh - vddh_corner);
    charge = pump_slow_charge + pump_rate_slope * ((slot_rate > pump_slow_rate) ? slot_rate - pump_slow_rate : 0.0)
             + top_charge(shifted) - top_charge(pump_line_vout);
    return (charge > 0.0) ? charge : 0.0;
  endfunction

  // packets of the output stage at its own slot, a main and a segment packet per branch
  function automatic real packet_share(input integer local_slot);
    case (local_slot)
      1, 7: return main_share;
      3, 9: return 1.0 - main_share;
      default: return 0.0;
    endcase
  endfunction

  initial begin
    vout = 0.0;
    range_q = 1'b1;
    align_q = 1'b0;
    wake = 1'b0;
    boost = 1'b0;
    stop = 1'b0;
    boost_seen = 1'b0;
    stop_seen = 1'b0;
    running = 1'b0;
    en_rise = 0.0;
    boost_change = 0.0;
    stop_change = 0.0;
    boost_rise = -1.0;
    boost_fall = -1.0;
    comp = 0.0;
    vctl = 0.0;
    phase = 0.0;
    pending = 0.0;
    chain_level = 0.0;
    slot = 0;
  end

  always @(posedge en) en_rise = $realtime * 1e-9;

  always #(STEP * 1e9) begin : advance
    real now, resistance, charge;
    logic trip;
    integer offset, local_slot;
    now = $realtime * 1e-9;

    // range and align taken while parked
    if (!en) begin
      range_q = range_select;
      align_q = align;
    end

    // wake delay and sequencer park
    wake = en && (now >= en_rise + wake_delay);
    if (!wake) begin
      running = 1'b0;
      slot = 0;
      phase = 0.0;
    end

    // divider, open while disabled
    tap = en ? vout * (range_q ? tap_ratio_high : tap_ratio_low) : 0.0;
    divider_current = en ? vout / (range_q ? divider_resistance_high : divider_resistance_low) : 0.0;

    // window comparator, gated by the wake
    trip = wake && (tap < vreg * (1.0 + boost_pct / 100.0));
    if (trip != boost_seen) begin
      boost_seen = trip;
      boost_change = now;
    end
    // boost falls later than it rises, after the deep overdrive of a start-up
    if (boost != boost_seen && now - boost_change >= (boost ? boost_release_delay : boost_delay)) begin
      boost = boost_seen;
      if (boost) boost_rise = now;
      else boost_fall = now;
    end
    trip = wake && (tap > vreg * (1.0 + stop_pct / 100.0));
    if (trip != stop_seen) begin
      stop_seen = trip;
      stop_change = now;
    end
    if (stop != stop_seen && now - stop_change >= stop_delay) stop = stop_seen;
    if (!wake) begin
      boost = 1'b0;
      stop = 1'b0;
    end

    // Error amplifier: its output current against the tap, taken with the output held, shifted
    // by the tap at which its DC sweep holds the present output, so its finite gain and offset
    // come with the tables. It drives the control node and, through the range's resistor, the
    // compensation capacitor.
    resistance = range_q ? comp_resistance_high : comp_resistance_low;
    if (en) begin
      amp_current = uniform(tap - balance(vctl) + amp_current_zero, amp_current_first, amp_current_step, amp_current_count, 2);
      series_current = (vctl - comp) / resistance;
      vctl = vctl + (amp_current - series_current) * STEP / CONTROL_CAPACITANCE;
    end else begin
      vctl = 0.0;
      series_current = -comp / resistance;
    end

    // In the 9.0 V range an integrator whose transconductance follows the VCO's control current adds to the
    // resistor's current, except while boost steers. Stop sinks from the node, less at 5.0 V.
    integrator_current = (en && range_q && !boost) ? uniform(comp, steer_first, steer_step, steer_count, 5) * (vctl - comp) : 0.0;
    steer_current = boost ? uniform(comp, steer_first, steer_step, steer_count, range_q ? 0 : 1) : 0.0;
    sink_current = stop ? uniform(comp, steer_first, steer_step, steer_count, range_q ? 4 : 6) : 0.0;
    comp = comp + (series_current + integrator_current + steer_current - sink_current) * STEP / comp_capacitance;

    // VCO: boost takes it to the top in the 9.0 V range, from which it falls at once or with the block run's time constant,
    // and adds the kick's rate for the kick's time at 5.0 V; stop halts it
    if (!wake || stop) rate = 0.0;
    else if (boost && range_q) rate = vco_boost_top;
    else begin
      rate = vco_law(vctl) + ((boost && now - boost_rise < vco_kick_time) ? vco_kick_rate : 0.0);
      if (range_q && boost_fall >= 0.0 && vco_release_tau > 0.0
          && vco_boost_top * $exp(-(now - boost_fall) / vco_release_tau) > rate)
        rate = vco_boost_top * $exp(-(now - boost_fall) / vco_release_tau);
    end

    // slots, and the output stage's packets, one slot behind per stage unless aligned
    phase = phase + rate * STEP;
    while (phase >= 1.0) begin
      phase = phase - 1.0;
      offset = align_q ? 0 : 2;
      if (slot >= offset) begin
        running = 1'b1;
        local_slot = (slot - offset) % SLOTS;
        charge = SLOTS / 2 * slot_charge(rate, vout) * packet_share(local_slot);
        pending = pending + charge;
      end
      slot = slot + 1;
    end

    // transfers, each decaying with the switch time constant
    delivered = pending * (1.0 - $exp(-STEP / transfer_tau));
    pending = pending - delivered;

    // conduction through the parked chain
    parked = running ? 0.0 : uniform(vout - (vddh - vddh_corner), park_first, park_step, park_count, 3);

    // charge that the running chain stores as VOUT rises, following VOUT over a stage period
    if (running) begin
      chain_current = chain_capacitance * (vout - chain_level) / chain_tau;
      chain_level = chain_level + (vout - chain_level) * STEP / chain_tau;
    end else begin
      chain_current = 0.0;
      chain_level = vout;
    end

    // output node
    vout = vout + (delivered + (parked - chain_current - load_current - divider_current) * STEP) / output_capacitance;
  end

endmodule
