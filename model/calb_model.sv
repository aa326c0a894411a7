`timescale 1s/1ps

package calb_parameters;

  // board, as the specification gives it
  real l_inductor = 22e-6;
  real r_dcr = 0.5;
  real r_source = 1.0;
  real c_out = 4.7e-6;
  real r_esr = 20e-3;
  real vdd = 1.8;

  // estimated metal of LX, VOUT and PGND, each
  real r_metal = 30e-3;

  // pfet body diode clamp and pfet on-time bound, from the architecture
  real v_diode = 0.9;
  real pfet_bound = 1.0 / 3;

  // measured by the block benches at the corner; the defaults are the architecture's budgets
  real t_on = 7.5e-6;
  real t_off = 125e-9;
  real r_nfet = 0.3;
  real r_pfet = 1.5;
  real i_limit = 39e-3;
  real t_limit = 100e-9;
  real v_zc = 4e-3;
  real t_zc = 20e-9;
  real t_close = 5e-9;
  real fb_low = 0.6;
  real fb_high = 0.6025;
  real t_fb = 2e-6;
  real i_idle = 2e-6;
  real i_quiescent = 0.74e-6;
  real q_rail = 10e-12;
  real i_clc = 4.4e-6;
  real q_out = 15e-12;
  real i_arm = 15e-6;

  function automatic void take(string name, inout real value);
    void'($value$plusargs({name, "=%f"}, value));
  endfunction

  function automatic void load();
    take("t_on", t_on);
    take("t_off", t_off);
    take("r_nfet", r_nfet);
    take("r_pfet", r_pfet);
    take("i_limit", i_limit);
    take("t_limit", t_limit);
    take("v_zc", v_zc);
    take("t_zc", t_zc);
    take("t_close", t_close);
    take("fb_low", fb_low);
    take("fb_high", fb_high);
    take("t_fb", t_fb);
    take("i_idle", i_idle);
    take("i_quiescent", i_quiescent);
    take("q_rail", q_rail);
    take("i_clc", i_clc);
    take("q_out", q_out);
    take("i_arm", i_arm);
    take("vdd", vdd);
  endfunction

endpackage

module calb_model (
  input  logic start,
  input  real  vin,
  input  real  iload,
  input  real  vout_start,
  output logic en,
  output real  vcap,
  output real  peak,
  output real  reverse,
  output real  valley,
  output real  e_load,
  output real  e_source,
  output real  e_rail
);
  import calb_parameters::*;

  localparam real NEVER = 1e3;

  real current, lowest;

  // output node with no inductor current, the ESR carrying the load
  function automatic real resting();
    return vcap - r_esr * (iload + i_quiescent);
  endfunction

  // L di/dt = drive - r i from i0 over t: end current, charge and integral of i squared
  function automatic void ramp(input real i0, input real drive, input real r, input real t,
                               output real i1, output real charge, output real square);
    real settled, excess, tau, decay;
    settled = drive / r;
    excess = i0 - settled;
    tau = l_inductor / r;
    decay = $exp(-t / tau);
    i1 = settled + excess * decay;
    charge = settled * t + excess * tau * (1 - decay);
    square = settled * settled * t + 2 * settled * excess * tau * (1 - decay)
             + excess * excess * tau / 2 * (1 - decay * decay);
  endfunction

  // time for the same ramp to reach target, NEVER if it does not
  function automatic real reach(input real i0, input real drive, input real r, input real target);
    real settled, share;
    settled = drive / r;
    if (i0 == settled) return NEVER;
    share = (target - settled) / (i0 - settled);
    if (share <= 0 || share > 1) return NEVER;
    return -l_inductor / r * $ln(share);
  endfunction

  function automatic real shorter(input real a, input real b);
    return a < b ? a : b;
  endfunction

  // output capacitor over an interval: inductor charge in, load and quiescent current out
  task automatic settle(input real duration, input real charge_in);
    real drain, next;
    drain = (iload + i_quiescent) * duration;
    next = vcap + (charge_in - drain) / c_out;
    e_load += iload * (0.5 * (vcap + next) * duration + r_esr * (charge_in - drain));
    e_rail += vdd * i_idle * duration;
    #(duration);
    vcap = next;
    if (resting() < lowest) lowest = resting();
  endtask

  // one stretch of inductor current with a fixed drive, into the output or not
  task automatic conduct(input real drive, input real r, input real duration, input bit into_output);
    real next, charge, square;
    ramp(current, drive, r, duration, next, charge, square);
    e_source += vin * charge - r_source * square;
    settle(duration, into_output ? charge : 0.0);
    current = next;
    if (current > peak) peak = current;
  endtask

  // nfet closed until the on timer, or the current limit and its delay
  task automatic on_phase();
    real r, duration;
    r = r_source + r_dcr + 2 * r_metal + r_nfet;
    duration = shorter(reach(current, vin, r, i_limit) + t_limit, t_on);
    if (duration < 0) duration = 0;
    e_rail += vdd * (q_rail + i_clc * duration);
    conduct(vin, r, duration, 1'b0);
  endtask

  // a reverse current back through the nfet's body diode, toward zero for at most duration
  task automatic return_tail(input real duration);
    real r_return, to_zero;
    r_return = r_source + r_dcr + 2 * r_metal;
    to_zero = reach(current, vin + v_diode, r_return, 0.0);
    conduct(vin + v_diode, r_return, shorter(to_zero, duration), 1'b0);
    if (to_zero <= duration) current = 0;
  endtask

  // body diode until the pfet closes, pfet until zero current and its delay or the pfet bound,
  // then a body diode again for what an early opening left
  task automatic off_phase();
    real began, r_path, to_zero;
    began = $realtime;
    r_path = r_source + r_dcr + 2 * r_metal + r_esr;

    conduct(vin - resting() - v_diode, r_path,
            shorter(t_close, reach(current, vin - resting() - v_diode, r_path, 0.0)), 1'b1);

    if (current > 0) begin
      to_zero = current > v_zc / r_pfet ? reach(current, vin - resting(), r_path + r_pfet, v_zc / r_pfet) : 0.0;
      conduct(vin - resting(), r_path + r_pfet, shorter(to_zero + t_zc, pfet_bound * t_on), 1'b1);
    end

    // a late opening leaves a reverse current, which the next on phase takes over if it starts at once
    if (current > 0) begin
      conduct(vin - resting() - v_diode, r_path, reach(current, vin - resting() - v_diode, r_path, 0.0), 1'b1);
      current = 0;
    end else if (current < 0) begin
      if (-current > reverse) reverse = -current;
      if ($realtime - began < t_off) return_tail(t_off - ($realtime - began));
    end

    // pfet gate and armed comparator, both from the output
    vcap -= (q_out + i_arm * ($realtime - began)) / c_out;

    if ($realtime - began < t_off) settle(t_off - ($realtime - began), 0.0);
  endtask

  initial begin
    real level, opened, falls;
    en = 0;
    current = 0;
    peak = 0;
    reverse = 0;
    valley = 0;
    e_load = 0;
    e_source = 0;
    e_rail = 0;
    wait (start);
    vcap = vout_start;
    lowest = resting();

    forever begin
      // idle until FB falls below its lower threshold, then the comparator delay
      settle((resting() > 2 * fb_low ? (resting() - 2 * fb_low) * c_out / (iload + i_quiescent) : 0.0)
             + t_fb, 0.0);
      en = 1;

      // burst: a falling EN never cuts a pulse, and a new pulse needs EN high when the off phase ends
      falls = NEVER;
      while ($realtime < falls) begin
        on_phase();
        level = resting();
        opened = $realtime;
        off_phase();
        if (falls == NEVER && resting() >= 2 * fb_high)
          falls = (level >= 2 * fb_high ? opened
                   : opened + ($realtime - opened) * (2 * fb_high - level) / (resting() - level)) + t_fb;
      end

      if (current < 0) return_tail(NEVER);
      valley = lowest;
      lowest = resting();
      en = 0;
    end
  end

endmodule
