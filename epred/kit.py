import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = {
    "typ_1p20V_25C": Corner("typ_1p20V_25C", "mos_tt", 1.20, 25.0),
    "slow_1p08V_125C": Corner("slow_1p08V_125C", "mos_ss", 1.08, 125.0),
    "fast_1p32V_m40C": Corner("fast_1p32V_m40C", "mos_ff", 1.32, -40.0),
}

# Sections of cornerMOSlv.lib with no Liberty corner of their own: the device step fits them
# and the check step judges their devices, at the typical supply and temperature.
DEVICE_CORNERS = {
    "sf_1p20V_25C": Corner("sf_1p20V_25C", "mos_sf", 1.20, 25.0),
    "fs_1p20V_25C": Corner("fs_1p20V_25C", "mos_fs", 1.20, 25.0),
}

DEFAULT_CORNER = "typ_1p20V_25C"


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir():
    return pdk_root() / "ihp-sg13g2"


def _existing(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def spiceinit():
    return _existing(kit_dir() / "libs.tech/ngspice/.spiceinit")


def mos_lv_lib():
    return _existing(kit_dir() / "libs.tech/ngspice/models/cornerMOSlv.lib")


def stdcell_spice():
    return _existing(kit_dir() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def stdcell_lef():
    return _existing(kit_dir() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")


def stdcell_liberty(corner):
    return _existing(kit_dir() / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib")


def corner(name):
    try:
        return CORNERS[name] if name in CORNERS else DEVICE_CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(list(CORNERS) + list(DEVICE_CORNERS))}") \
            from None


def cell_area(cell, lef_path=None):
    """Width times height of the cell's MACRO in the kit's LEF, in um2."""
    lef_path = Path(lef_path) if lef_path else stdcell_lef()
    in_macro = False
    for number, line in enumerate(lef_path.read_text().splitlines(), 1):
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            in_macro = True
        elif in_macro and words[:1] == ["SIZE"]:
            match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
            if not match:
                raise KitError(f"{lef_path}:{number}: unreadable SIZE line")
            return float(match.group(1)) * float(match.group(2))
        elif in_macro and words[:2] == ["END", cell]:
            break
    raise KitError(f"{lef_path}: no SIZE for MACRO {cell}")


def _cell_block(text, cell, where):
    match = re.search(r"^\s*cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", text, re.MULTILINE)
    if not match:
        raise KitError(f"{where}: no cell {cell}")
    depth = 0
    for position in range(match.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():position + 1]
    raise KitError(f"{where}: cell {cell} is not closed")


def cell_grid(corner, cell):
    """Index_1, index_2 and max_capacitance of a cell's delay tables in the kit's Liberty.

    Only the grid is read; the table values are the reference that signoff compares with.
    """
    from liberty.parser import parse_liberty

    path = stdcell_liberty(corner)
    block = _cell_block(path.read_text(), cell, path)
    group = parse_liberty("library (grid) {\n" + block + "\n}\n").get_groups("cell")[0]
    grids, max_capacitance = set(), []
    for pin in group.get_groups("pin"):
        if "max_capacitance" in pin:
            max_capacitance.append(float(pin["max_capacitance"]))
        for timing in pin.get_groups("timing"):
            for table in timing.get_groups("cell_rise") + timing.get_groups("cell_fall"):
                first = tuple(float(v) for v in table.get_array("index_1")[0])
                second = tuple(float(v) for v in table.get_array("index_2")[0])
                grids.add((first, second))
    if len(grids) != 1 or len(max_capacitance) != 1:
        raise KitError(f"{path}: {cell} has {len(grids)} delay grids and {len(max_capacitance)} "
                       "max_capacitance values, expected one of each")
    first, second = grids.pop()
    return list(first), list(second), max_capacitance[0]
