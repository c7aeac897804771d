# ----------------------------------------------------------------------
# Makefile  builds twiller from source and runs its checks
# ----------------------------------------------------------------------

CELLS      := bias ota cal_switch latch
XSCHEM     ?= xschem
MAGIC      ?= magic
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
SIGNOFF    ?= signoff
PYTHON     ?= python3
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
XSCHEM_RUN := $(XSCHEM) -n -s -q -x --tcl 'set undo_type memory' --rcfile xschem/xschemrc

.PHONY: all netlists subckts decks schematics layout plots records sim test tools clean crossings mismatch headroom
all: netlists subckts rtl layout decks

include rtl/build.mk
include flow/flow.mk
include xschem/plot.mk

# ---- tools -----------------------------------------------------------
REQUIRED := $(XSCHEM) ngspice $(IVERILOG) $(SIGNOFF) $(PYTHON) $(MAGIC)
tools:
	@for tool in $(REQUIRED); do \
	  command -v $$tool >/dev/null || { echo "make: $$tool is missing; run .ci/run or install it"; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "make: PDK_ROOT does not hold sky130A"; exit 1; }

# ---- schematics and netlists -----------------------------------------
# The bias, ota, cal_switch and latch sheets are drawn in xschem. The trim
# DAC array is regular, so trim_dac.py writes its sheet and symbol, and
# make schematics reruns it. The netlists are taken from the sheets.
schematics:
	cd xschem && $(PYTHON) trim_dac.py .

netlists: tools $(NETLISTS)

build/xschem/ota.spice: xschem/trim_dac.sch

build/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM_RUN) -o build/xschem $<
	@test -s $@ || { echo "make: xschem wrote no netlist for $<"; exit 1; }

# ---- subcircuit netlists ---------------------------------------------
# The decks of signoff/ota.toml include bias, cal_switch and latch
# themselves, so their top-level netlists are turned into subcircuits.
SUBCKTS := $(filter-out build/subckt/ota.spice,$(CELLS:%=build/subckt/%.spice))

subckts: $(SUBCKTS)

build/subckt/%.spice: build/xschem/%.spice
	@mkdir -p build/subckt
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< >$@
	@grep -q '^\.ends' $@ || { echo "make: no subcircuit in $<"; exit 1; }

# ---- generated benches -----------------------------------------------
# cc_loop runs on a copy of the ota whose Cc top plate is cut from vc for a
# return-ratio probe, which no deck can do inside a listed cell. One copy is
# taken from the sheet and one from the drawn ota's extraction, which
# signoff extract writes after its LVS.
decks: build/bench/cc_loop.spice build/bench/cc_loop_extracted.spice

CC_LOOP_INPUTS := netlist/twiller_analog.spice bench/loop.spice bench/cc_loop_deck.py

build/bench/cc_loop.spice: build/xschem/ota.spice $(CC_LOOP_INPUTS)
	$(PYTHON) bench/cc_loop_deck.py $< netlist/twiller_analog.spice bench/loop.spice $@

build/bench/cc_loop_extracted.spice: build/extracted/ota.spice $(CC_LOOP_INPUTS)
	$(PYTHON) bench/cc_loop_deck.py $< netlist/twiller_analog.spice bench/loop.spice $@ "the ota's extraction"

build/extracted/ota.spice: build/layout/ota.gds build/xschem/ota.spice signoff/ota.toml
	@rm -f $@
	$(SIGNOFF) extract signoff/ota.toml ota
	@test -s $@ || { echo "make: signoff extract wrote no netlist for ota"; exit 1; }

# ---- layout ----------------------------------------------------------
# Magic draws the ota with the kit's device generators; its log is kept
# beside the GDS because Magic exits 0 after a Tcl error.
MAGIC_RUN := $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ota.gds

build/layout/ota.gds: layout/ota.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC_RUN) layout/ota.tcl </dev/null >build/layout/ota.log 2>&1
	@grep -q '^ota: ' build/layout/ota.log && test -s $@ || { tail -20 build/layout/ota.log; echo "make: Magic did not draw ota"; exit 1; }

# ---- plots and model records ----------------------------------------
# Both simulate what they show: the plots run the model, step and system
# benches, and the records fit the model afresh at each corner.
plots: all doc/ota_layout.png doc/ota_schematic.png build/before/recovery.ok
	$(PYTHON) plots/plots.py --out build/plots --doc doc \
	  --before build/before/build/recovery/spec/system/ss_cold --before-name "revision B, $(BEFORE_REV)"

# The recovery plot sets the power-up at ss_cold beside the same run of
# revision B, which is checked out at its commit, built and simulated there.
BEFORE_REV ?= 097a0b7

build/before/recovery.ok:
	rm -rf build/before && git worktree prune
	git worktree add --detach build/before $(BEFORE_REV)
	$(MAKE) -C build/before all
	cd build/before && $(SIGNOFF) sim signoff/twiller.toml system --corner ss_cold -j 1 \
	  --out build/recovery > build/recovery.log 2>&1 || { tail -20 build/recovery.log; exit 1; }
	touch $@

doc/ota_layout.png: build/layout/ota.gds layout/plot.py
	$(KLAYOUT_PY) layout/plot.py build/layout/ota.gds $@

records: all
	$(PYTHON) -m twiller.records --out build/records --record doc/records/model.md

# ---- whole circuit at tt ---------------------------------------------
# signoff writes to a log first and make exits with signoff's own status.
# The rows and the verdict after them are printed, or the log's tail when
# signoff stopped before any row.
SIM_JOBS ?= 2
SIM_OUT  ?= build/sim

sim: all
	@mkdir -p $(dir $(SIM_OUT))
	$(SIGNOFF) sim signoff/twiller.toml system --corner tt -j $(SIM_JOBS) --out $(SIM_OUT) >$(SIM_OUT).log 2>&1; \
	status=$$?; \
	if grep -q '^row ' $(SIM_OUT).log; then awk '/^row /{rows=1} rows' $(SIM_OUT).log; else tail -20 $(SIM_OUT).log; fi; \
	exit $$status

# ---- tests, as CI runs them ------------------------------------------
test: all
	$(PYTHON) -m pip install --quiet -r requirements.txt
	$(PYTHON) -m pytest tests

# ---- sweeps: crossings, mismatch and headroom ------------------------
# Each signoff sim gets its own out folder, since signoff refuses a second
# run in a folder that is in use. -j is always given, because signoff sim
# otherwise takes every core for samples.
SWEEP_CONFIG     := sweeps/crossings.toml
SWEEP_JOBS       := 2
CROSSINGS        := ss_lo ff_lv ss_hot ff_cold
CROSSING_BENCHES := loop cc_loop cc_loop_extracted psrr step startup trim system
SWEEP_CORNERS    := tt ss_cold ff_hot $(CROSSINGS)
CROSSING_RUNS    := $(foreach corner,$(CROSSINGS),$(CROSSING_BENCHES:%=%.$(corner))) \
                    $(SWEEP_CORNERS:%=loop_estimate.%)
HEADROOM_RUNS    := $(SWEEP_CORNERS:%=headroom.%)
MISMATCH_BENCHES := offset cal_pos cal_neg trim
MISMATCH_CORNERS ?= tt ss_cold ff_hot
SAMPLES          ?= 30
MISMATCH_RUNS    := $(foreach corner,$(MISMATCH_CORNERS),$(MISMATCH_BENCHES:%=%.$(corner)))
RUN_BENCH         = $(basename $*)
RUN_CORNER        = $(patsubst .%,%,$(suffix $*))

# The records are written even when runs fail, and make then exits with
# the records script's status.
crossings: all
	rm -rf build/sweeps/crossings && mkdir -p build/sweeps/crossings
	date -u +%s > build/sweeps/crossings/started
	$(MAKE) -j$(SWEEP_JOBS) $(CROSSING_RUNS:%=build/sweeps/crossings/%.rc)
	$(PYTHON) sweeps/summary.py crossings build/sweeps/crossings doc/records/crossings.md \
	  $(CROSSING_RUNS) --command "make crossings"

headroom: all build/sweeps/headroom.spice
	rm -rf build/sweeps/headroom && mkdir -p build/sweeps/headroom
	date -u +%s > build/sweeps/headroom/started
	$(MAKE) -j$(SWEEP_JOBS) $(HEADROOM_RUNS:%=build/sweeps/headroom/%.rc)
	$(PYTHON) sweeps/summary.py headroom build/sweeps/headroom doc/records/headroom.md \
	  $(SWEEP_CORNERS) --command "make headroom"

# signoff runs the samples of one sim two at a time, so the sims go one by one.
mismatch: all
	rm -rf build/sweeps/mismatch && mkdir -p build/sweeps/mismatch
	date -u +%s > build/sweeps/mismatch/started
	$(MAKE) -j1 $(MISMATCH_RUNS:%=build/sweeps/mismatch/%.rc)
	$(PYTHON) sweeps/summary.py mismatch build/sweeps/mismatch doc/records/mismatch.md \
	  $(MISMATCH_RUNS) --samples $(SAMPLES) \
	  --command "make mismatch SAMPLES=$(SAMPLES) MISMATCH_CORNERS='$(MISMATCH_CORNERS)'"

build/sweeps/headroom.spice: build/xschem/ota.spice bench/loop.spice sweeps/headroom_deck.py
	$(PYTHON) sweeps/headroom_deck.py $< bench/loop.spice $@

# The estimate loads stand in for the layout, so loop_estimate runs on the
# ota sheet while the other benches take the drawn ota's extraction.
build/sweeps/crossings/%.rc:
	$(SIGNOFF) sim $(SWEEP_CONFIG) $(RUN_BENCH) --corner $(RUN_CORNER) -j 1 \
	  $(if $(filter loop_estimate,$(RUN_BENCH)),--schematic) \
	  --out build/sweeps/crossings/$* > build/sweeps/crossings/$*.log 2>&1; echo $$? > $@

build/sweeps/headroom/%.rc:
	$(SIGNOFF) sim $(SWEEP_CONFIG) $(RUN_BENCH) --corner $(RUN_CORNER) -j 1 --schematic \
	  --out build/sweeps/headroom/$* > build/sweeps/headroom/$*.log 2>&1; echo $$? > $@

build/sweeps/mismatch/%.rc:
	$(SIGNOFF) sim signoff/twiller.toml $(RUN_BENCH) --corner $(RUN_CORNER) --samples $(SAMPLES) \
	  -j $(SWEEP_JOBS) --out build/sweeps/mismatch/$* > build/sweeps/mismatch/$*.log 2>&1; echo $$? > $@

clean:
	rm -rf build
