import numpy as np
import pytest

from epred import kit, liberty
from epred.stage import characterize, delay, netlist
from epred.stage.characterize import INTERPOLATION_FLOOR, INTERPOLATION_SHARE

CORNER = "typ_1p20V_25C"
THRESHOLDS = delay.Thresholds(50.0, 50.0, 50.0, 50.0, 20.0, 80.0, 20.0, 80.0, 1.0)

# Small grid for the limit cases, in ns and pF
T_LOW, T_HIGH = 0.1, 0.5
C_LOW, C_HIGH = 0.01, 0.05
T_MID, C_MID = 0.5 * (T_LOW + T_HIGH), 0.5 * (C_LOW + C_HIGH)


def flat(value):
    return lambda t, c: value + 0.0 * t


def bilinear(offset, slope_t, slope_c, cross):
    return lambda t, c: offset + slope_t * t + slope_c * c + cross * t * c


def bump_t(t):
    """Zero at both transition grid points, one at their midpoint."""
    return (t - T_LOW) * (T_HIGH - t) / (0.5 * (T_HIGH - T_LOW)) ** 2


def bump_c(c):
    return (c - C_LOW) * (C_HIGH - c) / (0.5 * (C_HIGH - C_LOW)) ** 2


class StageModel:
    """Stand-in for delay.run_arc, with values in ns from (transition ns, load pF) per pin and input edge."""

    def __init__(self, surfaces):
        self.surfaces = surfaces          # (pin, input_rising) -> (delay, transition)
        self.calls = []

    def __call__(self, cell, arc, models, vdd, thresholds, transitions, loads, input_rising):
        t, c = np.asarray(transitions) * 1e9, np.asarray(loads) * 1e12
        self.calls += [(arc.name, input_rising, a, b) for a, b in zip(t, c)]
        delay_ns, transition_ns = self.surfaces[(arc.pin, input_rising)]
        return delay_ns(t, c) * 1e-9, transition_ns(t, c) * 1e-9


def run(monkeypatch, surfaces, index_1, index_2, cell_name="sg13g2_inv_1", rounds=characterize.ROUNDS):
    cell = netlist.read_cell(cell_name)
    arcs = delay.arcs(cell)
    model = StageModel(surfaces)
    monkeypatch.setattr(delay, "run_arc", model)
    result = characterize.characterize(cell, arcs, {}, 1.2, THRESHOLDS, index_1, index_2, rounds=rounds)
    return result, model


def inverter_surfaces(rise_delay, rise_transition=None, fall_delay=None, fall_transition=None):
    """Surfaces keyed by input edge, bilinear where none is given."""
    return {
        ("A", True): (rise_delay, rise_transition or bilinear(0.012, 0.09, 7.1, 0.3)),
        ("A", False): (fall_delay or bilinear(0.018, 0.11, 5.3, 0.2),
                       fall_transition or bilinear(0.01, 0.08, 8.9, 0.4)),
    }


def bound(value):
    return max(INTERPOLATION_SHARE * abs(value), INTERPOLATION_FLOOR * 1e9)


def kit_grid():
    index_1, index_2, _ = kit.cell_grid(CORNER, "sg13g2_inv_1")
    return index_1, index_2


# HELPERS

def test_midpoints():
    assert characterize.midpoints([0.1, 0.3, 1.0]) == pytest.approx([0.2, 0.65])
    assert characterize.midpoints([0.1]) == []


def test_refine_adds_the_named_intervals_only():
    assert characterize.refine([0.1, 0.5, 1.0], set()) == [0.1, 0.5, 1.0]
    assert characterize.refine([0.1, 0.5, 1.0], {1}) == [0.1, 0.5, 0.75, 1.0]
    assert characterize.refine([0.1, 0.5, 1.0], {1, 0}) == [0.1, 0.3, 0.5, 0.75, 1.0]
    assert characterize.refine([0.1, 0.2], {0}) == [0.1, 0.15, 0.2]


def test_output_groups():
    inverting = delay.Arc("sg13g2_inv_1", "A", "Y", {}, "negative_unate")
    following = delay.Arc("sg13g2_buf_1", "A", "X", {}, "positive_unate")
    assert characterize.output_groups(inverting, True) == ("cell_fall", "fall_transition")
    assert characterize.output_groups(inverting, False) == ("cell_rise", "rise_transition")
    assert characterize.output_groups(following, True) == ("cell_rise", "rise_transition")
    assert characterize.output_groups(following, False) == ("cell_fall", "fall_transition")


# WHOLE TABLES

def test_bilinear_model_adds_no_points(monkeypatch):
    index_1, index_2 = kit_grid()
    surfaces = inverter_surfaces(bilinear(0.015, 0.21, 6.4, 0.5))
    result, model = run(monkeypatch, surfaces, index_1, index_2)
    assert result.index_1 == index_1 and result.index_2 == index_2
    assert result.rounds == 1 and result.notes == []
    assert result.arcs[0].worst_midpoint < 1e-6
    grid = (2 * len(index_1) - 1) * (2 * len(index_2) - 1)
    assert result.points == 2 * grid == len(model.calls)


def test_tables_hold_the_model_of_their_edge(monkeypatch):
    index_1, index_2 = kit_grid()
    surfaces = inverter_surfaces(bilinear(0.015, 0.21, 6.4, 0.5))
    result, _ = run(monkeypatch, surfaces, index_1, index_2)
    tables = result.arcs[0].tables
    assert set(tables) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}

    # a falling output comes from a rising input on an inverter
    pairs = {"cell_fall": surfaces[("A", True)][0], "fall_transition": surfaces[("A", True)][1],
             "cell_rise": surfaces[("A", False)][0], "rise_transition": surfaces[("A", False)][1]}
    for group, surface in pairs.items():
        table = tables[group]
        assert table.index_1 == index_1 and table.index_2 == index_2
        for i, t in enumerate(index_1):
            for j, c in enumerate(index_2):
                assert table.values[i][j] == pytest.approx(surface(t, c), rel=1e-12)


def test_curve_along_transition_refines_that_axis_only(monkeypatch):
    index_1, index_2 = kit_grid()
    surfaces = inverter_surfaces(lambda t, c: 0.02 + 0.1 * t + 0.08 * t * t + 3.0 * c + 0.4 * t * c)
    result, _ = run(monkeypatch, surfaces, index_1, index_2)
    assert result.index_2 == index_2
    assert len(result.index_1) > len(index_1)
    assert set(index_1) <= set(result.index_1)


def test_curve_along_load_refines_that_axis_only(monkeypatch):
    index_1, index_2 = kit_grid()
    surfaces = inverter_surfaces(bilinear(0.015, 0.21, 6.4, 0.5),
                                 fall_transition=lambda t, c: 0.01 + 0.08 * t + 3.0 * c + 40.0 * c * c + 0.4 * t * c)
    result, _ = run(monkeypatch, surfaces, index_1, index_2)
    assert result.index_1 == index_1
    assert len(result.index_2) > len(index_2)
    assert set(index_2) <= set(result.index_2)


def curved(offset, scale):
    return lambda t, c: offset + scale * (0.2 * t + 0.2 * t * t + 3.0 * c + 40.0 * c * c + 0.6 * np.sqrt(0.01 + t * c))


def test_refined_tables_meet_the_share_everywhere(monkeypatch):
    index_1, index_2 = kit_grid()
    surfaces = {("A", True): (curved(0.010, 1.0), curved(0.004, 1.6)),
                ("A", False): (curved(0.012, 1.2), curved(0.006, 1.9))}
    result, _ = run(monkeypatch, surfaces, index_1, index_2)
    assert result.notes == [] and result.rounds > 2
    assert set(index_1) < set(result.index_1) and set(index_2) < set(result.index_2)

    pairs = {"cell_fall": surfaces[("A", True)][0], "fall_transition": surfaces[("A", True)][1],
             "cell_rise": surfaces[("A", False)][0], "rise_transition": surfaces[("A", False)][1]}
    first, second = result.index_1, result.index_2
    for group, surface in pairs.items():
        table = result.arcs[0].tables[group]
        for i in range(len(first) - 1):
            for j in range(len(second) - 1):
                t_mid, c_mid = 0.5 * (first[i] + first[i + 1]), 0.5 * (second[j] + second[j + 1])
                for t, c in [(t_mid, c_mid), (t_mid, second[j]), (t_mid, second[j + 1]),
                             (first[i], c_mid), (first[i + 1], c_mid)]:
                    error = abs(liberty.lookup(table, t, c) - surface(t, c))
                    assert error <= bound(surface(t, c)), f"{group} at ({t}, {c})"


def test_each_point_is_simulated_once(monkeypatch):
    index_1, index_2 = kit_grid()
    surfaces = {("A", True): (curved(0.010, 1.0), curved(0.004, 1.6)),
                ("A", False): (curved(0.012, 1.2), curved(0.006, 1.9))}
    _, model = run(monkeypatch, surfaces, index_1, index_2)
    rounded = [(name, rising, round(t, 9), round(c, 9)) for name, rising, t, c in model.calls]
    assert len(rounded) == len(set(rounded))


# LIMITS ON ONE TABLE CELL
# A bump that is zero on the grid leaves the lookup flat, so the error at a
# midpoint is the bump height, set here to a share of the bound.

def bump_height(ratio, offset):
    """Height q of a bump on `offset` whose midpoint error is `ratio` times the bound."""
    relative = INTERPOLATION_SHARE * ratio * offset / (1 - INTERPOLATION_SHARE * ratio)
    if INTERPOLATION_SHARE * (offset + relative) >= INTERPOLATION_FLOOR * 1e9:
        return relative
    return ratio * INTERPOLATION_FLOOR * 1e9


@pytest.mark.parametrize("offset", [1.0, 0.01], ids=["share", "floor"])
@pytest.mark.parametrize("ratio, split", [(1.01, True), (0.99, False)], ids=["past", "inside"])
@pytest.mark.parametrize("axis", ["transition", "load"])
def test_bump_limit(monkeypatch, offset, ratio, split, axis):
    height = bump_height(ratio, offset)
    bump = bump_t if axis == "transition" else bump_c
    surfaces = inverter_surfaces(lambda t, c: offset + height * (bump(t) if axis == "transition" else bump(c)))
    result, _ = run(monkeypatch, surfaces, [T_LOW, T_HIGH], [C_LOW, C_HIGH], rounds=2)
    one = [T_LOW, T_MID, T_HIGH] if split and axis == "transition" else [T_LOW, T_HIGH]
    two = [C_LOW, C_MID, C_HIGH] if split and axis == "load" else [C_LOW, C_HIGH]
    assert result.index_1 == pytest.approx(one) and result.index_2 == pytest.approx(two)
    if not split:
        assert result.rounds == 1
        assert result.arcs[0].worst_midpoint == pytest.approx(ratio, rel=1e-6)


@pytest.mark.parametrize("place", ["rise-delay", "rise-transition", "fall-delay", "fall-transition"])
def test_any_table_of_the_arc_can_ask_for_a_split(monkeypatch, place):
    height = bump_height(1.01, 1.0)
    bumped = lambda t, c: 1.0 + height * bump_t(t)
    steady = bilinear(1.0, 0.0, 0.0, 0.0)
    choice = {place: bumped}
    surfaces = {("A", True): (choice.get("rise-delay", steady), choice.get("rise-transition", steady)),
                ("A", False): (choice.get("fall-delay", steady), choice.get("fall-transition", steady))}
    result, _ = run(monkeypatch, surfaces, [T_LOW, T_HIGH], [C_LOW, C_HIGH], rounds=2)
    assert result.index_1 == pytest.approx([T_LOW, T_MID, T_HIGH])
    assert result.index_2 == pytest.approx([C_LOW, C_HIGH])


@pytest.mark.parametrize("ratio, split", [(1.01, True), (0.99, False)], ids=["past", "inside"])
@pytest.mark.parametrize("side", ["light", "heavy"])
def test_edge_miss_at_either_load(monkeypatch, ratio, split, side):
    # The bump grows from nothing at one load to full height at the other.
    height = bump_height(ratio, 1.0)
    if side == "heavy":
        share = lambda c: (c - C_LOW) / (C_HIGH - C_LOW)
    else:
        share = lambda c: (C_HIGH - c) / (C_HIGH - C_LOW)
    surfaces = inverter_surfaces(lambda t, c: 1.0 + height * bump_t(t) * share(c))
    result, _ = run(monkeypatch, surfaces, [T_LOW, T_HIGH], [C_LOW, C_HIGH], rounds=2)
    expected = [T_LOW, T_MID, T_HIGH] if split else [T_LOW, T_HIGH]
    assert result.index_1 == pytest.approx(expected)
    assert result.index_2 == pytest.approx([C_LOW, C_HIGH])


@pytest.mark.parametrize("along_first, along_second, expected", [
    (0.5, 0.3, "transition"), (0.3, 0.5, "load"), (0.0, 0.0, "transition")])
def test_centre_miss_splits_the_axis_with_the_larger_edge_error(monkeypatch, along_first, along_second, expected):
    unit = INTERPOLATION_SHARE * 1.0
    surfaces = inverter_surfaces(lambda t, c: 1.0 + 2 * unit * bump_t(t) * bump_c(c)
                                 + along_first * unit * bump_t(t) + along_second * unit * bump_c(c))
    result, _ = run(monkeypatch, surfaces, [T_LOW, T_HIGH], [C_LOW, C_HIGH], rounds=2)
    one = [T_LOW, T_MID, T_HIGH] if expected == "transition" else [T_LOW, T_HIGH]
    two = [C_LOW, C_MID, C_HIGH] if expected == "load" else [C_LOW, C_HIGH]
    assert result.index_1 == pytest.approx(one) and result.index_2 == pytest.approx(two)


@pytest.mark.parametrize("worse", ["A", "B"])
def test_last_round_note_gives_the_worst_arc(monkeypatch, worse):
    steady = bilinear(1.0, 0.0, 0.0, 0.0)

    def bumped(ratio):
        height = bump_height(ratio, 1.0)
        return lambda t, c: 1.0 + height * bump_t(t)

    ratios = {"A": 1.5, "B": 3.0} if worse == "B" else {"A": 3.0, "B": 1.5}
    surfaces = {(pin, rising): (bumped(ratios[pin]), steady) for pin in "AB" for rising in (True, False)}
    result, _ = run(monkeypatch, surfaces, [T_LOW, T_HIGH], [C_LOW, C_HIGH], cell_name="sg13g2_nand2_1", rounds=1)
    assert result.rounds == 1
    assert result.notes == ["midpoint interpolation error is 3.00 times its share after 1 rounds"]
    worst = {arc.arc.pin: arc.worst_midpoint for arc in result.arcs}
    assert worst[worse] == pytest.approx(3.0, rel=1e-6)
    assert worst["B" if worse == "A" else "A"] == pytest.approx(1.5, rel=1e-6)


# BATCHES IN A POOL

def test_batches_in_a_pool_give_the_same_tables_and_visited_extremes(monkeypatch):
    """nand2_1's two arcs and two edges, each batch a job: the tables, points and rounds equal one
    process's, and each job's visited extremes reach the parent."""
    cell = netlist.read_cell("sg13g2_nand2_1")
    arcs = delay.arcs(cell)
    surfaces = {(pin, rising): (bilinear(0.01 + 0.002 * k, 0.1, 6.0, 0.3),
                                lambda t, c: 0.02 + 0.05 * t ** 1.5 + 9.0 * c)
                for k, (pin, rising) in enumerate((p, r) for p in ("A", "B") for r in (True, False))}
    model = StageModel(surfaces)

    def run_arc(*args):
        kind = "n" if args[7] else "p"
        visited.setdefault(kind, delay.Visited()).add(vgs=[args[5][0] * 1e9], vds=[1.0], vbs=[0.0])
        return model(*args)

    monkeypatch.setattr(delay, "run_arc", run_arc)
    index_1, index_2 = [0.02, 0.2, 1.0], [0.001, 0.02, 0.2]
    results = []
    for processes in (1, 3):
        visited = {}
        result = characterize.characterize(cell, arcs, {}, 1.2, THRESHOLDS, index_1, index_2, processes=processes,
                                           visited=visited)
        results.append((result, {kind: seen.record() for kind, seen in visited.items()}))
    (alone, seen_alone), (pooled, seen_pooled) = results
    assert pooled.index_1 == alone.index_1 and pooled.index_2 == alone.index_2
    assert pooled.points == alone.points and pooled.rounds == alone.rounds
    for a, b in zip(alone.arcs, pooled.arcs):
        assert {g: t.values for g, t in a.tables.items()} == {g: t.values for g, t in b.tables.items()}
    assert seen_pooled == seen_alone and set(seen_alone) == {"n", "p"}
