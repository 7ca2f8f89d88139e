from pathlib import Path

import pytest

from epred import cli, flow, kit
from epred.check import rc
from epred.stage import nets

CORNER = "typ_1p20V_25C"
CASES = Path(__file__).resolve().parent / "cases"
BARE = CASES / "delay" / "no_capacitance.spef"
ROUTED = Path(__file__).resolve().parent / "fixtures" / "routed" / "routed.spef"


# USER'S COMMAND

def refused(capsys, *arguments, csv=None):
    argv = ["delay", "--corner", CORNER, "--spef", str(ROUTED), "--cell", "sg13g2_inv_1", "--pin", "A",
            "--slew", "0.1"]
    for flag, value in zip(arguments[::2], arguments[1::2]):
        position = argv.index(flag) if flag in argv else None
        if position is None:
            argv += [flag, value]
        else:
            argv[position + 1] = value
    if csv:
        argv += ["--csv", str(csv)]
    status = cli.main(argv)
    error = capsys.readouterr().err.strip().splitlines()
    assert status != 0
    assert len(error) == 1
    return error[0]


@pytest.fixture
def staged(monkeypatch):
    """The cell's stage result taken as current, so that the checks after it are reached."""
    monkeypatch.setattr(nets.stage_step, "stage_state", lambda *args: None)


def test_an_unknown_corner_is_refused(capsys):
    assert "unknown corner nokit_1p20V_25C" in refused(capsys, "--corner", "nokit_1p20V_25C")


def test_a_corner_listed_as_not_built_is_refused(capsys):
    assert "fast_1p32V_m40C is listed as not built" in refused(capsys, "--corner", "fast_1p32V_m40C")


def test_an_unknown_cell_is_refused(capsys):
    assert "unknown cell sg13g2_nosuch_1" in refused(capsys, "--cell", "sg13g2_nosuch_1")


def test_a_cell_that_is_not_built_is_refused(capsys):
    assert "sg13g2_nand3_1 is not built" in refused(capsys, "--cell", "sg13g2_nand3_1")


def test_a_cell_without_a_current_stage_result_is_refused(capsys, tmp_path):
    assert "run the stage step" in refused(capsys, "--build", str(tmp_path))


def test_an_unknown_pin_is_refused(capsys, staged):
    assert "no input pin Z" in refused(capsys, "--pin", "Z")


@pytest.mark.parametrize("end", [0, -1])
def test_a_slew_just_outside_the_index_is_refused_and_its_ends_are_not(capsys, staged, end):
    index = kit.cell_grid(CORNER, "sg13g2_inv_1")[0]
    outside = index[end] * (0.999 if end == 0 else 1.001)
    assert "outside sg13g2_inv_1's characterised range" in refused(capsys, "--slew", f"{outside!r}")
    # at the end itself the slew passes, and the unknown net is what stops the command
    assert "no net nosuch" in refused(capsys, "--slew", f"{index[end]!r}", "--net", "nosuch")


def test_an_unknown_net_is_refused_and_nothing_is_written(capsys, staged, tmp_path):
    table = tmp_path / "delay.csv"
    assert "no net nosuch" in refused(capsys, "--net", "nosuch", csv=table)
    assert not table.exists()


def test_a_net_that_fails_the_wire_step_is_refused(capsys, staged, tmp_path):
    table = tmp_path / "delay.csv"
    line = refused(capsys, "--spef", str(BARE), csv=table)
    assert "net bare fails the wire step" in line and "not positive" in line
    assert not table.exists()


def test_a_garbled_spef_is_refused(capsys, staged, tmp_path):
    garbled = tmp_path / "garbled.spef"
    garbled.write_text(BARE.read_text().replace("*RES\n1 u0:Y out 40", "*RES\n1 u0:Y out forty"))
    refused(capsys, "--spef", str(garbled))


# RC CHECK FIGURES

def accuracy(*shares, net_class="short"):
    return [{"class": net_class, "share_of_bound": f"{share:.3f}"} for share in shares]


@pytest.mark.parametrize("shares", [(0.4, 1.001), (1.001, 0.4)])
def test_the_worst_share_of_a_class_is_taken_in_either_order(shares):
    figures, misses = rc.class_figures(accuracy(*shares), set())
    assert figures["short_share"] == pytest.approx(1.001)
    assert any(m.startswith("short_share is 1.001") for m in misses)


def test_a_share_at_the_bound_passes():
    figures, misses = rc.class_figures(accuracy(1.0), set())
    assert figures["short_share"] == 1.0
    assert not any("short_share" in m for m in misses)


def test_a_class_with_an_unsettled_ceff_or_no_points_gets_no_figure():
    figures, misses = rc.class_figures(accuracy(0.2) + accuracy(0.3, net_class="routed"), {"routed"})
    assert "routed_share" not in figures and "medium_share" not in figures
    assert any("routed nets: no figure" in m for m in misses)
    assert any("medium nets: no stage point" in m for m in misses)


def test_a_reference_sink_without_a_stage_figure_fails():
    point = {"net": "n", "edge": "rise", "transition": 1e-10, "driver": [1e-11, 2e-11], "sinks": {}, "ceff": None,
             "driving": {"order": "pi", "direct": 1e-15, "branches": [[100.0, 2e-15]]}}
    theirs = {"rise": {"driver": (1e-11, 2e-11), "sinks": {"u1:A": (1e-11, 2e-11)}}}
    with pytest.raises(Exception, match="no stage figure at sink u1:A"):
        rc.point_rows("sg13g2_inv_1", "A-Y", "nets", "short", point, theirs)


def test_point_rows_give_the_error_against_ngspice():
    point = {"net": "n", "edge": "fall", "transition": 1e-10, "driver": [105e-12, 20e-12],
             "sinks": {"u1:A": {"delay": 110e-12, "slew": 30e-12, "wire_delay": 5e-12, "order": "projection"}},
             "ceff": {"capacitance": 3e-15, "delay": 90e-12, "slew": 19e-12, "rounds": 2},
             "driving": {"order": "two-branch", "direct": 1e-15, "branches": [[100.0, 2e-15], [300.0, 1e-15]]}}
    theirs = {"fall": {"driver": (100e-12, 20e-12), "sinks": {"u1:A": (100e-12, 31e-12)}}}
    driver, sink = rc.point_rows("sg13g2_inv_1", "A-Y", "nets", "short", point, theirs)
    assert driver["model"] == "two-branch" and sink["model"] == "projection"
    assert driver["delay_error_pct"] == "+5.00" and driver["share_of_bound"] == "1.000"
    assert driver["ceff_delay_error_pct"] == "-10.00"
    assert sink["delay_error_pct"] == "+10.00" and sink["share_of_bound"] == "2.000"
    assert sink["ceff_ff"] == ""


def test_a_point_without_its_driving_point_model_fails():
    point = {"net": "n", "edge": "rise", "transition": 1e-10, "driver": [1e-11, 2e-11], "sinks": {}, "ceff": None}
    with pytest.raises(KeyError, match="driving"):
        rc.point_rows("sg13g2_inv_1", "A-Y", "nets", "short", point,
                      {"rise": {"driver": (1e-11, 2e-11), "sinks": {}}})


# RECEIVERS

@pytest.fixture
def receivers(monkeypatch):
    """Pin capacitances and device models stand in for the pin and device steps."""
    capacitance = {"sg13g2_inv_1": {"A": (2e-15, 3e-15)},
                   "sg13g2_nand2_1": {"A": (4e-15, 5e-15), "B": (6e-15, 7e-15)}}
    monkeypatch.setattr(nets.stage_step, "read_pins", lambda corner, cell, build, rows: capacitance[cell])
    monkeypatch.setattr(nets.stage_step, "load_models",
                        lambda cell, corner, build, visited=None, shared=None: {d.name: d.name for d in cell.devices})
    return nets.Receivers(CORNER, "nobuild", [])


def test_receivers_of_one_cell_and_pin_are_one_kind(receivers):
    record = {"receivers": {"u3:B": ["sg13g2_nand2_1", "B"], "u1:A": ["sg13g2_inv_1", "A"],
                            "u2:A": ["sg13g2_inv_1", "A"]}}
    kinds, pins = receivers.load(record, "fall")
    assert [(kind.cell.name, kind.pin, count) for kind, count in kinds] == [("sg13g2_inv_1", "A", 2),
                                                                            ("sg13g2_nand2_1", "B", 1)]
    assert pins == pytest.approx(3e-15 + 3e-15 + 7e-15)
    assert receivers.load(record, "rise")[1] == pytest.approx(2e-15 + 2e-15 + 6e-15)
    # one kind a cell and pin, kept between nets
    assert receivers.load({"receivers": {"u9:A": ["sg13g2_inv_1", "A"]}}, "rise")[0][0][0] is kinds[0][0]
    nand = kinds[1][0]
    assert nand.side == {"A": 1}
    assert nand.output_load == pytest.approx(kit.cell_grid(CORNER, "sg13g2_nand2_1")[1][0] * 1e-12)


def test_a_net_of_ports_has_no_receivers(receivers):
    assert receivers.load({"receivers": {}}, "rise") == ((), 0.0)
    assert receivers.load({}, "fall") == ((), 0.0)


def test_an_unknown_receiver_pin_fails(receivers):
    with pytest.raises(flow.FlowError, match="sg13g2_inv_1 has no pin Z"):
        receivers.load({"receivers": {"u1:Z": ["sg13g2_inv_1", "Z"]}}, "rise")


def test_receivers_without_a_pin_file_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        nets.Receivers(CORNER, tmp_path, []).load({"receivers": {"u1:A": ["sg13g2_inv_1", "A"]}}, "rise")


def test_receivers_without_fitted_models_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(nets.stage_step, "read_pins", lambda corner, cell, build, rows: {"A": (2e-15, 3e-15)})
    with pytest.raises(flow.FlowError, match="receiver sg13g2_inv_1: no fitted model"):
        nets.Receivers(CORNER, tmp_path, []).load({"receivers": {"u1:A": ["sg13g2_inv_1", "A"]}}, "rise")


# NET LOAD

def wire_record(**driving):
    entry = {"pi": [1e-15, 100.0, 4e-15], "sinks": {}}
    if driving:
        entry["driving"] = driving
    return {"edges": {"rise": entry}}


def test_net_load_takes_the_driving_point_model():
    record = wire_record(order="two-branch", direct=1e-15, branches=[[100.0, 3e-15], [400.0, 1e-15]])
    load = nets.net_load("n7", record, "rise")
    assert load.driving == (1e-15, ((100.0, 3e-15), (400.0, 1e-15)))
    assert (load.near, load.resistance, load.far) == (1e-15, 100.0, 4e-15)


def test_a_net_without_its_driving_point_model_fails():
    with pytest.raises(nets.NetError, match="net n7 \\(rise\\): the wire record has no driving-point model"):
        nets.net_load("n7", wire_record(), "rise")


@pytest.mark.parametrize("driving", [{"direct": 1e-15}, {"direct": "x", "branches": []}, {"branches": [[1.0]]}])
def test_a_garbled_driving_point_names_the_net(driving):
    record = {"edges": {"rise": {"pi": [1e-15, 10.0, 2e-15], "sinks": {}, "driving": driving}}}
    with pytest.raises(nets.NetError, match="net garbled"):
        nets.net_load("garbled", record, "rise")
