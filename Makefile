# Spolt: build and check.
#   make sim     the main job: the `sh` bench (the whole stage samples and holds a sine) at tt
#   make check   the measurement tests, then `signoff run` on each configuration in signoff/
#   make stim    regenerate the benches' generated stimulus (benches/inc/*_stim.sp)
#   make layout  draw the core, build/layout/spolt_core.gds (layout/core.py, the kit's PCells)
#   make layout-png  its picture, docs/layout_core.png
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim check test signoff stim bench layout layout-png

sim:
	signoff sim signoff/spolt.toml sh --corner tt --samples 0

# one bench at one corner while designing: make bench B=settle C=tt
B ?= sh
C ?= tt
bench:
	signoff sim signoff/spolt.toml $(B) --corner $(C) --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

check: test signoff

stim:
	$(PYTHON) benches/gen_stim.py

# KLayout's Python module with the kit's PCell library (tool notes: KLayout PCells)
KLAYOUT_PY ?= $(or $(PYTHON_EXE),$(PYTHON))
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT_PY) layout/core.py build/layout/spolt_core.gds

layout-png: layout
	$(KLAYOUT_PY) layout/png.py build/layout/spolt_core.gds docs/layout_core.png 300
