import itertools

import numpy as np
import pytest

from epred import kit
from epred.device import charge
from epred.device.charge import CAPACITANCES, ChargeError, ChargeModel
from epred.spice import runner
from epred.stage.netlist import Geometry

# Uneven axes, so that a lookup in the wrong interval gives a different answer.
GATE = np.array([-0.25, 0.0, 0.4, 0.9, 1.45])
SOURCE = np.array([-0.2, 0.3, 1.0, 1.4])

# Constant capacitances in F, each one different.
CONSTANT = dict(cgg=2.0e-15, cgd=0.31e-15, cgs=1.13e-15, cdg=0.52e-15, cdd=0.74e-15, cds=0.21e-15,
                csg=0.93e-15, csd=0.42e-15, css=1.36e-15, cgsol=0.15e-15, cgdol=0.12e-15,
                cjs=0.61e-15, cjd=0.57e-15)

# dQ/dV of gate, drain and source against Vg, Vd and Vs for those constants.
c = CONSTANT
SLOPES = np.array([
    [c["cgg"] + c["cgsol"] + c["cgdol"], -c["cgd"] - c["cgdol"], -c["cgs"] - c["cgsol"]],
    [-c["cdg"] - c["cgdol"], c["cdd"] + c["cgdol"] + c["cjd"], -c["cds"]],
    [-c["csg"] - c["cgsol"], -c["csd"], c["css"] + c["cgsol"] + c["cjs"]],
])
del c

OFF_GRID = [
    (0.1, 0.6, -0.05),     # inner intervals
    (1.3, 1.1, 1.2),       # last interval on every axis
    (1.3, 0.17, 0.55),     # last gate interval only
    (-0.1, 1.37, 1.33),    # last drain and source intervals
]


def constant_rows(values=CONSTANT, gate=GATE, source=SOURCE):
    return [(vg, vd, vs) + tuple(values[name] for name in CAPACITANCES)
            for vg, vd, vs in itertools.product(gate, gate, source)]


@pytest.fixture
def cv_file(tmp_path):
    path = tmp_path / "cv.csv"
    charge.write_cv(path, constant_rows())
    return path


# C-V FILES

def test_round_trip(cv_file):
    gate, drain, source, grid = charge.read_cv(cv_file)
    assert gate.tolist() == GATE.tolist()
    assert drain.tolist() == GATE.tolist()
    assert source.tolist() == SOURCE.tolist()
    for name in CAPACITANCES:
        assert grid[name].shape == (5, 5, 4)
        assert np.allclose(grid[name], CONSTANT[name], rtol=1e-9, atol=0)


def test_rows_are_placed_by_their_voltages(tmp_path):
    # Rows written in reverse order must land on the same grid points.
    rows = [(vg, vd, vs) + (vg + 10 * vd + 100 * vs,) + (0.0,) * (len(CAPACITANCES) - 1)
            for vg, vd, vs in itertools.product(GATE, GATE, SOURCE)]
    charge.write_cv(tmp_path / "cv.csv", rows[::-1])
    gate, drain, source, grid = charge.read_cv(tmp_path / "cv.csv")
    expected = GATE[:, None, None] + 10 * GATE[None, :, None] + 100 * SOURCE[None, None, :]
    assert np.allclose(grid["cgg"], expected, rtol=1e-9, atol=1e-12)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ChargeError, match="C-V file missing"):
        charge.read_cv(tmp_path / "cv.csv")


def test_wrong_header_fails(cv_file):
    lines = cv_file.read_text().splitlines()
    lines[0] = lines[0].replace("cgdol", "cgdo")
    cv_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(ChargeError, match=f"{cv_file}:1: unexpected header"):
        charge.read_cv(cv_file)


@pytest.mark.parametrize("damage", [
    lambda words: words[:-1],
    lambda words: words + ["1e-15"],
    lambda words: words[:4] + ["2.0e-1S"] + words[5:],
    lambda words: words[:4] + ["nan"] + words[5:],
    lambda words: words[:4] + ["inf"] + words[5:],
    lambda words: words[:1] + [""] + words[2:],
], ids=["short", "long", "letter", "nan", "inf", "empty"])
def test_garbled_line_fails_with_its_place(cv_file, damage):
    lines = cv_file.read_text().splitlines()
    lines[7] = ",".join(damage(lines[7].split(",")))
    cv_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(ChargeError, match=f"{cv_file}:8: garbled line"):
        charge.read_cv(cv_file)


def test_grid_that_is_not_full_fails(cv_file):
    lines = cv_file.read_text().splitlines()
    del lines[20]
    cv_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(ChargeError, match="do not fill"):
        charge.read_cv(cv_file)


def test_grid_with_an_extra_row_fails(cv_file):
    lines = cv_file.read_text().splitlines()
    cv_file.write_text("\n".join(lines + [lines[20]]) + "\n")
    with pytest.raises(ChargeError, match="do not fill"):
        charge.read_cv(cv_file)


def test_repeated_point_in_place_of_a_missing_one_fails(cv_file):
    lines = cv_file.read_text().splitlines()
    lines[20] = lines[21]
    cv_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(ChargeError):
        charge.read_cv(cv_file)


def test_file_without_rows_fails(cv_file):
    cv_file.write_text(cv_file.read_text().splitlines()[0] + "\n")
    with pytest.raises(ChargeError):
        charge.read_cv(cv_file)


def test_gate_and_drain_axes_must_agree(cv_file):
    gate, drain, source, grid = charge.read_cv(cv_file)
    with pytest.raises(ChargeError, match="gate and drain axes differ"):
        ChargeModel(gate, drain + 0.01, source, grid)


# CHARGES FROM CONSTANT CAPACITANCES

@pytest.mark.parametrize("point", OFF_GRID)
def test_constant_capacitances_give_linear_charges(cv_file, point):
    model = ChargeModel.read(cv_file)
    origin = np.array([GATE[0], GATE[0], SOURCE[0]])
    values, slopes = model.charges(*point)
    expected = SLOPES @ (np.array(point) - origin)
    assert values == pytest.approx(expected, rel=1e-7, abs=1e-24)
    assert slopes == pytest.approx(SLOPES, rel=1e-7, abs=1e-24)


def test_charges_of_many_points_at_once(cv_file):
    model = ChargeModel.read(cv_file)
    points = np.array(OFF_GRID).T.reshape(3, 2, 2)
    values, slopes = model.charges(*points)
    assert values.shape == (3, 2, 2)
    assert slopes.shape == (3, 3, 2, 2)
    origin = np.array([GATE[0], GATE[0], SOURCE[0]])
    expected = np.einsum("tv,vab->tab", SLOPES, points - origin[:, None, None])
    assert np.allclose(values, expected, rtol=1e-7, atol=1e-24)


def test_terminal_parts_follow_their_capacitances(cv_file):
    model = ChargeModel.read(cv_file)
    gate, drain, source = model.axes
    step = gate[2] - gate[1]
    junction_drain = model.parts["junction"][1]
    assert junction_drain[1, 2, 0] - junction_drain[1, 1, 0] == pytest.approx(CONSTANT["cjd"] * step, rel=1e-9)
    assert np.all(model.parts["junction"][0] == 0)
    overlap_gate = model.parts["overlap"][0]
    assert overlap_gate[2, 0, 0] - overlap_gate[1, 0, 0] == pytest.approx(
        (CONSTANT["cgsol"] + CONSTANT["cgdol"]) * step, rel=1e-9)


# INTEGRATION

def test_cumulative_is_exact_for_a_straight_line():
    axis = np.array([0.0, 0.1, 0.35, 0.9])
    values = np.tile(2 * axis[:, None], (1, 3))       # d(x^2)/dx along axis 0
    assert np.allclose(charge.cumulative(values, axis, 0), np.tile(axis[:, None] ** 2, (1, 3)))
    assert np.allclose(charge.cumulative(values.T, axis, 1), np.tile(axis[None, :] ** 2, (3, 1)))


def test_integrate_constant_partials():
    gate = np.array([0.0, 0.5, 1.2])
    source = np.array([-0.2, 0.4])
    shape = (3, 3, 2)
    total = charge.integrate(gate, gate, source, np.full(shape, 2.0), np.full(shape, -3.0), np.full(shape, 5.0))
    expected = (2.0 * (gate[:, None, None] - 0.0) - 3.0 * (gate[None, :, None] - 0.0)
                + 5.0 * (source[None, None, :] + 0.2))
    assert np.allclose(total, expected)


# INTERPOLATION
# Trilinear interpolation of a product or sum of one-axis functions is the product
# or sum of their one-axis linear interpolants, which the test writes out.

def first(x):
    return x * x + 1.0


def second(x):
    return 2.0 * x * x - x + 3.0


def third(x):
    return np.exp(x)


def interpolant(function, axis, x):
    """Linear interpolant of `function` on the interval of `axis` holding x, and its slope."""
    i = min(max(int(np.searchsorted(axis, x)) - 1, 0), len(axis) - 2)
    a, b = axis[i], axis[i + 1]
    slope = (function(b) - function(a)) / (b - a)
    return function(a) + slope * (x - a), slope


AXES = (np.array([-0.25, 0.0, 0.4, 0.9, 1.45]), np.array([-0.25, 0.1, 0.5, 1.45]), np.array([-0.2, 0.3, 1.4]))
POINTS = [
    (0.2, 0.3, 0.0),       # inner intervals
    (1.2, 1.0, 0.9),       # last interval on every axis
    (0.7, 1.3, -0.1),
    (1.6, -0.4, 1.5),      # beyond both ends
]


def stacked_tables():
    g, d, s = np.meshgrid(*AXES, indexing="ij")
    return np.array([first(g) * second(d) * third(s), 3 * first(g) - second(d) + 2 * third(s)])


def test_test_tables_have_distinct_corners():
    tables = stacked_tables()
    for i, j, k in itertools.product(range(4), range(3), range(2)):
        corners = tables[0, i:i + 2, j:j + 2, k:k + 2].ravel()
        assert len(set(np.round(corners, 12))) == 8


@pytest.mark.parametrize("point", POINTS)
def test_trilinear_values_and_slopes(point):
    values, slopes = charge.trilinear(AXES, stacked_tables(), tuple(np.array([x]) for x in point))
    (p, dp), (q, dq), (r, dr) = (interpolant(f, axis, x) for f, axis, x in zip((first, second, third), AXES, point))
    assert values[:, 0] == pytest.approx([p * q * r, 3 * p - q + 2 * r], rel=1e-12)
    assert slopes[0, :, 0] == pytest.approx([dp * q * r, p * dq * r, p * q * dr], rel=1e-12)
    assert slopes[1, :, 0] == pytest.approx([3 * dp, -dq, 2 * dr], rel=1e-12)


def test_trilinear_on_grid_nodes_returns_the_table():
    tables = stacked_tables()
    for i, j, k in [(0, 0, 0), (2, 1, 1), (4, 3, 2)]:
        point = tuple(np.array([axis[n]]) for axis, n in zip(AXES, (i, j, k)))
        values, _ = charge.trilinear(AXES, tables, point)
        assert values[:, 0] == pytest.approx(tables[:, i, j, k], rel=1e-12)


@pytest.mark.parametrize("x", [0.2, 1.2, 1.45, -0.25, -0.4, 1.6])
def test_linear_values_and_slopes(x):
    axis = AXES[0]
    value, slope = charge.linear(axis, first(axis), np.array([x]))
    expected, expected_slope = interpolant(first, axis, x)
    assert value[0] == pytest.approx(expected, rel=1e-12)
    assert slope[0] == pytest.approx(expected_slope, rel=1e-12)


# C-V RUN TABLES

def fake_cv_run(folder, geometry, corner, skip_last=False):
    """wrdata tables as device_cv.sp writes them, each capacitance a known function of the NMOS-side voltages."""
    sign = 1 if geometry.kind == "n" else -1
    gate, source = charge.axes(corner.vdd)
    folder.mkdir(parents=True)
    names = ["v-sweep", "v(g)", "v(d)"] + [f"@n.x0.n{geometry.model}[{n}]" for n in CAPACITANCES]
    for vs in source:
        vg, vd = (a.ravel() for a in np.meshgrid(gate, gate, indexing="ij"))
        if skip_last:
            vg, vd = vg[:-1], vd[:-1]
        columns = [sign * vd, sign * vg, sign * vd]
        columns += [(n + 1) * 1e-16 + 1e-17 * (vg + 2 * vd + 4 * vs) for n in range(len(CAPACITANCES))]
        lines = [" ".join(f"{name:<17}" for name in names)]
        lines += [" ".join(f"{v: .10e}" for v in row) for row in zip(*columns)]
        (folder / f"cv_{sign * vs:g}").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("kind", ["n", "p"])
def test_read_cv_run_maps_signs_and_columns(tmp_path, kind):
    corner = kit.corner("typ_1p20V_25C")
    geometry = Geometry(kind, 0.74e-6, 0.13e-6, 1, 2.516e-13, 2.516e-13, 2.16e-6, 2.16e-6)
    fake_cv_run(tmp_path / "run", geometry, corner)
    rows = np.array(charge.read_cv_run(corner, geometry, tmp_path / "run"))
    gate, source = charge.axes(corner.vdd)
    assert len(rows) == len(gate) ** 2 * len(source)
    assert rows[:, 0].min() == pytest.approx(gate[0]) and rows[:, 0].max() == pytest.approx(gate[-1])
    assert rows[:, 2].min() == pytest.approx(source[0]) and rows[:, 2].max() == pytest.approx(source[-1])
    bias = 1e-17 * (rows[:, 0] + 2 * rows[:, 1] + 4 * rows[:, 2])
    for n in range(len(CAPACITANCES)):
        assert np.allclose(rows[:, 3 + n], (n + 1) * 1e-16 + bias, rtol=1e-9, atol=0)


def test_read_cv_run_refuses_a_short_table(tmp_path):
    corner = kit.corner("typ_1p20V_25C")
    geometry = Geometry("n", 0.74e-6, 0.13e-6)
    fake_cv_run(tmp_path / "run", geometry, corner, skip_last=True)
    with pytest.raises(ChargeError, match="expected 1225"):
        charge.read_cv_run(corner, geometry, tmp_path / "run")


def test_read_cv_run_refuses_a_missing_table(tmp_path):
    corner = kit.corner("typ_1p20V_25C")
    geometry = Geometry("p", 1.12e-6, 0.13e-6)
    fake_cv_run(tmp_path / "run", geometry, corner)
    (tmp_path / "run" / "cv_-0.3").unlink()
    with pytest.raises(runner.SpiceError, match="table missing"):
        charge.read_cv_run(corner, geometry, tmp_path / "run")


def test_cv_deck_sweeps_the_pmos_side_negative():
    corner = kit.corner("typ_1p20V_25C")
    deck = charge.cv_deck(corner, Geometry("p", 1.12e-6, 0.13e-6))
    assert "dc vd 0.25 -1.45 -0.05 vg 0.25 -1.45 -0.05" in deck
    assert "foreach vsb 0.2 0.1 -0 -0.1 -0.2 " in deck and deck.count(" -1.4\n") == 1
    assert "@n.x0.nsg13_lv_pmos[cjd]" in deck
