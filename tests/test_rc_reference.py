import json
import re
import shutil
from pathlib import Path

import pytest

from epred import flow, kit, liberty
from epred.check import rc_reference
from epred.spice import runner
from epred.stage import delay, netlist, nets
from epred.wire import spef
from epred.wire import step as wire_step

CASE = Path(__file__).parent / "cases" / "rc" / "rc.spef"
CORNER = "typ_1p20V_25C"
DRIVER = "sg13g2_inv_1"
PS = 1e-12
FF = 1e-15


@pytest.fixture
def design(monkeypatch):
    monkeypatch.setitem(wire_step.DESIGNS, "rc", (CASE, None, "routed"))
    return spef.read(CASE)


@pytest.fixture
def deck(design):
    corner = kit.corner(CORNER)
    thresholds = delay.Thresholds.from_header(liberty.read_header(kit.stdcell_liberty(CORNER)).attributes)
    cell = netlist.read_cell(DRIVER)
    arc = delay.arcs(cell)[0]
    text = rc_reference.reference_deck(corner, thresholds, cell, arc, design, design.nets["branch"], 50 * PS)
    return text, thresholds, corner


def lines_of(text, first):
    return [line.split() for line in text.splitlines() if re.match(first, line)]


# TRANSITIONS

def test_transitions_lie_between_the_index_points(monkeypatch):
    index = [0.01, 0.04, 0.09, 0.16, 0.25, 0.36, 0.64]      # ns
    monkeypatch.setattr(nets.kit, "cell_grid", lambda corner, cell: (index, [0.001], 0.3))
    # sqrt(0.01 * 0.04), sqrt(0.16 * 0.25), sqrt(0.36 * 0.64) and the last point
    assert nets.unseen_transitions(CORNER, DRIVER) == pytest.approx([0.02e-9, 0.2e-9, 0.48e-9, 0.64e-9], rel=1e-12)


# DECK

def test_the_deck_holds_the_driver_and_the_whole_network(deck):
    text, _, _ = deck
    assert lines_of(text, r"xdrv ") == [["xdrv", "n0", "in", "vdd", "vss", DRIVER]]
    assert sorted(float(words[3]) for words in lines_of(text, r"r\d+ ")) == [20, 30, 40, 50, 60]
    wire = [float(words[3]) for words in lines_of(text, r"c\d+ ")]
    # the coupling capacitor is grounded at branch:2, on top of its own 0.9 fF
    assert sorted(wire) == pytest.approx([0.2 * FF, 0.3 * FF, 0.4 * FF, 0.6 * FF, 0.7 * FF, 1.7 * FF])
    assert "set num_threads=1" in text.splitlines() and " m=" not in text


def test_every_cell_sink_gets_a_held_and_loaded_receiver(deck):
    text, _, corner = deck
    instances = {words[0]: words for words in lines_of(text, r"x")}
    assert sorted(instances) == ["xdrv", "xr0", "xr1"]          # the port, sink 2, gets nothing
    assert instances["xr0"][-1] == "sg13g2_inv_1" and instances["xr1"][-1] == "sg13g2_nand2_1"
    resistors = {float(words[3]): words[1:3] for words in lines_of(text, r"r\d+ ")}
    sources = {words[1]: float(words[3]) for words in lines_of(text, r"v\S+ \S+ 0 [\d.]+$")}
    loads = {words[1]: float(words[3]) for words in lines_of(text, r"cxr")}
    for name in ("xr0", "xr1"):
        cell = netlist.read_cell(instances[name][-1])
        ports = dict(zip(cell.ports, instances[name][1:-1]))
        lightest = kit.cell_grid(CORNER, cell.name)[1][0] * 1e-12
        assert [loads[ports[output]] for output in cell.outputs] == pytest.approx([lightest])
    nand = dict(zip(netlist.read_cell("sg13g2_nand2_1").ports, instances["xr1"][1:-1]))
    assert nand["A"] == resistors[50][1]                          # u2:A, behind the 50 ohm branch
    assert sources[nand["B"]] == pytest.approx(corner.vdd)       # A-Y is sensitized with B high
    assert nand["VDD"] == "vdd" and nand["VSS"] == "vss"


def test_a_negative_unate_arc_measures_the_falling_input_for_the_rising_output(deck):
    text, thresholds, corner = deck
    measures = {words[2]: words[3:] for words in lines_of(text, r"meas tran ")}
    assert measures["rise_t_in"] == ["when", f"v(in)={thresholds.input_fall / 100 * corner.vdd:.6g}", "fall=1"]
    assert measures["fall_t_in"] == ["when", f"v(in)={thresholds.input_rise / 100 * corner.vdd:.6g}", "rise=1"]
    assert measures["rise_t_driver_mid"][1:] == [f"v(n0)={thresholds.output_rise / 100 * corner.vdd:.6g}",
                                                 "rise=1"]
    printed = " ".join(" ".join(words[1:]) for words in lines_of(text, r"print ")).split()
    assert printed == rc_reference.result_names(spef.read(CASE).nets["branch"])
    assert "rise_sink_delay_2" in printed


# CACHE AND FAILURES

JOB = (DRIVER, "A-Y", "rc", "branch", 50 * PS)


@pytest.fixture
def fake(monkeypatch, design):
    """run_many that counts its decks and prints the same positive figures for every name."""
    calls = []

    def run_many(jobs, workers=None):
        calls.append(len(jobs))
        return [runner.Run(Path(folder), "Total analysis time (seconds) = 0.25\n",
                           {name: (k + 1) * PS for k, name in enumerate(names)}) for _, folder, names in jobs]

    monkeypatch.setattr(runner, "run_many", run_many)
    return calls


def test_a_cached_deck_is_not_run_again(tmp_path, fake):
    first = rc_reference.reference_runs(CORNER, [JOB, JOB], tmp_path)
    second = rc_reference.reference_runs(CORNER, [JOB], tmp_path)
    assert fake == [1]
    assert second[0] == first[0] == first[1]
    assert first[0]["rise"]["driver"] == (1 * PS, 2 * PS)
    assert list(first[0]["fall"]["sinks"]) == ["u1:A", "u2:A", "out"]
    assert first[0]["cpu_seconds"] >= 0.25
    assert rc_reference.cpu_of(CORNER, JOB, tmp_path) == first[0]["cpu_seconds"]


def test_a_garbled_cache_raises(tmp_path, fake):
    path = rc_reference.cache_path(CORNER, tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text('{"abc": {"results": ')
    with pytest.raises(flow.FlowError, match="unreadable RC reference cache"):
        rc_reference.reference_runs(CORNER, [JOB], tmp_path)
    path.write_text(json.dumps({"abc": {"results": {"rise_driver_delay": "fast"}, "cpu_seconds": 1.0}}))
    with pytest.raises(flow.FlowError, match="garbled"):
        rc_reference.reference_runs(CORNER, [JOB], tmp_path)
    assert fake == []


def test_a_cached_entry_lacking_a_name_raises(tmp_path, fake):
    rc_reference.reference_runs(CORNER, [JOB], tmp_path)
    path = rc_reference.cache_path(CORNER, tmp_path)
    cache = json.loads(path.read_text())
    for entry in cache.values():
        del entry["results"]["fall_sink_slew_1"]
    path.write_text(json.dumps(cache))
    with pytest.raises(flow.FlowError, match="has no fall_sink_slew_1"):
        rc_reference.reference_runs(CORNER, [JOB], tmp_path)
    assert fake == [1]


def test_a_failed_run_raises(tmp_path, monkeypatch, design):
    monkeypatch.setattr(runner, "run_many", lambda jobs, workers=None: [runner.SpiceError("deck.sp: no convergence")
                                                                        for _ in jobs])
    with pytest.raises(runner.SpiceError, match="1 of 1 RC reference runs failed; first: deck.sp: no convergence"):
        rc_reference.reference_runs(CORNER, [JOB], tmp_path)


def test_a_result_that_is_not_positive_raises(tmp_path, monkeypatch, design):
    def run_many(jobs, workers=None):
        return [runner.Run(Path(folder), "Total analysis time (seconds) = 0.25\n",
                           {name: -PS if name == "rise_driver_delay" else PS for name in names})
                for _, folder, names in jobs]

    monkeypatch.setattr(runner, "run_many", run_many)
    with pytest.raises(runner.SpiceError, match="rise_driver_delay = -1e-12 not positive"):
        rc_reference.reference_runs(CORNER, [JOB], tmp_path)


# NGSPICE

def test_real_ngspice_on_the_made_up_net(tmp_path, design):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    found = rc_reference.reference_runs(CORNER, [(DRIVER, "A-Y", "rc", "branch", 20 * PS)], tmp_path)[0]
    for edge in ("rise", "fall"):
        driver = found[edge]["driver"]
        sinks = found[edge]["sinks"]
        assert all(value > 0 for value in driver)
        # every sink lies behind the driver pin on the RC network
        assert all(sinks[node][0] > driver[0] for node in ("u1:A", "u2:A", "out"))
        assert sinks["u2:A"][0] > sinks["u1:A"][0]
    assert found["cpu_seconds"] > 0
