# Spolt: build and check.
#   make sim     the main job: the `sh` bench (the whole stage samples and holds a sine) at tt
#   make check   the measurement tests, then `signoff run` on each configuration in signoff/
#   make stim    regenerate the benches' generated stimulus (benches/inc/*_stim.sp)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim check test signoff stim bench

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
