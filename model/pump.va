`include "disciplines.vams"

module pump(up, dn, d0, d1, d2, d3, vctrl, vdd, vss);
  input up, dn, d0, d1, d2, d3;
  inout vctrl, vdd, vss;
  electrical up, dn, d0, d1, d2, d3, vctrl, vdd, vss;

  // current in A at each trim code; up and dn are levels from 0 to 1
  parameter real icp_0 = 4.24e-6; parameter real icp_1 = 4.505e-6; parameter real icp_2 = 4.77e-6;
  parameter real icp_3 = 5.035e-6; parameter real icp_4 = 5.3e-6; parameter real icp_5 = 5.565e-6;
  parameter real icp_6 = 5.83e-6; parameter real icp_7 = 6.095e-6; parameter real icp_8 = 6.36e-6;
  parameter real icp_9 = 6.625e-6; parameter real icp_10 = 6.89e-6; parameter real icp_11 = 7.155e-6;
  parameter real icp_12 = 7.42e-6; parameter real icp_13 = 7.685e-6; parameter real icp_14 = 7.95e-6;
  parameter real icp_15 = 8.215e-6;
  // the current falls to zero over this much of the rail, as the cascodes leave saturation
  parameter real headroom = 0.2 from (0:inf);

  real supply, code, icp, source, sink;

  analog begin
    supply = V(vdd, vss);
    code = (V(d0, vss) > supply / 2) + 2 * (V(d1, vss) > supply / 2) + 4 * (V(d2, vss) > supply / 2)
           + 8 * (V(d3, vss) > supply / 2);
    icp = (code < 0.5) ? icp_0 : (code < 1.5) ? icp_1 : (code < 2.5) ? icp_2 : (code < 3.5) ? icp_3
        : (code < 4.5) ? icp_4 : (code < 5.5) ? icp_5 : (code < 6.5) ? icp_6 : (code < 7.5) ? icp_7
        : (code < 8.5) ? icp_8 : (code < 9.5) ? icp_9 : (code < 10.5) ? icp_10 : (code < 11.5) ? icp_11
        : (code < 12.5) ? icp_12 : (code < 13.5) ? icp_13 : (code < 14.5) ? icp_14 : icp_15;
    source = min(max(V(vdd, vctrl) / headroom, 0), 1);
    sink = min(max(V(vctrl, vss) / headroom, 0), 1);
    I(vss, vctrl) <+ icp * (V(up) * source - V(dn) * sink);
  end
endmodule
