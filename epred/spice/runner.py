import os
import re
import shutil
import subprocess
import string
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from epred import kit

DECKS = Path(__file__).parent / "decks"

# A run that hangs is a failure, never a pass. Decks bound their own work by
# step and point counts; this is only the backstop for a stuck process.
HANG_SECONDS = 900

FAILURE_PATTERNS = [
    re.compile(p, re.IGNORECASE)
    for p in (
        r"timestep too small",
        r"^\s*error\b",
        r"\berror:",
        r"\bfatal\b",
        r"no convergence",
        r"gmin stepping failed",
        r"source stepping failed",
        r"\bmeas\w*\b.*\bfailed\b",
        r"out of interval",
        r"no such vector",
        r"simulation\(s\) aborted",
        r"cannot open",
        r"could not find",
        r"unknown (subckt|model|parameter)",
    )
]

RESULT_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SpiceError(RuntimeError):
    pass


class DeckTemplate(string.Template):
    delimiter = "%"


def render(template, **values):
    text = (DECKS / template).read_text()
    try:
        return DeckTemplate(text).substitute(values)
    except KeyError as missing:
        raise SpiceError(f"deck {template}: no value for {missing}") from None


def environment():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.pdk_root())
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    return env


@dataclass
class Run:
    folder: Path
    stdout: str
    results: dict = field(default_factory=dict)


def run_deck(deck_text, folder, expect=()):
    """Run one deck in batch mode in its own folder and return its printed results.

    Every name in `expect` must be printed as 'name = value', and the deck
    must end by printing 'epred_done = 1'. Any error line, a late transient
    abort or a failed measure makes the run fail.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice not found on PATH")
    try:
        done = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment(),
            capture_output=True, text=True, timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck}: ngspice did not finish") from None
    output = done.stdout + "\n" + done.stderr
    (folder / "ngspice.out").write_text(output)
    for line in output.splitlines():
        for pattern in FAILURE_PATTERNS:
            if pattern.search(line):
                raise SpiceError(f"{deck}: ngspice failed: {line.strip()}")
    if done.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exit status {done.returncode}")
    results = {}
    for line in output.splitlines():
        match = RESULT_LINE.match(line)
        if match:
            if not NUMBER.match(match.group(2)):
                raise SpiceError(f"{deck}: unreadable result line: {line.strip()[:80]}")
            results[match.group(1).lower()] = float(match.group(2))
    if results.get("epred_done") != 1:
        raise SpiceError(f"{deck}: the deck did not reach its end")
    missing = [name for name in expect if name.lower() not in results]
    if missing:
        raise SpiceError(f"{deck}: no result for {', '.join(missing)}")
    return Run(folder, output, results)


def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: table missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise SpiceError(f"{path}: table empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names) or not all(NUMBER.match(w) for w in words):
            raise SpiceError(f"{path}:{number}: garbled line: {line.strip()[:80]}")
        rows.append([float(w) for w in words])
    if not rows:
        raise SpiceError(f"{path}: table has no rows")
    data = np.array(rows)
    return {name: data[:, i] for i, name in enumerate(names)}


def run_many(jobs, workers=None):
    """Run (deck_text, folder, expect) jobs on a pool, one ngspice a worker.

    Returns a list of Run or SpiceError, in job order, so the caller decides
    what a failed point means.
    """
    workers = workers or int(os.environ.get("EPRED_WORKERS", len(os.sched_getaffinity(0))))

    def one(job):
        try:
            return run_deck(*job)
        except SpiceError as error:
            return error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))
