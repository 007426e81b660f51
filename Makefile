# avert-blocker: 4-path shifted channel-select filter, IHP SG13G2 sg13_lv.
# `make` builds every netlist and the logic from source into build/; nothing built is committed.

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC := $(CURDIR)/xschem/xschemrc
PYTHON   ?= python3

# xschem/xschemrc sources the kit's xschemrc and adds xschem/ for the project's symbols.
# Leaf blocks (xschem) and the port order that the architecture fixes for each.
LEAVES := switch_bank bb_cap phase_gen phase_driver gm_slice cmfb shift_cell bias_dac sc_resistor strongarm
PORTS_switch_bank  := rfp rfn g1 g2 g3 g4 b1 b2 b3 b4 vss
PORTS_bb_cap       := top vss
PORTS_phase_gen    := clk2x en p1 p2 p3 p4 vdd vss
PORTS_phase_driver := in out vdd vss
PORTS_gm_slice     := inp inn outp outn vtail vctl vdd vss
PORTS_cmfb         := s1 s2 s3 s4 vcm vctl vdd vss
PORTS_shift_cell   := inp inn outp outn vtail vctl vdd vss
PORTS_bias_dac     := iref d0 d1 d2 d3 d4 d5 vtail vcm vdd vss
PORTS_sc_resistor  := a b ck1 ck2 vss
PORTS_strongarm    := inp inn clk outp outn vdd vss

NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists logic sim test clean
all: netlists logic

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

clean:
	rm -rf build
