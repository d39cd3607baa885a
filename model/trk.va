`include "disciplines.vams"

module trk(vctrl, trk_en, trk_pre, vtrk, vdd, vss);
  input vctrl, trk_en, trk_pre;
  inout vtrk, vdd, vss;
  electrical vctrl, trk_en, trk_pre, vtrk, vdd, vss;

  parameter real gm_t = 0.3e-6 from (0:inf);
  parameter real ct = 50e-12 from (0:inf);
  // vctrl's settled centre less vdd/2
  parameter real offset = 0;
  parameter real i_clamp = 25e-9 from (0:inf);
  parameter real v_pre = 0.9;
  // preset path, ladder and switch together; 2 kOhm on 50 pF settles in well under 1 us
  parameter real r_pre = 2e3 from (0:inf);
  // hold leak towards v_pre, which also gives vtrk its operating point
  parameter real r_leak = 1e15 from (0:inf);

  real supply, enable, preset, error, current;

  analog function real level;
    input v, full;
    real v, full;
    begin
      level = min(max((v / full - 0.5) / 0.1 + 0.5, 0), 1);
    end
  endfunction

  analog begin
    supply = V(vdd, vss);
    preset = level(V(trk_pre, vss), supply);
    enable = level(V(trk_en, vss), supply) * (1 - preset);

    error = V(vctrl, vss) - supply / 2 - offset;
    current = min(max(gm_t * error, -i_clamp), i_clamp);

    // the integrating current is gated off at the operating point, which parks vtrk at v_pre
    I(vss, vtrk) <+ enable * current * ($abstime > 0);
    I(vtrk, vss) <+ ct * ddt(V(vtrk, vss)) + (preset / r_pre + 1 / r_leak) * (V(vtrk, vss) - v_pre);
  end
endmodule
