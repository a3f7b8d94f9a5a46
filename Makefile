# ----------------------------------------------------------------------------
# Makefile   Build, test and sign-off of the Havris stage
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/havris.toml
KIT_HD  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL    := build/ctrl

.PHONY: all setup ctrl ctrl-flow layout layout-png test typical signoff check ron comp-mc blocks crossings \
        model-records model-mc datasheet-plots frozen-drift clean

all: ctrl layout

# == Test controller =========================================================
# Synthesised to sky130_fd_sc_hd and written as a subcircuit of kit cells.
# The same netlist is compiled with the kit cells' Verilog models for the
# testmode bench, where it runs in Icarus under ngspice d_cosim.

KIT_HD_V := $(KIT_HD)/verilog

ctrl: $(CTRL)/havris_ctrl.spice $(CTRL)/havris_ctrl.vvp

$(CTRL)/cells.lib: $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p $(CTRL)
	cp $< $@

$(CTRL)/havris_ctrl.json: rtl/havris_ctrl.sv rtl/synth.ys $(CTRL)/cells.lib
	TMPDIR=/tmp yosys -q -l $(CTRL)/synth.log -s rtl/synth.ys

$(CTRL)/havris_ctrl.spice: $(CTRL)/havris_ctrl.json tools/ctrl_spice.py
	$(PYTHON) tools/ctrl_spice.py $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice $@

# havris_ctrl.v comes from the same Yosys run as the JSON netlist. The
# 0.1 ns unit delay orders the flip-flops of a shift register.
$(CTRL)/havris_ctrl.vvp: rtl/havris_ctrl_cosim.v $(CTRL)/havris_ctrl.json
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.1' -s havris_ctrl_cosim -o $@ \
	    rtl/havris_ctrl_cosim.v $(KIT_HD_V)/primitives.v $(KIT_HD_V)/sky130_fd_sc_hd.v $(CTRL)/havris_ctrl.v

# The controller through the stock flow, RTL to routed GDS on two cores
# (about three minutes). The run and its logs stay in build/ctrl_flow.

ctrl-flow:
	SIGNOFF_DIR=build/ctrl_flow $(PYTHON) tools/ctrl_flow.py

# == Drawn core ==============================================================
# layout/draw_core.py draws havris_ota and havris_capdac with klayout.db,
# which the kit's Python ($PYTHON_EXE) carries. The GDS stays in build/.
# Always redrawn (about 3 s), so a changed script or a planted fault in a
# copy of it is never hidden by an older GDS.

KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
GDS        := build/gds

layout:
	$(KLAYOUT_PY) layout/draw_core.py $(GDS)

# The committed pictures of the drawn cells, with their sizes and areas
layout-png: layout
	mkdir -p doc/img
	for cell in havris_ota havris_capdac; do \
	    $(KLAYOUT_PY) tools/layout_png.py $(GDS)/$$cell.gds doc/img/$$cell.png 900 || exit 1; \
	done

# == Python packages =========================================================
# What the measurements, tools and tests import, from requirements.txt. Quick
# once they are there, so every target that runs Python asks for them.

setup:
	@PIP_ROOT_USER_ACTION=ignore PIP_DISABLE_PIP_VERSION_CHECK=1 \
	    $(PYTHON) -m pip install -q -r requirements.txt

# == Tests and sign-off ======================================================

test: setup
	$(PYTHON) -m pytest -q tests

# The stage at typical: power, settling, residue and THD, side by side
# (longest first), each row printed with its limit and margin
TYPICAL       := thd residue settle power
TYPICAL_CORES ?= 4

typical: setup ctrl layout
	@$(PYTHON) tools/typical.py --cores $(TYPICAL_CORES) build/typical $(TYPICAL)

signoff: ctrl layout
	signoff run $(CONFIG)

# == Block benches outside CI ================================================

ron: ctrl layout
	signoff sim $(CONFIG) bsw_ron --corner ss_cold

comp-mc: ctrl layout
	signoff sim $(CONFIG) comp --corner ss_cold --samples 300

# Each block bench at the three locked corners, one run at a time, on the
# drawn cells as extracted: ota_ac and ota_op on havris_ota, capdac_ron and
# decode on havris_capdac (the other cells have no layout). The extracted
# devices are renumbered, so no bench reads a device by name: ota_op takes
# each Vdsat from a replica of the drawn finger driven by the OTA's node
# voltages. Every run keeps its folder, build/blocks/BENCH.CORNER.
BLOCK_BENCHES := ota_ac ota_op bsw_track bsw_stress capdac_ron decode comp clkgen

blocks: ctrl layout
	for bench in $(BLOCK_BENCHES); do \
	    for corner in tt ss_cold ff_hot; do \
	        signoff sim $(CONFIG) $$bench --corner $$corner --out build/blocks/$$bench.$$corner || exit 1; \
	        $(PYTHON) tools/bench_times.py build/blocks/$$bench.$$corner/report.json; \
	    done; \
	done

# Drift of a frozen hold at ff_hot with the test gates closed, without and
# with mismatch (doc/notes/frozen-hold-drift.md), about 40 min on two cores

frozen-drift: ctrl layout
	signoff sim $(CONFIG) frozen_drift --corner ff_hot --out build/frozen/nominal
	signoff sim $(CONFIG) frozen_drift --corner ff_hot --samples 6 -j 2 --out build/frozen/mismatch

# Each block's shortest bench at the crossings of benches/crossings.toml, on
# the drawn cells as extracted (the file includes signoff/havris.toml and so
# its layouts). A bench that fails at one crossing does not stop the others,
# so the whole record is made before the target fails.
CROSSINGS        := ff_hot_1v4,ss_hot_1v4,ff_cold_1v6,ss_cold_low_rc,ff_hot_high_rc
CROSSING_BENCHES := ota_ac ota_op bsw_ron capdac_ron comp clkgen decode
CROSSING_CORES   ?= 2

crossings:
	status=0; \
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim -j $(CROSSING_CORES) benches/crossings.toml $$bench --corner $(CROSSINGS) || status=1; \
	    $(PYTHON) tools/bench_times.py build/signoff/crossings.sim.$$bench/report.json; \
	done; \
	exit $$status

# == Long records of the model ==============================================
# The model bench at each corner, then SNDR against level and frequency and
# a code-density ramp on each corner's parameters. Written to doc/model/
# whether a record passes or fails.

MODEL_CORNERS := tt ss_cold ff_hot

model-records: ctrl layout
	status=0; \
	for corner in $(MODEL_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --out build/model-records/$$corner || status=1; \
	done; \
	$(PYTHON) -m havris.model records $(foreach corner,$(MODEL_CORNERS),build/model-records/$(corner)/spec/model/$(corner)/parameters.json) \
	    --out doc/model || status=1; \
	exit $$status

# A seeded Monte Carlo of the model at ss_cold: MIM unit mismatch in the
# array and comparator offsets at the sigmas of comp-mc, each draw's SNDR and
# step errors, recorded in doc/model/mc_ss_cold.md with each draw in its CSV.
# The model bench runs first (5 to 15 min on one core); the draws take under
# a minute.

MC_DRAWS ?= 1000
MC_SEED  ?= 1

model-mc: ctrl layout
	signoff sim $(CONFIG) model --corner ss_cold --out build/model-mc
	$(PYTHON) -m havris.model mc build/model-mc/spec/model/ss_cold/parameters.json \
	    --draws $(MC_DRAWS) --seed $(MC_SEED) --out doc/model

# == Datasheet figures =======================================================
# Drawn into doc/img from a finished sign-off run. The loop-gain figure reads
# the havris_ota run beside RUN, and the model figure the records above.

RUN   ?= build/signoff/havris
MODEL ?= doc/model

datasheet-plots: setup
	$(PYTHON) tools/datasheet_plots.py $(RUN) doc/img --model $(MODEL)

clean:
	rm -rf build

# == Whole check: the README's test command ==================================
# Fails on a failed test or SIGNOFF FAIL; prints what is still pending.

check: setup ctrl layout
	$(PYTHON) -m pytest -q tests
	failed=0; \
	for config in $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml)); do \
	    start=$$(date +%s); status=0; \
	    /usr/bin/time -f "%U %S" -o build/cpu.txt signoff run $$config || status=$$?; \
	    $(PYTHON) tools/bench_times.py build/signoff/$$(basename $$config .toml)/report.json; \
	    echo "$$config: $$(( $$(date +%s) - start )) s wall, $$(awk '{printf "%.0f", $$1 + $$2}' build/cpu.txt) s CPU with every child"; \
	    [ $$status -eq 0 ] || failed=$$status; \
	done; \
	echo "== Pending (signoff/pending) =="; \
	cat signoff/pending; \
	exit $$failed
