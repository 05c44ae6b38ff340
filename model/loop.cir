* The model's loop (included by the step and start decks; model/step.py fills in the @...@ fields).
* Line: D(vctrl, band), ps a stage, as the voltage on d (model/line.va, fitted to the line bench), behind the
* bias lines' two lags (fitted to the lag bench).
* Travel: dbar, the mean of D over an edge's way down the line, from its launch (lch, after the pump window) to
* the end of the next sample window (model/travel.va).
* Filter: e = 12 dbar - T_n - e0 held once a cycle; C dV/dt = q(vctrl) e / tw in the pump window (model/filter.va).
* Strobes, once a reference cycle T: smp (track the error) from 0.60 T, held from 0.69 T; chg (pump window) from
* 0.70 T to 0.74 T; lch (the next edge's launch) from 0.745 T to 0.75 T; run rises after the operating point.
.model mline dline (vdd=@VDD@ vlo=@VLO@ vhi=@VHI@ taua=@TAUA@ taub=@TAUB@
+ @LINEPARAMS@)
.model mtravel travel (vdd=@VDD@ w=@WTRAV@ dref=@DREF@)
.model mfilt filt (vdd=@VDD@ c=@CAP@ q0=@Q0@ q1=@Q1@ q2=@Q2@ tw=@TW@ vhi=@VHI@ vlo=@VLO@ emax=@EMAX@ e0=@E0@)
nline vctrl b2 b1 b0 d mline
ntravel d lch run dbar mtravel
nfilt dbar tper smp chg pen hold hlo vctrl mfilt
vsmp smp 0 pulse(0 @VDD@ @TSMP@ 1p 1p @WSMP@ @T@)
vchg chg 0 pulse(0 @VDD@ @TCHG@ 1p 1p @WCHG@ @T@)
vlch lch 0 pulse(0 @VDD@ @TLCH@ 1p 1p @WLCH@ @T@)
vrun run 0 pwl(0 0 1p @VDD@)
