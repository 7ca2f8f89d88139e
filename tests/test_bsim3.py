"""The BSIM3 equations against the BSIM3v3.2.2 manual's default-parameter figures and one current
worked step by step."""
import math

import numpy as np
import pytest

from epred.device import bsim3

TEMP = 27.0                       # the manual's nominal temperature


@pytest.fixture
def p():
    return dict(bsim3.DEFAULTS)


def test_critical_field_of_the_defaults(p):
    # Esat = 2 VSAT / U0 = 2 * 8e4 m/s / 0.067 m2/Vs
    assert bsim3.esat(p, p["U0"] * 1e-4) / 1e6 == pytest.approx(2.39, abs=0.005)


@pytest.mark.parametrize("length, figure", [(1e-6, 0.70), (0.18e-6, 0.30)])
def test_vdsat_at_one_volt_overdrive(p, length, figure):
    proc = bsim3.Process(p, TEMP)
    assert bsim3.vdsat_long_form(p, proc, length, 1.0) == pytest.approx(figure, abs=0.006)


@pytest.mark.parametrize("length, rolloff, dibl", [(0.18e-6, 312e-3, 64e-3), (0.5e-6, 49e-3, 9.3e-3),
                                                    (1e-6, 4.5e-3, 0.8e-3)])
def test_rolloff_and_dibl_of_the_manual(p, length, rolloff, dibl):
    found_rolloff, found_dibl = bsim3.rolloff_and_dibl(p, TEMP, length, 1.0)
    assert found_rolloff == pytest.approx(rolloff, rel=0.02)
    assert found_dibl == pytest.approx(dibl, rel=0.05, abs=0.05e-3)


def test_swing_is_reported_beside_the_manual(p, capsys):
    """The stated equations give n = 1 + NFACTOR Cd / Cox + CDSC terms, which for the defaults is
    about 1.6 and not the 1.19 that 71 mV/decade needs; the figure is compared, not gated."""
    swing = bsim3.subthreshold_swing(p, TEMP, 1e-6)
    print(f"subthreshold swing: model {swing:.1f} mV/decade, manual about 71 mV/decade")
    assert 60.0 < swing < 120.0


def hand_current(p, width, length, vgs, vds, temp_c):
    """Drain current at Vbs = 0 for RDSW = 0, A1 = 0, A2 = 1, K3 = 0 and NLX = 0, in scalar steps
    as the manual writes them, with the model code's constants, kept apart from the vectorised
    implementation."""
    q, eps_si, eps_ox = 1.60219e-19, 1.03594e-10, 3.453133e-11
    t = temp_c + 273.15
    vt = 8.617087e-5 * t
    gap = 1.16 - 7.02e-4 * t * t / (t + 1108.0)
    ni = 1.45e10 * (t / 300.15) ** 1.5 * math.exp(21.5565981 - gap / (2.0 * vt))
    cox = eps_ox / p["TOX"]
    phi = 2.0 * vt * math.log(p["NCH"] / ni)
    vbi = vt * math.log(p["NCH"] * 1e20 / ni ** 2)
    # Vbseff at Vbs = 0 with Vbsc at its floor of -30 V lies 5e-8 V above zero
    vbsc = -30.0
    t0 = 0.0 - vbsc - 0.001
    vbseff = vbsc + 0.5 * (t0 + math.sqrt(t0 * t0 - 0.004 * vbsc))
    sqrt_phis = phi * math.sqrt(phi) / (phi + 0.5 * vbseff)
    xdep0 = math.sqrt(2.0 * eps_si * phi / (q * p["NCH"] * 1e6))
    xdep = xdep0 * sqrt_phis / math.sqrt(phi)
    lt = math.sqrt(eps_si * p["TOX"] * xdep / eps_ox) * (1 + p["DVT2"] * vbseff)
    lt0 = math.sqrt(eps_si * p["TOX"] * xdep0 / eps_ox)
    theta = math.exp(-p["DVT1"] * length / (2 * lt)) + 2 * math.exp(-p["DVT1"] * length / lt)
    theta_dibl = math.exp(-p["DSUB"] * length / (2 * lt0)) + 2 * math.exp(-p["DSUB"] * length / lt0)
    eta = p["ETA0"] + p["ETAB"] * vbseff
    vth = (p["VTH0"] + p["K1"] * (sqrt_phis - math.sqrt(phi)) - p["K2"] * vbseff
           - p["DVT0"] * theta * (vbi - phi) - theta_dibl * eta * vds)
    n = 1 + p["NFACTOR"] * eps_si / xdep / cox + (p["CDSC"] + p["CDSCB"] * vbseff) * theta / cox
    vgst = vgs - vth
    cdep0 = math.sqrt(q * eps_si * p["NCH"] * 1e6 / (2 * phi))
    vgsteff = (2 * n * vt * math.log(1 + math.exp(vgst / (2 * n * vt)))
               / (1 + 2 * n * cox / cdep0 * math.exp(-(vgst - 2 * p["VOFF"]) / (2 * n * vt))))
    field = (vgsteff + 2 * vth) / p["TOX"]
    ueff = p["U0"] * 1e-4 / (1 + (p["UA"] + p["UC"] * vbseff) * field + p["UB"] * field ** 2)
    esat_l = 2 * p["VSAT"] / ueff * length
    depth = length / (length + 2 * math.sqrt(p["XJ"] * xdep))
    abulk = 1 + p["K1"] / (2 * sqrt_phis) * (p["A0"] * depth * (1 - p["AGS"] * vgsteff * depth ** 2))
    drive = vgsteff + 2 * vt
    vdsat = esat_l * drive / (abulk * esat_l + drive)
    t1 = vdsat - vds - p["DELTA"]
    vdseff = vdsat - 0.5 * (t1 + math.sqrt(t1 ** 2 + 4 * p["DELTA"] * vdsat))
    ids0 = (width * ueff * cox * vgsteff * (1 - abulk * vdseff / (2 * drive)) * vdseff
            / (length * (1 + vdseff / esat_l)))
    excess = vds - vdseff
    vasat = (esat_l + vdsat) / 1.0
    litl = math.sqrt(3.0 * p["TOX"] * p["XJ"])
    vaclm = (abulk * esat_l + vgsteff) / (p["PCLM"] * abulk * esat_l / length * litl) * excess
    theta_rout = (p["PDIBLC1"] * (math.exp(-p["DROUT"] * length / (2 * lt0)) + 2 * math.exp(-p["DROUT"] * length / lt0))
                  + p["PDIBLC2"])
    vadibl = drive / theta_rout * (1 - abulk * vdsat / (abulk * vdsat + drive))
    early = vasat + vaclm * vadibl / (vaclm + vadibl)
    scbe = p["PSCBE2"] / length * math.exp(-p["PSCBE1"] * litl / excess) if excess > 0 else 0.0
    return ids0 * (1 + excess / early) * (1 + excess * scbe)


@pytest.mark.parametrize("vgs, vds", [(2.0, 0.1), (2.0, 3.0), (1.0, 1.5)])
def test_one_current_worked_by_hand(p, vgs, vds):
    p.update({"RDSW": 0.0, "A1": 0.0, "A2": 1.0, "KETA": 0.0, "K3": 0.0, "NLX": 0.0})
    found = float(bsim3.drain_current(p, 10e-6, 1e-6, vgs, vds, 0.0, TEMP))
    assert found == pytest.approx(hand_current(p, 10e-6, 1e-6, vgs, vds, TEMP), rel=1e-9)


def test_worked_current_in_figures(p):
    """The linear point W/L = 10 um / 1 um, Vgs = 2 V, Vds = 0.1 V, Vbs = 0, multiplied out:
    Vth = 0.6954 V, Vgsteff = 1.3046 V, ueff = 0.04707 m2/Vs, Cox = 2.3021e-3 F/m2, Abulk = 1.237,
    Vdseff = 0.09865 V and EsatL = 2 VSAT L / ueff = 3.399 V give
    10 * 0.04707 * 2.3021e-3 * 1.3046 * (1 - 1.237 * 0.09865 / (2 * 1.3563)) * 0.09865 / (1 + 0.09865 / 3.399)
    = 0.1294 mA; the Early factor over the 1.35 mV beyond Vdseff adds 0.03%. K3 and NLX are off."""
    p.update({"RDSW": 0.0, "A1": 0.0, "A2": 1.0, "KETA": 0.0, "K3": 0.0, "NLX": 0.0})
    found = float(bsim3.drain_current(p, 10e-6, 1e-6, 2.0, 0.1, 0.0, TEMP))
    assert found == pytest.approx(0.1295e-3, rel=0.002)


def test_reversed_device_is_antisymmetric(p):
    forward = bsim3.drain_current(p, 1e-6, 1e-6, 1.5, 0.3, 0.0, TEMP)
    # the same device with source and drain exchanged: gate and bulk seen from the new source
    reverse = bsim3.drain_current(p, 1e-6, 1e-6, 1.5 - 0.3, -0.3, -0.3, TEMP)
    assert float(reverse) == pytest.approx(-float(forward), rel=1e-12)


def test_pocket_shift_is_a_gate_shift_worked_by_hand(p):
    """DITS0 = 50 mV and DITS1 = 2 /V at Vds = 0.3 V lower the gate by 50 exp(-0.6) = 27.44 mV."""
    shifted = dict(p, DITS0=0.05, DITS1=2.0)
    found = float(bsim3.drain_current(shifted, 1e-6, 0.5e-6, 0.9, 0.3, 0.0, TEMP))
    assert found == pytest.approx(float(bsim3.drain_current(p, 1e-6, 0.5e-6, 0.9 - 0.027441, 0.3, 0.0, TEMP)),
                                  rel=1e-5)
    assert found < float(bsim3.drain_current(p, 1e-6, 0.5e-6, 0.9, 0.3, 0.0, TEMP))


def test_pocket_shift_falls_with_drain_voltage(p):
    shifted = dict(p, DITS0=0.05, DITS1=2.0)
    low, high = (float(bsim3.drain_current(shifted, 1e-6, 0.5e-6, 0.9, vds, 0.0, TEMP))
                 / float(bsim3.drain_current(p, 1e-6, 0.5e-6, 0.9, vds, 0.0, TEMP)) for vds in (0.05, 1.0))
    assert low < high < 1.0


def test_reversed_device_with_pocket_shift_is_antisymmetric(p):
    p.update(DITS0=0.05, DITS1=2.0)
    forward = bsim3.drain_current(p, 1e-6, 1e-6, 1.5, 0.3, 0.0, TEMP)
    reverse = bsim3.drain_current(p, 1e-6, 1e-6, 1.5 - 0.3, -0.3, -0.3, TEMP)
    assert float(reverse) == pytest.approx(-float(forward), rel=1e-12)


def test_mobility_modes(p):
    vgsteff, vth = np.array([0.5]), np.array([0.4])
    p.update({"UA": 1e-9, "UB": 1e-19, "UC": -5e-11})
    field = (0.5 + 0.8) / p["TOX"]
    one = p["U0"] * 1e-4 / (1 + (1e-9 - 5e-11 * -0.5) * field + 1e-19 * field ** 2)
    assert bsim3.mobility(dict(p, MOBMOD=1), vgsteff, vth, -0.5)[0][0] == pytest.approx(one, rel=1e-12)
    field2 = 0.5 / p["TOX"]
    two = p["U0"] * 1e-4 / (1 + (1e-9 - 5e-11 * -0.5) * field2 + 1e-19 * field2 ** 2)
    assert bsim3.mobility(dict(p, MOBMOD=2), vgsteff, vth, -0.5)[0][0] == pytest.approx(two, rel=1e-12)
    three = p["U0"] * 1e-4 / (1 + (1e-9 * field + 1e-19 * field ** 2) * (1 - 5e-11 * -0.5))
    assert bsim3.mobility(dict(p, MOBMOD=3), vgsteff, vth, -0.5)[0][0] == pytest.approx(three, rel=1e-12)
    with pytest.raises(ValueError, match="mobMod 4"):
        bsim3.mobility(dict(p, MOBMOD=4), vgsteff, vth, -0.5)


@pytest.mark.parametrize("guard", [bsim3.bent_reciprocal, bsim3.bent_factor, bsim3.smooth_floor])
def test_guards_are_continuous_and_positive(guard):
    knot = {bsim3.bent_reciprocal: -0.9, bsim3.bent_factor: -0.9, bsim3.smooth_floor: 0.1}[guard]
    below, above = guard(np.array([knot - 1e-9])), guard(np.array([knot + 1e-9]))
    assert below[0] == pytest.approx(above[0], rel=1e-6)
    assert np.all(guard(np.linspace(-50.0, 2.0, 500)) > 0)


def test_mobility_denominator_never_crosses_zero(p):
    p.update({"MOBMOD": 2, "UA": -1e-8, "UB": 0.0})
    ueff, _ = bsim3.mobility(p, np.linspace(0, 2.0, 50), np.full(50, 0.4), 0.0)
    assert np.all(np.isfinite(ueff)) and np.all(ueff > 0) and np.all(ueff <= 10 * p["U0"] * 1e-4 + 1e-12)
