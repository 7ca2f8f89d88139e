#!/usr/bin/env python3
"""Writes the zero-bias band case of mos_sf: tests/cases/device/zero_band_sf.csv and
zero_band_sf_b605c79.json.

The CSV holds the PSP rows of n_w1p000_l0p250_ng1 at sf_1p20V_25C that the device gate's
zero-bias band and the fit's gap row judge, with the rows at Vbs = 0 that their thresholds and
Idsat need (the gate sweep at the gap row's drain voltage and at VDD), from a device step's
iv_n.csv. The JSON holds that geometry's entry of the mos_sf parameters committed in b605c79,
the set whose card missed there. Run from the repository's top after `make device
CORNER=sf_1p20V_25C` (or make run):

    .venv/bin/python tests/cases/device/make_zero_band_case.py [build/devices/sf_1p20V_25C/iv_n.csv]
"""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from epred import kit
from epred.device import sweep

HERE = Path(__file__).resolve().parent
CORNER = "sf_1p20V_25C"
KEY = "n_w1p000_l0p250_ng1"
REVISION = "b605c79"
PARAMS = f"models/devices/{CORNER}/params.json"


def case_rows(table, vdd):
    """Rows of the band, the gap row, and the gate sweeps at Vbs = 0 that they need."""
    step = vdd / sweep.STEPS
    whole = (np.isclose(table["vbs"], 0.0) & sweep.grid_index(table["vgs"], step)[1]
             & (np.isclose(table["vds"], sweep.GAP_DRAIN * step) | np.isclose(table["vds"], vdd))
             & sweep.inside(table, vdd))
    keep = sweep.zero_band(table, vdd) | sweep.gap_row(table, vdd) | whole
    return [(KEY, *(table[name][k] for name in ("vgs", "vds", "vbs", "ids"))) for k in np.flatnonzero(keep)]


def main(argv):
    source = Path(argv[1] if len(argv) > 1 else f"build/devices/{CORNER}/iv_n.csv")
    table = sweep.read_iv(source)[KEY]
    rows = case_rows(table, kit.corner(CORNER).vdd)
    sweep.write_iv(HERE / "zero_band_sf.csv", rows)
    entry = json.loads(subprocess.run(["git", "show", f"{REVISION}:{PARAMS}"], check=True, capture_output=True,
                                      text=True).stdout)[KEY]
    (HERE / f"zero_band_sf_{REVISION}.json").write_text(json.dumps({KEY: entry}, indent=1, sort_keys=True) + "\n")
    print(f"{len(rows)} rows from {source}; parameters of {KEY} from {REVISION}:{PARAMS}")


if __name__ == "__main__":
    main(sys.argv)
