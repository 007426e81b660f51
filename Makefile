# avert-blocker: 4-path shifted channel-select filter, IHP SG13G2 sg13_lv.
# `make` builds every netlist and the logic from source into build/; nothing built is committed.

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC := $(CURDIR)/xschem/xschemrc
PYTHON   ?= python3
# Runs signoff starts at once: one a core. Each transient is single-threaded and CPU-bound;
# more runs than cores only stretch every run toward its time-out.
JOBS     ?= $(shell nproc)

# xschem/xschemrc sources the kit's xschemrc and adds xschem/ for the project's symbols.
# Leaf blocks (xschem) and the port order that the architecture fixes for each.
LEAVES := switch_bank bb_pair line_pre phase_gen phase_driver gm_slice cmfb cmfb_core shift_cell bias_dac sc_resistor strongarm
PORTS_switch_bank  := rfp rfn g1 g2 g3 g4 b1 b2 b3 b4 vss
PORTS_bb_pair      := a b vss
PORTS_line_pre     := rfp rfn done vdd vss
PORTS_phase_gen    := clk2x en p1 p2 p3 p4 vdd vss
PORTS_phase_driver := in out vdd vss
PORTS_gm_slice     := inp inn outp outn vtail vctl vdd vss
PORTS_cmfb         := s1 s2 s3 s4 vcm vctl vdd vss
PORTS_cmfb_core    := s1 s2 s3 s4 vcm vctl vdd vss
PORTS_shift_cell   := inp inn outp outn vtail vctl vdd vss
PORTS_bias_dac     := iref d0 d1 d2 d3 d4 d5 vtail vcm vdd vss
PORTS_sc_resistor  := a b ck1 ck2 vss
PORTS_strongarm    := inp inn clk outp outn vdd vss

NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists logic views layout mim-area drawn-views layout-png datasheet-plots sim tools-check test clean phase-path cal mismatch compression crossings cases whole-empty
all: netlists logic views layout

netlists: $(NETLISTS)

# xschem needs a HOME with a .xschem folder; `set undo_type memory` lets many runs start at once.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist build/xschem_home/.xschem
	@rm -f $@
	HOME=$(CURDIR)/build/xschem_home xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/netlist $< >build/netlist/$*.xschem.txt 2>&1
	@test -s $@ || { cat build/netlist/$*.xschem.txt; echo "xschem wrote no netlist for $*"; exit 1; }
	@got=$$(grep -m1 -i '^\.subckt' $@ | cut -d' ' -f3-); want="$(PORTS_$*)"; \
	  [ "$$got" = "$$want" ] || { echo "$*: ports '$$got', architecture wants '$$want'"; rm -f $@; exit 1; }

# Bench views of filter_core and cal_loop with one node split or brought out (benches/cmfb.sp,
# benches/noise.sp), written from spice/ so that they cannot fall out of step.
views: build/bench/core_brk.spice
build/bench/core_brk.spice: spice/filter_core.spice spice/cal_loop.spice tools/derive_views.py
	$(PYTHON) tools/derive_views.py build/bench

# The drawn blocks without their estimated wire loads, for the drawn core's LVS
# (signoff/core.toml): the extraction brings the real ones.
DRAWN := switch_bank gm_slice cmfb_core
drawn-views: $(DRAWN:%=build/netlist_drawn/%.spice)
build/netlist_drawn/%.spice: build/netlist/%.spice
	@mkdir -p build/netlist_drawn
	grep -v -i '^c' $< >$@
	@! grep -q -i '^c' $@

# The drawn core: Magic draws filter_core from layout/filter_core.tcl with the kit's
# generators into build/layout: the GDS (resistor implant layers added after Magic) and a
# flat extraction, whose fingers are merged for the core bench.
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
CORE_PORTS := rfp rfn p1 p2 p3 p4 vtail vcm vdd vss
layout: build/layout/filter_core.merged.spice drawn-views
build/layout/filter_core.gds: layout/filter_core.tcl layout/res_layers.py
	@mkdir -p build/layout
	@rm -f $@ build/layout/filter_core.ext.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/filter_core.tcl </dev/null >magic.log 2>&1
	@test -s $@ -a -s build/layout/filter_core.ext.spice || { tail -20 build/layout/magic.log; echo "magic wrote no layout"; exit 1; }
	$(KLAYOUT_PY) layout/res_layers.py $@
build/layout/filter_core.merged.spice: build/layout/filter_core.gds layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py build/layout/filter_core.ext.spice $@ "$(CORE_PORTS)"

# The picture of the core in doc/ (committed; written by layout/plot_layout.py).
layout-png: build/layout/filter_core.gds layout/plot_layout.py
	$(KLAYOUT_PY) layout/plot_layout.py $< doc/layout.png

# The datasheet's plots in doc/ (committed; written by tools/datasheet_plots.py) from the
# last `make test`'s sign-off run of signoff/filter.toml.
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py build/signoff/filter doc

# The Icarus image of sar_cal that ngspice's d_cosim loads (spice/sar_io.spice).
logic: build/logic/sar_cal_cosim.vvp
build/logic/sar_cal_cosim.vvp: rtl/sar_cal.sv rtl/sar_cal_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -s sar_cal_cosim -o $@ rtl/sar_cal.sv rtl/sar_cal_cosim.sv

# The main job: the whole circuit from reset at typical, f0 = 0.9 GHz, with clk2x running
# from the start (the benches let it arrive 50 ns before done), its figures and a plot of
# the response (build/sim/whole_response.png). About 20 minutes on one thread.
SIM_RUN := build/sim/run/spec/whole_clock/tt_f0_900000000.0
sim: tools-check all
	@mkdir -p build/sim
	sed -e 's/^\.param t_rst=20n t_ck=1.4u /.param t_rst=20n t_ck=0.2n /' benches/whole.sp >build/sim/whole_clock.sp
	grep -q '^\.param t_rst=20n t_ck=0.2n ' build/sim/whole_clock.sp
	signoff sim benches/cases/cases.toml whole_clock --corner tt --at f0=9e8 --out build/sim/run
	$(PYTHON) -m meas.plot_whole $(SIM_RUN) build/sim/whole_response.png

# The tools that `make sim` needs, checked before its long run.
tools-check:
	@for t in ngspice xschem iverilog vvp signoff; do \
	  command -v $$t >/dev/null || { echo "$$t not found: see the README's set-up"; exit 1; }; done
	@$(PYTHON) -c "import numpy, matplotlib" 2>/dev/null || \
	  { echo "numpy and matplotlib not found for $(PYTHON): see the README's set-up"; exit 1; }

# What CI runs: the build, the measurement tests, the logic benches, then the sign-off of
# every configuration in signoff/ (the limits files are included by them, not run).
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Each step's wall time goes to build/test/times.txt, each planted fault's too (from its run
# folder's first and last file); a failing test or SIGNOFF FAIL fails.
# The configurations run at once: the short one fills the cores that the long one leaves idle
# while its last runs finish. Each is given half as many runs again as there are cores: signoff
# shares -j among the faults (8 cores and three faults gave each fault two, so the model
# fault's four corners ran two at a time, 38 min at the end of the run).
SIGNOFF_JOBS ?= $(shell echo $$(( $(JOBS) * 3 / 2 )))
test: all
	@mkdir -p build/test; : >build/test/times.txt
	@t=$$(date +%s); rc=0; $(PYTHON) -m pytest -q tests || rc=$$?; \
	  echo "pytest: $$(( $$(date +%s) - t )) s" >>build/test/times.txt; exit $$rc
	@t=$$(date +%s); rc=0; sh tests/logic/run.sh || rc=$$?; \
	  echo "logic benches: $$(( $$(date +%s) - t )) s" >>build/test/times.txt; exit $$rc
	@for cfg in $(CONFIGS); do n=$$(basename $$cfg .toml); \
	  ( t=$$(date +%s); signoff run $$cfg -j $(SIGNOFF_JOBS) >build/test/signoff_$$n.txt 2>&1; \
	    echo $$? >build/test/signoff_$$n.rc; \
	    echo "signoff run $$cfg: $$(( $$(date +%s) - t )) s" >build/test/time_$$n.txt ) & done; wait
	@status=0; for cfg in $(CONFIGS); do n=$$(basename $$cfg .toml); \
	  cat build/test/signoff_$$n.txt; cat build/test/time_$$n.txt >>build/test/times.txt; \
	  for f in build/signoff/$$n/faults/*/; do [ -d "$$f" ] || continue; \
	    case $$(basename $$f) in clean-*) continue ;; esac; \
	    first=$$(find $$f -type f -printf '%Ts\n' | sort -n | head -n 1); \
	    last=$$(find $$f -type f -printf '%Ts\n' | sort -n | tail -n 1); \
	    echo "  fault $$n/$$(basename $$f): $$(( last - first )) s" >>build/test/times.txt; done; \
	  last=$$(tail -n 1 build/test/signoff_$$n.txt); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "signoff $$cfg: $$last (exit $$(cat build/test/signoff_$$n.rc))"; status=1 ;; esac; done; exit $$status

# Longer runs, outside CI; each keeps its printed result under build/ (and fails with
# the run) and, where said, writes a generated page in doc/.
# 16 fixed-seed mismatch draws of whole at 0.9 GHz, tt; doc/mismatch.md from the run.
mismatch: all
	@rc=0; signoff sim signoff/filter.toml whole --corner tt --at f0=9e8 --samples 16 -j $(JOBS) \
	  --out build/mismatch >build/mismatch.txt 2>&1 || rc=$$?; cat build/mismatch.txt; \
	  $(PYTHON) tools/runs_report.py mismatch build/mismatch/spec/whole doc/mismatch.md || rc=1; exit $$rc

# Each block's shortest bench once at the crossings of benches/crossings.toml (the
# skewed-device ones for the phase path alone); doc/crossings.md from the runs.
CROSSINGS := ff_hot_lv,ss_cold_pbcs,ff_cold_pwcs
crossings: all
	@rc=0; signoff sim benches/crossings.toml open_loop startup cmfb cal cal_offset phase_path \
	  --corner $(CROSSINGS) -j $(JOBS) --out build/crossings >build/crossings.txt 2>&1 || rc=$$?; \
	  signoff sim benches/crossings.toml phase_path --corner sf,fs -j $(JOBS) \
	  --out build/crossings_skew >>build/crossings.txt 2>&1 || rc=$$?; \
	  cat build/crossings.txt; \
	  $(PYTHON) tools/runs_report.py crossings build/crossings.txt doc/crossings.md || rc=1; exit $$rc

# Compression of the passband tone against the blocker's level (EMF a side 0.25 to 1.0 V:
# -5 to +7 dBm) at tt, 0.9 GHz; doc/datasheet_compression.png from the runs.
compression: all
	@rc=0; signoff sim signoff/filter.toml blocker --corner tt --at f0=9e8 --at v_b=0.25,0.5,0.71,1.0 \
	  -j $(JOBS) --out build/compression >build/compression.txt 2>&1 || rc=$$?; cat build/compression.txt; \
	  $(PYTHON) tools/datasheet_plots.py --compression build/compression doc || rc=1; exit $$rc

# The IP's MIM area counted from its netlists (the datasheet's figure).
mim-area: netlists
	$(PYTHON) tools/mim_area.py npath_analog

# The phase path alone at the four corners, 0.3 and 0.9 GHz (also part of the sign-off).
phase-path: all
	signoff sim signoff/filter.toml phase_path -j $(JOBS) --out build/phase_path

# The calibration block from reset at one corner (about a minute a bench): clock edges,
# both searches' codes, the calibration error, the forced comparator offset, G_m drift.
CORNER ?= tt
cal: all
	signoff sim signoff/filter.toml cal cal_offset cal_temp --corner $(CORNER) --out build/cal

# The review cases (benches/cases/), each a short deck at tt.
# P4 (frozen code): open_loop at one end of the temperature range holding the code that the
# cal bench finds at the other (cal, schematic, run of 23 December 2026).
CODE_SLOW_COLD ?= 55
CODE_SLOW_HOT ?= 55
# R2: one shift cell reversed; R9: no compensation nodes, against the filter as it is, at
# 0.3 and 0.9 GHz (each a patch on a copy of the project), open_loop at tt.
cases: all
	signoff sim benches/cases/cases.toml reset_mid_cal no_clkref cm_step --corner tt \
	  --at f0=9e8 -j 3 --out build/cases/run >build/cases.txt 2>&1; rc=$$?; cat build/cases.txt; exit $$rc
	signoff sim signoff/filter.toml open_loop --corner slow_hot --at f0=9e8 --at code=$(CODE_SLOW_COLD) \
	  --out build/cases/frozen_hot >build/cases_frozen_code.txt 2>&1; rc=$$?; cat build/cases_frozen_code.txt; exit $$rc
	signoff sim signoff/filter.toml open_loop --corner slow_cold --at f0=9e8 --at code=$(CODE_SLOW_HOT) \
	  --out build/cases/frozen_cold >>build/cases_frozen_code.txt 2>&1; rc=$$?; cat build/cases_frozen_code.txt; exit $$rc
	sh benches/cases/patched.sh no_compensation open_loop --corner tt --at f0=3e8,9e8 -j 2 \
	  >build/cases_no_compensation.txt 2>&1; rc=$$?; cat build/cases_no_compensation.txt; exit $$rc
	signoff sim signoff/filter.toml open_loop --corner tt --at f0=3e8,9e8 -j 2 --out build/cases/compensated \
	  >build/cases_compensated.txt 2>&1; rc=$$?; cat build/cases_compensated.txt; exit $$rc
	sh benches/cases/patched.sh reversed_cell open_loop --corner tt --at f0=9e8 \
	  >build/cases_reversed_cell.txt 2>&1; rc=$$?; cat build/cases_reversed_cell.txt; exit $$rc

# whole from empty nodes at slow_cold: no operating point, reset released after 1 us.
whole-empty: all
	@mkdir -p build/cases
	sed -e 's/^\.tran \(.*\)$$/.tran \1 uic/' \
	    -e 's/^\.param t_rst=20n t_ck=1.4u t_stop=1.85u$$/.param t_rst=1u t_ck=2.4u t_stop=2.85u/' \
	    benches/whole.sp >build/cases/whole_empty.sp
	grep -q '^\.param t_rst=1u' build/cases/whole_empty.sp
	signoff sim benches/cases/cases.toml whole_empty --corner slow_cold --at f0=9e8 \
	  --out build/cases/empty >build/cases/whole_empty.txt 2>&1; rc=$$?; cat build/cases/whole_empty.txt; exit $$rc

clean:
	rm -rf build
