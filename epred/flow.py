import csv
import json
import os
import shutil
import time
from pathlib import Path

from epred import kit

LIBRARY_CELLS = ["sg13g2_inv_1", "sg13g2_buf_8", "sg13g2_nand3_1", "sg13g2_a21oi_1",
                 "sg13g2_mux2_1", "sg13g2_dfrbp_1", "sg13g2_nand2_1"]
SLICE_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1"]     # checked at every run, built or listed
LIBRARY_NAME = "epred_sg13g2_{corner}"
STAGE_BOUND = 0.05
STAGE_FLOOR = 2e-12              # s


class FlowError(RuntimeError):
    pass


def say(message):
    print(message, flush=True)


def cpu_seconds():
    own = time.process_time()
    children = os.times()
    return own + children.children_user + children.children_system


def child_cpu_seconds():
    children = os.times()
    return children.children_user + children.children_system


def workers():
    return int(os.environ.get("EPRED_WORKERS", len(os.sched_getaffinity(0))))


def write_csv(path, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def read_current(path, digest, what, remake):
    """A step's JSON file, which must exist, parse and record `digest` as its inputs."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing; run {remake}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}:{error.lineno}: unreadable {what}") from None
    if data.get("inputs") != digest:
        raise FlowError(f"{path}: made from other inputs; run {remake} again")
    return data


def share_of_bound(ours, theirs):
    """Error over the stage bound, 5% or 2 ps, whichever is larger."""
    return abs(ours - theirs) / max(STAGE_BOUND * abs(theirs), STAGE_FLOOR)


def verdict(passed, key, listed, miss):
    """A miss that is not listed fails, and so does a listed item that now passes."""
    if not passed and key not in listed:
        return miss
    if passed and key in listed:
        return f"{key} passes but stands in signoff/pending"
    return None


def status(passed, key, listed):
    """How a result prints, so that a listed miss can be told from a new one."""
    if passed:
        return "pass, but listed in signoff/pending" if key in listed else "pass"
    return f"listed miss ({key})" if key in listed else "miss"


def liberty_path(corner_name, build="build"):
    return Path(build) / "lib" / f"{LIBRARY_NAME.format(corner=corner_name)}.lib"


# PREFLIGHT

STEP_TOOLS = {"device": ["ngspice"], "pins": ["ngspice"], "stage": ["ngspice"], "check": ["ngspice", "yosys", "sta"],
              "grid-benchmark": ["ngspice"]}

def preflight(step, corner_name):
    """Kit files and tools of a step, checked before any work."""
    kit.corner(corner_name)
    for tool in STEP_TOOLS.get(step, []):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found on PATH")
    kit.spiceinit()
    kit.mos_lv_lib()
    kit.stdcell_spice()
    if step in ("pins", "stage") or (step == "check" and corner_name in kit.CORNERS):
        kit.stdcell_liberty(corner_name)
        kit.stdcell_lef()
