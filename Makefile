VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
CORNER ?= typ_1p20V_25C
CELLS ?=
export PDK_ROOT ?= /opt/pdk
# the machine's environment may name another kit
export PDK = ihp-sg13g2
# one thread a process: the pools below share the cores
export OMP_NUM_THREADS = 1
export OPENBLAS_NUM_THREADS = 1

# Device sections judged besides CORNER: the other Liberty corners and the skewed sections
SECTIONS ?= slow_1p08V_125C fast_1p32V_m40C sf_1p20V_25C fs_1p20V_25C
# device steps and device checks that run at once
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

.PHONY: help run test device stage check sections pending signoff unit setup

help:
	@echo "make run        device, stage and check at CORNER, into build/"
	@echo "make test       unit tests, the CI sample built afresh, the project's checks, then signoff"
	@echo "make device     sweeps, C-V runs and fits of every device the built cells use, and the card"
	@echo "make stage      stage tables and the Liberty (CELLS=... restages some cells only)"
	@echo "make check      device gate, card playback, probe, stage accuracy, switching points, mapping"
	@echo "make sections   device step and device checks of every section in SECTIONS"
	@echo "make pending    print signoff/pending"
	@echo "make signoff    signoff run signoff/epred.toml"
	@echo "make unit       pytest"
	@echo "make setup      create $(VENV) with the project and its test packages"
	@echo ""
	@echo "CORNER=$(CORNER)  one of typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C, or for device and check sf_1p20V_25C fs_1p20V_25C"
	@echo "SECTIONS=$(SECTIONS)"
	@echo "JOBS=$(JOBS)  device steps and device checks run at once by make sections and make test"
	@echo "CELLS=...  library cells for make stage, default every built cell"
	@echo "PYTHON=$(PYTHON)"

# VIRTUALENV
# Made only when missing: a planted-fault copy of the project carries its own venv along.
$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -e ".[test]"
	touch $@

setup: $(VENV)/.installed

# STEPS
run: device stage check

device: setup
	$(PYTHON) -m epred device --corner $(CORNER)

stage: setup
	$(PYTHON) -m epred stage --corner $(CORNER) $(if $(CELLS),--cells $(CELLS))

check: setup
	$(PYTHON) -m epred check --corner $(CORNER)

# One device step or device check a corner or section. Several run at once and share the
# cores: one section's fits keep a core busy long after the other kind has finished.
device-%: setup
	$(PYTHON) -m epred device --corner $*

check-device-%: setup
	$(PYTHON) -m epred check --corner $* --device-only

sections: setup
	@status=0; \
	$(MAKE) -k -O -j$(JOBS) $(addprefix device-,$(SECTIONS)) || status=1; \
	$(MAKE) -k -O -j$(JOBS) $(addprefix check-device-,$(SECTIONS)) || status=1; \
	exit $$status

pending: setup
	$(PYTHON) -m epred pending

signoff:
	signoff run signoff/epred.toml

unit: setup
	$(PYTHON) -m pytest -q

# Every part runs even when an earlier one fails, so that CI shows all of them;
# the target fails when any part failed.
test: setup
	@status=0; \
	$(MAKE) unit || status=1; \
	rm -rf build; \
	$(MAKE) -k -O -j$(JOBS) device-$(CORNER) $(addprefix device-,$(SECTIONS)) || status=1; \
	$(MAKE) stage check || status=1; \
	$(MAKE) -k -O -j$(JOBS) $(addprefix check-device-,$(SECTIONS)) || status=1; \
	$(MAKE) pending || status=1; \
	$(MAKE) signoff || status=1; \
	exit $$status
