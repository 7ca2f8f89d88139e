import numpy as np

# The bends of the model code, as how far a point lies past each knot (positive: bent or
# unphysical). The fit holds every point of the swept box short of them, and the guard report
# counts the points of each bin that are not.
GUARDS = {
    "n below 1": lambda t: 1.0 - t["n"],
    "mobility denominator bent": lambda t: -0.8 - t["mobility_excess"],
    "Abulk bent": lambda t: 0.1 - t["abulk"],
    "KETA factor bent": lambda t: -0.9 - t["keta_excess"],
    "DVT2 factor bent": lambda t: -0.5 - t["dvt2_excess"],
    "ETA floor": lambda t: 1e-4 - t["eta"],
    "Rds factor bent": lambda t: -0.9 - t["rds_excess"],
    "PVAG factor bent": lambda t: -0.9 - t["pvag_excess"],
    "PDIBLCB factor bent": lambda t: -0.9 - t["pdiblcb_excess"],
    "Vdsat not positive": lambda t: -t["vdsat"],
    "VAsat not positive": lambda t: -t["vasat"],
    "VACLM not positive": lambda t: -t["vaclm"],
    "VADIBL not positive": lambda t: -t["vadibl"],
}


def violations(terms):
    """How far past each guard every point lies; zero or less is clear."""
    return {name: np.asarray(rule(terms), float) for name, rule in GUARDS.items()}
