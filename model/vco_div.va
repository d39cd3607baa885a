`include "constants.vams"
`include "disciplines.vams"

module vco_div(vctrl, vtrk, en, rst, b0, b1, b2, p0, p1, p2, s0, s1, fb, fpre, vdd, vss);
  input vctrl, vtrk, en, rst, b0, b1, b2, p0, p1, p2, s0, s1;
  output fb, fpre;
  inout vdd, vss;
  electrical vctrl, vtrk, en, rst, b0, b1, b2, p0, p1, p2, s0, s1, fb, fpre, vdd, vss;

  // ring phase and divider phase, both in ring cycles
  electrical ring, count;

  // band curves in Hz at seven control voltages from vlow to vhigh
  parameter real vlow = 0.5;
  parameter real vhigh = 1.3 from (vlow:inf);
  parameter real f0_0 = 425e6; parameter real f0_1 = 452e6; parameter real f0_2 = 479e6; parameter real f0_3 = 506e6;
  parameter real f0_4 = 533e6; parameter real f0_5 = 560e6; parameter real f0_6 = 587e6;
  parameter real f1_0 = 472e6; parameter real f1_1 = 501e6; parameter real f1_2 = 531e6; parameter real f1_3 = 561e6;
  parameter real f1_4 = 591e6; parameter real f1_5 = 621e6; parameter real f1_6 = 651e6;
  parameter real f2_0 = 523e6; parameter real f2_1 = 557e6; parameter real f2_2 = 590e6; parameter real f2_3 = 623e6;
  parameter real f2_4 = 656e6; parameter real f2_5 = 690e6; parameter real f2_6 = 723e6;
  parameter real f3_0 = 581e6; parameter real f3_1 = 618e6; parameter real f3_2 = 655e6; parameter real f3_3 = 692e6;
  parameter real f3_4 = 729e6; parameter real f3_5 = 765e6; parameter real f3_6 = 802e6;
  parameter real f4_0 = 645e6; parameter real f4_1 = 686e6; parameter real f4_2 = 727e6; parameter real f4_3 = 768e6;
  parameter real f4_4 = 809e6; parameter real f4_5 = 850e6; parameter real f4_6 = 891e6;
  parameter real f5_0 = 716e6; parameter real f5_1 = 761e6; parameter real f5_2 = 807e6; parameter real f5_3 = 852e6;
  parameter real f5_4 = 898e6; parameter real f5_5 = 943e6; parameter real f5_6 = 989e6;
  parameter real f6_0 = 795e6; parameter real f6_1 = 845e6; parameter real f6_2 = 895e6; parameter real f6_3 = 946e6;
  parameter real f6_4 = 996e6; parameter real f6_5 = 1047e6; parameter real f6_6 = 1097e6;
  parameter real f7_0 = 882e6; parameter real f7_1 = 938e6; parameter real f7_2 = 994e6; parameter real f7_3 = 1050e6;
  parameter real f7_4 = 1106e6; parameter real f7_5 = 1162e6; parameter real f7_6 = 1218e6;

  // lock point of one band, which replaces its curve within lock_span and blends back over another lock_span
  parameter integer lock_band = -1 from [-1:7];
  parameter real lock_v = 0.9;
  parameter real lock_f = 800e6 from (0:inf);
  parameter real lock_k = 270e6;
  parameter real lock_span = 0.1 from (0:inf);

  // multiplier: M = exp(k (vtrk - v_pre)) within m_low to m_high, and the ring's frequency scales as M^a
  parameter real k = 1.2;
  parameter real v_pre = 0.9;
  parameter real m_low = 0.45 from (0:1];
  parameter real m_high = 2.2 from [1:inf);
  parameter real a = 0.54 from (0:inf);

  parameter real fmin = 10e6 from (0:inf);
  parameter real tdiv = 0 from [0:inf);
  parameter real tpre = 0 from [0:inf);
  parameter real tedge = 100e-12 from (0:inf);
  // finest step while fb is inside an edge, where 0 leaves the step to the simulator
  parameter real tres = 0 from [0:inf);

  real supply, run, hold, bit0, bit1, bit2, weight, curve, rate, width, line, blend;
  real phase, local, length, distance_fb, distance_pre, m, p, s, multiplier;
  integer band;

  analog function real curve7;
    input v, lo, hi, a0, a1, a2, a3, a4, a5, a6;
    real v, lo, hi, a0, a1, a2, a3, a4, a5, a6;
    real x, left, right;
    integer k;
    begin
      left = 0;
      right = 0;
      x = 6 * (v - lo) / (hi - lo);
      k = floor(x);
      if (k < 0) k = 0;
      if (k > 5) k = 5;
      left = (k == 0) ? a0 : (k == 1) ? a1 : (k == 2) ? a2 : (k == 3) ? a3 : (k == 4) ? a4 : a5;
      right = (k == 0) ? a1 : (k == 1) ? a2 : (k == 2) ? a3 : (k == 3) ? a4 : (k == 4) ? a5 : a6;
      curve7 = left + (right - left) * (x - k);
    end
  endfunction

  analog function real level;
    input v, full;
    real v, full;
    real x;
    begin
      x = (v / full - 0.5) / 0.1 + 0.5;
      level = min(max(x, 0), 1);
    end
  endfunction

  // signed distance in ring cycles to the nearest edge of a pulse that is high for its first half
  analog function real pulse;
    input local, length;
    real local, length;
    begin
      if (local < length / 2)
        pulse = min(local, length / 2 - local);
      else
        pulse = -min(local - length / 2, length - local);
    end
  endfunction

  analog begin
    curve = 0;
    local = 0;
    length = 4;
    supply = V(vdd, vss);
    run = level(V(en, vss), supply);
    hold = level(V(rst, vss), supply);
    bit0 = level(V(b0, vss), supply);
    bit1 = level(V(b1, vss), supply);
    bit2 = level(V(b2, vss), supply);

    // band curves, weighted by the band bits
    rate = 0;
    for (band = 0; band < 8; band = band + 1) begin
      weight = ((band % 2) ? bit0 : 1 - bit0) * (((band / 2) % 2) ? bit1 : 1 - bit1) * ((band / 4) ? bit2 : 1 - bit2);
      if (weight > 0) begin
        if (band == 0)
          curve = curve7(V(vctrl, vss), vlow, vhigh, f0_0, f0_1, f0_2, f0_3, f0_4, f0_5, f0_6);
        else if (band == 1)
          curve = curve7(V(vctrl, vss), vlow, vhigh, f1_0, f1_1, f1_2, f1_3, f1_4, f1_5, f1_6);
        else if (band == 2)
          curve = curve7(V(vctrl, vss), vlow, vhigh, f2_0, f2_1, f2_2, f2_3, f2_4, f2_5, f2_6);
        else if (band == 3)
          curve = curve7(V(vctrl, vss), vlow, vhigh, f3_0, f3_1, f3_2, f3_3, f3_4, f3_5, f3_6);
        else if (band == 4)
          curve = curve7(V(vctrl, vss), vlow, vhigh, f4_0, f4_1, f4_2, f4_3, f4_4, f4_5, f4_6);
        else if (band == 5)
          curve = curve7(V(vctrl, vss), vlow, vhigh, f5_0, f5_1, f5_2, f5_3, f5_4, f5_5, f5_6);
        else if (band == 6)
          curve = curve7(V(vctrl, vss), vlow, vhigh, f6_0, f6_1, f6_2, f6_3, f6_4, f6_5, f6_6);
        else
          curve = curve7(V(vctrl, vss), vlow, vhigh, f7_0, f7_1, f7_2, f7_3, f7_4, f7_5, f7_6);
        if (band == lock_band) begin
          line = lock_f + lock_k * (V(vctrl, vss) - lock_v);
          blend = (abs(V(vctrl, vss) - lock_v) - lock_span) / lock_span;
          if (blend < 0) blend = 0;
          if (blend > 1) blend = 1;
          curve = blend * curve + (1 - blend) * line;
        end
        rate = rate + weight * max(curve, fmin);
      end
    end
    multiplier = min(max(exp(k * (V(vtrk, vss) - v_pre)), m_low), m_high);
    rate = rate * run * pow(multiplier, a);

    // the ramps are scaled to currents near 1 A, and the leak gives them a zero operating point
    // (the gate keeps it from parking them at rate over the leak)
    I(ring) <+ 1e-9 * (ddt(V(ring)) - rate * ($abstime > 0)) + 1e-12 * V(ring);

    // the counters integrate while released and are forced to zero in reset, with no decay to ring
    I(count) <+ (1 - hold) * 1e-9 * (ddt(V(count)) - rate * ($abstime > 0)) + (hold + 1e-12) * V(count);

    p = (V(p0, vss) > supply / 2) + 2 * (V(p1, vss) > supply / 2) + 4 * (V(p2, vss) > supply / 2);
    s = (V(s0, vss) > supply / 2) + 2 * (V(s1, vss) > supply / 2);
    if (p < 1) p = 1;
    m = 4 * p + s;
    width = max(tedge * rate, 1e-6);

    // fb: low for m cycles after the release, then period 2m at 50% duty
    phase = V(count) - tdiv * rate;
    if (phase < m)
      distance_fb = phase - m;
    else begin
      local = phase - 2 * m * floor(phase / (2 * m));
      if (local >= m)
        distance_fb = min(local - m, 2 * m - local);
      else
        distance_fb = -min(local, m - local);
    end

    // prescaler: s pulses of 5 cycles and p - s of 4 in every m cycles, or 4 cycles in reset
    phase = V(count) - tpre * rate;
    if (phase < 0)
      distance_pre = phase;
    else begin
      local = phase - m * floor(phase / m);
      if (local < 5 * s) begin
        length = 5;
        local = local - 5 * floor(local / 5);
      end else begin
        length = 4;
        local = (local - 5 * s) - 4 * floor((local - 5 * s) / 4);
      end
      distance_pre = pulse(local, length);
    end
    phase = V(ring) - tpre * rate;
    distance_pre = hold * pulse(phase - 4 * floor(phase / 4), 4) + (1 - hold) * distance_pre;

    // only fb edges are timed by the detector, so only they get the finer step
    if (tres > 0 && abs(distance_fb) < width)
      $bound_step(tres);

    V(fb, vss) <+ supply * min(max(0.5 + distance_fb / width, 0), 1);
    V(fpre, vss) <+ supply * min(max(0.5 + distance_pre / width, 0), 1);
  end
endmodule
