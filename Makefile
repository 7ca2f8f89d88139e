PYTHON ?= .venv/bin/python
CORNER ?= typ_1p20V_25C
CELLS ?=
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
# one thread a process: the pools below share the cores
export OMP_NUM_THREADS = 1
export OPENBLAS_NUM_THREADS = 1

.PHONY: run test device stage check pending signoff unit

run: device stage check

device:
	$(PYTHON) -m epred device --corner $(CORNER)

stage:
	$(PYTHON) -m epred stage --corner $(CORNER) $(if $(CELLS),--cells $(CELLS))

check:
	$(PYTHON) -m epred check --corner $(CORNER)

pending:
	$(PYTHON) -m epred pending

signoff:
	signoff run signoff/epred.toml

unit:
	$(PYTHON) -m pytest -q

# Every part runs even when an earlier one fails, so that CI shows all of them;
# the target fails when any part failed.
test:
	@status=0; \
	$(MAKE) unit || status=1; \
	rm -rf build; \
	$(MAKE) run || status=1; \
	$(MAKE) pending || status=1; \
	$(MAKE) signoff || status=1; \
	exit $$status
