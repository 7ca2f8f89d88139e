import numpy as np

# CONSTANTS
# ngspice's BSIM3v3.2 code carries its own rounded constants; the card is played back there,
# so the same values are used here rather than CODATA's.
Q = 1.60219e-19
KB_OVER_Q = 8.617087e-5
EPS_SI = 1.03594e-10
EPS_OX = 3.453133e-11
KELVIN = 273.15
EXP_THRESHOLD = 34.0
MAX_EXP = 5.834617425e14
MIN_EXP = 1.713908431e-15
NDS = 1e20                        # cm-3, source/drain doping for Vbi

# BSIM3v3.2.2 manual defaults, in the manual's units (TOX m, NCH cm-3, U0 cm2/Vs)
DEFAULTS = {
    "TOX": 150e-10, "NCH": 1.7e17, "XJ": 1.5e-7, "VBM": -3.0,
    "VTH0": 0.7, "K1": 0.53, "K2": -0.0186, "K3": 80.0, "K3B": 0.0, "W0": 2.5e-6, "NLX": 1.74e-7,
    "DVT0": 2.2, "DVT1": 0.53, "DVT2": -0.032, "DVT0W": 0.0, "DVT1W": 5.3e6, "DVT2W": -0.032,
    "ETA0": 0.08, "ETAB": -0.07, "DSUB": 0.56,
    "NFACTOR": 1.0, "VOFF": -0.08, "CDSC": 2.4e-4, "CDSCD": 0.0, "CDSCB": 0.0, "CIT": 0.0,
    "U0": 670.0, "UA": 2.25e-9, "UB": 5.87e-19, "UC": -4.65e-11,
    "VSAT": 8.0e4, "A0": 1.0, "AGS": 0.0, "B0": 0.0, "B1": 0.0, "KETA": -0.047,
    "A1": 0.0, "A2": 1.0, "RDSW": 0.0, "PRWG": 0.0, "PRWB": 0.0, "WR": 1.0, "DWG": 0.0, "DWB": 0.0,
    "DELTA": 0.01, "PCLM": 1.3, "PDIBLC1": 0.39, "PDIBLC2": 0.0086, "PDIBLCB": 0.0,
    "DROUT": 0.56, "PVAG": 0.0, "PSCBE1": 4.24e8, "PSCBE2": 1.0e-5, "MOBMOD": 1,
    "LINT": 0.0, "WINT": 0.0,
    # EPRED's pocket shift, not a BSIM3 parameter; zero switches it off
    "DITS0": 0.0, "DITS1": 10.0,
}


# GUARDS
# The model code bends a few factors where a parameter could drive them through zero. The same
# bends are used here, knot for knot, so that the card and these equations agree everywhere.

def bent_reciprocal(x):
    """1 / (1 + x), continued below x = -0.9 as (17 + 20x) / (0.8 + x)."""
    below = (17.0 + 20.0 * x) / (0.8 + np.minimum(x, -0.9))
    return np.where(x >= -0.9, 1.0 / (1.0 + np.maximum(x, -0.9)), below)


def bent_factor(x):
    """1 + x, continued below x = -0.9 as (0.8 + x) / (17 + 20x), so that it stays positive."""
    below = (0.8 + x) / (17.0 + 20.0 * np.minimum(x, -0.9))
    return np.where(x >= -0.9, 1.0 + x, below)


def smooth_floor(value):
    """Values below 0.1 bent towards a positive limit, as Abulk is."""
    low = (0.2 - value) / (3.0 - 20.0 * np.minimum(value, 0.1))
    return np.where(value >= 0.1, value, low)


def bent_half(x):
    """1 + x, continued below x = -0.5 as (1 + 3x) / (3 + 8x), as DVT2, DVT2W and n are."""
    below = (1.0 + 3.0 * x) / (3.0 + 8.0 * np.minimum(x, -0.5))
    return np.where(x >= -0.5, 1.0 + x, below)


def limited_exp(x):
    return np.exp(np.clip(x, -700.0, 700.0))


def short_channel_factor(argument):
    """exp(-x/2) + 2 exp(-x) for argument -x/2, with the code's floor far down."""
    t1 = np.where(argument > -EXP_THRESHOLD, limited_exp(argument), MIN_EXP)
    return t1 * (1.0 + 2.0 * t1)


def thermal_voltage(temp_c):
    return KB_OVER_Q * (temp_c + KELVIN)


def intrinsic_density(temp_c):
    """ni in cm-3 from the band gap at the temperature."""
    t = temp_c + KELVIN
    gap = 1.16 - 7.02e-4 * t * t / (t + 1108.0)
    return 1.45e10 * (t / 300.15) * np.sqrt(t / 300.15) * np.exp(21.5565981 - gap / (2.0 * thermal_voltage(temp_c)))


class Process:
    """Quantities that depend on the parameters and temperature but not on bias or size.

    TNOM is the temperature itself, so every temperature coefficient drops out, and TOXM
    equals TOX, so that K1ox and K2ox are K1 and K2.
    """

    def __init__(self, p, temp_c):
        self.vt = thermal_voltage(temp_c)
        ni = intrinsic_density(temp_c)
        self.cox = EPS_OX / p["TOX"]
        self.phi = 2.0 * self.vt * np.log(p["NCH"] / ni)
        self.sqrt_phi = np.sqrt(self.phi)
        self.phis3 = self.sqrt_phi * self.phi
        self.xdep0 = np.sqrt(2.0 * EPS_SI / (Q * p["NCH"] * 1e6)) * self.sqrt_phi
        self.litl = np.sqrt(3.0 * p["XJ"] * p["TOX"])
        self.vbi = self.vt * np.log(NDS * p["NCH"] / (ni * ni))
        self.cdep0 = np.sqrt(Q * EPS_SI * p["NCH"] * 1e6 / 2.0 / self.phi)
        self.factor1 = np.sqrt(EPS_SI / EPS_OX * p["TOX"])
        self.lt0 = self.factor1 * np.sqrt(self.xdep0)
        # lower end of the effective body bias
        negative = np.asarray(p["K2"]) < 0.0
        half = 0.5 * p["K1"] / np.where(negative, p["K2"], -1.0)
        vbsc = np.where(negative, np.clip(0.9 * (self.phi - half * half), -30.0, -3.0), -30.0)
        self.vbsc = np.minimum(vbsc, p.get("VBM", -3.0))


def esat(p, ueff):
    """Critical field in V/m for an effective mobility in m2/Vs."""
    return 2.0 * p["VSAT"] / ueff


def effective_bulk(proc, vbs):
    """Vbseff, bounded below by Vbsc and never below Vbs."""
    t0 = vbs - proc.vbsc - 0.001
    vbseff = proc.vbsc + 0.5 * (t0 + np.sqrt(t0 * t0 - 0.004 * proc.vbsc))
    return np.maximum(vbseff, vbs)


def surface_terms(proc, vbseff):
    """Phis, its root and the depletion depth; forward body bias takes the code's bounded forms."""
    forward = vbseff > 0.0
    phis = np.where(forward, proc.phi * proc.phi / (proc.phi + vbseff), proc.phi - vbseff)
    sqrt_phis = np.where(forward, proc.phis3 / (proc.phi + 0.5 * np.maximum(vbseff, 0.0)),
                         np.sqrt(np.maximum(proc.phi - vbseff, 0.0)))
    return phis, sqrt_phis, proc.xdep0 * sqrt_phis / proc.sqrt_phi


def threshold(p, proc, width, length, vds, vbseff):
    """Vth with body effect, NLX, narrow width, roll-off and DIBL.

    Returns Vth, the roll-off factor Theta0 (which n uses too), the roll-off and DIBL shifts and Xdep.
    """
    _, sqrt_phis, xdep = surface_terms(proc, vbseff)
    root = np.sqrt(xdep)
    lt1 = proc.factor1 * root * bent_half(p["DVT2"] * vbseff)
    ltw = proc.factor1 * root * bent_half(p["DVT2W"] * vbseff)
    theta0 = short_channel_factor(-0.5 * p["DVT1"] * length / lt1)
    rolloff = p["DVT0"] * theta0 * (proc.vbi - proc.phi)
    narrow_factor = short_channel_factor(-0.5 * p["DVT1W"] * width * length / ltw)
    narrow_rolloff = p["DVT0W"] * narrow_factor * (proc.vbi - proc.phi)
    lateral = p["K1"] * (np.sqrt(1.0 + p["NLX"] / length) - 1.0) * proc.sqrt_phi
    narrow = (p["K3"] + p["K3B"] * vbseff) * p["TOX"] * proc.phi / (width + p["W0"])
    eta = p["ETA0"] + p["ETAB"] * vbseff
    eta = np.where(eta < 1e-4, (2e-4 - eta) / (3.0 - 2e4 * np.minimum(eta, 1e-4)), eta)
    t0 = np.exp(-0.5 * p["DSUB"] * length / proc.lt0)
    dibl = eta * (t0 + 2.0 * t0 * t0) * vds
    vth = (p["VTH0"] - p["K1"] * proc.sqrt_phi + p["K1"] * sqrt_phis - p["K2"] * vbseff
           - rolloff - narrow_rolloff + narrow + lateral - dibl)
    return vth, theta0, rolloff, dibl, xdep


def swing_factor(p, proc, vds, vbseff, xdep, theta0):
    excess = (p["NFACTOR"] * EPS_SI / xdep + (p["CDSC"] + p["CDSCB"] * vbseff + p["CDSCD"] * vds) * theta0
              + p["CIT"]) / proc.cox
    return bent_half(excess)


def effective_overdrive(p, proc, vgst, n):
    """The unified Vgsteff, with the code's strong-inversion and deep-subthreshold branches."""
    scale = 2.0 * n * proc.vt
    ratio = vgst / scale
    exparg = (2.0 * p["VOFF"] - vgst) / scale
    # log(1 + e) rather than log1p, to round as the card does far below threshold
    middle = (scale * np.log(1.0 + limited_exp(np.minimum(ratio, EXP_THRESHOLD)))
              / (1.0 + 2.0 * n * proc.cox / proc.cdep0 * limited_exp(np.minimum(exparg, EXP_THRESHOLD))))
    deep = proc.vt * proc.cdep0 / proc.cox * limited_exp((vgst - p["VOFF"]) / (n * proc.vt))
    return np.where(ratio > EXP_THRESHOLD, vgst, np.where(exparg > EXP_THRESHOLD, deep, middle))


def mobility(p, vgsteff, vth, vbseff):
    """Effective mobility in m2/Vs by mobMod 1, 2 or 3."""
    mode = int(p.get("MOBMOD", 1))
    if mode == 2:
        field = vgsteff / p["TOX"]
        t5 = field * (p["UA"] + p["UC"] * vbseff + p["UB"] * field)
    elif mode == 3:
        field = (vgsteff + 2.0 * vth) / p["TOX"]
        t5 = field * (p["UA"] + p["UB"] * field) * (1.0 + p["UC"] * vbseff)
    elif mode == 1:
        field = (vgsteff + 2.0 * vth) / p["TOX"]
        t5 = field * (p["UA"] + p["UC"] * vbseff + p["UB"] * field)
    else:
        raise ValueError(f"mobMod {mode} is not one of the manual's 1, 2 and 3")
    # below -0.8 the denominator is bent towards 0.1 instead of crossing zero
    denominator = np.where(t5 >= -0.8, 1.0 + t5, (0.6 + t5) / (7.0 + 10.0 * np.minimum(t5, -0.8)))
    return p["U0"] * 1e-4 / denominator, t5


def bulk_charge_factor(p, proc, length, width, vgsteff, vbseff, sqrt_phis, xdep):
    """Abulk, and its value before the floor at 0.1 bends it."""
    body = 0.5 * p["K1"] / sqrt_phis
    depth = length / (length + 2.0 * np.sqrt(p["XJ"] * xdep))
    abulk = 1.0 + body * (p["A0"] * depth * (1.0 - p["AGS"] * vgsteff * depth * depth) + p["B0"] / (width + p["B1"]))
    return smooth_floor(abulk) * bent_reciprocal(p["KETA"] * vbseff), abulk


def saturation_slope(p, vgsteff):
    """Lambda from A1 and A2, smoothed towards its limits as the code does."""
    a1, a2 = p["A1"], p["A2"]
    t0 = 1.0 - a2
    t1 = t0 - a1 * vgsteff - 1e-4
    rising = a2 + t0 - 0.5 * (t1 + np.sqrt(t1 * t1 + 4e-4 * t0))
    t1 = a2 + a1 * vgsteff - 1e-4
    falling = 0.5 * (t1 + np.sqrt(t1 * t1 + 4e-4 * a2))
    return np.where(np.asarray(a1) == 0.0, a2 + 0.0 * vgsteff, np.where(np.asarray(a1) > 0.0, rising, falling))


def saturation_voltage(esat_l, abulk, vgst2vtm, wvcoxrds, lam):
    """Vdsat with series resistance. The root is taken in its cancellation-free form, which
    equals the code's (T1 - T3) / T0 and its closed form for Rds = 0 and Lambda = 1."""
    t9 = abulk * wvcoxrds
    t0 = 2.0 * abulk * (t9 - 1.0 + 1.0 / lam)
    t1 = vgst2vtm * (2.0 / lam - 1.0) + abulk * esat_l + 3.0 * vgst2vtm * t9
    t2 = vgst2vtm * (esat_l + 2.0 * vgst2vtm * wvcoxrds)
    return 2.0 * t2 / (t1 + np.sqrt(np.maximum(t1 * t1 - 2.0 * t0 * t2, 0.0)))


def effective_drain(p, vds, vdsat):
    t1 = vdsat - vds - p["DELTA"]
    vdseff = vdsat - 0.5 * (t1 + np.sqrt(t1 * t1 + 4.0 * p["DELTA"] * vdsat))
    return np.where(vds == 0.0, 0.0, vdseff)


def series_resistance(p, width, vgsteff, sqrt_phis, sqrt_phi):
    rds0 = p["RDSW"] / (width * 1e6) ** p["WR"]
    rds0 = np.where((rds0 > 0.0) & (rds0 < 1e-3), 0.0, rds0)   # the code zeroes it too, with a warning
    return rds0 * bent_factor(p["PRWG"] * vgsteff + p["PRWB"] * (sqrt_phis - sqrt_phi))


def pocket_shift(p, vds):
    """Drain-induced threshold shift of the pocket implants: DITS0 exp(-DITS1 Vds).

    BSIM3 has no such term, so the card carries it as a voltage source in series with the gate.
    With mobMod 2 the gate enters the equations only through Vgs - Vth, so that a gate shift is
    exactly a threshold shift.
    """
    return p.get("DITS0", 0.0) * np.exp(-p.get("DITS1", 10.0) * vds)


def effective_size(p, width, length):
    """Weff and Leff from the drawn sizes: W - 2 WINT and L - 2 LINT."""
    return width - 2.0 * p.get("WINT", 0.0), length - 2.0 * p.get("LINT", 0.0)


def forward_current(p, proc, width, length, vgs, vds, vbs):
    """Drain current for Vds >= 0."""
    return forward_terms(p, proc, width, length, vgs, vds, vbs)["ids"]


def forward_terms(p, proc, width, length, vgs, vds, vbs):
    """Drain current for Vds >= 0 with the quantities the physical guards look at.

    width and length are drawn; the equations use Weff and Leff.
    """
    width, length = effective_size(p, width, length)
    vgs = vgs - pocket_shift(p, vds)
    vbseff = effective_bulk(proc, vbs)
    _, sqrt_phis, _ = surface_terms(proc, vbseff)
    vth, theta0, _, _, xdep = threshold(p, proc, width, length, vds, vbseff)
    n = swing_factor(p, proc, vds, vbseff, xdep, theta0)
    vgsteff = effective_overdrive(p, proc, vgs - vth, n)

    # width and series resistance
    weff = width - 2.0 * (p["DWG"] * vgsteff + p["DWB"] * (sqrt_phis - proc.sqrt_phi))
    weff = np.where(weff < 2e-8, 2e-8 * (4e-8 - weff) / (6e-8 - 2.0 * np.minimum(weff, 2e-8)), weff)
    rds = series_resistance(p, width, vgsteff, sqrt_phis, proc.sqrt_phi)

    # saturation
    abulk, abulk_raw = bulk_charge_factor(p, proc, length, width, vgsteff, vbseff, sqrt_phis, xdep)
    ueff, mobility_excess = mobility(p, vgsteff, vth, vbseff)
    esat_l = esat(p, ueff) * length
    wvcoxrds = weff * p["VSAT"] * proc.cox * rds
    lam = saturation_slope(p, vgsteff)
    vgst2vtm = vgsteff + 2.0 * proc.vt
    vdsat = saturation_voltage(esat_l, abulk, vgst2vtm, wvcoxrds, lam)
    vdseff = effective_drain(p, vds, vdsat)
    vasat = ((esat_l + vdsat + 2.0 * wvcoxrds * vgsteff * (1.0 - 0.5 * abulk * vdsat / vgst2vtm))
             / (2.0 / lam - 1.0 + wvcoxrds * abulk))
    vdseff = np.minimum(vdseff, vds)
    excess = vds - vdseff

    # Early voltages: CLM and DIBL in parallel on top of VAsat, SCBE as its own factor
    clm = (p["PCLM"] > 0.0) & (excess > 1e-10)
    vaclm = np.where(clm, length * (abulk + vgsteff / esat_l) / (p["PCLM"] * abulk * proc.litl) * excess, MAX_EXP)
    t0 = np.exp(-0.5 * p["DROUT"] * length / proc.lt0)
    theta_rout = p["PDIBLC1"] * (t0 + 2.0 * t0 * t0) + p["PDIBLC2"]
    positive = theta_rout > 0.0
    vadibl = np.where(positive, (vgst2vtm - vgst2vtm * abulk * vdsat / (vgst2vtm + abulk * vdsat))
                      / np.where(positive, theta_rout, 1.0) * bent_reciprocal(p["PDIBLCB"] * vbseff), MAX_EXP)
    early = vasat + bent_factor(p["PVAG"] / esat_l * vgsteff) * vaclm * vadibl / (vaclm + vadibl)
    positive = np.asarray(p["PSCBE2"]) > 0.0
    pscbe2 = np.where(positive, p["PSCBE2"], 1.0)
    reach = p["PSCBE1"] * proc.litl
    far = excess > reach / EXP_THRESHOLD
    vascbe = np.where(far, length * limited_exp(reach / np.where(far, excess, 1.0)) / pscbe2,
                      MAX_EXP * length / pscbe2)
    vascbe = np.where(positive, vascbe, MAX_EXP)

    # linear and saturation current through the series resistance
    gche = (ueff * proc.cox * weff / length * vgsteff * (1.0 - 0.5 * abulk * vdseff / vgst2vtm)
            / (1.0 + vdseff / esat_l))
    idl = gche * vdseff / (1.0 + gche * rds)
    ids = idl * (1.0 + excess / early) * (1.0 + excess / vascbe)
    return {"ids": ids, "n": n, "mobility_excess": mobility_excess, "abulk": abulk_raw,
            "keta_excess": p["KETA"] * vbseff, "dvt2_excess": p["DVT2"] * vbseff,
            "eta": p["ETA0"] + p["ETAB"] * vbseff,
            "rds_excess": p["PRWG"] * vgsteff + p["PRWB"] * (sqrt_phis - proc.sqrt_phi),
            "pvag_excess": p["PVAG"] / esat_l * vgsteff, "pdiblcb_excess": p["PDIBLCB"] * vbseff,
            "vdsat": vdsat, "vasat": vasat, "vaclm": vaclm, "vadibl": vadibl * np.ones_like(vgsteff),
            "vascbe": vascbe * np.ones_like(vgsteff), "weff": weff, "vth": vth, "vgsteff": vgsteff}


def drain_current(p, width, length, vgs, vds, vbs, temp_c):
    """NMOS-convention drain current; a reversed device is solved with source and drain swapped.

    width and length may be arrays of one size per point.
    """
    return drain_terms(p, width, length, vgs, vds, vbs, temp_c)["ids"]


def drain_terms(p, width, length, vgs, vds, vbs, temp_c):
    """drain_current with the quantities the physical guards look at, the latter taken on the
    side of the device that acts as source."""
    proc = Process(p, temp_c)
    vgs, vds, vbs = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (vgs, vds, vbs)))
    reverse = vds < 0
    gate = np.where(reverse, vgs - vds, vgs)
    bulk = np.where(reverse, vbs - vds, vbs)
    terms = forward_terms(p, proc, width, length, gate, np.abs(vds), bulk)
    terms["ids"] = np.where(reverse, -terms["ids"], terms["ids"])
    return terms


# FIGURES OF THE MANUAL'S EXAMPLES

def vdsat_long_form(p, proc, length, overdrive, abulk=1.0):
    """Vdsat without series resistance, for an overdrive taken as Vgsteff + 2vt."""
    ueff = p["U0"] * 1e-4
    esat_l = esat(p, ueff) * length
    return esat_l * overdrive / (abulk * esat_l + overdrive)


def rolloff_and_dibl(p, temp_c, length, vds, width=10e-6):
    proc = Process(p, temp_c)
    _, _, rolloff, dibl, _ = threshold(p, proc, width, length, vds, 0.0)
    return rolloff, dibl


def subthreshold_swing(p, temp_c, length, vds=0.05, width=1e-6):
    """mV per decade of the model's current, read from two gate points deep below threshold."""
    proc = Process(p, temp_c)
    vth = threshold(p, proc, width, length, vds, 0.0)[0]
    gates = np.array([vth - 0.35, vth - 0.25])
    currents = drain_current(p, width, length, gates, vds, 0.0, temp_c)
    return 1e3 * (gates[1] - gates[0]) / np.log10(currents[1] / currents[0])
