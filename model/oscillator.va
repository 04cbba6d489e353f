// Ring and TDC model
`include "disciplines.vams"
`include "constants.vams"

// Phase of the ring in cycles. p1 falls where the phase is a whole number. detune adds to the
// period and delay moves every edge later, both in ps.
module oscillator(c5, c4, c3, c2, c1, c0, f6, f5, f4, f3, f2, f1, f0, pulse, sample, inj_en,
                  detune, delay, phi, freq, p1, p4_half);
  input c5, c4, c3, c2, c1, c0, f6, f5, f4, f3, f2, f1, f0, pulse, sample, inj_en, detune, delay;
  output phi, freq, p1, p4_half;
  electrical c5, c4, c3, c2, c1, c0, f6, f5, f4, f3, f2, f1, f0, pulse, sample, inj_en, detune, delay;
  electrical phi, freq, p1, p4_half;

  parameter real vdd = 0.7;
  parameter real phase0 = 0.0;
  parameter integer frozen = 0;

  // period against the codes, in ps
  parameter real t00 = 250.0;
  parameter real t10 = 0.0;
  parameter real t20 = 0.0;
  parameter real t01 = 0.0;
  parameter real t11 = 0.0;
  parameter real t02 = 0.0;

  // advance of one pulse against e, in ps: a softplus cut off before the rising edge of p1
  parameter real slope = 0.6;
  parameter real knee = 3.0;
  parameter real centre = 0.0;
  parameter real cut = 80.0;
  parameter real cut_width = 4.0;

  // time integral of one pulse, in ps
  parameter real pulse_area = 4.0;
  parameter real sample_area = 1.5;
  parameter real sharpness = 6.0;

  real coarse, fine, period, drive, wrapped, error, push, go, opened;

  analog begin
    coarse = 32 * V(c5) + 16 * V(c4) + 8 * V(c3) + 4 * V(c2) + 2 * V(c1) + V(c0);
    coarse = coarse / vdd;
    fine = 64 * V(f6) + 32 * V(f5) + 16 * V(f4) + 8 * V(f3) + 4 * V(f2) + 2 * V(f1) + V(f0);
    fine = fine / vdd;
    period = t00 + t10 * coarse + t20 * coarse * coarse + t01 * fine + t11 * coarse * fine
             + t02 * fine * fine + V(detune);

    // Take e from the wrapped phase, so the flow is continuous except at half a period, where
    // the advance is near zero on both sides.
    wrapped = atan2(sin(`M_TWO_PI * V(phi)), cos(`M_TWO_PI * V(phi))) / `M_TWO_PI;
    error = -wrapped * period;
    push = slope * knee * ln(1 + exp((error - centre) / knee)) / (1 + exp((error - cut) / cut_width));

    // A frozen ring starts with the first TDC start window that has injection on, so a run can
    // begin in lock at a chosen phase whatever the codes were before. It runs at full speed from
    // the window's middle, because a window integral a little short of one would slow it.
    opened = idt(V(sample) * V(inj_en) / (vdd * vdd), 0) / (sample_area * 1e-12);
    if (frozen)
      go = min(2 * opened, 1);
    else
      go = 1;

    drive = V(pulse) * V(inj_en) / (vdd * vdd * pulse_area * 1e-12);
    V(phi) <+ phase0 + idt(go * 1e12 / period + push / period * drive, 0) - V(delay) / period;
    V(freq) <+ 1e3 / period;

    // p1, and p4 halved: p4 rises three stage delays after p1 falls, and p4_half switches on
    // each of those edges, which halves the events that the logic must take
    V(p1) <+ vdd / 2 * (1 + tanh(sharpness * sin(-`M_TWO_PI * V(phi))));
    V(p4_half) <+ vdd / 2 * (1 + tanh(sharpness * sin(`M_PI * (V(phi) - 0.3))));
  end
endmodule

// TDC: e held at each pulse, then compared with the eight tap boundaries. Tap i reads one when
// the held e lies above boundary plus tap i's delay.
module tdc_model(phi, freq, sample, win, u2, u1, u0, d5, d4, d3, d2, d1, d0,
                 t7, t6, t5, t4, t3, t2, t1, t0, e_pulse);
  input phi, freq, sample, win, u2, u1, u0, d5, d4, d3, d2, d1, d0;
  output t7, t6, t5, t4, t3, t2, t1, t0, e_pulse;
  electrical phi, freq, sample, win, u2, u1, u0, d5, d4, d3, d2, d1, d0;
  electrical t7, t6, t5, t4, t3, t2, t1, t0, e_pulse;
  electrical held;

  parameter real vdd = 0.7;
  parameter real boundary = -3.5;

  // tap delays against tap 1, in ps
  parameter real tap0 = -4.0;
  parameter real tap1 = 0.0;
  parameter real tap2 = 4.0;
  parameter real tap3 = 8.0;
  parameter real tap4 = 12.0;
  parameter real tap5 = 16.0;
  parameter real tap6 = 20.0;
  parameter real tap7 = 24.0;

  parameter real dither_step = 0.5;
  parameter real trim_step = 0.5;
  parameter real lead = 0.0;
  parameter real hold_tau = 0.1e-12;
  parameter real sharpness = 0.01;

  real wrapped, error, dither, trim, gate, level;

  analog begin
    wrapped = atan2(sin(`M_TWO_PI * V(phi)), cos(`M_TWO_PI * V(phi))) / `M_TWO_PI;
    // The guard keeps the first Newton iteration, which starts from 0 V, finite
    error = -wrapped * 1e3 / max(V(freq), 0.1) - lead;
    dither = (4 * V(u2) + 2 * V(u1) + V(u0)) / vdd * dither_step;
    trim = ((32 * V(d5) + 16 * V(d4) + 8 * V(d3) + 4 * V(d2) + 2 * V(d1) + V(d0)) / vdd - 32)
           * trim_step;

    // Hold e at every start edge, and the start-delayed reading only where the window lets the
    // stop edge through, as the flops keep their word otherwise.
    gate = V(sample) / vdd;
    I(e_pulse) <+ hold_tau * ddt(V(e_pulse)) + (gate + 1e-9) * (V(e_pulse) - error);
    gate = gate * V(win) / vdd;
    I(held) <+ hold_tau * ddt(V(held)) + (gate + 1e-9) * (V(held) - error + dither + trim);

    level = V(held) - boundary;
    V(t0) <+ vdd / 2 * (1 + tanh((level - tap0) / sharpness));
    V(t1) <+ vdd / 2 * (1 + tanh((level - tap1) / sharpness));
    V(t2) <+ vdd / 2 * (1 + tanh((level - tap2) / sharpness));
    V(t3) <+ vdd / 2 * (1 + tanh((level - tap3) / sharpness));
    V(t4) <+ vdd / 2 * (1 + tanh((level - tap4) / sharpness));
    V(t5) <+ vdd / 2 * (1 + tanh((level - tap5) / sharpness));
    V(t6) <+ vdd / 2 * (1 + tanh((level - tap6) / sharpness));
    V(t7) <+ vdd / 2 * (1 + tanh((level - tap7) / sharpness));
  end
endmodule
