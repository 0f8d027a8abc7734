# arnbg: curvature-corrected 0.600 V reference on IHP SG13G2

CORNER ?= tt
TEMP ?= 27
VDD ?= 3.3
TRIM ?= 32

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup sim sweep-tc test pytest signoff crossings layout clean

all: sim

# Python environment, rebuilt when the package description changes
setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

sim: setup
	$(PYTHON) tools/sim.py --corner $(CORNER) --temp $(TEMP) --vdd $(VDD) --trim $(TRIM)

sweep-tc: setup
	$(PYTHON) tools/sim.py --corner $(CORNER) --vdd $(VDD) --trim $(TRIM) --sweep-tc

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q

# signoff must be on PATH. Its last line is the verdict, and only SIGNOFF PASS is signed off.
signoff: setup
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@set -e; for config in $(CONFIGS); do echo "== $$config"; signoff run $$config; done

# Each block's shortest bench at every MOS corner with the passives crossed, both
# temperature ends and both supply ends. Outside CI; the tables land in build/crossings/.
CROSSINGS := $(shell sed -n 's/^name = "\(x_[a-z_]*\)"/\1/p' tools/crossings.toml | paste -sd,)

crossings: setup
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	@set -e; for bench in squarer loop psrr vref startup; do \
		signoff sim tools/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 \
			--at temp=-40,105 --at vdd=3.0,3.6 --out build/crossings/$$bench; \
	done

layout:
	@echo "make layout: the drawn core is not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
