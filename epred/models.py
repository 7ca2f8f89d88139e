"""The committed models: the outputs of make run that CI does not rebuild.

make run fits every section and stages every built cell at every built corner; this step
copies into models/ each section's parameters and card, each built cell's tables at each built
corner and each corner's Liberty, and lists them in models/MANIFEST with the command and commit
that made them. CI fits the typ section and stages its sample cells afresh, takes everything
else from here, and signoff's [[rebuilt]] holds what it rebuilt to these files.
"""
import hashlib
import subprocess
from datetime import datetime, timezone
from pathlib import Path

from epred import kit, pending
from epred.device.step import card_path, device_folder, section_left_out
from epred.flow import LIBRARY_CELLS, FlowError, liberty_path
from epred.stage import step as stage_step

MANIFEST = "MANIFEST"
COMMAND = "make run (the last step: python -m epred models)"


def sections():
    return list(kit.CORNERS) + list(kit.DEVICE_CORNERS)


def planned(build, rows):
    """(source in the build folder, path under models/) of every file to commit; a missing one stops."""
    build = Path(build)
    files = []
    for name in sections():
        corner = kit.corner(name)
        params = device_folder(build, name) / "params.json"
        if not params.is_file():
            raise FlowError(f"{params}: missing; make run fits every section before its models are written")
        files.append((params, Path("devices") / name / "params.json"))
        if not section_left_out(corner, rows):
            card = card_path(build, name)
            if not card.is_file():
                raise FlowError(f"{card}: missing; make run writes a card for every section not left out")
            files.append((card, Path("devices") / name / "card.lib"))
    left_out = pending.left_out_corners(rows)
    for name in kit.CORNERS:
        if name in left_out or section_left_out(kit.corner(name), rows):
            continue
        for cell in stage_step.built_cells(name, LIBRARY_CELLS, rows):
            state = stage_step.stage_state(name, cell, build, rows)
            if state:
                raise FlowError(f"{cell} at {name}: {state}; make run stages every built cell afresh")
            files.append((build / "stage" / name / f"{cell}.json", Path("cells") / name / f"{cell}.json"))
        library = liberty_path(name, build)
        if not library.is_file():
            raise FlowError(f"{library}: missing; make run writes the Liberty of every built corner")
        files.append((library, Path("lib") / library.name))
    return files


def commit_of(root):
    """The commit of the code and whether the tree held changes outside models/."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--", ".", ":(exclude)models"], cwd=root,
                                 capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise FlowError(f"cannot read the commit of {root} with git: {error}") from None
    state = "the tree clean outside models/" if not changed.stdout.strip() else \
        "with uncommitted changes outside models/: " + ", ".join(
            line[3:] for line in changed.stdout.splitlines())
    return head.stdout.strip(), state


def write_models(build="build", models="models", rows=None, root="."):
    """Copy make run's outputs into models/ byte for byte, remove what it no longer makes, and
    write the manifest. Returns the files written and the manifest's path."""
    rows = pending.read() if rows is None else rows
    files = planned(build, rows)
    commit, state = commit_of(root)
    models = Path(models)
    wanted = {models / target for _, target in files}
    for old in sorted(p for p in models.rglob("*") if p.is_file()) if models.is_dir() else []:
        if old not in wanted and old.name != MANIFEST:
            old.unlink()
    lines = [f"Generated files, not for editing. Made by {COMMAND}",
             f"at commit {commit}, {state},",
             f"on {datetime.now(timezone.utc).strftime('%Y-%m-%d %H:%M UTC')}. Each file is a byte copy of make run's",
             "output in build/; CI rebuilds the typ parameters and card and the sample cells' tables and",
             "Liberty files, and signoff's [[rebuilt]] compares them with these.",
             "",
             "sha256                                                            file"]
    written = []
    for source, target in files:
        path = models / target
        path.parent.mkdir(parents=True, exist_ok=True)
        data = source.read_bytes()
        path.write_bytes(data)
        written.append(path)
        lines.append(f"{hashlib.sha256(data).hexdigest()}  {target.as_posix()}")
    manifest = models / MANIFEST
    manifest.write_text("\n".join(lines) + "\n")
    return written, manifest


def built_path(build, target):
    """The file in the build folder that a committed file under models/ is a copy of."""
    parts = Path(target).parts
    if len(parts) == 3 and parts[0] == "devices":
        return Path(build) / "devices" / parts[1] / parts[2]
    if len(parts) == 3 and parts[0] == "cells":
        return Path(build) / "stage" / parts[1] / parts[2]
    if len(parts) == 2 and parts[0] == "lib":
        return Path(build) / "lib" / parts[1]
    raise FlowError(f"{target}: not a file of models/ (devices/SECTION/FILE, cells/CORNER/CELL.json or lib/FILE)")


def compare(build, models, targets):
    """(target, None) for each committed file equal byte for byte to the one just built, else
    (target, what differs); a missing file on either side differs."""
    found = []
    for target in targets:
        committed, built = Path(models) / target, built_path(build, target)
        if not committed.is_file():
            found.append((target, f"{committed} is missing"))
        elif not built.is_file():
            found.append((target, f"{built} is missing"))
        else:
            old, new = committed.read_bytes(), built.read_bytes()
            if old == new:
                found.append((target, None))
                continue
            at = next((k for k, (a, b) in enumerate(zip(old, new)) if a != b), min(len(old), len(new)))
            line = old[:at].count(b"\n") + 1
            found.append((target, f"{built} differs from {committed} at byte {at + 1}, line {line}"))
    return found
