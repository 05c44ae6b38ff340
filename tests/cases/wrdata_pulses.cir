* Test input for tests/test_measure.py: wrdata in the three layouts read_wrdata accepts.
* Run from tests/cases: ngspice -b wrdata_pulses.cir
* v(a): 0 -> 1.8 V, delay 0.1 ns, 50 ps edges, 0.45 ns flat top, 1 ns period:
*       crosses 0.9 V rising at 0.125 + k ns, falling at 0.625 + k ns (k = 0, 1, 2).
* v(b): the same 0.3 ns later: rising 0.425 + k ns, falling 0.925 + k ns.
* The resistive loads keep both nodes linear between the pulse corners, which are
* breakpoints, so linear interpolation between samples is exact.
va a 0 pulse(0 1.8 0.1n 50p 50p 0.45n 1n)
vb b 0 pulse(0 1.8 0.4n 50p 50p 0.45n 1n)
ra a 0 1k
rb b 0 1k
.options method=trap
.control
set num_threads=1
tran 20p 3n 0 20p
set wr_vecnames
set wr_singlescale
wrdata wrdata_single.txt v(a) v(b)
unset wr_singlescale
wrdata wrdata_multi.txt v(a) v(b)
unset wr_vecnames
wrdata wrdata_plain.txt v(a) v(b)
.endc
.end
