# ============================================================================
# Makefile    husreg build, simulation and tests
# ============================================================================

CELLS    := husreg_bias husreg_ea husreg_ca husreg_pass husreg_div husreg_mode
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

DRAWN    := husreg_div husreg_ca husreg_bias
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)
PICTURES := $(DRAWN:%=doc/img/%.png)
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

SIGNOFF  := signoff
CONFIG   := signoff/husreg.toml

.PHONY: all layout pictures datasheet sim test signoff symbols wakeup-corners wakeup-seeds clean
.DELETE_ON_ERROR:

MODEL    := build/model/husreg.osdi

all: $(NETLISTS) $(LAYOUTS) $(MODEL)

layout: $(LAYOUTS)

# netlists
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/xschem/$*.log; rm -f $@; exit 1; }

# layouts, drawn by Magic in batch inside build/layout
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl </dev/null >$*.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS for $*"; tail -n 30 build/layout/$*.log; exit 1; }

# behavioural model, compiled for ngspice
$(MODEL): model/husreg.va
	@mkdir -p build/model
	openvaf $< -o $@ >build/model/husreg.log 2>&1 || { cat build/model/husreg.log; exit 1; }

# pictures of the layouts for the documents; committed, so not part of all
pictures: $(PICTURES)

doc/img/%.png: build/layout/%.gds tools/layout_png.py
	@mkdir -p doc/img
	klayout -zz -r tools/layout_png.py -rd gds=$< -rd png=$@ \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# datasheet curves from the last sign-off run of the regulator; committed.
# FIGURES=wakeup draws only the figures named, for which a sim of their own
# benches is enough.
datasheet:
	tclsh tools/datasheet.tcl $(FIGURES)

# Wake-up at all five corners, both loads. The two worst corners, which the
# wake-up rows over seeds use, are recorded in signoff/wakeup_corners.txt.
wakeup-corners: all
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) enable --samples 0 --at en_start=0 --at iload=0,0.02 \
	    --out build/wakeup-corners > build/wakeup-corners.log 2>&1 || true
	tclsh tools/worst_corners.tcl build/wakeup-corners/spec/values.csv \
	    signoff/wakeup_corners.txt wakeup_peak:max wakeup_settle:max

# Wake-up over 30 seeds at the two recorded corners, at the three input
# levels and at EN edges of 1 us and 10 us. Too long for CI; the wake-up rows
# of the tables are recorded in doc/records/, misses too. en_start = 0 turns
# the bench's other rows into wake-ups as well, so they are left out.
wakeup-seeds: all
	@mkdir -p build doc/records
	$(SIGNOFF) sim $(CONFIG) enable --corner slow_cold,slow_hot --samples 30 \
	    --at en_start=0 --at iload=0,0.02 --at vdd=1.6,1.8,1.95 \
	    --out build/wakeup-levels > build/wakeup-levels.log 2>&1 || true
	$(SIGNOFF) sim $(CONFIG) enable --corner slow_cold,slow_hot --samples 30 \
	    --at en_start=0 --at iload=0,0.02 --at t_edge=1e-6,1e-5 \
	    --out build/wakeup-edges > build/wakeup-edges.log 2>&1 || true
	@for run in levels edges; do \
	    test -s build/wakeup-$$run/spec/table.md || { tail -20 build/wakeup-$$run.log; exit 1; }; \
	    { echo "Wake-up $$run over 30 seeds, written by make wakeup-seeds from signoff sim."; \
	      echo; head -n 2 build/wakeup-$$run/spec/table.md; \
	      grep 'after EN rises' build/wakeup-$$run/spec/table.md; } > doc/records/wakeup_$$run.md; \
	done

# start-up bench at typical, output voltage
# Rows are judged by signoff run; here a run that printed no figure fails.
sim: all
	-$(SIGNOFF) sim $(CONFIG) startup --corner typical > build/sim.log 2>&1
	@grep -q '^startup typical .*vout_mv=' build/sim.log || { cat build/sim.log; exit 1; }
	@sed -n -E 's/^startup typical (.*): .*vout_mv=([0-9.]+).*peak_mv=([0-9.]+).*/VOUT \2 mV, peak \3 mV at \1/p' build/sim.log
	@grep '^row ' build/sim.log

test: all
	tclsh tests/run.tcl
	tclsh tests/model.tcl
	tclsh tests/datasheet.tcl
	tclsh tests/corners.tcl

signoff: all
	$(SIGNOFF) run $(CONFIG)

# box symbols from the schematics' pins; the .sym files are committed
symbols:
	tclsh xschem/symbols.tcl

clean:
	rm -rf build
