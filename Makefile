# ----------------------------------------------------------------------------
# Makefile   Build, test and sign-off of the Havris stage
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/havris.toml
KIT_HD  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL    := build/ctrl

.PHONY: all ctrl test typical signoff check ron comp-mc blocks clean

all: ctrl

# == Test controller =========================================================
# Synthesised to sky130_fd_sc_hd and written as a subcircuit of kit cells

ctrl: $(CTRL)/havris_ctrl.spice

$(CTRL)/cells.lib: $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p $(CTRL)
	cp $< $@

$(CTRL)/havris_ctrl.json: rtl/havris_ctrl.sv rtl/synth.ys $(CTRL)/cells.lib
	TMPDIR=/tmp yosys -q -l $(CTRL)/synth.log -s rtl/synth.ys

$(CTRL)/havris_ctrl.spice: $(CTRL)/havris_ctrl.json tools/ctrl_spice.py
	$(PYTHON) tools/ctrl_spice.py $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice $@

# == Tests and sign-off ======================================================

test:
	$(PYTHON) -m pytest -q tests

# The stage at typical: residue, settling, THD and power
typical: ctrl
	for bench in residue settle thd power; do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

signoff: ctrl
	signoff run $(CONFIG)

# == Block benches outside CI ================================================

ron: ctrl
	signoff sim $(CONFIG) bsw_ron --corner ss_cold

comp-mc: ctrl
	signoff sim $(CONFIG) comp --corner ss_cold --samples 300

blocks: ctrl
	for bench in ota_ac ota_op bsw_track bsw_stress capdac_ron decode comp clkgen; do \
	    for corner in tt ss_cold ff_hot; do \
	        signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	    done; \
	done

clean:
	rm -rf build

# == Whole check: the README's test command ==================================
# Fails on a failed test or SIGNOFF FAIL; prints what is still pending.

check: ctrl
	$(PYTHON) -m pytest -q tests
	failed=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    start=$$(date +%s); status=0; \
	    signoff run $$config || status=$$?; \
	    $(PYTHON) tools/bench_times.py build/signoff/$$(basename $$config .toml)/report.json; \
	    echo "$$config: $$(( $$(date +%s) - start )) s"; \
	    [ $$status -eq 0 ] || failed=$$status; \
	done; \
	echo "== Pending (signoff/pending) =="; \
	cat signoff/pending; \
	exit $$failed
