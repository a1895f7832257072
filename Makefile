# Spolt: build and check.
#   make sim     the main job: the `sh` bench (the whole stage samples and holds a sine) at tt
#   make check   the measurement tests, then `signoff run` on each configuration in signoff/
#   make stim    regenerate the benches' generated stimulus (benches/inc/*_stim.sp)
#   make layout  draw the core, build/layout/spolt_core.gds (layout/core.py, the kit's PCells)
#   make layout-png  its picture, docs/layout_core.png
#   make extract  Magic's extraction of the core (signoff extract), its fingers joined into
#                multi-finger devices, and the junctions of its signal-net n-wells added
#                (layout/wells.py): build/extracted/spolt_core.merged.spice
# Recorded runs outside CI (docs/review.md, "Recorded runs: headroom and long start-up"):
#   make headroom       boost, startup, gain, loop at the corners the locked ones do not
#                       reach (benches/extra/headroom.toml): build/headroom/summary.md
#   make startup-long   bias start-up with a 1 ms supply ramp and after a dip to 1.0 V, at
#                       the four locked corners: build/startup_long/summary.md
#   make sfdr1024       the whole stage's spectrum on a 1024-point record at 497/1024 fs, at
#                       tt (benches/extra/sfdr1024.toml; about an hour of one core): SFDR,
#                       SNDR, THD in build/sfdr1024/summary.md, the 1024 held samples in the
#                       run folder's held_1024.txt (build/sfdr1024/tt/spec/sfdr1024/tt/)
#   make margins        V_DS - V_DSsat of every MOS of spolt_core (schematic) at 0 and +-1 V
#                       differential output, at the four locked corners and the headroom
#                       cases (benches/extra/margins.toml): build/margins/summary.md, and
#                       each block's least margin with its device in build/margins/devices.md
#   make gain-curve     the gain bench at tt and slow with the output at -1 to +1 V in steps
#                       of 0.25 V (gain_curve = 1), no mismatch, and docs/gain_swing.png
#                       from it (GAIN_CURVE_RUN names the run on the figure; VIEW=--schematic
#                       for the core's schematic); about 1.5 run-minutes
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim check test signoff stim bench headroom startup-long sfdr1024 margins gain-curve layout layout-png extract

sim: extract
	signoff sim signoff/spolt.toml sh --corner tt --samples 0

# one bench at one corner while designing: make bench B=settle C=tt
B ?= sh
C ?= tt
bench: extract
	signoff sim signoff/spolt.toml $(B) --corner $(C) --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff: extract
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

check: test signoff

stim:
	$(PYTHON) benches/gen_stim.py

# Recorded runs (not part of `make check`). Each case is one `signoff sim` on 2 cores; a
# missed limit is recorded in the summary, a run that could not be made fails the target.
RECORD := $(PYTHON) benches/extra/recorded_run.py
HEADROOM_CASES := sf_3v0_m40,sf_3v0_85,sf_3v6_m40,sf_3v6_85,fs_3v0_m40,fs_3v0_85,fs_3v6_m40,fs_3v6_85,ss_3v6_85_rc_bcs,ff_3v0_m40_rc_wcs

headroom: extract
	$(RECORD) benches/extra/headroom.toml --out build/headroom --cases $(HEADROOM_CASES) \
	  --benches boost,startup,gain,loop --summary build/headroom/summary.md \
	  --title "Headroom run: sf, fs and the passive skews (D7, D8), extracted core, other leaves schematic"

startup-long:
	$(RECORD) benches/extra/startup_long.toml --out build/startup_long --cases tt,slow,fast,slow_cold \
	  --benches startup_ramp_1ms,startup_dip \
	  --summary build/startup_long/summary.md \
	  --title "Long start-up runs: 1 ms supply ramp and a dip to 1.0 V (D11), schematic"

sfdr1024: extract
	$(RECORD) benches/extra/sfdr1024.toml --out build/sfdr1024 --cases tt --benches sfdr1024 \
	  --summary build/sfdr1024/summary.md \
	  --title "Spectrum on a 1024-point record: 2 Vppd at 497/1024 fs, typical, extracted core, other leaves schematic"

# The core's device margins: a DC fixture on the core's schematic (whose device names
# `show` prints; at DC the capacitance-only extraction has the same operating point).
MARGIN_CASES := tt,slow,fast,slow_cold,$(HEADROOM_CASES)

margins:
	$(RECORD) benches/extra/margins.toml --out build/margins --cases $(MARGIN_CASES) \
	  --benches margins --summary build/margins/summary.md \
	  --title "Device margins of spolt_core (D8): V_DS - V_DSsat at 0 and +-1 V differential output, schematic"
	$(PYTHON) meas/margins_post.py --table build/margins build/margins/devices.md

GAIN_CURVE_RUN ?= make gain-curve, $(shell git rev-parse --short HEAD 2>/dev/null), $(shell date -u +%Y-%m-%d)
VIEW ?=
gain-curve: extract
	signoff sim signoff/spolt.toml gain --corner tt,slow --samples 0 --at gain_curve=1 -j 2 \
	  $(VIEW) --out build/gain_curve
	$(PYTHON) docs/plots.py --gain-curve build/gain_curve/spec \
	  --gain-curve-run "$(GAIN_CURVE_RUN)" --out docs

# The core's layout: KLayout's Python module ($$PYTHON_EXE) with the kit's PCell library
# (tool notes: KLayout PCells), or else the klayout application in batch mode.
KLAYOUT_PY ?= $(PYTHON_EXE)
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := build/layout/spolt_core.gds

# The kit's PCell library writes preprocessed modules under fixed names into the temporary
# folder and removes them again, so two layout builds at once (signoff's faults run in
# parallel) took each other's files: each build gets a temporary folder of its own.
layout:
	@tmp=$$(mktemp -d) || exit 1; \
	if [ -n "$(KLAYOUT_PY)" ]; then \
	  TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT_PY) layout/core.py $(GDS); \
	else \
	  mkdir -p $(dir $(GDS)) && TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/core.py -rd out=$(GDS); \
	fi; rc=$$?; rm -rf $$tmp; exit $$rc

layout-png: layout
	$(or $(KLAYOUT_PY),$(PYTHON)) layout/png.py $(GDS) docs/layout_core.png 300

# The benches simulate the drawn core: Magic's extraction (signoff extract, the netlist that
# signoff matches against the schematic) with each device's parallel fingers joined
# (layout/merge_fingers.py), and each n-well tied to a signal net given its junction to the
# substrate, which Magic's IHP rules do not extract (layout/wells.py, from the drawn GDS at
# the kit's coefficients); signoff/spolt.toml names the result as the core's extraction.
extract: layout
	signoff extract signoff/core.toml spolt_core
	$(PYTHON) layout/merge_fingers.py build/extracted/spolt_core.spice build/extracted/spolt_core.merged.spice
	$(or $(KLAYOUT_PY),$(PYTHON)) layout/wells.py $(GDS) build/extracted/spolt_core.merged.spice
