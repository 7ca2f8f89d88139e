# EPRED

EPRED computes stage delays of the IHP SG13G2 standard cells for library teams who add cells to
sg13g2_stdcell and need delays before a full characterisation run. It fits BSIM3 DC equations, with a pocket-implant
threshold shift of its own, to ngspice sweeps of the kit's PSP low-voltage MOSFETs, writes them as a binned
ngspice BSIM3 card (level 8, version 3.2.2, the shift as a source in series with each gate) that computes
exactly the same currents, takes node charges from its own ngspice C-V runs, drives
each cell's load with the fitted transistor currents and writes the result as an NLDM Liberty that OpenSTA and
Yosys read. Every number in the written files comes from the project's own ngspice runs. The kit's Liberty is
read only for its header (units, thresholds and slew derate) and for each cell's table grid.

The written tables hold more points than the kit's 7 by 7. A point is added wherever bilinear interpolation
between the existing points would miss the model by more than 1% (or 0.4 ps).

## Set-up

On a fresh clone, with the tools listed below on the machine, these two commands are the whole set-up:

```
make run      # the main job: every section fitted and every cell staged afresh into build/, then models/
make test     # unit tests, CI's sample built afresh with the rest from models/, the project's checks, signoff
```

The Makefile creates the virtualenv `.venv` (`python3 -m venv`, then `pip install -e ".[test]"`) when it is
missing. It is not remade when `pyproject.toml` changes, because a planted-fault copy of the project carries
its venv along. After a change to `pyproject.toml`, remove `.venv` and run `make setup`. `.ci/run` installs the system packages it needs with apt and then
calls `make test`. `make help` lists the targets and these variables:

| variable | default | meaning |
| --- | --- | --- |
| `CORNER` | `typ_1p20V_25C` | corner of `make device`, `make pins`, `make wire`, `make wire-check`, `make stage` and `make check`, one of typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C; for `make device` and `make check` also sf_1p20V_25C and fs_1p20V_25C |
| `CORNERS` | the three Liberty corners | corners that `make corners` (and so `make run` and `make test`) builds |
| `SECTIONS` | `sf_1p20V_25C fs_1p20V_25C` | device-only sections that `make sections` (and so `make run`) fits and checks |
| `JOBS` | the cores this process may use | steps of several corners or sections that run at once |
| `DEVICE_JOBS` | `JOBS`, and at least the number of `CORNERS` | device steps of `make corners` that run at once |
| `CELLS` | every built cell | library cells for `make stage` |
| `NETS` | every net of the test designs | nets for `make wire`, which keeps the other nets' current results |
| `PYTHON` | `.venv/bin/python` | interpreter for the steps |

The Makefile sets `PDK=ihp-sg13g2` for every step, because the machine's environment may hold another kit's
name. `PDK_ROOT` defaults to /opt/pdk.

## Tools

| tool | used for |
| --- | --- |
| ngspice 45 | every device sweep, C-V run, pin capacitance and reference transient |
| the ihp-sg13g2 kit in `$PDK_ROOT` | cornerMOSlv.lib, the PSP OSDI models, sg13g2_stdcell netlists, LEF and Liberty headers |
| OpenSTA (`sta`) and Yosys | reading and mapping with the written Liberty, in the tests |
| `signoff` | the project's sign-off |

`signoff run signoff/epred.toml` is the sign-off, and the project needs the `signoff` tool for it. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on the list of unmet items in
`signoff/pending`, which CI prints. The project does not repeat the checks that `signoff` makes.

The Python packages are numpy, scipy, lmfit, liberty-parser and matplotlib (the wire check's histograms),
with pytest for the tests. All are served by PyPI, so none is replaced.

## Flow

| step | command | writes |
| --- | --- | --- |
| device | `make device` | `build/devices/CORNER/`: I-V, swing and C-V tables, `params.json`, `card.lib` |
| pins | `make pins` | `build/pins/CORNER.json`: rise and fall capacitance of every input pin of the library cells |
| stage | `make stage` (the pin step first; `CELLS=...` for some cells only; `make corners` with `SAMPLE=...` stages those afresh and takes the others from `models/`) | `build/stage/CORNER/CELL.json`, `CELL.cpu.json` (the step's CPU), `build/lib/epred_sg13g2_CORNER.lib` |
| wire | `make wire` (the pin step first; `NETS=...` for some nets only) | `build/wire/CORNER/DESIGN.json`: moments, pi model, driving-point model and sink responses of every net of the test designs, for each edge |
| wire check | `make wire-check` (signoff runs it as the bench `wire`) | `build/check/CORNER/wire_accuracy.csv`, `wire_elmore.csv`, `wire_histogram.csv`, `wire_histogram_CLASS.png`, `wire_benchmark.csv` |
| nets | `make nets` (after the stage and wire steps; `CELLS=...` and `NETS=...` for some only) | `build/stage/CORNER/nets/DESIGN.json`: every built arc driving every test net on its driving-point model, with the receiver cells at transistor level, at the unseen transitions, the driver pin and every sink for both edges, with Ceff |
| rc check | `make rc-check` (signoff runs it as the bench `rc`) | `build/check/CORNER/rc_accuracy.csv`, `rc_histogram.csv`, `rc_histogram_cell_CELL.png`, `rc_histogram_class_CLASS.png`, `rc_benchmark.csv`, `rc_reference.json` (ngspice results by deck digest) |
| check | `make check` (`--device-only` for a section without cells) | `build/devices/CORNER/accuracy.csv`, `bins.csv`, `short_channel.csv`, `swing.csv`, `rails.csv`, `guards.csv`, `ranges.csv`, `build/check/CORNER/card_playback.csv`, `probe.csv`, `stage_accuracy.csv`, `switching.csv`, `benchmark.csv`, `receiver.csv` |
| grid benchmark | `make grid-benchmark-CORNER` (`make run` runs it) | `build/check/CORNER/grid_benchmark.csv`: ngspice at every written point of every built cell's tables, its CPU against the stage step's, and the worst share of the stage bound over the written grid |
| corners | `make corners` | the device, pin, stage, wire, nets, check and rc check steps of every corner in `CORNERS` |
| sections | `make sections` | the device step and the device checks of every section in `SECTIONS` |
| signoff | `make signoff` | `build/signoff/epred/report.json` |

Each step reads the files of the step before, so any step can be run again alone. Each stage result records a
digest of what it was made from: the fitted parameters and charge tables of the cell's devices, the cell's kit
netlist, the kit Liberty header, the cell's grid, the arcs that `signoff/pending` leaves out and the cell's pin
capacitances. The pin step measures those in ngspice at the corner before the stage step, which reads them from
its file, so that a later step (the wire step) finds them whether or not the cell's arcs are built. `make stage`
stages again every built cell whose result is missing or was made from other inputs, and prints why. The stage
step removes the old Liberty when it starts and writes the new one under a temporary name, which is moved into
place only when the file is whole. A killed run therefore leaves no Liberty behind.

The device step sweeps every transistor size of the seven library cells, a length series at W = 1 um and a
width series at L = 0.13 um, in each of the five sections of `cornerMOSlv.lib`. The sf and fs sections have
no Liberty corner, so they run as `sf_1p20V_25C` and `fs_1p20V_25C` in `make device` and `make check` only.
| where | runs |
| --- | --- |
| `make test` and so CI | unit tests; device, pin, stage, wire, nets, check and rc check steps of typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, with the typ devices fitted afresh and the slow and fast parameters taken from `models/` (the sweeps and C-V runs of every corner are made afresh, and the device gate and card playback of every corner run), and the sample cells staged afresh at every built corner; `signoff run` with its planted faults, the wire and rc checks as benches and `[[rebuilt]]` |
| `make run` | the same three corners with every section fitted and every built cell staged afresh, then the device step and device checks of sf_1p20V_25C and fs_1p20V_25C, the written-grid benchmark of each built corner (`make grid-benchmark-CORNER`), then `make models` |

A corner that `signoff/pending` leaves out gets its device step and device checks, and no pins, stages, wire
results or Liberty. A corner is left out by a row `epred:liberty:CORNER/present` or by the row of its device
section (fast_1p32V_m40C by `own:device:section:mos_ff`, whose fits miss). signoff judges the fast corner
through the wire bench, whose rows there stand in `signoff/pending`, so it no longer fails on the missing lib. The steps of several corners run at once, `JOBS` at a time,
because one section's NMOS fits keep a core busy long after its PMOS fits have finished.

`make check` fails when any fitted device misses its bound on the unseen or held-out bias grid or the zero-bias band
(Vbs = 0 between the fit's 50 and 100 mV drain rows, at 1.2 V), and that gate
is never listed in `signoff/pending` for a built corner. A section whose corner is not built may stand there
as a whole, by name and with its measured errors, until its devices pass. The gate runs in the check step and not in `make device`, so that every
build runs to the end. The check step also plays the card back in ngspice, against the equations and against
PSP, and runs each arc's DC transfer curve on the kit netlist with the card in place of PSP. It fails when an
arc misses the stage bound against ngspice or its switching-point limit and does not stand in
`signoff/pending` by name, and an arc so listed is left out of the written Liberty. A listed miss
prints as listed, with its row of `signoff/pending`, so that it can be told from a new miss.

The device step prints a line as each device kind's fits finish, and the stage step one for each finished
cell. A user error prints one line that names the problem and exits non-zero. User errors are an unknown corner
or cell, a missing kit file, ngspice or another tool missing from PATH, a missing or bad `params.json` or
card, and a card that ngspice warns about. A
cell named in `CELLS` that is not a built library cell is refused before any work starts.

The wire step reads SPEF (IEEE 1481, as OpenRCX writes it) and reduces every net of the test designs:
`tests/cases/nets/nets.spef`, written by `tests/cases/nets/make_nets.py` from the ORFS platform's per-layer
resistance and capacitance, and `tests/fixtures/routed/routed.spef`, a small comparator placed and routed
with ORFS on ihp-sg13g2 by `tests/fixtures/routed/make_routed.sh`, which is not run in CI. Coupling
capacitance is taken to ground at each end with a factor of 1. SPEF holds wire capacitance only, so each
receiver's pin capacitance from the pin step is added at its sink before the moments. A garbled SPEF line
stops the step with its file and line. A net or sink with no stable model is printed as such and given no
figures, and the wire check fails it. `make wire-check` prints, for each net class, the worst error of the
sink responses and of the two-pole responses against ngspice, every sink where the Elmore delay departs from
the simulated 50% delay by more than 10% or 2 ps with the reason, and the figures that signoff's `spec` rows
bound (`CLASS_share`, the worst error as a share of 5% or 2 ps).

The pin capacitance is the charge drawn until the input crosses the Liberty input threshold, over the swing
to that point, at the second transition of the cell's index. The wire step adds exactly these values at the
sinks, and the Liberty carries them as `rise_capacitance` and `fall_capacitance` with their mean as
`capacitance`. signoff compares pin capacitance roughly with the charge of a settled edge, which also holds
the receiver's Miller charge, so `signoff/epred.toml` marks capacitance as differing (`[models] differs`) and
the check step's receiver case stands in for that comparison. It runs inv_1 driving 20 um of Metal2 into a
real inv_1 and again with a capacitor of the pin capacitance in its place, and compares delays and slews at
both pins. The delays agree within 0.7% at the pin step's transition. The slews come out up to 14% short,
because no single capacitor carries the receiver's Miller charge, and that miss stands in `signoff/pending`.

The sink responses come from the whole net projected onto the span of its moment vectors (up to six real,
negative poles). The two-pole Pade response of each sink is computed beside them and reported, not gated;
`doc/method.rst` says why.

## Committed models and CI's sample

`make run` fits every section and stages every built cell afresh, and its last step, `make models`
(`python -m epred models`), copies its outputs into `models/`, byte for byte:

| file | what |
| --- | --- |
| `models/devices/SECTION/params.json` | the fitted parameters of every section (typ, slow, fast, sf and fs) |
| `models/devices/SECTION/card.lib` | the ngspice card of every section that meets the device bound (mos_ff has none) |
| `models/cells/CORNER/CELL.json` | each built cell's tables at each built corner, as the stage step writes them |
| `models/lib/epred_sg13g2_CORNER.lib` | the Liberty of each built corner |
| `models/MANIFEST` | the command and the commit that made the files, and the sha256 of each |

These are generated files: never edit them, rerun `make run` and commit `models/` instead. The sweep tables,
C-V tables and waveforms stay in `build/`.

CI does not fit every section. `make test` fits the typ section afresh (`CI_FITTED`) and takes the slow and
fast parameters from `models/` (`make device-CORNER` with `--params`); it still makes every corner's
sweeps and C-V runs, so that the device gate and the card playback of every corner run on fresh ngspice
data. It stages the sample cells afresh at every built corner (`CI_SAMPLE`: sg13g2_inv_1 and sg13g2_nand2_1,
the cells that the planted faults name; the cells on the test paths join them when the paths are built),
and every other built cell takes its tables from `models/cells/` when they were made from the current inputs,
or is staged afresh when they were not (`epred stage --sample`). Each corner's Liberty that signoff judges
is then written into `build/lib/` from those tables, so that a planted fault's rebuild of a sample cell
reaches the file whose arcs signoff simulates. Today the two built cells are both in the sample.

`signoff/epred.toml` holds every file CI rebuilds to its committed copy by `[[rebuilt]]`: the typ parameters
and card, and each sample cell's tables and each corner's Liberty. signoff reads every committed file named
`.lib` as Liberty and cannot read the card, an ngspice model library, so that item stands in `signoff/pending`
as a `tool:` row and `make rebuilt-cards`, part of `make test`, compares the typ and slow cards just built
with the committed ones byte for byte in its place. A change to the fit or the stage therefore
fails `rebuilt` until the models are made again:

```
make run                      # every section and cell afresh, then models/
git add models && git commit  # the commit message names the commit that made them
```

The fits are deterministic: each solve evaluates the columns of its Jacobians in helper processes, as many as
the step may use, and gets the same result to the last bit as one process, so `make run` on any number of
cores writes the same parameters.

## Stage delay through a net

`python -m epred delay` gives a built cell's delay and slew through nets of a SPEF file, for both output
edges, at the driver pin and at every sink, with Ceff, the pi model, the driving-point model and each sink's
model order:

```
python -m epred delay --corner typ_1p20V_25C --spef tests/fixtures/routed/routed.spef \
    --cell sg13g2_nand2_1 --pin A --slew 0.1 --net net2 [--csv delay.csv]
make delay CORNER=typ_1p20V_25C SPEF=... CELL=sg13g2_nand2_1 PIN=A SLEW=0.1 [NET=...] [CSV=...]
```

Without `--net` every net of the file is staged. The receivers named by the SPEF's `*D` must be library cells
whose pins the pin step has measured and whose devices the device step has fitted at the corner, since each
receiver is simulated at transistor level. Delays run from the input's threshold crossing to the
driver pin's output threshold and to each sink's input threshold. An unknown corner, cell, pin or net, a cell
or corner that is not built, a slew outside the cell's index, or a net that the wire step cannot reduce stops
the command with one line and a non-zero status, and nothing is written.

## What is built

The typical and slow corners (typ_1p20V_25C and slow_1p08V_125C) are built for sg13g2_inv_1 and
sg13g2_nand2_1. The devices of all seven
library cells are fitted at every section. The mos_tt, mos_ss, mos_sf and mos_fs fits meet the device bound;
the mos_ff NMOS fits do not yet, so that section stands in `signoff/pending` with its errors and gets no
card. The cards are committed in
`models/devices/SECTION/card.lib`; a cell whose transistors all have fitted sizes (those of the seven library
cells) can be simulated on one by including the card in place of `.lib cornerMOSlv.lib mos_tt`, since the card
defines `sg13_lv_nmos` and `sg13_lv_pmos` itself. At other sizes the card fails: a long device of a narrow width
runs on that width's L = 0.13 um set. The card carries DC currents only. The wire step (SPEF, moments, pi and
driving-point models and sink responses) and the stage through wires are built and checked against ngspice at
both built corners. Power and leakage are not written yet, and neither are the other cells, the fast corner, SDF
and the peer comparison with OpenSTA. Paths timed with the written Liberty fail the 10% path bound, fast. Each
such item stands in `signoff/pending` with its reason, and `make pending` prints the list. The notes in `doc/` describe the method and the measured results.
