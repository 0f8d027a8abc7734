# arnbg: curvature-corrected 0.600 V reference on IHP SG13G2

# CORNER is a MOS corner (tt, ss, ff, sf, fs) or a sign-off corner (slow_cold and so on).
# TEMP, VDD, RES, CAP, HBT and NETLIST reach the tools only when given, so that the
# corner's own temperature, supply and passives stand otherwise.
CORNER ?= tt
TRIM ?= 32
GIVEN = $(strip $(if $(VDD),--vdd $(VDD)) $(if $(RES),--res $(RES)) $(if $(CAP),--cap $(CAP)) \
	$(if $(HBT),--hbt $(HBT)) $(if $(NETLIST),--netlist $(NETLIST)))

PYTHON_EXE ?= /opt/eda/bin/python3
KIT_DRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
LAYOUT_CELLS := arnbg_qarray arnbg_rnet arnbg_squarer

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VERDICTS := build/verdicts

# An output folder that cannot be written stops a target with one line, before it runs anything
writable = mkdir -p $(1) 2>/dev/null && test -w $(1) || { echo "cannot write to $(1)" >&2; exit 1; }

.PHONY: all setup sim sweep-tc plots test pytest signoff crossings gds layout picture clean

all: sim

# Python environment, rebuilt when the package description changes
setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

sim: setup
	$(PYTHON) tools/sim.py --corner $(CORNER) --trim $(TRIM) $(strip $(if $(TEMP),--temp $(TEMP)) $(GIVEN))

# Every trim code from -40 to 105 C in one run, into build/sweep-tc/
sweep-tc: setup
	$(PYTHON) tools/sim.py --corner $(CORNER) $(GIVEN) --sweep-tc

# Datasheet plots into doc/plots/, their runs and data in build/plots/. The noise plot
# reads the noise bench's table, from its own run at tt unless NOISE=FILE names another;
# PLOTS="psrr startup" makes some alone.
NOISE_RUN := build/plots/noise
NOISE ?= $(NOISE_RUN)/spec/noise/tt/noise_density.csv

plots: setup
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	@if [ "$(NOISE)" = "$(NOISE_RUN)/spec/noise/tt/noise_density.csv" ]; then \
		signoff sim signoff/arnbg.toml noise --corner tt --out $(NOISE_RUN); fi
	$(PYTHON) tools/plots.py --noise $(NOISE) $(PLOTS)

test: pytest layout signoff

pytest: setup
	$(PYTHON) -m pytest -q

# signoff must be on PATH. Every configuration runs, and then the last line of each, its
# verdict, is repeated below the others. Only SIGNOFF PASS is signed off. SIGNOFF OPEN has
# all that failed in signoff/pending and lets make go on; any other last line or a non-zero
# exit fails the target. The logs stay in build/verdicts/.
signoff: setup
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@$(call writable,$(VERDICTS))
	@for config in $(CONFIGS); do \
		log=$(VERDICTS)/$$(basename $$config .toml); \
		echo "== $$config"; \
		{ signoff run $$config 2>&1; echo $$? >$$log.exit; } | tee $$log.log; \
	done; \
	echo "== verdicts"; \
	failed=0; \
	for config in $(CONFIGS); do \
		log=$(VERDICTS)/$$(basename $$config .toml); \
		verdict=$$(tail -n 1 $$log.log); \
		echo "$$config: $$verdict"; \
		case "$$(cat $$log.exit) $$verdict" in \
			"0 SIGNOFF PASS "*|"0 SIGNOFF OPEN "*) ;; \
			*) failed=1 ;; \
		esac; \
	done; \
	test $$failed = 0

# Each block's shortest bench at every MOS corner against all four pairings of rppd
# and npn corners and both capacitor corners (tools/crossings.py writes the list),
# both temperature ends and both supply ends, the loop and supply-rejection benches
# at codes 0, 32 and 63 too. Outside CI; the tables land in build/crossings/.
CROSSINGS := $(shell sed -n 's/^name = "\(x_[a-z_]*\)"/\1/p' tools/crossings.toml | paste -sd,)

crossings: setup
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	@$(call writable,build/crossings)
	@set -e; for bench in squarer loop psrr vref startup; do \
		case $$bench in loop|psrr) codes="--at code=0,32,63";; *) codes="";; esac; \
		signoff sim tools/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 \
			--at temp=-40,105 --at vdd=3.0,3.6 $$codes --out build/crossings/$$bench; \
	done

# Core GDS from the kit's PCells, then the kit's DRC on one thread, our own rule
# measurements, and LVS with extraction. PYTHON_EXE must hold the klayout module.
gds:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@$(call writable,build/gds)
	$(PYTHON_EXE) layout/core.py --out build/gds

layout: setup gds
	@$(call writable,build/drc)
	@set -e; for cell in $(LAYOUT_CELLS); do \
		$(PYTHON_EXE) $(KIT_DRC) --path=build/gds/$$cell.gds --topcell=$$cell --run_dir=build/drc/$$cell \
			--mp=1 --density_thr=1 --no_density >build/drc/$$cell.log 2>&1 \
			|| { grep -h "Violated\|ERROR" build/drc/$$cell.log; echo "DRC $$cell: failed, see build/drc/$$cell.log"; exit 1; }; \
		grep -q "No DRC violations" build/drc/$$cell.log \
			|| { echo "DRC $$cell: no verdict in build/drc/$$cell.log"; exit 1; }; \
		echo "DRC $$cell: 0 errors"; \
	done
	$(PYTHON) -m arnbg.rules $(LAYOUT_CELLS:%=build/gds/%.gds)
	@set -e; for cell in $(LAYOUT_CELLS); do signoff extract signoff/$$cell.toml $$cell; done

# README picture of the drawn core
picture:
	cd layout && $(PYTHON_EXE) picture.py --out ../doc/core.png

clean:
	rm -rf build
