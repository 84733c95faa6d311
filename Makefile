# achene-bridge: build, benches and tests.
#   make rtl       the logic for ngspice's d_cosim: calctl (build/rtl/calctl_cosim.vvp) and the
#                  bench module that holds its RUN outputs (build/rtl/run_hold.vvp)
#   make demo      the cal and tone benches at typical, and the README's plot
#   make test      own tests (pytest), then signoff run on every configuration in signoff/
#   make layout    int1 drawn from the kit's Magic generators (layout/int1.tcl): build/layout/int1.gds
#   make layout-png  doc/int1_layout.png from that GDS (scripts/layout_png.py, KLayout's Python module)
#   make extracted the netlist that the benches simulate for int1: Magic's flat extraction of that GDS
#                  (build/magic/int1.spice) with parallel identical devices merged into one instance
#                  with m (scripts/merge_extracted.py): build/merged/int1.spice
#   make trtol1    outside CI: cal on mismatch seeds 1 to 9 and tone at tt with XSPICE's trtol at 1
#                  instead of CI's 7 (architecture, "Numerics"); records in build/signoff/trtol1-*
#   make logic     calctl's bench around the real-number model and its reset test in Icarus
#                  (benches/logic.py, the logic bench's command): build/logic
#   make flow      calctl through the kit's stock OpenROAD-flow-scripts on sky130_fd_sc_hd (flow/run.py,
#                  the flow bench's command): work folder build/flow, figures from the flow's reports
#   make crossings outside CI: every block bench once at each crossing of signoff/crossings.toml
#                  (specification, "crossings"), one signoff sim a case into build/signoff/xing-CASE
#                  (hbwidth on 2 seeds into xing-CASE-hbwidth); the table doc/crossings.md
#   make coldhot   outside CI: DR8's cold-to-hot run (signoff/coldhot.toml, benches/coldhot.py): cal at
#                  27 C on mismatch seeds 1 to COLDHOT_SAMPLES at tt, then each seed's code held from
#                  RUN at 27 C and at 85 C; records in build/signoff/coldhot
#   make currents  outside CI: each block's supply current in the whole driver in RUN, inputs at VCM
#                  (signoff/currents.toml, benches/currents.py) at the four corners, into
#                  build/signoff/currents-CORNER; the datasheet's block-current table
#   make model-records  outside CI: the model bench at CORNER (default tt), then the real-number
#                  model's THD+N against power (10 mW to clipping) and PSRR against frequency
#                  (100 Hz to 20 kHz) with its fitted parameters (scripts/model_records.py):
#                  build/model-records-CORNER/*.csv and doc/model_records.png
SHELL := /bin/bash
PYTHON ?= python3
RTL := rtl/calctl.sv rtl/calctl_cosim.sv

.PHONY: all rtl layout extracted layout-png demo test pytest signoff trtol1 crossings currents coldhot logic flow model-records clean
all: rtl layout extracted

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/int1.gds
build/layout/int1.gds: layout/int1.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl > build/layout/int1.log 2>&1 || { tail -20 build/layout/int1.log; exit 1; }
	@grep -q "INT1 bbox" build/layout/int1.log || { echo "layout: Magic did not finish int1"; tail -20 build/layout/int1.log; exit 1; }
	@grep "INT1 bbox" build/layout/int1.log

# Magic's netlist comes from `signoff extract` with the project's netlist switched off (int1_netlist
# empty); signoff/int1.toml and signoff/achene.toml then name the merged one (their int1_netlist)
INT1_SCHEMATIC := blocks/int1.spice blocks/ota2s.spice blocks/trimdac.spice
extracted: build/merged/int1.spice
build/merged/int1.spice: build/layout/int1.gds scripts/merge_extracted.py $(INT1_SCHEMATIC)
	signoff extract signoff/int1.toml int1 -D int1_netlist= -j 1 --to build/magic --out build/signoff/int1.magic
	$(PYTHON) scripts/merge_extracted.py build/magic/int1.spice $@ --cell int1

# $(PYTHON_EXE) is the Python with KLayout's module on this machine
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
layout-png: build/layout/int1.gds
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/int1.gds doc/int1_layout.png --width 900

rtl: build/rtl/calctl_cosim.vvp build/rtl/run_hold.vvp
build/rtl/calctl_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)
build/rtl/run_hold.vvp: benches/run_hold.v
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

demo: rtl
	signoff sim signoff/achene.toml cal --corner tt --samples 0
	signoff sim signoff/achene.toml tone --corner tt --samples 0
	$(PYTHON) scripts/plots.py cal build/signoff/achene.sim.cal/spec/cal/tt/cal.dat doc/cal_tt.png
	$(PYTHON) scripts/plots.py tone build/signoff/achene.sim.tone/spec/tone/tt/tone.dat doc/tone_tt.png

# signoff sim numbers samples from seed 1, so seeds 1 and 9 of the first cut's record come with 2-8.
# J ngspice runs at a time (one thread each); cal at 50 % duty only (the duty rows are not its subject).
J ?= 1
trtol1: rtl
	signoff sim signoff/achene.toml cal --corner tt --samples 9 --at duty=0.5 -D xtrtol=1 -j $(J) --out build/signoff/trtol1-cal
	signoff sim signoff/achene.toml tone --corner tt --samples 0 -D xtrtol=1 -j $(J) --out build/signoff/trtol1-tone

# The crossings (signoff/crossings.toml: slow and cold at 5.5 V, fast and hot at 4.5 V, passives
# against transistors). Each case's log ends with signoff sim's exit status (1 when a row is missed);
# the run goes on through every case, and scripts/crossings.py gathers signoff's row lines.
XING_CASES := ss_cold_hv ff_hot_lv ff_cold_rchigh ss_cold_rclow ss_hot_rclow
XING_BENCHES := int1 int2 trimdac trigen pwmcmp hbridge startup signcmp lsup bgr trimref
crossings: extracted
	mkdir -p build/signoff
	$(PYTHON) scripts/crossings.py stamp build/signoff/xing-stamp.txt
	@for case in $(XING_CASES); do \
	  echo "== crossing $$case"; \
	  signoff sim signoff/crossings.toml $(XING_BENCHES) --corner xing_$$case --samples 0 -j 2 \
	    --out build/signoff/xing-$$case > build/signoff/xing-$$case.log 2>&1; \
	  echo "signoff sim exit status: $$?" >> build/signoff/xing-$$case.log; \
	  signoff sim signoff/crossings.toml hbwidth --corner xing_$$case --samples 2 -j 2 \
	    --out build/signoff/xing-$$case-hbwidth > build/signoff/xing-$$case-hbwidth.log 2>&1; \
	  echo "signoff sim exit status: $$?" >> build/signoff/xing-$$case-hbwidth.log; \
	done
	$(PYTHON) scripts/crossings.py table signoff/crossings.toml build/signoff build/signoff/xing-stamp.txt \
	  doc/crossings.md $(XING_CASES)

CURRENT_CORNERS := tt ss_cold ss_hot ff_cold
currents: rtl extracted
	@for corner in $(CURRENT_CORNERS); do \
	  signoff sim signoff/currents.toml currents --corner $$corner --samples 0 -j 1 \
	    --out build/signoff/currents-$$corner || exit 1; \
	done

COLDHOT_SAMPLES ?= 3
coldhot: rtl extracted
	signoff sim signoff/coldhot.toml coldhot --corner tt --samples $(COLDHOT_SAMPLES) -j $(J) \
	  --out build/signoff/coldhot

logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) flow/run.py

# The model's longer records at one corner; MISMATCH: a1,b1,c1,a3,b3,c3 (fractions) for the PSRR
# sweep, by default the psrr bench's 3-sigma values at tt (scripts/model_records.py)
CORNER ?= tt
model-records:
	signoff sim signoff/achene.toml model --corner $(CORNER) --samples 0 -j 1 --out build/signoff/model-records-$(CORNER)
	$(PYTHON) scripts/model_records.py build/signoff/model-records-$(CORNER)/spec/model/$(CORNER)/tone/params.svh \
	  build/model-records-$(CORNER) $(if $(MISMATCH),--mismatch $(MISMATCH)) --plot doc/model_records.png

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout extracted
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/crossings.toml|*/currents.toml|*/coldhot.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config; \
	done

test: pytest signoff

clean:
	rm -rf build
