// Behavioural view of the PUDIX analog macro for top-level simulation, on the loop model's equations and
// one corner's block figures. The detector forms UP and DN pulses with the benched reset width and skew, the
// pump adds the charge curve's extra charge over the concurrent on-time, the filter moves exactly through
// R1, C1 and C2, and the ring phase follows vctrl through the V2I pole on the benched table. The state is
// moved at every REF and DIV edge, at every change of the pump current and at every half cycle of the ring.

`timescale 1ps/1fs

// The corner's block figures: tt unless PUDIX_BLOCKS names another include (pudix_blocks_ss.svh for
// example). Icarus finds them with -I and the path of views/.
`ifndef PUDIX_BLOCKS
`define PUDIX_BLOCKS "pudix_blocks_tt.svh"
`endif

module pudix_analog (
  input  wire \ref ,
  output wire out,
  input  wire b0,
  input  wire b1,
  input  wire b2,
  input  wire b3,
  input  wire t0,
  input  wire t1,
  input  wire t2,
  input  wire cp_en,
  input  wire \force ,
  input  wire vsel0,
  input  wire vsel1,
  input  wire pon,
  output wire fb4,
  output wire div,
  inout  wire vdd,
  inout  wire vss
);

  `include `PUDIX_BLOCKS

  localparam real PI = 3.14159265358979323846;
  localparam real PICOSECOND = 1e-12;
  localparam real MAX_STEP = 0.5e-9;
  localparam real NEVER = 1.0;

  // Wake-ups land on the femtosecond grid, so a pulse edge within TIME_EPS counts as passed, and a half
  // cycle within PHASE_EPS (about 25 fs) as reached
  localparam real TIME_EPS = 0.5e-15;
  localparam real PHASE_EPS = 1e-4;
  localparam int PULSES = 8;

  // The macro takes each REF edge 1 fs late, so that the controller outputs clocked by that edge
  // already apply to its cycle, as they do in the loop model.
  localparam real REF_LAG_PS = 0.001;

  // Loop state
  real    tau, tau_ring;
  real    now_s, vctrl, vc1, vring, phase;
  integer half;
  integer toggle_index;
  reg     started;
  reg     out_level, fb4_level, fb4_pin, div_level;

  // Controls
  integer band, trim, vsel;
  reg     pump_enabled, forced, powered_on, known;

  // Detector and pump
  reg     up_set, dn_set, in_reset;
  real    up_time, dn_time, reset_at;
  integer up_slot, dn_slot;
  real    pulse_on [0:PULSES-1];
  real    pulse_off [0:PULSES-1];
  real    pulse_current [0:PULSES-1];

  // Sub-step of the state from now_s at constant pump current
  real    pump_current, pump_change;
  real    step_linear, step_settle, step_start, step_slope;
  reg     step_railed;

  // Wake-ups
  integer tag, wake;

  // Outputs are unknown without the supply or while any control is unknown
  wire powered = vdd === 1'b1 && vss === 1'b0;

  assign out = powered && known ? out_level : 1'bx;
  assign fb4 = powered && known ? fb4_pin : 1'bx;
  assign div = powered && known ? div_level : 1'bx;

  // Curves

  function real rise(input real time_s, input real constant);
    real x;
    begin
      x = time_s / constant;
      if (x < 1e-4)
        rise = x * (1.0 - x / 2.0 * (1.0 - x / 3.0));
      else
        rise = 1.0 - $exp(-x);
    end
  endfunction

  function real hermite(input real y0, input real y1, input real m0, input real m1, input real h, input real u);
    hermite = (2.0 * u * u * u - 3.0 * u * u + 1.0) * y0 + (u * u * u - 2.0 * u * u + u) * h * m0
            + (-2.0 * u * u * u + 3.0 * u * u) * y1 + (u * u * u - u * u) * h * m1;
  endfunction

  function real hermite_slope(input real y0, input real y1, input real m0, input real m1, input real h, input real u);
    hermite_slope = (6.0 * u * u - 6.0 * u) * y0 / h + (3.0 * u * u - 4.0 * u + 1.0) * m0
                  + (-6.0 * u * u + 6.0 * u) * y1 / h + (3.0 * u * u - 2.0 * u) * m1;
  endfunction

  // Ring frequency and its slope, linear past the benched span
  task ring_at(input integer which, input real voltage, output real frequency, output real slope);
    real clamped, h, u;
    integer k, base;
    begin
      clamped = voltage;
      if (clamped < ring_vctrl[0])
        clamped = ring_vctrl[0];
      if (clamped > ring_vctrl[RING_KNOTS-1])
        clamped = ring_vctrl[RING_KNOTS-1];
      k = 0;
      while (k < RING_KNOTS - 2 && clamped > ring_vctrl[k+1])
        k = k + 1;
      base = which * RING_KNOTS + k;
      h = ring_vctrl[k+1] - ring_vctrl[k];
      u = (clamped - ring_vctrl[k]) / h;
      frequency = hermite(ring_freq[base], ring_freq[base+1], ring_slope[base], ring_slope[base+1], h, u);
      slope = hermite_slope(ring_freq[base], ring_freq[base+1], ring_slope[base], ring_slope[base+1], h, u);
      frequency = frequency + slope * (voltage - clamped);
      if (frequency < 0.05 * ring_freq[which * RING_KNOTS])
        frequency = 0.05 * ring_freq[which * RING_KNOTS];
    end
  endtask

  // Net pump charge of one detector event, linear at the reference current past the benched span
  function real charge_at(input real error, input integer code);
    real h, u, low, high, value;
    integer k;
    begin
      low = charge_error[0];
      high = charge_error[CHARGE_KNOTS-1];
      if (error < low)
        value = charge[0] + icp[CHARGE_TRIM] * (error - low);
      else if (error > high)
        value = charge[CHARGE_KNOTS-1] + icp[CHARGE_TRIM] * (error - high);
      else begin
        k = 0;
        while (k < CHARGE_KNOTS - 2 && error > charge_error[k+1])
          k = k + 1;
        h = charge_error[k+1] - charge_error[k];
        u = (error - charge_error[k]) / h;
        value = hermite(charge[k], charge[k+1], charge_slope[k], charge_slope[k+1], h, u);
      end
      charge_at = value * icp[code] / icp[CHARGE_TRIM];
    end
  endfunction

  function real level(input integer code);
    level = code == 1 ? VLO : code == 2 ? VHI : VMID;
  endfunction

  // Phase and V2I output after `step`, with vctrl + linear t + settle (1 - e^(-t/tau)) as the V2I input
  function real phase_within(input real step);
    real ring_rise, filter_rise, area;
    begin
      ring_rise = rise(step, tau_ring);
      filter_rise = rise(step, tau);
      area = (vctrl - vring) * (step - tau_ring * ring_rise)
           + step_linear * (step * step / 2.0 - tau_ring * (step - tau_ring * ring_rise))
           + step_settle * (step - tau_ring * ring_rise
                            - tau / (tau - tau_ring) * (tau * filter_rise - tau_ring * ring_rise));
      phase_within = step_start * step + step_slope * area;
    end
  endfunction

  function real vring_within(input real step);
    vring_within = vctrl + (vring - vctrl) * $exp(-step / tau_ring)
                 + step_linear * (step - tau_ring * rise(step, tau_ring))
                 + step_settle * (rise(step, tau_ring)
                                  - tau / (tau - tau_ring) * ($exp(-step / tau) - $exp(-step / tau_ring)));
  endfunction

  // Pump

  task pump_state;
    integer k;
    begin
      pump_current = 0.0;
      pump_change = NEVER;
      for (k = 0; k < PULSES; k = k + 1)
        if (pulse_on[k] <= now_s + TIME_EPS && pulse_off[k] > now_s + TIME_EPS) begin
          pump_current = pump_current + pulse_current[k];
          if (pulse_off[k] < pump_change)
            pump_change = pulse_off[k];
        end else if (pulse_on[k] > now_s + TIME_EPS && pulse_on[k] < pump_change)
          pump_change = pulse_on[k];
      if (in_reset && reset_at > now_s + TIME_EPS && reset_at < pump_change)
        pump_change = reset_at;
      if (!pump_enabled)
        pump_current = 0.0;
    end
  endtask

  task add_pulse(input real on, input real current, input real off, output integer slot);
    integer k;
    begin
      slot = -1;
      for (k = PULSES - 1; k >= 0; k = k - 1)
        if (pulse_off[k] <= now_s + TIME_EPS)
          slot = k;
      if (slot < 0) begin
        $error("pudix_analog: more than %0d pump pulses at once", PULSES);
        $finish;
      end
      pulse_on[slot] = on;
      pulse_current[slot] = current;
      pulse_off[slot] = off;
    end
  endtask

  task clear_detector;
    integer k;
    begin
      up_set = 1'b0;
      dn_set = 1'b0;
      in_reset = 1'b0;
      for (k = 0; k < PULSES; k = k + 1)
        pulse_off[k] = -1.0;
    end
  endtask

  // A REF (reference = 1) or DIV edge at now_s
  task detector_edge(input reg reference);
    real current, error, start, stop, extra;
    integer slot;
    begin
      if (powered_on && !in_reset) begin
        current = icp[trim];
        if (reference && !up_set) begin
          up_set = 1'b1;
          up_time = now_s;
          add_pulse(now_s + (SKEW < 0.0 ? -SKEW : 0.0), current, NEVER, up_slot);
        end else if (!reference && !dn_set) begin
          dn_set = 1'b1;
          dn_time = now_s;
          add_pulse(now_s + (SKEW > 0.0 ? SKEW : 0.0), -current, NEVER, dn_slot);
        end

        // Both set: the reset ends both pulses, and the charge beyond icp times the error is spread
        // over the time that both currents flow
        if (up_set && dn_set) begin
          error = dn_time - up_time;
          reset_at = (up_time > dn_time ? up_time : dn_time) + RESET;
          in_reset = 1'b1;
          pulse_off[up_slot] = reset_at + (SKEW < 0.0 ? -SKEW : 0.0);
          pulse_off[dn_slot] = reset_at + (SKEW > 0.0 ? SKEW : 0.0);
          start = pulse_on[up_slot] > pulse_on[dn_slot] ? pulse_on[up_slot] : pulse_on[dn_slot];
          stop = pulse_off[up_slot] > pulse_off[dn_slot] ? pulse_off[up_slot] : pulse_off[dn_slot];
          extra = charge_at(error, trim) - current * error;
          add_pulse(start, extra / (stop - start), stop, slot);
        end
      end
    end
  endtask

  // Filter, V2I and ring

  // Sub-step terms at now_s. A forced or railed vctrl stays put, and only C1 follows it through R1.
  task step_terms;
    real inflow, settled, frequency, slope;
    begin
      pump_state;
      inflow = pump_current + LEAK;
      if (forced) begin
        vctrl = level(vsel);
        vc1 = vctrl;
      end
      step_railed = forced || (vctrl <= 0.0 && inflow < 0.0) || (vctrl >= VDD && inflow > 0.0);
      if (step_railed) begin
        step_linear = 0.0;
        step_settle = 0.0;
      end else begin
        settled = inflow * tau / C2;
        step_linear = inflow / (C1 + C2);
        step_settle = C1 / (C1 + C2) * (settled - (vctrl - vc1));
      end
      ring_at(band, vring, frequency, slope);
      step_start = frequency;
      step_slope = slope;
    end
  endtask

  task filter_step(input real current, input real step);
    real total, charge_sum, settled, across;
    begin
      total = C1 + C2;
      charge_sum = C2 * vctrl + C1 * vc1 + current * step;
      settled = current * tau / C2;
      across = settled + (vctrl - vc1 - settled) * $exp(-step / tau);
      vctrl = (charge_sum + C1 * across) / total;
      vc1 = (charge_sum - C2 * across) / total;
    end
  endtask

  // Unlike the model, a sub-step that carries vctrl past a rail is not shortened. vctrl is clamped at its
  // end instead, which only matters while the pump is pinned against a rail.
  task advance(input real stop);
    real step, gained, next_vring;
    begin
      step = stop - now_s;
      if (step > 0.0) begin
        step_terms;
        gained = phase_within(step);
        next_vring = vring_within(step);
        if (step_railed)
          vc1 = vctrl + (vc1 - vctrl) * $exp(-step / (R1 * C1));
        else begin
          filter_step(pump_current + LEAK, step);
          if (vctrl < 0.0)
            vctrl = 0.0;
          if (vctrl > VDD)
            vctrl = VDD;
        end
        phase = phase + gained;
        vring = next_vring;
        now_s = stop;
      end
    end
  endtask

  // Divider: FB4 toggles every second ring cycle unless the ring outruns it, and DIV rises at every
  // eighth toggle
  task half_cycle;
    real frequency, slope;
    begin
      half = half + 1;
      out_level = !out_level;
      if (half % 4 == 0) begin
        ring_at(band, vring, frequency, slope);
        if (frequency <= DIVIDER_MAX_HZ) begin
          fb4_level = !fb4_level;
          fb4_pin = fb4_level;
          toggle_index = (toggle_index + 1) % 8;
          if (toggle_index == 1) begin
            div_level = 1'b1;
            detector_edge(1'b0);
          end else if (toggle_index == 5)
            div_level = 1'b0;
        end
      end
    end
  endtask

  task catch_up;
    begin
      advance($realtime * PICOSECOND);
      if (in_reset && reset_at <= now_s + TIME_EPS) begin
        in_reset = 1'b0;
        up_set = 1'b0;
        dn_set = 1'b0;
      end
      while (phase >= (half + 1) * 0.5 - PHASE_EPS)
        half_cycle;
    end
  endtask

  // Next wake-up: the next half cycle, the next pump change or a sub-step's end
  task schedule;
    real horizon, target, gained, offset, value, rate, change;
    integer k;
    begin
      step_terms;
      horizon = pump_change - now_s;
      if (horizon > MAX_STEP)
        horizon = MAX_STEP;
      target = (half + 1) * 0.5 - phase;
      gained = phase_within(horizon);
      if (gained >= target) begin
        offset = horizon * target / gained;
        for (k = 0; k < 30; k = k + 1) begin
          value = phase_within(offset) - target;
          rate = step_start + step_slope * (vring_within(offset) - vring);
          change = value / rate;
          offset = offset - change;
          if (offset < 0.0)
            offset = 0.0;
          if (offset > horizon)
            offset = horizon;
          if (change < 1e-18 && change > -1e-18)
            k = 30;
        end
        horizon = offset;
      end
      if (horizon < 1e-15)
        horizon = 1e-15;
      tag = tag + 1;
      wake <= #(horizon / PICOSECOND) tag;
    end
  endtask

  // Controls

  task read_controls;
    begin
      known = ^{b0, b1, b2, b3, t0, t1, t2, cp_en, \force , vsel0, vsel1, pon} !== 1'bx;
      if (known) begin
        band = {b3, b2, b1, b0};
        trim = {t2, t1, t0};
        vsel = {vsel1, vsel0};
        pump_enabled = cp_en;
        forced = \force ;
        powered_on = pon;
      end
    end
  endtask

  initial begin
    load_blocks;
    tau = R1 * C1 * C2 / (C1 + C2);
    tau_ring = 1.0 / (2.0 * PI * V2I_POLE_HZ);
    if (tau - tau_ring < 1e-3 * tau && tau_ring - tau < 1e-3 * tau)
      tau_ring = tau_ring * 1.002;

    // The ring starts at the first REF edge, at vmid, with the divider as the loop model starts it
    vctrl = VMID;
    vc1 = VMID;
    vring = VMID;
    phase = 0.0;
    half = 0;
    toggle_index = 1;
    fb4_level = 1'b1;
    fb4_pin = 1'b0;
    out_level = 1'b0;
    div_level = 1'b0;
    started = 1'b0;
    tag = 0;
    wake = 0;
    band = 8;
    trim = 4;
    vsel = 0;
    pump_enabled = 1'b1;
    forced = 1'b0;
    powered_on = 1'b1;
    read_controls;
    clear_detector;
  end

  always @(posedge \ref ) begin
    #(REF_LAG_PS);
    if (!started) begin
      started = 1'b1;
      now_s = $realtime * PICOSECOND;
    end
    catch_up;
    if (!powered_on)
      clear_detector;
    detector_edge(1'b1);
    schedule;
  end

  always @(b0 or b1 or b2 or b3 or t0 or t1 or t2 or cp_en or \force or vsel0 or vsel1 or pon) begin
    if (started)
      catch_up;
    read_controls;
    if (started) begin
      if (!powered_on)
        clear_detector;
      schedule;
    end
  end

  always @(wake)
    if (started && wake == tag) begin
      catch_up;
      schedule;
    end

endmodule
