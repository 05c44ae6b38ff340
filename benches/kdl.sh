#!/usr/bin/env bash
# kdl: the line's lock point and delay gain at 200 MHz (T = 5 ns, one stage T/12 = 416.7 ps), every band.
# The model bench's line measurement (benches/model.py: the circuit of benches/bands.cir, bands set by the
# sources Vb2 Vb1 Vb0 that the line reads, vctrl at V_lo, mid-window and V_hi), fitted per band as 1/D quadratic
# in vctrl: for each band that holds T/12 inside the window, vctrl at lock, K_DL = dD/dvctrl per stage and for
# the 12 stages, the starving current Is and G = dIs/dvctrl there; lock_band is the band the search picks
# (12 D(V_hi) < 6T/7). Env as for bands.sh (SIGNOFF_*); run from the repo root.
set -euo pipefail
exec python3 benches/model.py kdl
