# aleph-tripler: make (the loop at typical) and make test (pytest and signoff).
# Leaf cells are xschem schematics in cells/; they are netlisted here into build/cells/.

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(patsubst %,build/cells/%.spice,$(CELLS))
PYTHON     ?= python3
export HOME ?= $(CURDIR)/build/home

.PHONY: all check-env netlist layout layout-plots loop loop-corners loop-range acquire gap spacing phases model logic synth crossings spur spur750 test pytest signoff clean

all: loop

check-env:
	@test -n "$(PDK_ROOT)" -a -d "$(PDK_ROOT)/sky130A" || { echo "make: PDK_ROOT ($(PDK_ROOT)) has no sky130A kit; set PDK_ROOT" >&2; exit 1; }
	@for t in xschem ngspice iverilog vvp openvaf yosys sta magic signoff $(PYTHON); do command -v $$t >/dev/null || { echo "make: the tool $$t is not on PATH" >&2; exit 1; }; done
	@mkdir -p "$(HOME)/.xschem"

# One netlist a leaf: xschem in batch, with the top as a .subckt (ports in the order of the pins).
build/cells/%.spice: cells/%.sch cells/%.sym | check-env
	@mkdir -p build/cells
	xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' --rcfile $(XSCHEMRC) \
	  -o build/cells -N $*.spice $< > build/cells/$*.xschem.log 2>&1
	@test -s $@ || { echo "make: xschem wrote no netlist for $*; see build/cells/$*.xschem.log" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "make: $@ has no .subckt $*" >&2; exit 1; }

netlist: $(NETLISTS)

# The drawn blocks: one Magic Tcl script a block (layout/NAME.tcl), run in batch in build/layout, which holds the
# .mag files, the kit's generated devices and NAME.gds. Nothing drawn is committed.
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS    := pi xor3

build/layout/%.gds: layout/%.tcl | check-env
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.magic.log 2>&1 \
	  || { echo "make: magic failed on layout/$*.tcl; see build/layout/$*.magic.log" >&2; exit 1; }
	@test -s $@ || { echo "make: layout/$*.tcl wrote no $@; see build/layout/$*.magic.log" >&2; exit 1; }

layout: $(patsubst %,build/layout/%.gds,$(LAYOUTS))

# The main job: the whole transistor loop at typical (its sign-off reference), printing its figures.
loop: netlist layout
	signoff sim signoff/tripler.toml loop --corner tt

# The loop bench at every corner, both reference duties (49 and 51 %), at the rows' 200 MHz reference, three runs at
# a time (each in the two-run form, benches/loop.py TWO_RUN): the six runs of the sign-off's loop rows, logs in
# build/loop-corners/spec/loop/.
loop-corners: netlist layout
	signoff sim signoff/tripler.toml loop --corner tt,ss,ff -j 3 --out build/loop-corners

# The loop bench with the model's step at 160, 200 and 250 MHz at every corner, reference duty 49 % (outside CI;
# the sign-off's loop runs take 200 MHz, the reference the rows name; the two-run form): nine runs, logs in
# build/loop-range/spec/loop/.
loop-range: netlist layout
	signoff sim signoff/tripler.toml loop --corner ss,tt,ff --at ref_duty=49 --at ref_mhz=250,200,160 -j 3 \
	  --out build/loop-range

# An acquisition at typical, 200 MHz: the controller from ACQH with vctrl clamped at V_hi in the searched band and
# its acquisition wait at 2 cycles (8 periods) and the check's 10, to lock by its check (outside CI; doc/plot.py lock).
acquire: netlist layout
	LOOP_START=acquire LOOP_T_ACQ=2 signoff sim signoff/tripler.toml loop --corner tt --at ref_duty=49 --at ref_mhz=200 \
	  --out build/acquire

# The transistor loop with 1 and 10 missing reference pulses after the controller's lock, at tt and ss (the slowest
# loop); no row takes it. Each run costs about 47 CPU-minutes (2811-2847 CPU-s at tt): two at a time.
gap: netlist layout
	signoff sim signoff/tripler.toml gap --corner tt,ss --at gap_pulses=1,10 -j 2

# R6: spacing of p0, p4, p8 at code 8 with the real tap loads, bands 0 and 3, tt (no row takes it).
spacing: netlist layout
	signoff sim signoff/tripler.toml spacing --corner tt

# The phases' duty (bench phases) at 160, 200 and 250 MHz at every corner, one run at a time (about 8 CPU-minutes
# each); each run's figures in build/signoff/phases_CORNER_FREQ/.
phases: netlist layout
	for c in tt ss ff; do for f in 160 200 250; do \
	  PHASE_FREQ=$$f signoff sim signoff/tripler.toml phases --corner $$c --out build/signoff/phases_$${c}_$$f || exit 1; \
	done; done

# The phase-domain model at typical: blocks measured, fitted, bandwidth and cold start (RTL in d_cosim).
model: netlist layout
	signoff sim signoff/tripler.toml model --corner tt

# The resistor-temperature crossings (benches/crossings.toml, a design sweep outside CI): each block's shortest bench at the
# four crossing corners; record the results in doc/crossings.md.
crossings: netlist
	signoff sim benches/crossings.toml bands pump spdet vwin refdet -j 2

# The spur at f_out/3 after trim over 30 mismatch samples at tt (rows spur, spur_stretch, start_time_dies).
spur: netlist layout
	signoff sim signoff/tripler.toml spur --corner tt --samples 30 -j 6

# The same 30 samples at 250 MHz reference, 750 MHz out: a design run outside CI.
spur750: netlist layout
	signoff sim signoff/tripler.toml spur750 --corner tt --samples 30 -j 6

# The controller's RTL: the self-checking logic bench and the reset test (Icarus), no corners.
logic:
	signoff sim signoff/tripler.toml logic --corner tt

# The controller synthesises in Yosys, with no latch.
synth:
	@mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p 'read_slang rtl/*.sv --top tripler_ctrl; synth -top tripler_ctrl; check -assert; select -assert-none t:$$_DLATCH_* t:$$dlatch; stat'

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/: the drawn blocks alone (drc, lvs, pex, their locked rows on the extraction),
# then the whole IP with their extracted netlists. The two small ones run beside the large one's first minutes.
signoff: netlist layout
	@set -o pipefail; rc=0; \
	  ( signoff run signoff/pi.toml > build/signoff.pi.log 2>&1 ) & p1=$$!; \
	  ( signoff run signoff/xor3.toml > build/signoff.xor3.log 2>&1 ) & p2=$$!; \
	  signoff run signoff/tripler.toml || rc=1; \
	  wait $$p1 || rc=1; echo "--- signoff run signoff/pi.toml"; cat build/signoff.pi.log; \
	  wait $$p2 || rc=1; echo "--- signoff run signoff/xor3.toml"; cat build/signoff.xor3.log; \
	  exit $$rc

# The layout pictures in doc/plots/ (KLayout's Python module, the kit's layer colours), from make layout.
layout-plots: layout
	$(PYTHON) doc/plot_layout.py pi
	$(PYTHON) doc/plot_layout.py xor3

test: netlist pytest signoff
	@echo "--- signoff/pending: the figures not met yet and the parts not built yet"
	@cat signoff/pending

clean:
	rm -rf build
