SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MT_CAL_TARGET ?=

.PHONY: all logic sim layout model test signoff check clean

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

model:
	@echo "make model: the model is not built yet (listed in signoff/pending)" >&2
	@exit 1

test:
	$(PYTHON) -m pytest -q tests

signoff: logic
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
