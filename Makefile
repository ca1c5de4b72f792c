SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MT_CAL_TARGET ?=

.PHONY: all logic sim layout model flow test signoff check check-cpu crossed search-ends top-reference ripple-terms curves plots clean

all: logic

logic:
	MT_CAL_TARGET=$(MT_CAL_TARGET) rtl/build.sh build/logic

sim: logic
	$(SIGNOFF) sim signoff/mautap.toml top --corner tt

layout:
	mkdir -p build/layout
	rm -f build/layout/mt_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/mt_core.tcl </dev/null
	test -s build/layout/mt_core.gds
	$(PYTHON_EXE) layout/mt_core_png.py build/layout/mt_core.gds doc/mt_core_layout.png

# block simulations at typical, then the model; the figures are printed
model: layout
	$(SIGNOFF) sim signoff/mautap.toml model --corner tt --out build/model

flow:
	flow/run.sh

test:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each into its own log, shown in order afterwards
signoff: logic layout
	@rm -rf build/runs; mkdir -p build/runs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/runs/$$name.log 2>&1; echo $$? > build/runs/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/runs/$$name.log; \
	  test "$$(cat build/runs/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the test command with the CPU time of every process recorded, by run folder
check-cpu:
	$(PYTHON) benches/cpu_record.py --out build/cpu/check.csv -- $(MAKE) check

# crossings of the locked corners, run by hand and recorded in doc/design_notes.rst
CROSSED := ss_high_supply ff_low_supply ss_passives_low ff_passives_high
crossed: logic layout
	@set -e; for corner in $(CROSSED); do for bench in dline ripple; do \
	  $(SIGNOFF) sim signoff/crossed/mautap_crossed.toml $$bench --corner $$corner --out build/crossed/$$bench-$$corner; \
	done; done

# top at every corner with the answer forced to each end of the code range,
# run by hand and recorded in doc/search_ends.rst
search-ends: logic layout
	$(PYTHON) benches/search_ends.py

# top with its simulator setting and a tight reference at the corners given,
# run by hand and recorded in doc/top_reference.rst
CORNERS ?= tt,ss,ff
top-reference: logic layout
	$(PYTHON) benches/top_reference.py --corners $(CORNERS)

# the ripple span's three terms at every corner, run by hand and recorded in
# doc/ripple_terms.rst
ripple-terms: logic layout
	$(PYTHON) benches/ripple_terms.py --corners $(CORNERS)

# the datasheet's delay curve, outside CI
curves: logic layout
	@set -e; for corner in tt ss ff; do \
	  $(SIGNOFF) sim signoff/curves/mautap_curves.toml sweep --corner $$corner --out build/curves/sweep-$$corner; \
	done

# the datasheet's plots, from the curves and the last sign-off run
plots:
	$(PYTHON) doc/plots.py build/signoff/mautap build/curves/sweep-tt build/curves/sweep-ss build/curves/sweep-ff

clean:
	rm -rf build
