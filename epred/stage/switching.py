from pathlib import Path

import numpy as np

from epred import kit
from epred.spice import runner
from epred.stage import driver, netlist

COARSE = 0.005                   # V
FINE = 0.0002                    # V


def model_point(cell, arc, models, vdd):
    """Input voltage at which the modelled output sits at VDD/2, with the side inputs held."""
    ordered = netlist.order(cell)
    nodes, devices = ordered[0]

    def outputs(levels):
        points = len(levels)
        levels = np.asarray(levels, float)
        fixed = {"VDD": vdd, "VSS": 0.0, arc.pin: (lambda time, mask: levels[mask])}
        for pin, level in arc.side.items():
            fixed[pin] = vdd * level
        circuit = driver.Circuit([(d.drain, d.gate, d.source, d.bulk, models[d.name]) for d in devices],
                                 list(nodes), fixed)
        solver = driver.Solver(circuit, points)
        guess = np.full((len(nodes), points), 0.5 * vdd)
        state, _ = driver.settle(solver, guess)
        return state[nodes.index(arc.output)]

    coarse = np.arange(0.0, vdd + COARSE / 2, COARSE)
    centre = crossing(coarse, outputs(coarse), 0.5 * vdd)
    fine = np.arange(centre - 4 * COARSE, centre + 4 * COARSE, FINE)
    return crossing(fine, outputs(fine), 0.5 * vdd)


def crossing(levels, values, target):
    above = values > target
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 1:
        raise driver.DriverError(f"transfer curve crosses VDD/2 {len(changes)} times")
    k = changes[0]
    return levels[k] + (target - values[k]) * (levels[k + 1] - levels[k]) / (values[k + 1] - values[k])


def spice_job(cell, arc, corner, folder, card=None):
    """The arc's DC transfer curve on the kit netlist, on PSP or with a card in its place."""
    models = f".include {Path(card).resolve()}" if card else f".lib cornerMOSlv.lib {corner.section}"
    sources = [f"v{pin.lower()} {pin.lower()} 0 {corner.vdd * level:g}" for pin, level in arc.side.items()]
    pins = " ".join("vdd" if p == "VDD" else "vss" if p == "VSS" else p.lower() for p in cell.ports)
    deck = runner.render("switching.sp", cell=cell.name, pin=arc.pin.lower(), corner=corner.name,
                         models=models, source="card" if card else "PSP", netlist=str(kit.stdcell_spice()),
                         temp=corner.temp,
                         vdd=corner.vdd, sources="\n".join(sources), pins=pins,
                         output=arc.output.lower(), half=f"{0.5 * corner.vdd:g}")
    name = f"{'card_' if card else ''}switching_{cell.name}_{arc.pin}"
    return deck, Path(folder) / name, ("switching_point",)
