SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MT_CAL_TARGET ?=

.PHONY: all logic sim layout model test signoff check clean

all: logic

logic:
	MT_CAL_TARGET=$(MT_CAL_TARGET) rtl/build.sh build/logic

sim: logic
	$(SIGNOFF) sim signoff/mautap.toml top --corner tt

layout:
	@echo "make layout: mt_core has no layout yet (listed in signoff/pending)" >&2
	@exit 1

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
