// travel: the stage delay that an edge sees on its way down the line, the mean of D over its travel. The
// accumulator acc integrates D less dref (acc = (1/tint) integral of (D - dref) dt, dref = T/12: near lock it
// stays small, so the simulator's relative tolerance costs little) and is cleared while lch is high, at the edge's
// launch; dbar = dref + acc tint / w is then the mean of D since the launch, over a window w long (the filter reads
// it at the window's end). run is low at the operating point, so acc starts at 0.
`include "disciplines.vams"

module travel(d, lch, run, dbar);
  input d, lch, run;
  output dbar;
  electrical d, lch, run, dbar, acc;
  parameter real vdd = 1.8;          // logic level of lch and run
  parameter real w = 4.7e-9;         // the window from lch's end to the filter's sample (s)
  parameter real dref = 416.667;     // T/12 (ps)
  parameter real tint = 1e-9;        // scale of the integral (s)
  parameter real gres = 1e3;         // clearing conductance: acc to 0 in tint / gres = 1 ps
  analog begin
    I(acc) <+ ddt(tint * V(acc)) - (V(d) - dref) * (V(run) > vdd / 2) + gres * V(acc) * (V(lch) > vdd / 2) + 1e-9 * V(acc);
    V(dbar) <+ dref + V(acc) * tint / w;
  end
endmodule
