// taps: the samplers' view of the line in the phase domain. Polarity-corrected tap k (1..11) follows the
// reference k D later, so sampled on tap0 rising it reads the reference's level k D before its rising edge:
// high when x_k = (k D mod T) > (1 - duty) T; sampled on tap0 falling (duty T later) it is high when x_k < duty T.
// Outputs vdd or 0, with a 1 ps soft edge (the samplers' aperture is not modelled).
`include "disciplines.vams"

module taps(d, tper, sr1, sr2, sr3, sr4, sr5, sr6, sr7, sr8, sr9, sr10, sr11,
            sf1, sf2, sf3, sf4, sf5, sf6, sf7, sf8, sf9, sf10, sf11);
  input d, tper;
  output sr1, sr2, sr3, sr4, sr5, sr6, sr7, sr8, sr9, sr10, sr11, sf1, sf2, sf3, sf4, sf5, sf6, sf7, sf8, sf9, sf10, sf11;
  electrical d, tper, sr1, sr2, sr3, sr4, sr5, sr6, sr7, sr8, sr9, sr10, sr11, sf1, sf2, sf3, sf4, sf5, sf6, sf7, sf8, sf9, sf10, sf11;
  parameter real vdd = 1.8;
  parameter real duty = 0.5;         // the reference's duty
  parameter real tps = 5000;         // the reference period (ps)
  parameter real w = 1.0;            // soft edge (ps)
  real x[1:11], r[1:11], f[1:11];
  integer k;
  analog begin
    for (k = 1; k <= 11; k = k + 1) begin
      x[k] = k * V(d) - tps * floor(k * V(d) / tps);
      r[k] = vdd / 2 * (1 + tanh((x[k] - (1 - duty) * tps) / w));
      f[k] = vdd / 2 * (1 + tanh((duty * tps - x[k]) / w));
    end
    V(sr1) <+ r[1]; V(sr2) <+ r[2]; V(sr3) <+ r[3]; V(sr4) <+ r[4]; V(sr5) <+ r[5]; V(sr6) <+ r[6];
    V(sr7) <+ r[7]; V(sr8) <+ r[8]; V(sr9) <+ r[9]; V(sr10) <+ r[10]; V(sr11) <+ r[11];
    V(sf1) <+ f[1]; V(sf2) <+ f[2]; V(sf3) <+ f[3]; V(sf4) <+ f[4]; V(sf5) <+ f[5]; V(sf6) <+ f[6];
    V(sf7) <+ f[7]; V(sf8) <+ f[8]; V(sf9) <+ f[9]; V(sf10) <+ f[10]; V(sf11) <+ f[11];
  end
endmodule
