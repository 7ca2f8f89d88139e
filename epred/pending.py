import re
from dataclasses import dataclass
from pathlib import Path

PENDING = Path("signoff/pending")
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str


def read(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: pending list missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line.strip())
        if not match or match.group(1).count(":") < 1:
            raise PendingError(f"{path}:{number}: a row is a key and a reason: {line.strip()[:80]}")
        rows.append(Row(match.group(1), match.group(2).strip()))
    keys = [row.key for row in rows]
    repeated = {key for key in keys if keys.count(key) > 1}
    if repeated:
        raise PendingError(f"{path}: repeated rows {', '.join(sorted(repeated))}")
    return rows


def left_out_corners(rows, name="epred"):
    """Corners whose lib is dropped, and the Liberty corners whose device section is left out.

    A section left out gets no card, so its corner cannot be built. signoff no longer fails on a
    missing lib where a bench judges the corner, and then the section's row alone says so.
    """
    from epred import kit

    prefix = f"{name}:liberty:"
    corners = {row.key[len(prefix):-len("/present")] for row in rows
               if row.key.startswith(prefix) and row.key.endswith("/present") and row.key.count("/") == 1}
    sections = {row.key[len("own:device:section:"):] for row in rows if row.key.startswith("own:device:section:")}
    return corners | {corner.name for corner in kit.CORNERS.values() if corner.section in sections}


def left_out_cells(rows, corner, name="epred"):
    prefix = f"{name}:liberty:"
    suffix = f"/{corner}/present"
    return {row.key[len(prefix):-len(suffix)] for row in rows
            if row.key.startswith(prefix) and row.key.endswith(suffix)}


def left_out_arcs(rows, corner):
    """Arcs listed as own:arc:CELL/CORNER/PIN-OUTPUT."""
    result = set()
    for row in rows:
        if not row.key.startswith("own:arc:"):
            continue
        parts = row.key[len("own:arc:"):].split("/")
        if len(parts) != 3:
            raise PendingError(f"pending row {row.key}: an arc row is own:arc:CELL/CORNER/PIN-OUTPUT")
        if parts[1] == corner:
            result.add((parts[0], parts[2]))
    return result
