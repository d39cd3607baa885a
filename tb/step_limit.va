`include "disciplines.vams"

module step_limit(coarse, vdd, vss);
  input coarse;
  inout vdd, vss;
  electrical coarse, vdd, vss;

  parameter real fine = 100e-12 from (0:inf);

  analog begin
    if (V(coarse, vss) < V(vdd, vss) / 2)
      $bound_step(fine);
    I(coarse, vss) <+ 0;
  end
endmodule
