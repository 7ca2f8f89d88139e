import numpy as np
import pytest

from epred.wire import spef, tree
from epred.wire import step as wire_step
from epred.wire.spef import Net, Pin

FF = 1e-15


def two_segments(resistors=None):
    """Driver u1:Y, 100 ohm to n:1, 200 ohm to the sink u2:A."""
    return Net("n", 1, 0.0, [Pin("u1:Y", "O", False), Pin("u2:A", "I", False)], set(), [], [],
               resistors or [("u1:Y", "n:1", 100.0, 2), ("n:1", "u2:A", 200.0, 3)])


GROUND = {"u1:Y": 5 * FF, "n:1": 10 * FF, "u2:A": 15 * FF}
PINS = {"u2:A": 5 * FF}


# HAND CALCULATION
# Ca = 10 fF at n:1 and Cb = 15 + 5 fF at the sink, so
#   m1(a) = -100 (10 + 20) fF = -3 ps           m1(b) = -3 ps - 200 * 20 fF = -7 ps
#   m2(a) = -100 (10f * -3p + 20f * -7p) = 1.7e-23     m2(b) = 1.7e-23 + 200 * 20f * 7p = 4.5e-23
#   m3(a) = -100 (10f * 1.7e-23 + 20f * 4.5e-23) = -1.07e-34     m3(b) = -1.07e-34 - 200 * 20f * 4.5e-23 = -2.87e-34
#   y1 = 35 fF, y2 = 10f * -3p + 20f * -7p = -1.7e-25, y3 = 10f * 1.7e-23 + 20f * 4.5e-23 = 1.07e-36

def test_moments_of_two_segments_by_hand():
    found = tree.moments(two_segments(), GROUND, PINS)
    middle, sink = found.index("n:1"), found.index("u2:A")
    assert found.m[1, middle] == pytest.approx(-3e-12, rel=1e-12)
    assert found.m[1, sink] == pytest.approx(-7e-12, rel=1e-12)
    assert found.elmore("u2:A") == pytest.approx(7e-12, rel=1e-12)
    assert found.m[2, middle] == pytest.approx(1.7e-23, rel=1e-12)
    assert found.m[2, sink] == pytest.approx(4.5e-23, rel=1e-12)
    assert found.m[3, middle] == pytest.approx(-1.07e-34, rel=1e-12)
    assert found.m[3, sink] == pytest.approx(-2.87e-34, rel=1e-12)
    assert found.y[:3] == pytest.approx([35e-15, -1.7e-25, 1.07e-36], rel=1e-12)
    assert not found.loops


def test_pin_capacitance_is_added_at_its_sink_before_the_moments():
    without = tree.moments(two_segments(), GROUND, {})
    with_pin = tree.moments(two_segments(), GROUND, PINS)
    # 5 fF more at the sink adds (100 + 200) ohm * 5 fF to its Elmore delay
    assert with_pin.elmore("u2:A") - without.elmore("u2:A") == pytest.approx(1.5e-12, rel=1e-12)
    assert with_pin.y[0] - without.y[0] == pytest.approx(5e-15, rel=1e-12)


def test_a_loop_takes_the_nodal_solve_and_equals_its_tree():
    # two 200 ohm resistors side by side are one of 100 ohm
    looped = two_segments([("u1:Y", "n:1", 200.0, 2), ("u1:Y", "n:1", 200.0, 3), ("n:1", "u2:A", 200.0, 4)])
    found = tree.moments(looped, GROUND, PINS)
    plain = tree.moments(two_segments(), GROUND, PINS)
    assert found.loops
    assert found.m == pytest.approx(plain.m, rel=1e-12)
    assert found.y == pytest.approx(plain.y, rel=1e-12)


def test_path_tracing_and_nodal_solve_agree_on_every_tree_net():
    worst = 0.0
    for design in wire_step.DESIGNS:
        parsed = spef.read(wire_step.DESIGNS[design][0])
        for net in parsed.nets.values():
            names, capacitance, edges = tree.network(net, spef.ground_capacitance(parsed, net), {})
            assert len(edges) == len(names) - 1, net.name
            traced = tree.path_tracing(len(names), capacitance, edges)
            solved = tree.nodal(len(names), capacitance, edges)
            for order in range(1, tree.ORDERS + 1):
                scale = np.max(np.abs(traced[order]))
                worst = max(worst, np.max(np.abs(traced[order] - solved[order])) / scale)
    assert worst < 1e-9


def test_capacitance_off_the_resistors_fails():
    with pytest.raises(tree.TreeError, match="u9:A carries capacitance but no resistor reaches it"):
        tree.moments(two_segments(), dict(GROUND, **{"u9:A": FF}), PINS)
