import csv
from pathlib import Path

import numpy as np

from epred.spice import runner

INTRINSIC = ("cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css")
OVERLAP = ("cgsol", "cgdol")
JUNCTION = ("cjs", "cjd")
CAPACITANCES = INTRINSIC + OVERLAP + JUNCTION

MARGIN = 0.25          # V beyond the rails, for overshoot
STEP = 0.05            # V, gate and drain axes
SOURCE_STEP = 0.1      # V, source axis


class ChargeError(RuntimeError):
    pass


def axes(vdd):
    gate = np.round(np.arange(-MARGIN, vdd + MARGIN + STEP / 2, STEP), 6)
    count = int(np.ceil((vdd + 0.2 + 0.2) / SOURCE_STEP)) + 1
    source = np.round(-0.2 + SOURCE_STEP * np.arange(count), 6)
    return gate, source


# C-V SWEEP

def cv_deck(corner, geometry):
    sign = 1 if geometry.kind == "n" else -1
    gate, source = axes(corner.vdd)
    probes = " ".join(f"@n.x0.n{geometry.model}[{name}]" for name in CAPACITANCES)
    return runner.render(
        "device_cv.sp", device=geometry.model, section=corner.section, temp=corner.temp,
        instances=geometry.instance("x0", "d", "g", "s", "0"), capacitances=probes,
        source_values=" ".join(f"{sign * v:g}" for v in source),
        low=f"{sign * gate[0]:g}", high=f"{sign * gate[-1]:g}", step=f"{sign * STEP:g}")


def cv_job(corner, geometry, folder):
    return cv_deck(corner, geometry), folder, ()


def read_cv_run(corner, geometry, folder):
    """Every capacitance of one instance geometry on the (gate, drain, source) grid, bulk at 0."""
    sign = 1 if geometry.kind == "n" else -1
    gate, source = axes(corner.vdd)
    rows = []
    for vs in source:
        table = runner.read_table(Path(folder) / f"cv_{sign * vs:g}")
        vg, vd = sign * table["v(g)"], sign * table["v(d)"]
        if len(vg) != len(gate) ** 2:
            raise ChargeError(f"{folder}: {len(vg)} points at Vs {vs}, expected {len(gate) ** 2}")
        values = [table[f"@n.x0.n{geometry.model}[{name}]"] for name in CAPACITANCES]
        for index in range(len(vg)):
            rows.append((vg[index], vd[index], vs) + tuple(v[index] for v in values))
    return rows


def write_cv(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("vg", "vd", "vs") + CAPACITANCES)
        for row in rows:
            writer.writerow([f"{row[0]:.6g}", f"{row[1]:.6g}", f"{row[2]:.6g}"]
                            + [f"{v:.9g}" for v in row[3:]])


def read_cv(path):
    path = Path(path)
    if not path.is_file():
        raise ChargeError(f"{path}: C-V file missing")
    with path.open() as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if tuple(header or ()) != ("vg", "vd", "vs") + CAPACITANCES:
            raise ChargeError(f"{path}:1: unexpected header")
        rows = []
        for number, row in enumerate(reader, 2):
            try:
                values = [float(x) for x in row]
                if len(values) != 3 + len(CAPACITANCES) or not np.all(np.isfinite(values)):
                    raise ValueError
            except ValueError:
                raise ChargeError(f"{path}:{number}: garbled line {','.join(row)[:80]}") from None
            rows.append(values)
    if not rows:
        raise ChargeError(f"{path}: no rows")
    data = np.array(rows)
    gate = np.unique(np.round(data[:, 0], 6))
    drain = np.unique(np.round(data[:, 1], 6))
    source = np.unique(np.round(data[:, 2], 6))
    shape = (len(gate), len(drain), len(source))
    distinct = len({tuple(r) for r in np.round(data[:, :3], 6)})
    if len(data) != np.prod(shape) or distinct != len(data):
        raise ChargeError(f"{path}: {len(data)} rows ({distinct} distinct points) do not fill a {shape} grid")
    order = np.lexsort((np.round(data[:, 2], 6), np.round(data[:, 1], 6), np.round(data[:, 0], 6)))
    data = data[order]
    grid = {name: data[:, 3 + i].reshape(shape) for i, name in enumerate(CAPACITANCES)}
    return gate, drain, source, grid


# CHARGE TABLES

def cumulative(values, axis_values, axis):
    steps = np.diff(axis_values)
    shape = [1] * values.ndim
    shape[axis] = len(steps)
    middle = 0.5 * (np.take(values, range(1, values.shape[axis]), axis=axis)
                    + np.take(values, range(0, values.shape[axis] - 1), axis=axis))
    result = np.cumsum(middle * steps.reshape(shape), axis=axis)
    zero = np.zeros_like(np.take(values, [0], axis=axis))
    return np.concatenate([zero, result], axis=axis)


def integrate(gate, drain, source, dg, dd, ds):
    """Charge from its three partial derivatives, integrated along g, then d, then s."""
    along_gate = cumulative(dg[:, :1, :1], gate, 0)
    along_drain = cumulative(dd[:, :, :1], drain, 1) + along_gate
    return cumulative(ds, source, 2) + along_drain


class ChargeModel:
    """Terminal charges of one instance geometry, NMOS sign convention, bulk at 0.

    Gate, overlap and junction parts are integrated on the same grid and summed.
    """

    def __init__(self, gate, drain, source, grid):
        if not np.allclose(gate, drain):
            raise ChargeError("gate and drain axes differ")
        self.axes = (gate, drain, source)
        c = grid
        self.parts = {
            "gate": (integrate(gate, drain, source, c["cgg"], -c["cgd"], -c["cgs"]),
                     integrate(gate, drain, source, -c["cdg"], c["cdd"], -c["cds"]),
                     integrate(gate, drain, source, -c["csg"], -c["csd"], c["css"])),
            "overlap": (integrate(gate, drain, source, c["cgsol"] + c["cgdol"], -c["cgdol"], -c["cgsol"]),
                        integrate(gate, drain, source, -c["cgdol"], c["cgdol"], 0 * c["cgdol"]),
                        integrate(gate, drain, source, -c["cgsol"], 0 * c["cgsol"], c["cgsol"])),
            "junction": (0 * c["cjd"],
                         integrate(gate, drain, source, 0 * c["cjd"], c["cjd"], 0 * c["cjd"]),
                         integrate(gate, drain, source, 0 * c["cjs"], 0 * c["cjs"], c["cjs"])),
        }
        self.tables = np.array([sum(part[t] for part in self.parts.values()) for t in range(3)])

    @classmethod
    def read(cls, path):
        return cls(*read_cv(path))

    def charges(self, vg, vd, vs):
        """Gate, drain and source charge, and their derivatives as [terminal][voltage]."""
        vg, vd, vs = np.broadcast_arrays(vg, vd, vs)
        return trilinear(self.axes, self.tables, (vg, vd, vs))


def linear(axis, values, x):
    """Piecewise-linear value and slope, held at the end slopes outside the axis."""
    index = np.clip(np.searchsorted(axis, x) - 1, 0, len(axis) - 2)
    width = axis[index + 1] - axis[index]
    slope = (values[index + 1] - values[index]) / width
    return values[index] + slope * (x - axis[index]), slope


def trilinear(axes_values, tables, points):
    """Trilinear values and gradients of several tables on one regular grid.

    `tables` is a stacked array (tables, nx, ny, nz); the result keeps the shape of the points.
    """
    index, fraction, width = [], [], []
    for axis, x in zip(axes_values, points):
        i = np.clip(np.searchsorted(axis, x) - 1, 0, len(axis) - 2)
        h = axis[i + 1] - axis[i]
        index.append(i)
        fraction.append((x - axis[i]) / h)
        width.append(h)
    i, j, k = index
    u, v, w = fraction
    c000, c100 = tables[:, i, j, k], tables[:, i + 1, j, k]
    c010, c110 = tables[:, i, j + 1, k], tables[:, i + 1, j + 1, k]
    c001, c101 = tables[:, i, j, k + 1], tables[:, i + 1, j, k + 1]
    c011, c111 = tables[:, i, j + 1, k + 1], tables[:, i + 1, j + 1, k + 1]
    c00 = c000 + u * (c100 - c000)
    c10 = c010 + u * (c110 - c010)
    c01 = c001 + u * (c101 - c001)
    c11 = c011 + u * (c111 - c011)
    c0 = c00 + v * (c10 - c00)
    c1 = c01 + v * (c11 - c01)
    values = c0 + w * (c1 - c0)
    d_u = ((1 - v) * (1 - w) * (c100 - c000) + v * (1 - w) * (c110 - c010)
           + (1 - v) * w * (c101 - c001) + v * w * (c111 - c011))
    d_v = (1 - w) * (c10 - c00) + w * (c11 - c01)
    d_w = c1 - c0
    slopes = np.stack([d_u / width[0], d_v / width[1], d_w / width[2]], axis=1)
    return values, slopes
