# EPRED

EPRED computes stage delays of the IHP SG13G2 standard cells for library teams who add cells to
sg13g2_stdcell and need delays before a full characterisation run. It fits BSIM3-style DC equations to
ngspice sweeps of the kit's PSP low-voltage MOSFETs, takes node charges from its own ngspice C-V runs, drives
each cell's load with the fitted transistor currents and writes the result as an NLDM Liberty that OpenSTA and
Yosys read. Every number in the written files comes from the project's own ngspice runs. The kit's Liberty is
read only for its header (units, thresholds and slew derate) and for each cell's table grid.

## Set-up

On a machine with the tools listed below, two commands do everything:

```
make run      # the main job: typical corner, every cell of the written library, into build/
make test     # unit tests, the CI sample built afresh, the project's own checks, then signoff
```

`.ci/run` installs what it needs into a virtualenv in the clone (`.venv`) and calls `make test`. To set up by
hand, run `python3 -m venv .venv && .venv/bin/pip install -e ".[test]"` first.

## Tools

| tool | used for |
| --- | --- |
| ngspice 45 | every device sweep, C-V run, pin capacitance and reference transient |
| the ihp-sg13g2 kit in `$PDK_ROOT` (default /opt/pdk) | cornerMOSlv.lib, the PSP OSDI models, sg13g2_stdcell netlists, LEF and Liberty headers |
| OpenSTA (`sta`) and Yosys | reading and mapping with the written Liberty, in the tests |
| `signoff` | the project's sign-off |

`signoff run signoff/epred.toml` is the sign-off. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands on the list of unmet items in `signoff/pending`,
which CI prints. The project does not repeat the checks that `signoff` makes.

The Python packages are numpy, scipy, lmfit and liberty-parser, with pytest for the tests and matplotlib for
plots. All are served by PyPI, so none is replaced.

## Flow

| step | command | writes |
| --- | --- | --- |
| device | `make device` | `build/devices/CORNER/`: I-V and C-V tables, `params.json`, `accuracy.csv` |
| stage | `make stage` (`CELLS=...` for some cells only) | `build/stage/CORNER/CELL.json`, `build/lib/epred_sg13g2_CORNER.lib` |
| check | `make check` | `build/check/CORNER/stage_accuracy.csv`, `switching.csv`, `benchmark.csv` |
| signoff | `make signoff` | `build/signoff/epred/report.json` |

Each step reads the files of the step before, so any step can be run again alone. `CORNER=...` selects a
corner (default typ_1p20V_25C). `make device` fails when any fitted device misses its bound on the unseen bias
grid, and that gate is never listed in `signoff/pending`. `make check` fails when an arc misses the stage
bound against ngspice and does not stand in `signoff/pending` by name, and an arc so listed is left out of the
written Liberty.

## What is built

The typical corner is built for sg13g2_inv_1 and sg13g2_nand2_1. Power and leakage are not written yet, and
neither are the other cells, the slow and fast corners, the wire step (SPEF, moments, pi models), SDF and the
peer comparison with OpenSTA. Each such item stands in `signoff/pending` with its reason, and `make pending`
prints the list. The notes in `doc/` describe the method and the measured results.
