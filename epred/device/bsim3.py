import numpy as np

# PHYSICAL CONSTANTS
Q = 1.602176634e-19
K_BOLTZMANN = 1.380649e-23
EPS0 = 8.8541878128e-12
EPS_SI = 11.7 * EPS0
EPS_OX = 3.9 * EPS0
NDS = 1e20                        # cm-3, source/drain doping for Vbi

# BSIM3v3.2.2 manual defaults, in the manual's units (TOX m, NCH cm-3, U0 cm2/Vs)
DEFAULTS = {
    "TOX": 150e-10, "NCH": 1.7e17, "XJ": 1.5e-7,
    "VTH0": 0.7, "K1": 0.53, "K2": -0.0186,
    "DVT0": 2.2, "DVT1": 0.53, "DVT2": -0.032,
    "ETA0": 0.08, "ETAB": -0.07, "DSUB": 0.56,
    "NFACTOR": 1.0, "VOFF": -0.08, "CDSC": 2.4e-4, "CDSCD": 0.0, "CDSCB": 0.0, "CIT": 0.0,
    "U0": 670.0, "UA": 2.25e-9, "UB": 5.87e-19, "UC": -4.65e-11,
    "VSAT": 8.0e4, "A0": 1.0, "AGS": 0.0, "B0": 0.0, "B1": 0.0, "KETA": -0.047,
    "A1": 0.0, "A2": 1.0, "RDSW": 0.0, "PRWG": 0.0, "PRWB": 0.0, "WR": 1.0,
    "DELTA": 0.01, "PCLM": 1.3, "PDIBLC1": 0.39, "PDIBLC2": 0.0086, "PDIBLCB": 0.0,
    "DROUT": 0.56, "PVAG": 0.0, "PSCBE1": 4.24e8, "PSCBE2": 1.0e-5,
    "DVTP0": 0.0, "DVTP1": 0.0, "MOBMOD": 1,
}


# GUARDS
# The BSIM3v3 load code bends a few factors where a parameter could drive them through zero;
# the same bends are used here so that the equations stay smooth for the fit and match the card.

def bent_reciprocal(x):
    """1 / (1 + x), continued smoothly below x = -0.9 towards a bounded value."""
    below = (17.0 + 20.0 * x) / (0.8 + np.minimum(x, -0.9))
    return np.where(x >= -0.9, 1.0 / (1.0 + np.maximum(x, -0.9)), below)


def bent_factor(x):
    """1 + x, continued smoothly below x = -0.9 so that it stays positive."""
    below = (0.8 + x) / (17.0 + 20.0 * np.minimum(x, -0.9))
    return np.where(x >= -0.9, 1.0 + x, below)


def smooth_floor(value):
    """Values below 0.1 bent smoothly towards a positive limit, as the code bends Abulk."""
    low = (0.2 - value) / (3.0 - 20.0 * np.minimum(value, 0.1))
    return np.where(value >= 0.1, value, low)


def thermal_voltage(temp_c):
    return K_BOLTZMANN * (temp_c + 273.15) / Q


def intrinsic_density(temp_c):
    """ni in cm-3, as the BSIM3 manual computes it from the band gap."""
    t = temp_c + 273.15
    gap = 1.16 - 7.02e-4 * t * t / (t + 1108.0)
    return 1.45e10 * (t / 300.15) ** 1.5 * np.exp(21.5565981 - gap / (2.0 * thermal_voltage(temp_c)))


class Process:
    """Doping-dependent quantities shared by every bias point."""

    def __init__(self, p, temp_c):
        self.vt = thermal_voltage(temp_c)
        ni = intrinsic_density(temp_c)
        nch = p["NCH"] * 1e6                                       # m-3
        self.cox = EPS_OX / p["TOX"]
        self.phis = 2.0 * self.vt * np.log(p["NCH"] / ni)
        self.vbi = self.vt * np.log(p["NCH"] * NDS / (ni * ni))
        self.xdep0 = np.sqrt(2.0 * EPS_SI * self.phis / (Q * nch))
        self.lt0 = np.sqrt(EPS_SI * p["TOX"] * self.xdep0 / EPS_OX)
        self.cdep0 = np.sqrt(Q * EPS_SI * nch / (2.0 * self.phis))
        self.litl = np.sqrt(EPS_SI * p["TOX"] * p["XJ"] / EPS_OX)
        self.nch = nch


def esat(p, ueff):
    """Critical field in V/m for an effective mobility in m2/Vs."""
    return 2.0 * p["VSAT"] / ueff


def short_channel_factor(length, lt, coefficient):
    return np.exp(-coefficient * length / (2.0 * lt)) + 2.0 * np.exp(-coefficient * length / lt)


def threshold(p, proc, length, vds, vbseff):
    """Vth with body effect, roll-off and DIBL; also returns the roll-off and DIBL parts and Xdep."""
    depletion = np.maximum(proc.phis - vbseff, 1e-3)
    xdep = np.sqrt(2.0 * EPS_SI * depletion / (Q * proc.nch))
    lt = np.sqrt(EPS_SI * p["TOX"] * xdep / EPS_OX) * (1.0 + p["DVT2"] * vbseff)
    theta = short_channel_factor(length, lt, p["DVT1"])
    rolloff = p["DVT0"] * theta * (proc.vbi - proc.phis)
    eta = p["ETA0"] + p["ETAB"] * vbseff
    eta = np.where(eta >= 1e-4, eta, (2e-4 - eta) / (3.0 - 2e4 * np.minimum(eta, 1e-4)))
    dibl = short_channel_factor(length, proc.lt0, p["DSUB"]) * eta * vds
    vth = (p["VTH0"] + p["K1"] * (np.sqrt(depletion) - np.sqrt(proc.phis))
           - p["K2"] * vbseff - rolloff - dibl)
    return vth, rolloff, dibl, xdep, theta


def effective_bulk(p, proc, vbs):
    """Smooth Vbseff: follows Vbs, bounded below by Vbc and above short of Phis."""
    k2 = p["K2"]
    vbc = np.where(k2 < 0, 0.9 * (proc.phis - p["K1"] ** 2 / (4.0 * np.where(k2 < 0, k2, -1.0) ** 2)), -30.0)
    delta = 1e-3
    t = vbs - vbc - delta
    vbseff = vbc + 0.5 * (t + np.sqrt(t * t - 4.0 * delta * vbc))
    top = 0.9 * proc.phis
    t = top - vbseff - delta
    return top - 0.5 * (t + np.sqrt(t * t + 4.0 * delta * top))


def swing_factor(p, proc, vds, vbseff, xdep, theta):
    cd = EPS_SI / xdep
    n = (1.0 + p["NFACTOR"] * cd / proc.cox
         + (p["CDSC"] + p["CDSCD"] * vds + p["CDSCB"] * vbseff) * theta / proc.cox
         + p["CIT"] / proc.cox)
    excess = n - 1.0
    return np.where(excess >= -0.5, n, (1.0 + 3.0 * excess) / (3.0 + 8.0 * np.minimum(excess, -0.5)))


def effective_overdrive(p, proc, vgst, n):
    """The unified Vgsteff joining subthreshold and strong inversion."""
    scale = 2.0 * n * proc.vt
    upper = scale * np.logaddexp(0.0, vgst / scale)
    lower = 1.0 + 2.0 * n * proc.cox / proc.cdep0 * np.exp(np.minimum((2.0 * p["VOFF"] - vgst) / scale, 700.0))
    return upper / lower


def mobility(p, vgsteff, vth, vbseff):
    """Effective mobility in m2/Vs by the manual's mobMod 1, 2 or 3."""
    mode = int(p.get("MOBMOD", 1))
    if mode == 2:
        field = vgsteff / p["TOX"]
        t5 = (p["UA"] + p["UC"] * vbseff) * field + p["UB"] * field * field
    elif mode == 3:
        field = (vgsteff + 2.0 * vth) / p["TOX"]
        t5 = (p["UA"] * field + p["UB"] * field * field) * (1.0 + p["UC"] * vbseff)
    elif mode == 1:
        field = (vgsteff + 2.0 * vth) / p["TOX"]
        t5 = (p["UA"] + p["UC"] * vbseff) * field + p["UB"] * field * field
    else:
        raise ValueError(f"mobMod {mode} is not one of the manual's 1, 2 and 3")
    # below -0.8 the denominator is bent smoothly towards 0.1 instead of crossing zero
    denominator = np.where(t5 >= -0.8, 1.0 + t5, (0.6 + t5) / (7.0 + 10.0 * np.minimum(t5, -0.8)))
    return p["U0"] * 1e-4 / denominator


def bulk_charge_factor(p, proc, length, width, vgsteff, vbseff, xdep):
    depth = length / (length + 2.0 * np.sqrt(p["XJ"] * xdep))
    body = p["K1"] / (2.0 * np.sqrt(np.maximum(proc.phis - vbseff, 1e-3)))
    abulk = 1.0 + body * (p["A0"] * depth * (1.0 - p["AGS"] * vgsteff * depth * depth)
                          + p["B0"] / (width + p["B1"]))
    return smooth_floor(abulk) * bent_reciprocal(p["KETA"] * vbseff)


def saturation_voltage(p, proc, esat_l, abulk, vgsteff, rds, width, lam=1.0):
    """Vdsat with series resistance; the root is taken in its cancellation-free form."""
    drive = vgsteff + 2.0 * proc.vt
    wvcrds = width * p["VSAT"] * proc.cox * rds
    a = abulk * abulk * wvcrds + (1.0 / lam - 1.0) * abulk
    b = -(drive * (2.0 / lam - 1.0) + abulk * esat_l + 3.0 * abulk * drive * wvcrds)
    c = drive * esat_l + 2.0 * drive * drive * wvcrds
    return 2.0 * c / (-b + np.sqrt(np.maximum(b * b - 4.0 * a * c, 0.0)))


def effective_drain(p, vds, vdsat):
    t = vdsat - vds - p["DELTA"]
    return np.minimum(vdsat - 0.5 * (t + np.sqrt(t * t + 4.0 * p["DELTA"] * vdsat)), vds)


def forward_current(p, proc, width, length, vgs, vds, vbs):
    """Drain current for Vds >= 0, with every mechanism the model carries."""
    vbseff = effective_bulk(p, proc, vbs)
    vth, _, _, xdep, theta = threshold(p, proc, length, vds, vbseff)
    n = swing_factor(p, proc, vds, vbseff, xdep, theta)
    vth = vth - n * proc.vt * np.log(length / (length + p["DVTP0"] * (1.0 + np.exp(-p["DVTP1"] * vds))))
    vgsteff = effective_overdrive(p, proc, vgs - vth, n)
    drive = vgsteff + 2.0 * proc.vt

    ueff = mobility(p, vgsteff, vth, vbseff)
    esat_l = esat(p, ueff) * length
    abulk = bulk_charge_factor(p, proc, length, width, vgsteff, vbseff, xdep)
    bias = p["PRWG"] * vgsteff + p["PRWB"] * (np.sqrt(np.maximum(proc.phis - vbseff, 1e-3)) - np.sqrt(proc.phis))
    rds = p["RDSW"] * bent_factor(bias) / (width * 1e6) ** p["WR"]
    lam = p["A1"] * vgsteff + p["A2"]
    vdsat = saturation_voltage(p, proc, esat_l, abulk, vgsteff, rds, width, lam)
    vdseff = effective_drain(p, vds, vdsat)

    # linear and saturation current through the series resistance
    core = (width * ueff * proc.cox * vgsteff * (1.0 - abulk * vdseff / (2.0 * drive)) * vdseff
            / (length * (1.0 + vdseff / esat_l)))
    ids0 = core / (1.0 + rds * core / np.maximum(vdseff, 1e-30))

    # Early voltages: CLM and DIBL in parallel on top of VAsat, SCBE as its own factor
    excess = np.maximum(vds - vdseff, 0.0)
    vasat = ((esat_l + vdsat + 2.0 * rds * p["VSAT"] * proc.cox * width * vgsteff
              * (1.0 - abulk * vdsat / (2.0 * drive)))
             / (2.0 / lam - 1.0 + rds * p["VSAT"] * proc.cox * width * abulk))
    vaclm = (abulk * esat_l + vgsteff) / (p["PCLM"] * abulk * esat(p, ueff) * proc.litl) * excess
    theta_rout = (p["PDIBLC1"] * short_channel_factor(length, proc.lt0, p["DROUT"]) + p["PDIBLC2"])
    vadibl = (drive / theta_rout * bent_reciprocal(p["PDIBLCB"] * vbseff)
              * (1.0 - abulk * vdsat / (abulk * vdsat + drive)))
    parallel = vaclm * vadibl / np.maximum(vaclm + vadibl, 1e-30)
    early = vasat + bent_factor(p["PVAG"] * vgsteff / esat_l) * parallel
    scbe = p["PSCBE2"] / length * np.exp(-p["PSCBE1"] * proc.litl / np.maximum(excess, 1e-12))
    return ids0 * (1.0 + excess / early) * (1.0 + excess * scbe)


def drain_current(p, width, length, vgs, vds, vbs, temp_c):
    """NMOS-convention drain current; a reversed device is solved with source and drain swapped."""
    proc = Process(p, temp_c)
    vgs, vds, vbs = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (vgs, vds, vbs)))
    reverse = vds < 0
    gate = np.where(reverse, vgs - vds, vgs)
    bulk = np.where(reverse, vbs - vds, vbs)
    current = forward_current(p, proc, width, length, gate, np.abs(vds), bulk)
    return np.where(reverse, -current, current)


# FIGURES OF THE MANUAL'S EXAMPLES

def vdsat_long_form(p, proc, length, overdrive, abulk=1.0):
    """Vdsat without series resistance, for an overdrive taken as Vgsteff + 2vt."""
    ueff = p["U0"] * 1e-4
    esat_l = esat(p, ueff) * length
    return esat_l * overdrive / (abulk * esat_l + overdrive)


def rolloff_and_dibl(p, temp_c, length, vds):
    proc = Process(p, temp_c)
    _, rolloff, dibl, _, _ = threshold(p, proc, length, vds, 0.0)
    return rolloff, dibl


def subthreshold_swing(p, temp_c, length, vds=0.05):
    """mV per decade of the model's current, read from two gate points deep below threshold."""
    proc = Process(p, temp_c)
    vth = threshold(p, proc, length, vds, 0.0)[0]
    gates = np.array([vth - 0.35, vth - 0.25])
    currents = drain_current(p, 1e-6, length, gates, vds, 0.0, temp_c)
    return 1e3 * (gates[1] - gates[0]) / np.log10(currents[1] / currents[0])
