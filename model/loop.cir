* The model's loop (included by the step and start decks; model/step.py fills in the @...@ fields).
* Line: D(vctrl, band), ps a stage, as the voltage on d (model/line.va, fitted to the line bench).
* Filter: e = 12 D - T_n - e0 held once a cycle; C dV/dt = q(vctrl) e / tw in the pump window (model/filter.va).
* Strobes, once a reference cycle T: smp (hold the error) from 0.2 T to 0.6 T, chg (pump window) from 0.7 T.
.model mline dline (vdd=@VDD@ vlo=@VLO@ vhi=@VHI@
+ @LINEPARAMS@)
.model mfilt filt (vdd=@VDD@ c=@CAP@ q0=@Q0@ q1=@Q1@ q2=@Q2@ tw=@TW@ vhi=@VHI@ vlo=@VLO@ emax=@EMAX@ e0=@E0@)
nline vctrl b2 b1 b0 d mline
nfilt d tper smp chg pen hold hlo vctrl mfilt
vsmp smp 0 pulse(0 @VDD@ @TSMP@ 1p 1p @WSMP@ @T@)
vchg chg 0 pulse(0 @VDD@ @TCHG@ 1p 1p @WCHG@ @T@)
