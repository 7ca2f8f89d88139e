import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from epred import kit
from epred.liberty import (
    Arc,
    Cell,
    LibertyError,
    Pin,
    Table,
    lookup,
    midpoint_errors,
    read_header,
    refine_index,
    write_liberty,
)

CASES = Path(__file__).parent / "cases" / "liberty"
CORNER = "typ_1p20V_25C"
LIBRARY = f"epred_sg13g2_{CORNER}"
TOOL_SECONDS = 300


# TOY LIBRARY
# Every table value here is synthetic. The surfaces are curved in both axes
# so that a lookup that picks the wrong interval gives a different result.

TRANSITIONS = [0.02, 0.1, 0.4]      # ns
LOADS = [0.002, 0.01, 0.05, 0.2]    # pF


def synthetic(offset, slope, drive, curve):
    values = [[round(offset + slope * t + drive * c + curve * (t * t + 30 * c * c), 6) for c in LOADS]
              for t in TRANSITIONS]
    return Table(list(TRANSITIONS), list(LOADS), values)


def inverting_arc(pin, scale, when=None):
    return Arc(pin, "negative_unate", when=when,
               cell_rise=synthetic(0.011 * scale, 0.31, 5.2 * scale, 0.4),
               rise_transition=synthetic(0.018 * scale, 0.22, 8.7 * scale, 0.3),
               cell_fall=synthetic(0.009 * scale, 0.27, 3.9 * scale, 0.5),
               fall_transition=synthetic(0.014 * scale, 0.19, 6.8 * scale, 0.2))


def toy_cells():
    inverter = Cell("sg13g2_inv_1", kit.cell_area("sg13g2_inv_1"), [
        Pin("A", "input", capacitance=0.0031, max_transition=2.5),
        Pin("Y", "output", function="!A", max_capacitance=0.3, arcs=[inverting_arc("A", 1.0)]),
    ])
    nand = Cell("sg13g2_nand2_1", kit.cell_area("sg13g2_nand2_1"), [
        Pin("A", "input", capacitance=0.0033, rise_capacitance=0.0034, fall_capacitance=0.0032),
        Pin("B", "input", capacitance=0.0035),
        Pin("Y", "output", function="!(A&B)", max_capacitance=0.25,
            arcs=[inverting_arc("A", 1.3, when="B"), inverting_arc("B", 1.2)]),
    ])

    # ABC refuses a library of fewer than three cell classes, and its &nf
    # mapper crashes when no buffer is present, so the toy library has one.
    buffer = Cell("sg13g2_buf_1", kit.cell_area("sg13g2_buf_1"), [
        Pin("A", "input", capacitance=0.0029),
        Pin("X", "output", function="A", max_capacitance=0.3, arcs=[
            Arc("A", "positive_unate",
                cell_rise=synthetic(0.041, 0.21, 4.8, 0.3),
                rise_transition=synthetic(0.017, 0.05, 8.1, 0.2),
                cell_fall=synthetic(0.045, 0.24, 3.7, 0.4),
                fall_transition=synthetic(0.013, 0.04, 6.2, 0.1)),
        ]),
    ])
    return [inverter, nand, buffer]


@pytest.fixture(scope="module")
def header():
    return read_header(kit.stdcell_liberty(CORNER))


@pytest.fixture
def toy_library(tmp_path, header):
    path = tmp_path / f"{LIBRARY}.lib"
    write_liberty(path, LIBRARY, header, toy_cells())
    return path


def run_tool(tool, arguments, cwd, environment):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")
    return subprocess.run([tool, *arguments], cwd=cwd, env={**os.environ, **environment},
                          capture_output=True, text=True, timeout=TOOL_SECONDS)


def run_sta(script, cwd, environment):
    result = run_tool("sta", ["-no_init", "-no_splash", "-exit", str(CASES / script)], cwd, environment)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    flagged = [line for line in output.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)]
    assert not flagged, output
    return result.stdout


# HEADER

def test_header_holds_exactly_the_kit_units_and_thresholds(header):
    assert header.library == f"sg13g2_stdcell_{CORNER}"
    assert header.attributes["time_unit"] == "1ns"
    assert header.attributes["capacitive_load_unit"] == (1, "pf")
    assert header.attributes["delay_model"] == "table_lookup"
    assert header.attributes["slew_lower_threshold_pct_rise"] == 20
    assert header.attributes["nom_voltage"] == 1.2
    assert len(header.attributes) == 19
    assert not any(name.startswith(("default_", "wire_load")) for name in header.attributes)
    assert header.operating_conditions == {
        "name": f"sg13g2_stdcell_{CORNER}", "process": 1, "temperature": 25, "voltage": 1.2,
    }


def test_written_header_reads_back_unchanged(toy_library, header):
    again = read_header(toy_library)
    assert again.library == LIBRARY
    assert list(again.attributes.items()) == list(header.attributes.items())
    assert again.operating_conditions == header.operating_conditions


def test_read_header_fails_on_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="nokit.lib"):
        read_header(tmp_path / "nokit.lib")


def test_read_header_fails_without_time_unit(tmp_path, header):
    lines = ["library (nokit) {"]
    for name, value in header.attributes.items():
        if name == "capacitive_load_unit":
            lines.append("  capacitive_load_unit (1,pf);")
        elif name != "time_unit":
            lines.append(f'  {name} : "{value}";')
    lines += ["  operating_conditions (nokit) {", "    process : 1;", "    temperature : 25;",
              "    voltage : 1.2;", "  }", "}"]
    path = tmp_path / "nokit.lib"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LibertyError, match="time_unit"):
        read_header(path)


def test_read_header_fails_on_garbled_text(tmp_path):
    path = tmp_path / "nokit.lib"
    path.write_text("library (nokit) {\n  time_unit : \"1ns\"\n  cell (x { area : ; }\n")
    with pytest.raises(LibertyError):
        read_header(path)


def test_read_header_fails_without_operating_conditions(tmp_path):
    text = kit.stdcell_liberty(CORNER).read_text()
    start = text.index("  operating_conditions (")
    end = text.index("  }\n", start) + 4
    path = tmp_path / "nokit.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(LibertyError, match="operating_conditions"):
        read_header(path)


# OPENSTA AND YOSYS

def test_opensta_reads_toy_library_cleanly(toy_library, tmp_path):
    stdout = run_sta("read_liberty.tcl", tmp_path, {"EPRED_LIBERTY": str(toy_library)})
    assert "lib_cells 3" in stdout.splitlines()


def test_lookup_matches_opensta_report_dcalc(toy_library, tmp_path):
    # Inside, in the last interval of both axes, and beyond each end.
    points = [(0.05, 0.03), (0.3, 0.15), (0.7, 0.3), (0.01, 0.001), (0.7, 0.001), (0.01, 0.3)]
    environment = {
        "EPRED_LIBERTY": str(toy_library),
        "EPRED_NETLIST": str(CASES / "one_inverter.v"),
        "EPRED_POINTS": " ".join(f"{t} {c}" for t, c in points),
    }
    stdout = run_sta("dcalc.tcl", tmp_path, environment)

    reported = {}
    point = edge = None
    for line in stdout.splitlines():
        if line.startswith("point "):
            point = tuple(float(word) for word in line.split()[1:])
        elif line.startswith("A ^ -> Y v"):
            edge = "fall"
        elif line.startswith("A v -> Y ^"):
            edge = "rise"
        elif line.startswith("Table value = "):
            reported.setdefault((point, edge), []).append(float(line.split("=")[1]))

    arc = toy_cells()[0].pins[1].arcs[0]
    assert len(reported) == 2 * len(points)
    for transition, load in points:
        for edge, delay, slew in (("fall", arc.cell_fall, arc.fall_transition),
                                  ("rise", arc.cell_rise, arc.rise_transition)):
            expected = [lookup(delay, transition, load), lookup(slew, transition, load)]
            assert reported[((transition, load), edge)] == pytest.approx(expected, abs=2e-6), \
                (transition, load, edge)


def test_yosys_maps_design_onto_toy_cells_only(toy_library, tmp_path):
    commands = "; ".join([
        f"read_liberty -lib {toy_library}",
        f"read_verilog {CASES / 'toy_logic.v'}",
        "synth -top toy_logic",
        f"abc -liberty {toy_library}",
        "opt_clean",
        "write_json mapped.json",
    ])
    # abc hangs when TMPDIR is a long path.
    result = run_tool("yosys", ["-q", "-p", commands], tmp_path, {"TMPDIR": "/tmp"})
    assert result.returncode == 0, result.stdout + result.stderr

    module = json.loads((tmp_path / "mapped.json").read_text())["modules"]["toy_logic"]
    used = {cell["type"] for cell in module["cells"].values()}
    assert used
    assert used <= {cell.name for cell in toy_cells()}, used


# LOOKUP
# Table corners 1.0, 4.0, 2.5 and 9.0 all differ, and the surface is not bilinear.

GRID = Table([0.1, 0.3, 0.7], [0.01, 0.05, 0.13], [
    [1.0, 2.0, 4.0],
    [1.5, 3.0, 6.5],
    [2.5, 5.0, 9.0],
])


def test_lookup_is_exact_at_every_grid_point():
    for i, transition in enumerate(GRID.index_1):
        for j, load in enumerate(GRID.index_2):
            assert lookup(GRID, transition, load) == pytest.approx(GRID.values[i][j], rel=1e-12)


def test_lookup_inside_first_cell():
    # dx1 = (0.2 - 0.1) / 0.2 = 0.5, dx2 = (0.03 - 0.01) / 0.04 = 0.5
    expected = 0.25 * 1.0 + 0.25 * 1.5 + 0.25 * 3.0 + 0.25 * 2.0
    assert expected == pytest.approx(1.875)
    assert lookup(GRID, 0.2, 0.03) == pytest.approx(expected, rel=1e-12)


def test_lookup_in_last_interval_of_both_axes():
    # dx1 = (0.6 - 0.3) / 0.4 = 0.75, dx2 = (0.11 - 0.05) / 0.08 = 0.75
    # corners y00 = 3.0, y10 = 5.0, y01 = 6.5, y11 = 9.0
    expected = 0.25 * 0.25 * 3.0 + 0.75 * 0.25 * 5.0 + 0.75 * 0.75 * 9.0 + 0.25 * 0.75 * 6.5
    assert expected == pytest.approx(7.40625)
    assert lookup(GRID, 0.6, 0.11) == pytest.approx(expected, rel=1e-12)


def test_lookup_beyond_upper_end_of_both_axes():
    # dx1 = (0.9 - 0.3) / 0.4 = 1.5, dx2 = (0.17 - 0.05) / 0.08 = 1.5
    expected = (-0.5) * (-0.5) * 3.0 + 1.5 * (-0.5) * 5.0 + 1.5 * 1.5 * 9.0 + (-0.5) * 1.5 * 6.5
    assert expected == pytest.approx(12.375)
    assert lookup(GRID, 0.9, 0.17) == pytest.approx(expected, rel=1e-12)


def test_lookup_below_lower_end_of_both_axes():
    # dx1 = (0.05 - 0.1) / 0.2 = -0.25, dx2 = (0.002 - 0.01) / 0.04 = -0.2
    # corners y00 = 1.0, y10 = 1.5, y01 = 2.0, y11 = 3.0
    expected = 1.25 * 1.2 * 1.0 + (-0.25) * 1.2 * 1.5 + (-0.25) * (-0.2) * 3.0 + 1.25 * (-0.2) * 2.0
    assert expected == pytest.approx(0.7)
    assert lookup(GRID, 0.05, 0.002) == pytest.approx(expected, rel=1e-12)


def test_lookup_beyond_one_axis_at_a_time():
    # transition above the grid: dx1 = 1.5 in [0.3, 0.7], dx2 = 0.5 in [0.01, 0.05]
    expected = (-0.5) * 0.5 * 1.5 + 1.5 * 0.5 * 2.5 + 1.5 * 0.5 * 5.0 + (-0.5) * 0.5 * 3.0
    assert expected == pytest.approx(4.5)
    assert lookup(GRID, 0.9, 0.03) == pytest.approx(expected, rel=1e-12)

    # load above the grid: dx1 = 0.5 in [0.1, 0.3], dx2 = 1.5 in [0.05, 0.13]
    expected = 0.5 * (-0.5) * 2.0 + 0.5 * (-0.5) * 3.0 + 0.5 * 1.5 * 6.5 + 0.5 * 1.5 * 4.0
    assert expected == pytest.approx(6.625)
    assert lookup(GRID, 0.2, 0.17) == pytest.approx(expected, rel=1e-12)

    # transition below the grid: dx1 = -0.25 in [0.1, 0.3], dx2 = 0.75 in [0.05, 0.13]
    expected = 1.25 * 0.25 * 2.0 + (-0.25) * 0.25 * 3.0 + (-0.25) * 0.75 * 6.5 + 1.25 * 0.75 * 4.0
    assert expected == pytest.approx(2.96875)
    assert lookup(GRID, 0.05, 0.11) == pytest.approx(expected, rel=1e-12)

    # load below the grid: dx1 = 0.75 in [0.3, 0.7], dx2 = -0.2 in [0.01, 0.05]
    expected = 0.25 * 1.2 * 1.5 + 0.75 * 1.2 * 2.5 + 0.75 * (-0.2) * 5.0 + 0.25 * (-0.2) * 3.0
    assert expected == pytest.approx(1.8)
    assert lookup(GRID, 0.6, 0.002) == pytest.approx(expected, rel=1e-12)


def test_lookup_on_single_row_table_uses_load_only():
    table = Table([0.1], [0.01, 0.05], [[1.0, 3.0]])
    assert lookup(table, 5.0, 0.03) == pytest.approx(2.0)
    assert lookup(table, 0.01, 0.09) == pytest.approx(5.0)


# WRITER REFUSALS

def library_with(tmp_path, header, table=None, cells=None):
    if cells is None:
        cells = toy_cells()
        cells[0].pins[1].arcs[0].cell_rise = table
    path = tmp_path / "refused.lib"
    write_liberty(path, LIBRARY, header, cells)
    return path


def test_writer_accepts_values_just_inside_the_limits(tmp_path, header):
    table = Table([1e-6, 0.1, 0.100001], [0.0, 0.01], [[0.01, 0.02], [0.03, 0.04], [0.05, 0.06]])
    assert library_with(tmp_path, header, table).is_file()


@pytest.mark.parametrize("table, message", [
    (Table([0.02, 0.1], [0.01, 0.05], [[0.1, math.nan], [0.2, 0.3]]), "finite"),
    (Table([0.02, 0.1], [0.01, 0.05], [[0.1, math.inf], [0.2, 0.3]]), "finite"),
    (Table([-0.02, 0.1], [0.01, 0.05], [[0.1, 0.2], [0.2, 0.3]]), "index_1"),
    (Table([0.0, 0.1], [0.01, 0.05], [[0.1, 0.2], [0.2, 0.3]]), "index_1"),
    (Table([0.02, 0.1], [-0.01, 0.05], [[0.1, 0.2], [0.2, 0.3]]), "index_2"),
    (Table([0.1, 0.02], [0.01, 0.05], [[0.1, 0.2], [0.2, 0.3]]), "increasing"),
    (Table([0.02, 0.1], [0.05, 0.01], [[0.1, 0.2], [0.2, 0.3]]), "increasing"),
    (Table([0.02, 0.02], [0.01, 0.05], [[0.1, 0.2], [0.2, 0.3]]), "increasing"),
    (Table([0.1, 0.1000001], [0.01, 0.05], [[0.1, 0.2], [0.2, 0.3]]), "increasing"),
    (Table([0.02, 0.1], [0.01, 0.05], [[0.1, 0.2]]), "match"),
    (Table([0.02, 0.1], [0.01, 0.05], [[0.1, 0.2], [0.2, 0.3, 0.4]]), "match"),
    (Table([], [0.01, 0.05], []), "empty"),
])
def test_writer_refuses_bad_table(tmp_path, header, table, message):
    with pytest.raises(LibertyError, match=message):
        library_with(tmp_path, header, table)
    assert not (tmp_path / "refused.lib").exists()


def test_writer_refuses_non_positive_output_transition(tmp_path, header):
    cells = toy_cells()
    cells[0].pins[1].arcs[0].rise_transition = Table([0.02, 0.1], [0.01, 0.05], [[0.0, 0.2], [0.2, 0.3]])
    with pytest.raises(LibertyError, match="non-positive transition"):
        library_with(tmp_path, header, cells=cells)


def test_writer_refuses_cell_without_pins(tmp_path, header):
    with pytest.raises(LibertyError, match="no pins"):
        library_with(tmp_path, header, cells=[Cell("sg13g2_inv_1", 5.0, [])])


def test_writer_refuses_output_without_function(tmp_path, header):
    cells = toy_cells()
    cells[0].pins[1].function = None
    with pytest.raises(LibertyError, match="function"):
        library_with(tmp_path, header, cells=cells)


def test_writer_refuses_header_in_other_time_unit(tmp_path, header):
    other = read_header(kit.stdcell_liberty(CORNER))
    other.attributes["time_unit"] = "1ps"
    with pytest.raises(LibertyError, match="time_unit"):
        library_with(tmp_path, other)


# GRID REFINEMENT

def table_of(model, index_1, index_2):
    return Table(list(index_1), list(index_2), [[model(t, c) for c in index_2] for t in index_1])


def test_bilinear_model_has_no_midpoint_error():
    def model(t, c):
        return 0.02 + 0.4 * t + 5.0 * c + 3.0 * t * c
    errors = midpoint_errors(table_of(model, GRID.index_1, GRID.index_2), model)
    assert [(row[0], row[1]) for row in errors] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert errors[3][2:4] == pytest.approx((0.5, 0.09))
    assert max(row[6] for row in errors) < 1e-12


def test_quadratic_model_midpoint_error():
    def model(t, c):
        return t * t + c
    errors = midpoint_errors(table_of(model, GRID.index_1, GRID.index_2), model)

    # centre of cell (0, 0) is t = 0.2, c = 0.03
    # table: (0.1**2 + 0.3**2) / 2 + 0.03 = 0.05 + 0.03 = 0.08
    # model: 0.2**2 + 0.03 = 0.07, so the error is 0.01 / 0.07
    i, j, transition, load, table_value, model_value, error = errors[0]
    assert (i, j) == (0, 0)
    assert (transition, load) == pytest.approx((0.2, 0.03))
    assert table_value == pytest.approx(0.08)
    assert model_value == pytest.approx(0.07)
    assert error == pytest.approx(1 / 7)


def test_midpoint_errors_refuse_zero_or_nan_model():
    with pytest.raises(LibertyError):
        midpoint_errors(GRID, lambda t, c: 0.0)
    with pytest.raises(LibertyError):
        midpoint_errors(GRID, lambda t, c: math.nan)


def test_refine_index_inserts_midpoints_over_the_bound():
    index = [0.1, 0.3, 0.7, 1.5]
    errors = [0.02, 0.005, 0.03]
    assert refine_index(index, errors, 0.01) == pytest.approx([0.1, 0.2, 0.3, 0.7, 1.1, 1.5])
    assert index == [0.1, 0.3, 0.7, 1.5]
    assert errors == [0.02, 0.005, 0.03]


def test_refine_index_ignores_order_of_unequal_errors():
    index = [0.1, 0.3, 0.7, 1.5]
    assert refine_index(index, [0.03, 0.005, 0.02], 0.01) == pytest.approx([0.1, 0.2, 0.3, 0.7, 1.1, 1.5])
    assert refine_index(index, [0.005, 0.02, 0.03], 0.01) == pytest.approx([0.1, 0.3, 0.5, 0.7, 1.1, 1.5])
    assert refine_index(index, [0.03, 0.02, 0.005], 0.01) == pytest.approx([0.1, 0.2, 0.3, 0.5, 0.7, 1.5])


def test_refine_index_bound_is_exclusive():
    index = [0.1, 0.3]
    assert refine_index(index, [0.01], 0.01) == [0.1, 0.3]
    assert refine_index(index, [0.01 * (1 + 1e-9)], 0.01) == pytest.approx([0.1, 0.2, 0.3])


@pytest.mark.parametrize("index, errors, bound", [
    ([0.1, 0.3, 0.7], [0.02], 0.01),
    ([0.1, 0.3, 0.7], [0.02, math.nan], 0.01),
    ([0.3, 0.1], [0.02], 0.01),
    ([0.1, 0.1], [0.02], 0.01),
    ([0.1, 0.3], [0.02], 0.0),
    ([0.1], [], 0.01),
])
def test_refine_index_refuses_bad_input(index, errors, bound):
    with pytest.raises(LibertyError):
        refine_index(index, errors, bound)


# WHOLE FILES ONLY

def test_a_write_cut_short_leaves_the_old_library_in_place(tmp_path, header, monkeypatch):
    path = tmp_path / f"{LIBRARY}.lib"
    write_liberty(path, LIBRARY, header, toy_cells())
    before = path.read_text()

    def killed(source, target):
        raise KeyboardInterrupt

    monkeypatch.setattr(os, "replace", killed)
    with pytest.raises(KeyboardInterrupt):
        write_liberty(path, LIBRARY, header, toy_cells()[:1])
    assert path.read_text() == before
