`include "disciplines.vams"

module filter(vctrl, vc1, vss);
  inout vctrl, vc1, vss;
  electrical vctrl, vc1, vss;

  parameter real rs = 43e3 from (0:inf);
  parameter real c1 = 40e-12 from (0:inf);
  parameter real c2 = 1.3e-12 from [0:inf);

  analog begin
    I(vctrl, vc1) <+ V(vctrl, vc1) / rs;
    I(vc1, vss) <+ c1 * ddt(V(vc1, vss));
    I(vctrl, vss) <+ c2 * ddt(V(vctrl, vss));
  end
endmodule
