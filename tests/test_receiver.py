import importlib.util
from pathlib import Path

import pytest

from epred import kit
from epred.stage import receiver
from epred.stage.receiver import ReceiverError

CASES = Path(__file__).parent / "cases" / "receiver"
CORNER = "typ_1p20V_25C"
KEY = f"own:liberty:pin-capacitance:sg13g2_inv_1/{CORNER}"
PS = 1e-12


@pytest.fixture(scope="module")
def generator():
    spec = importlib.util.spec_from_file_location("make_case", CASES / "make_case.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def report():
    return (CASES / "dcalc_report.txt").read_text()


# OPENSTA REPORT

def test_parse_dcalc_reads_both_edges(report):
    delays = receiver.parse_dcalc(report)
    assert delays == pytest.approx({"fall": 64.343 * PS, "rise": 68.788 * PS}, rel=1e-9)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("Delay = 0.064343", "Delay = 0.06x4343"),
    lambda text: text.replace("Delay = 0.068788", "Dleay = 0.068788"),
    lambda text: text[:text.index("A v -> Y ^")],
    lambda text: text.replace("A v -> Y ^", "A ^ -> Y v"),
    lambda text: text.replace("Delay = 0.064343", "Delay = -0.064343"),
    lambda text: "",
])
def test_parse_dcalc_fails_on_garbled_report(report, garble):
    with pytest.raises(ReceiverError):
        receiver.parse_dcalc(garble(report))


# VERDICT

def judge(real_ps, sta_ps, listed=()):
    real = {"fall": real_ps * PS, "rise": real_ps * PS}
    sta = {"fall": sta_ps * PS, "rise": real_ps * PS}
    return receiver.judge(real, sta, CORNER, set(listed))


@pytest.mark.parametrize("real_ps, sta_ps, passed", [
    (62.1, 62.1 * 1.0499, True),
    (62.1, 62.1 * 1.0501, False),
    (62.1, 62.1 * 0.9501, True),
    (62.1, 62.1 * 0.9499, False),
    (30.0, 31.99, True),             # 5% of 30 ps is below the 2 ps floor
    (30.0, 32.01, False),
    (30.0, 28.01, True),
    (30.0, 27.99, False),
])
def test_bound_just_past_the_limit(real_ps, sta_ps, passed):
    _, worst, state, problem = judge(real_ps, sta_ps)
    assert (worst <= 1.0) == passed
    assert state == ("pass" if passed else "miss")
    assert (problem is None) == passed
    if not passed:
        assert "fall edge" in problem


def test_listed_miss_stands_and_prints_as_listed():
    _, _, state, problem = judge(62.1, 66.0, [KEY])
    assert problem is None
    assert state == f"listed miss ({KEY})"


def test_listed_pass_fails():
    assert judge(62.1, 62.5, [KEY])[3] == f"{KEY} passes but stands in signoff/pending"


@pytest.mark.parametrize("shares, edge", [
    ({"fall": 0.9, "rise": 1.2}, "rise"),
    ({"fall": 1.2, "rise": 0.9}, "fall"),
])
def test_worst_edge_in_both_orders(shares, edge):
    assert receiver.worst_edge(shares) == (edge, shares[edge])


@pytest.mark.parametrize("fall_ps, rise_ps, edge", [(66.0, 63.0, "fall"), (63.0, 66.5, "rise")])
def test_miss_names_the_worse_edge(fall_ps, rise_ps, edge):
    real = {"fall": 62.1 * PS, "rise": 62.1 * PS}
    sta = {"fall": fall_ps * PS, "rise": rise_ps * PS}
    found, _, _, problem = receiver.judge(real, sta, CORNER, set())
    assert found == edge
    assert f"{edge} edge" in problem


# RECEIVER LOAD

def points(value_ps, **changed):
    """Every edge and quantity at value_ps, with `changed` (EDGE_QUANTITY=ps) replaced."""
    result = {(e, q): value_ps * PS for e in receiver.EDGES for q in receiver.QUANTITIES}
    for name, ps in changed.items():
        edge, quantity = name.split("_", 1)
        result[(edge, quantity)] = ps * PS
    return result


@pytest.mark.parametrize("lumped_ps, passed", [(101.0, True), (101.01, False), (98.99, False)])   # 1% of 100 ps
def test_load_share_just_past_the_limit(lumped_ps, passed):
    _, worst, _, problem = receiver.load_judged(points(100.0), points(100.0, rise_sink_slew=lumped_ps),
                                                receiver.LOAD_KEY, set(), "case")
    assert (worst <= 1.0) == passed and (problem is None) == passed


@pytest.mark.parametrize("lumped_ps, passed", [(30.4, True), (30.41, False)])                     # 0.4 ps floor
def test_load_share_floor_just_past_the_limit(lumped_ps, passed):
    _, worst, _, _ = receiver.load_judged(points(30.0), points(30.0, fall_delay=lumped_ps), receiver.LOAD_KEY,
                                          set(), "case")
    assert (worst <= 1.0) == passed


@pytest.mark.parametrize("fall_ps, rise_ps, edge", [(101.5, 100.5, "fall"), (100.5, 101.5, "rise")])
def test_load_names_the_worse_edge(fall_ps, rise_ps, edge):
    lumped = points(100.0, fall_slew=fall_ps, rise_slew=rise_ps)
    found, worst, _, problem = receiver.load_judged(points(100.0), lumped, receiver.LOAD_KEY, set(), "case")
    assert found == (edge, "slew") and worst == pytest.approx(1.5) and f"slew +1.50% off" in problem
    assert f"{edge} edge" in problem


def test_load_listed_miss_and_listed_pass():
    _, _, state, problem = receiver.load_judged(points(100.0), points(100.0, rise_delay=103.0), receiver.LOAD_KEY,
                                                {receiver.LOAD_KEY}, "case")
    assert problem is None and state.startswith("listed miss")
    _, _, _, problem = receiver.load_judged(points(100.0), points(100.0), receiver.LOAD_KEY, {receiver.LOAD_KEY},
                                            "case")
    assert "passes but stands in signoff/pending" in problem


# SPEF CASE

def test_generator_totals_for_20_um(generator, tmp_path):
    # 2.5e-3 kOhm/um * 20 um = 50 ohm, 1.5e-4 pF/um * 20 um = 3 fF
    text = "set_layer_rc -layer Metal1 -resistance 9E-03 -capacitance 1e-10\n" \
           "set_layer_rc -layer Metal2 -resistance 2.5E-03 -capacitance 1.5E-04\n"
    resistance, capacitance = generator.layer_rc(text, "Metal2", "nokit")
    caps, resistors = generator.ladder(resistance, capacitance)
    path = tmp_path / "nokit.spef"
    path.write_text(generator.spef_text(caps, resistors, resistance, capacitance))
    net = receiver.read_net(path)
    assert sum(value for _, _, value in net.resistors) == pytest.approx(50.0, rel=1e-9)
    assert sum(value for _, value in net.caps) == pytest.approx(3e-15, rel=1e-9)
    assert (net.driver, net.receiver) == ("u1:Y", "u2:A")


def test_committed_spef_holds_the_platform_metal2():
    # setRC.tcl: Metal2 2.53519E-03 kOhm/um and 1.69121E-04 pF/um, so 20 um is 50.7038 ohm and 3.38242 fF
    net = receiver.read_net(CASES / "receiver_case.spef")
    assert sum(value for _, _, value in net.resistors) == pytest.approx(50.7038, rel=1e-9)
    assert sum(value for _, value in net.caps) == pytest.approx(3.38242e-15, rel=1e-9)


def test_committed_case_is_what_the_generator_writes(generator, tmp_path):
    generator.main(tmp_path)
    for name in ("receiver_case.spef", "receiver_case.v"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


@pytest.mark.parametrize("text", [
    "set_layer_rc -layer Metal3 -resistance 1E-03 -capacitance 1E-04\n",
    "set_layer_rc -layer Metal2 -resistance 1E-03 -capacitance 1E-04\n" * 2,
    "set_layer_rc -layer Metal2 -resistance 1E-03\n",
])
def test_generator_refuses_missing_or_repeated_layer(generator, text):
    with pytest.raises(generator.CaseError):
        generator.layer_rc(text, "Metal2", "nokit")


def test_coupling_capacitance_goes_to_ground_at_both_ends(tmp_path):
    text = (CASES / "receiver_case.spef").read_text().replace("2 m2_net:1 0.338242", "2 m2_net:1 u2:A 0.338242")
    path = tmp_path / "nokit.spef"
    path.write_text(text)
    caps = dict(receiver.read_net(path).caps)
    assert caps["m2_net:1"] == pytest.approx(0.338242e-15, rel=1e-9)
    assert caps["u2:A"] == pytest.approx((0.169121 + 0.338242) * 1e-15, rel=1e-9)


def test_a_case_of_two_nets_fails(tmp_path):
    text = (CASES / "receiver_case.spef").read_text()
    path = tmp_path / "nokit.spef"
    path.write_text(text + text[text.index("*D_NET"):].replace("m2_net", "other_net"))
    with pytest.raises(ReceiverError, match="expected one net, found 2"):
        receiver.read_net(path)


# NGSPICE DECKS

def test_decks_differ_only_in_the_far_end():
    from epred import liberty
    from epred.stage import delay

    corner = kit.corner(CORNER)
    thresholds = delay.Thresholds.from_header(liberty.read_header(kit.stdcell_liberty(CORNER)).attributes)
    net = receiver.read_net(CASES / "receiver_case.spef")
    real, lumped = (receiver.receiver_deck(corner, thresholds, 96.6 * PS, net, 3.749e-15, kind)
                    for kind in (False, True))
    assert "xrecv y u2_a vdd vss sg13g2_inv_1" in real.splitlines()
    assert "crecv u2_a 0 3.749e-15" in lumped.splitlines()
    assert " m=" not in real + lumped
    differing = [(a, b) for a, b in zip(real.splitlines(), lumped.splitlines()) if a != b]
    assert len(differing) == 2 and len(real.splitlines()) == len(lumped.splitlines())
