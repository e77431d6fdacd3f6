# Slorq: the entry points. `make help` lists them.
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= osc
CORNER ?= typical
PY ?= python3
comma := ,

# $(call follow,BENCH,CORNERS,OUT,ENV): `signoff sim signoff/slorq.toml BENCH
# --corner CORNERS --out OUT`, with ENV (assignments) set, in the background;
# meanwhile each corner's bench log (OUT/spec/BENCH/CORNER/command.log: the
# loop bench's stage lines and the closed loop's progress, a command bench's
# figures) is shown as it grows, each line headed by the bench and corner;
# then signoff's own output (kept in OUT.txt). Fails as signoff does; an
# interrupt stops signoff and its runs. (A deck bench writes no such log:
# only signoff's output is shown, at the end.)
follow = rm -rf $3; mkdir -p $(dir $3); \
	echo "$(strip $4 signoff sim signoff/slorq.toml $1 --corner $2 --out $3): the bench's log as it grows, then signoff's output"; \
	$4 signoff sim signoff/slorq.toml $1 --corner $2 --out $3 > $3.txt 2>&1 & pid=$$!; \
	trap 'kill $$pid 2>/dev/null; wait $$pid; exit 130' INT TERM; \
	for c in $(subst $(comma), ,$2); do \
	  tail -q -n +1 -F --pid=$$pid $3/spec/$1/$$c/command.log 2>/dev/null | sed -u "s/^/[$1 $$c] /" & \
	done; \
	wait $$pid; rc=$$?; wait; cat $3.txt; exit $$rc

.PHONY: all setup loop test unit signoff sim plots help lint logic reset-test regmap rn-test rn-step params loop-range loop-pvt loop-presets bringup noise-plot flow layout layout-png pvt

## all: the main job: the closed loop on transistors at the typical corner, printing its figures (builds the pump's layout first; shows the bench's stages and, every 50 s, the closed loop's simulated time)
all: loop

## setup: install the Python packages that the project imports
setup:
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt

loop: setup layout
	@$(call follow,loop,typical,build/sim/loop-typical)

## test: what CI runs: the logic's lint and the pump's layout from its script, then the measurement, model and logic tests beside signoff run on each configuration
# The tests (unit, rn-test: about 4 minutes of one core) run beside the
# sign-off runs, not before them: they share no file, and the sign-off's
# longest path (the three closed loops) starts at once. Two sub-makes side
# by side, each serial (no -j: a make's -j and job server reach every make
# that its recipes start, signoff's fault builds among them); this waits
# for both and fails if either fails.
test: setup lint layout
	@$(MAKE) --no-print-directory unit rn-test & tests=$$!; \
	$(MAKE) --no-print-directory signoff; rc=$$?; \
	wait $$tests || rc=1; exit $$rc

unit: layout
	$(PY) -m pytest -q tests

# Each configuration's whole run: its output streamed with the
# configuration's name in front of each line, each whole log in
# build/signoff-NAME.log, and each run's wall, user and system seconds (bash's
# `time`: the run and every process it started and waited for) in
# build/signoff-NAME.time, which .ci/run reports; fails if any run fails.
# Order (docs/failures/loop-run-time.md, docs/failures/ci-under-load.md):
# signoff runs a configuration's benches in the order of its limits file's
# rows, each row's corners in order, at most -j at a time (default: the
# machine's cores), and the three loop benches of slorq.toml, the whole
# run's longest path, are its 8th to 10th runs (after osc x 3, model x 3
# and noise); so slorq.toml gets -j $(SLORQ_JOBS), at least 10, and every
# bench up to the last loop starts at once. Beside it, the other
# configurations (cp.toml, vco.toml: the drawn blocks alone)
# run one after another at the normal priority, each with
# -j $(OTHER_JOBS): they wait on nothing of slorq.toml, and on a loaded
# machine a run at the normal priority gets its share of the cores, where
# one at nice 19 got next to nothing and reached its time-out (the pump
# bench and the model bench in a run beside five other processes). With
# the loops (three runs) and this chain (two) the machine's other cores go
# to slorq.toml's other benches; its command benches model and noise run
# at nice 10 (model/spice_run.py), below the loops but not starved.
# The second mode's configuration, ssc.toml, is a third branch beside both
# (-j $(SSC_JOBS)): its bench ssc characterises every block at each of its
# three corners, as slorq.toml's bench model does, and runs the
# phase-switching stage's bench beside it (about 20 to 40 minutes a corner
# on a loaded machine); in the chain after cp.toml and vco.toml it would end
# far after slorq.toml.
SIGNOFF_MAIN := signoff/slorq.toml
SIGNOFF_SSC := signoff/ssc.toml
SLORQ_JOBS ?= $(shell n=$$(nproc); echo $$(( n > 10 ? n : 10 )))
OTHER_JOBS ?= 2
SSC_JOBS ?= 4
signoff:
	@mkdir -p build; rm -f build/signoff-*.time; 	one() { n=$$(basename $$1 .toml); ( TIMEFORMAT="%R %U %S"; 	  { time ( set -o pipefail; signoff run $$2 $$1 2>&1 | tee build/signoff-$$n.log | sed -u "s/^/[$$n] /" ) ; } 2> build/signoff-$$n.time ); }; 	one $(SIGNOFF_MAIN) "-j $(SLORQ_JOBS)" & main=$$!; 	one $(SIGNOFF_SSC) "-j $(SSC_JOBS)" & ssc=$$!; 	( rc=0; for c in $(filter-out $(SIGNOFF_MAIN) $(SIGNOFF_SSC),$(CONFIGS)); do one $$c "-j $(OTHER_JOBS)" || rc=1; done; exit $$rc ) & rest=$$!; 	rc=0; wait $$main || rc=1; wait $$ssc || rc=1; wait $$rest || rc=1; exit $$rc

## sim: one bench at one corner through signoff (make sim BENCH=osc CORNER=typical), the bench's log shown as it grows
sim: layout
	@$(call follow,$(BENCH),$(CORNER),build/sim/$(BENCH)-$(CORNER))

## plots: the datasheet's plots from the last whole run (make test), into docs/img
plots:
	for c in typical slow fast; do cp build/signoff/slorq/spec/loop/$$c/lock_transient.png docs/img/lock_$$c.png; done
	$(PY) benches/osc_plot.py build/signoff/slorq/spec/osc/typical docs/img/osc_tuning.png

LOGIC_RTL := rtl/slorq_regs_pkg.sv rtl/sync2.sv rtl/reset_sync.sv rtl/slorq_regs.sv rtl/apb_regs.sv rtl/lock_detect.sv rtl/band_search.sv rtl/sequencer.sv rtl/ssc_add.sv rtl/ssc_dsm.sv rtl/ssc_profile.sv rtl/ssc_ctrl.sv rtl/pll_ctrl.sv

## lint: the logic through Verilator's lint (-Wall) and Yosys's synthesis, then its clock-domain crossings (tb/cdc_check.py)
lint:
	verilator --lint-only -Wall --top-module pll_ctrl $(LOGIC_RTL)
	yosys -q -p "read_slang $(LOGIC_RTL); synth -top pll_ctrl"
	$(PY) tb/cdc_check.py --work build/cdc

## rn-test: known-answer benches of the real-number models, in Icarus and Verilator
rn-test: setup
	$(PY) tb/model/run_tests.py --work build/rn_tests

## rn-step: the real-number loop's phase step against the linear model
rn-step: setup
	$(PY) tb/model/rn_step.py --work build/rn_step

## logic: lint, synthesis, and the logic bench on the real-number models (typical)
logic: lint
	signoff sim signoff/slorq.toml logic --corner typical --out build/sim/logic

## bringup: the C bring-up code under Verilator against the logic and the real-number models (typical)
bringup:
	signoff sim signoff/slorq.toml bringup --corner typical --out build/sim/bringup

## noise-plot: the noise budget at slow, and its plot of phase noise by source (docs/img/phase_noise.png)
noise-plot: setup layout
	@$(call follow,noise,slow,build/noise-plot)
	$(PY) model/noise_plot.py build/noise-plot/spec/noise/slow/phase_noise.csv docs/img/phase_noise.png

## flow: the logic through the kit's stock OpenROAD flow (flow/run_flow.sh), routed, then timed at the slow and fast Liberty (about 11 minutes on one core)
flow:
	signoff sim signoff/slorq.toml flow --corner typical --out build/sim/flow

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

## layout: the charge pump drawn by layout/cp.tcl (build/layout/cp.gds, .mag), extracted (capacitance) and its parallel unit cells joined (build/layout/cp_ext.spice, the netlist signoff/cp.toml simulates)
layout: build/layout/cp_ext.spice

build/layout/cp.gds: layout/cp.tcl
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/cp.tcl < /dev/null

build/layout/cp_ext.spice: build/layout/cp.gds layout/cp_ext.tcl layout/merge_parallel.py
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/cp_ext.tcl < /dev/null
	$(PY) layout/merge_parallel.py build/layout/cp_flat.spice build/layout/cp_ext.spice

## layout-png: the layout's picture for the datasheet (docs/img/cp_layout.png)
layout-png: build/layout/cp.gds
	$(PYTHON_EXE) layout/layout_png.py build/layout/cp.gds docs/img/cp_layout.png 800

## reset-test: the Icarus reset test of the logic
reset-test:
	signoff sim signoff/slorq.toml reset --corner typical --out build/sim/reset

## regmap: regenerate the register map's SystemVerilog, C header and table from regmap/slorq_regs.toml
regmap:
	$(PY) regmap/gen_regs.py

## loop-range: the transistor loop at typical with references of 122 and 128 MHz, each with the band and code that the model's band search picks there (a longer sweep outside CI, about an hour a reference on one core)
loop-range: setup layout
	-@$(call follow,loop,typical,build/sim/loop-range-122e6,LOOP_FREF_HZ=122e6)
	-@$(call follow,loop,typical,build/sim/loop-range-128e6,LOOP_FREF_HZ=128e6)

## loop-pvt: the transistor loop at one combination of process, temperature and supply, COMBO=PROCESS/TEMP/VDD (e.g. make loop-pvt COMBO=ff/85/1.89): the whole characterisation there, the band and code that the logic on the model picks at 125 MHz, the closed loop (model/pvt.py loop; docs/pvt.md); records in build/dev/pvt (failures too); not in CI (29 minutes at ff, 85 C, 1.89 V here: 7 of characterisation on two ngspice runs, 20 of closed loop)
loop-pvt: setup layout
	$(MAKE) -f model/pvt.mk pvt-loop COMBO='$(COMBO)' $(if $(PVT_CELLS),PVT_CELLS='$(PVT_CELLS)')

## loop-presets: rerun the model bench at every corner and write the loop bench's preset bands (benches/loop_presets.json): the band that the logic on the model picks at 125 MHz
loop-presets: setup layout
	@# signoff sim exits non-zero where a row is missed; the bands are read all the same
	-@$(call follow,model,typical$(comma)slow$(comma)fast,build/presets)
	$(PY) model/loop_presets.py build/presets benches/loop_presets.json

## params: rerun the typical characterisation; write model/params_typical.json, the pump-current table, the models' typical include and the register map
params: setup layout
	@# signoff sim exits non-zero where a row is missed; the parameters are
	@# written all the same, and cp fails where they are not
	-@$(call follow,model,typical,build/params)
	cp build/params/spec/model/typical/params.json model/params_typical.json
	$(PY) model/pump_table.py --params model/params_typical.json --out regmap/pump_table.json
	$(PY) -m model.rn_params model/params_typical.json rtl/model/params_typical.svh
	$(MAKE) regmap

## pvt: development runs over the whole range of temperature and supply (model/pvt.mk, docs/pvt.md): the retime, div and pfd benches and the model bench at each process corner at -40 and 85 C and 1.71 and 1.89 V; some hours, not in CI (make pvt PVT_COMBOS="ss/-40/1.71 ff/85/1.89" for some)
pvt:
	$(MAKE) -f model/pvt.mk pvt $(if $(PVT_COMBOS),PVT_COMBOS="$(PVT_COMBOS)")

## help: this list
help:
	@grep -E '^## ' Makefile | sed 's/^## /  make /'

# ---------------------------------------------------------------- the drawn oscillator
# layout/vco.tcl draws cell vco (the core pairs and tail, the band bank, the
# varactors and their bias; the coil stays outside), layout/vco_ext.tcl
# extracts it flat (capacitance only) and merge_parallel.py joins its
# parallel fingers: build/layout/vco_ext.spice, the netlist that
# signoff/vco.toml simulates. `make layout` builds it beside the pump's.
.PHONY: layout-vco layout-vco-png
layout: build/layout/vco_ext.spice

## layout-vco: the oscillator drawn by layout/vco.tcl (build/layout/vco.gds, .mag), extracted (capacitance) and its parallel fingers joined (build/layout/vco_ext.spice)
layout-vco: build/layout/vco_ext.spice

build/layout/vco.gds: layout/vco.tcl
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/vco.tcl < /dev/null

build/layout/vco_ext.spice: build/layout/vco.gds layout/vco_ext.tcl layout/merge_parallel.py
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/vco_ext.tcl < /dev/null
	$(PY) layout/merge_parallel.py build/layout/vco_flat.spice build/layout/vco_ext.spice

## layout-vco-png: the oscillator's layout picture for the datasheet (docs/img/vco_layout.png)
layout-vco-png: build/layout/vco.gds
	$(PYTHON_EXE) layout/layout_png.py build/layout/vco.gds docs/img/vco_layout.png 900
