`include "disciplines.vams"

module preset(vctrl, vc1, pre, sel0, sel1, vdd, vss);
  inout vctrl, vc1, vdd, vss;
  input pre, sel0, sel1;
  electrical vctrl, vc1, pre, sel0, sel1, vdd, vss;

  // tap resistance seen by vc1 and vctrl, ladder and pass gate together
  parameter real ron = 800 from (0:inf);
  parameter real ron_vctrl = 8e3 from (0:inf);
  parameter real roff = 1e12 from (0:inf);

  real supply, on, tap, conductance;

  analog begin
    supply = V(vdd, vss);
    on = min(max((V(pre, vss) / supply - 0.5) / 0.1 + 0.5, 0), 1);

    // sel 00 picks vdd/3, 10 picks 2 vdd/3, and x1 picks vdd/2
    if (V(sel0, vss) > supply / 2)
      tap = supply / 2;
    else if (V(sel1, vss) > supply / 2)
      tap = 2 * supply / 3;
    else
      tap = supply / 3;

    conductance = on / ron + 1 / roff;
    I(vc1, vss) <+ conductance * (V(vc1, vss) - tap);
    conductance = on / ron_vctrl + 1 / roff;
    I(vctrl, vss) <+ conductance * (V(vctrl, vss) - tap);
  end
endmodule
