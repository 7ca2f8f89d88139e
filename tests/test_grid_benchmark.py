"""The written-grid benchmark: every written point against ngspice, and the two CPUs."""
import json

import numpy as np
import pytest

from epred import flow
from epred.stage import benchmark, netlist
from epred.stage import delay

CORNER = "typ_1p20V_25C"
CELL = "sg13g2_inv_1"
FIRST, SECOND = [0.02, 0.2], [0.001, 0.01, 0.1]


def write_stage(build, cpu=6.0, arc_name="A-Y"):
    """A stage result whose delays and slews are 100 ps times (1 + k) at grid position k."""
    pin, output = arc_name.split("-")
    values = [[100.0e-3 * (1 + i * len(SECOND) + j) for j in range(len(SECOND))] for i in range(len(FIRST))]
    data = {"cell": CELL, "index_1": FIRST, "index_2": SECOND,
            "arcs": [{"pin": pin, "output": output,
                      "tables": {g: values for g in ("cell_rise", "cell_fall", "rise_transition",
                                                     "fall_transition")}}]}
    folder = build / "stage" / CORNER
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}.json").write_text(json.dumps(data))
    (folder / f"{CELL}.cpu.json").write_text(json.dumps({"model_cpu_seconds": cpu, "points": 99}))


def fake_spice(changed=None):
    """ngspice equal to the tables except at `changed` = (edge, quantity, point, factor)."""
    def run_points(cell, arc, corner, thresholds, transitions, loads, input_rising, folder, workers):
        base = np.array([100e-12 * (1 + k) for k in range(len(transitions))])
        result = [base.copy(), base.copy()]
        if changed and changed[0] == input_rising:
            result[changed[1]][changed[2]] *= changed[3]
        return result[0], result[1], []
    return run_points


@pytest.fixture
def clock(monkeypatch):
    """Each reading of the children's CPU is one second later, so each ngspice batch costs 1 s."""
    ticks = iter(range(1000))
    monkeypatch.setattr(benchmark, "child_cpu_seconds", lambda: float(next(ticks)))


def test_equal_tables_score_nought_and_the_cpus_are_shared_by_points(tmp_path, clock):
    write_stage(tmp_path)
    rows, _ = benchmark.grid_benchmark(CORNER, [CELL], tmp_path, [], run_each=fake_spice())
    edges, total = rows[:2], rows[2]
    # 6 written points an edge, 12 in all: 6 s of stage CPU is 3 s an edge, 0.5 s = 500 ms a point
    assert [r[3] for r in edges] == [6, 6] and total[3] == 12
    assert edges[0][4] == "3.00" and edges[0][6] == "500.00"
    assert edges[0][5] == "1.00" and edges[0][7] == "166.7" and edges[0][8] == "0.3"
    assert total[4] == "6.00" and total[5] == "2.00" and total[8] == "0.3"
    assert all(r[9] == "0.000" for r in rows)


@pytest.mark.parametrize("edge", [True, False])
def test_the_worst_point_is_found_on_either_edge(tmp_path, clock, edge):
    write_stage(tmp_path)
    # point 4 (0.2 ns, 0.01 pF) holds 500 ps; ngspice 10% lower there: 50 ps over 5% of 450 ps
    rows, _ = benchmark.grid_benchmark(CORNER, [CELL], tmp_path, [], run_each=fake_spice((edge, 1, 4, 0.9)))
    expected = 50.0 / (0.05 * 450.0)
    assert float(rows[2][9]) == pytest.approx(expected, abs=1e-3)
    row = rows[0] if edge else rows[1]
    assert float(row[9]) == pytest.approx(expected, abs=1e-3)
    assert "0.2 ns 0.01 pF: 500.00 ps, ngspice 450.00 ps" in row[10]
    assert float((rows[1] if edge else rows[0])[9]) == 0.0


def test_the_larger_of_two_misses_wins_in_either_order(tmp_path, clock):
    write_stage(tmp_path)
    for first, second in ((1.2, 1.1), (1.1, 1.2)):
        def run_points(cell, arc, corner, thresholds, transitions, loads, input_rising, folder, workers):
            base = np.array([100e-12 * (1 + k) for k in range(len(transitions))])
            delays = base.copy()
            delays[0] *= first if input_rising else second
            return delays, base.copy(), []
        rows, _ = benchmark.grid_benchmark(CORNER, [CELL], tmp_path, [], run_each=run_points)
        # 100 ps against 120 ps: 20 ps over 6 ps is 3.333; against 110 ps: 10 over 5.5 is 1.818
        assert float(rows[2][9]) == pytest.approx(20 / 6, abs=1e-3)


def test_a_missing_cpu_file_stops(tmp_path, clock):
    write_stage(tmp_path)
    (tmp_path / "stage" / CORNER / f"{CELL}.cpu.json").unlink()
    with pytest.raises(flow.FlowError, match="no stage result with its CPU"):
        benchmark.grid_benchmark(CORNER, [CELL], tmp_path, [], run_each=fake_spice())


def test_a_garbled_cpu_stops(tmp_path, clock):
    write_stage(tmp_path, cpu=0.0)
    with pytest.raises(flow.FlowError, match="is not a positive number"):
        benchmark.grid_benchmark(CORNER, [CELL], tmp_path, [], run_each=fake_spice())


def test_an_arc_the_cell_lacks_stops(tmp_path, clock):
    write_stage(tmp_path, arc_name="B-Y")
    with pytest.raises(flow.FlowError, match="holds arc B-Y"):
        benchmark.grid_benchmark(CORNER, [CELL], tmp_path, [], run_each=fake_spice())


def test_a_failed_run_is_counted_named_and_left_out_of_the_worst(tmp_path, clock):
    write_stage(tmp_path)

    def run_each(cell, arc, corner, thresholds, transitions, loads, input_rising, folder, workers):
        base = np.array([100e-12 * (1 + k) for k in range(len(transitions))])
        delays, slews = base.copy(), base.copy()
        if input_rising:
            delays[5] = slews[5] = np.nan          # a run that failed, with a wrong value beside it
            delays[2] *= 1.02
            return delays, slews, [(5, "ngspice failed: Timestep too small")]
        return delays, slews, []

    rows, failures = benchmark.grid_benchmark(CORNER, [CELL], tmp_path, [], run_each=run_each)
    assert failures == [(CELL, "A-Y", "rise", 0.2, 0.1, "ngspice failed: Timestep too small")]
    assert rows[0][11] == 1 and rows[1][11] == 0 and rows[2][11] == 1
    # 300 ps against 306 ps: 6 ps over 15.3 ps
    assert float(rows[2][9]) == pytest.approx(6 / 15.3, abs=1e-3)
    written = (tmp_path / "check" / CORNER / "grid_failed.csv").read_text()
    assert "Timestep too small" in written
