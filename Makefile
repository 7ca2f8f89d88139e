VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
CORNER ?= typ_1p20V_25C
CELLS ?=
NETS ?=
export PDK_ROOT ?= /opt/pdk
# the machine's environment may name another kit
export PDK = ihp-sg13g2
# one thread a process: the pools below share the cores
export OMP_NUM_THREADS = 1
export OPENBLAS_NUM_THREADS = 1

# The Liberty corners, each built afresh by make test, and the device-only sections of make run
CORNERS ?= typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
SECTIONS ?= sf_1p20V_25C fs_1p20V_25C
# Sections whose devices are fitted afresh; every other section takes the parameters committed
# under models/ by make run (CI fits typ only)
FITTED ?= $(CORNERS) $(SECTIONS)
# Cells staged afresh at every built corner, where every other built cell takes its tables from
# models/ if they were made from the current inputs; empty stages every built cell afresh.
SAMPLE ?=
# CI's sample: the typ fit, and the cells on the fixed test paths and those that the planted
# faults name
CI_FITTED = typ_1p20V_25C
CI_SAMPLE = sg13g2_inv_1 sg13g2_nand2_1
# device steps and device checks that run at once
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
# Every corner's device step starts at once, however few the cores: each device kind is fitted in
# one chain whose length differs by section, so a corner left waiting for a job slot would run its
# long NMOS chain alone on one core at the end.
DEVICE_JOBS ?= $(shell n=$(words $(CORNERS)); [ $(JOBS) -gt $$n ] && n=$(JOBS); echo $$n)
# CPU and wall time of each step, with its ngspice runs, for the results
TIMED = /usr/bin/time -f "time $@: %U s user, %S s system, %e s wall"

.PHONY: help run test device pins wire wire-check stage nets rc-check delay check corners sections models rebuilt-cards pending signoff unit setup

help:
	@echo "make run        every corner in CORNERS and every section in SECTIONS fitted and staged afresh into"
	@echo "                build/, then their parameters, cards, cell tables and Liberty files copied into models/"
	@echo "make test       unit tests, then CI's sample: the typ fit and the sample cells afresh at every corner,"
	@echo "                the rest from models/; the project's checks, then signoff"
	@echo "make models     copy make run's outputs from build/ into models/, with models/MANIFEST"
	@echo "make rebuilt-cards  the typ and slow cards just built against models/, byte for byte (make test)"
	@echo "make corners    device, stage and wire steps and checks of every corner in CORNERS"
	@echo "make sections   device step and device checks of every section in SECTIONS"
	@echo "make device     sweeps, C-V runs and fits of every device the built cells use, and the card, at CORNER"
	@echo "make pins       pin capacitance of every library cell's inputs at CORNER"
	@echo "make wire       pins, then moments, pi models and sink responses of the test nets at CORNER (NETS=... some nets)"
	@echo "make wire-check the sink responses against ngspice of each RC net, and the Elmore report, at CORNER"
	@echo "make stage      pins, then stage tables and the Liberty at CORNER (CELLS=... restages some cells only)"
	@echo "make nets       every built cell through every test net at the unseen transitions, with Ceff, at CORNER"
	@echo "                (CELLS=... NETS=... stage some again and keep the rest)"
	@echo "make rc-check   the stage through the test nets against ngspice of each cell driving its full RC net"
	@echo "make delay      CORNER=... SPEF=... CELL=... PIN=... SLEW=ns [NET=...] [CSV=...]: delay and slew through"
	@echo "                nets of a SPEF file at the driver pin and every sink"
	@echo "make check      device gate, card playback, probe, stage accuracy, switching points, mapping at CORNER"
	@echo "make pending    print signoff/pending"
	@echo "make signoff    signoff run signoff/epred.toml"
	@echo "make unit       pytest"
	@echo "make setup      create $(VENV) with the project and its test packages"
	@echo ""
	@echo "CORNER=$(CORNER)  one of typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C, or for device and check sf_1p20V_25C fs_1p20V_25C"
	@echo "CORNERS=$(CORNERS)"
	@echo "SECTIONS=$(SECTIONS)"
	@echo "JOBS=$(JOBS)  steps of several corners or sections that run at once"
	@echo "DEVICE_JOBS=$(DEVICE_JOBS)  device steps of make corners that run at once, at least one a corner"
	@echo "FITTED=$(FITTED)  sections fitted afresh; the others take models/devices/SECTION/params.json"
	@echo "SAMPLE=$(SAMPLE)  cells staged afresh by make corners; empty: every built cell"
	@echo "CELLS=...  library cells for make stage, default every built cell"
	@echo "NETS=...   nets of the test designs for make wire, default every net"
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
# every section fitted and every built cell staged afresh, whatever FITTED and SAMPLE say
run: setup
	@status=0; \
	$(MAKE) corners sections FITTED="$(CORNERS) $(SECTIONS)" SAMPLE= || status=1; \
	$(MAKE) -k -O $(addprefix grid-benchmark-,$(CORNERS)) || status=1; \
	[ $$status -ne 0 ] || $(MAKE) models || status=1; \
	exit $$status

models: setup
	$(PYTHON) -m epred models

# signoff's [[rebuilt]] reads every committed file named .lib as Liberty, so the cards CI writes,
# ngspice model libraries, are compared here byte for byte (signoff/pending, the 'tool:' row)
REBUILT_CARDS = devices/typ_1p20V_25C/card.lib devices/slow_1p08V_125C/card.lib
rebuilt-cards: setup
	$(PYTHON) -m epred models --compare $(REBUILT_CARDS)

device: setup
	$(TIMED) $(PYTHON) -m epred device --corner $(CORNER)

pins: setup
	$(TIMED) $(PYTHON) -m epred pins --corner $(CORNER)

wire: pins
	$(TIMED) $(PYTHON) -m epred wire --corner $(CORNER) $(if $(NETS),--nets $(NETS))

wire-check: setup
	$(TIMED) $(PYTHON) -m epred wire-check --corner $(CORNER)

stage: pins
	$(TIMED) $(PYTHON) -m epred stage --corner $(CORNER) $(if $(CELLS),--cells $(CELLS))

check: setup
	$(TIMED) $(PYTHON) -m epred check --corner $(CORNER)

nets: setup
	$(TIMED) $(PYTHON) -m epred nets --corner $(CORNER) $(if $(CELLS),--cells $(CELLS)) $(if $(NETS),--nets $(NETS))

rc-check: setup
	$(TIMED) $(PYTHON) -m epred rc-check --corner $(CORNER)

delay: setup
	$(PYTHON) -m epred delay --corner $(CORNER) --spef $(SPEF) --cell $(CELL) --pin $(PIN) --slew $(SLEW) \
		$(if $(NET),--net $(NET)) $(if $(CSV),--csv $(CSV))

# One step a corner or section. The steps of several run at once and share the cores: one
# section's NMOS fits keep a core busy long after its PMOS fits have finished. A corner that
# signoff/pending leaves out gets its device step and device checks, and no Liberty.
device-%: setup
	$(TIMED) $(PYTHON) -m epred device --corner $* $(if $(filter $*,$(FITTED)),,--params models/devices/$*/params.json)

pins-%: setup
	$(TIMED) $(PYTHON) -m epred pins --corner $*

stage-%: pins-%
	$(TIMED) $(PYTHON) -m epred stage --corner $* $(if $(SAMPLE),--sample $(SAMPLE))

# after the pin step of the same corner
wire-%: setup
	$(TIMED) $(PYTHON) -m epred wire --corner $*

check-%: setup
	$(TIMED) $(PYTHON) -m epred check --corner $*

# after the stage and wire steps of the same corner
nets-%: setup
	$(TIMED) $(PYTHON) -m epred nets --corner $*

rc-check-%: setup
	$(TIMED) $(PYTHON) -m epred rc-check --corner $*

# after the stage step of the same corner; make run only
grid-benchmark-%: setup
	$(TIMED) $(PYTHON) -m epred grid-benchmark --corner $*

check-device-%: setup
	$(TIMED) $(PYTHON) -m epred check --corner $* --device-only

corners: setup
	@status=0; \
	$(MAKE) -k -O -j$(DEVICE_JOBS) $(addprefix device-,$(CORNERS)) || status=1; \
	$(MAKE) -k -O -j$(JOBS) $(addprefix stage-,$(CORNERS)) || status=1; \
	$(MAKE) -k -O -j$(JOBS) $(addprefix wire-,$(CORNERS)) || status=1; \
	$(MAKE) -k -O -j$(JOBS) $(addprefix nets-,$(CORNERS)) || status=1; \
	$(MAKE) -k -O -j$(JOBS) $(addprefix check-,$(CORNERS)) || status=1; \
	$(MAKE) -k -O $(addprefix rc-check-,$(CORNERS)) || status=1; \
	exit $$status

sections: setup
	@status=0; \
	$(MAKE) -k -O -j$(JOBS) $(addprefix device-,$(SECTIONS)) || status=1; \
	$(MAKE) -k -O -j$(JOBS) $(addprefix check-device-,$(SECTIONS)) || status=1; \
	exit $$status

pending: setup
	$(PYTHON) -m epred pending

signoff:
	$(TIMED) signoff run signoff/epred.toml

unit: setup
	$(TIMED) $(PYTHON) -m pytest -q

# Every part runs even when an earlier one fails, so that CI shows all of them;
# the target fails when any part failed. The sf and fs sections run in make run only, and the
# fits of every section but typ and the cells outside the sample come from models/.
test: setup
	@status=0; \
	$(MAKE) unit || status=1; \
	rm -rf build; \
	$(MAKE) corners FITTED="$(CI_FITTED)" SAMPLE="$(CI_SAMPLE)" || status=1; \
	$(MAKE) rebuilt-cards || status=1; \
	$(MAKE) pending || status=1; \
	$(MAKE) signoff || status=1; \
	exit $$status
