"""The stage step against a direct ngspice characterisation of the same written grid.

For each built cell at a corner, ngspice runs the kit netlist at every point of every written
table (each arc, each input edge, every index_1 and index_2 pair), as a characteriser would,
and its CPU is set against the stage step's own CPU for the same tables, the points it added
and checked included. The table values are compared with ngspice at every written point too.
A point whose ngspice run fails gets no value: it is counted and named, and left out of the worst
share. This is a benchmark of make run, not a check of CI.
"""
import json
from pathlib import Path

import numpy as np

from epred import kit, liberty, pending
from epred.flow import FlowError, child_cpu_seconds, share_of_bound, workers, write_csv
from epred.stage import characterize, delay, netlist, reference

HEADER = ["cell", "arc", "input", "written_points", "epred_cpu_s", "ngspice_cpu_s", "epred_ms_per_point",
          "ngspice_ms_per_point", "ngspice_over_epred", "worst_share_of_bound", "worst_at", "ngspice_failed"]


def read_stage(corner_name, cell_name, build):
    """A cell's stage result and the stage step's CPU for it."""
    folder = Path(build) / "stage" / corner_name
    try:
        data = json.loads((folder / f"{cell_name}.json").read_text())
        spent = json.loads((folder / f"{cell_name}.cpu.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"{cell_name} at {corner_name}: no stage result with its CPU ({error}); run the stage "
                        "step") from None
    cpu = spent.get("model_cpu_seconds")
    if not isinstance(cpu, (int, float)) or not cpu > 0:
        raise FlowError(f"{folder / (cell_name + '.cpu.json')}: CPU {cpu!r} is not a positive number")
    return data, float(cpu)


def grid_benchmark(corner_name, cells, build="build", rows=None, run_each=reference.run_each):
    """Rows of HEADER, one an arc and input edge, and the total of each cell as a row with arc 'all',
    and the failed ngspice runs as (cell, arc, input, transition ns, load pF, message).

    The stage step's CPU of a cell is shared among its arcs and edges by their written points.
    """
    rows = pending.read() if rows is None else rows
    corner = kit.corner(corner_name)
    header = liberty.read_header(kit.stdcell_liberty(corner_name))
    thresholds = delay.Thresholds.from_header(header.attributes)
    left_out = pending.left_out_arcs(rows, corner_name)
    folder = Path(build) / "check" / corner_name
    result, failures = [], []
    for cell_name in cells:
        data, epred_cpu = read_stage(corner_name, cell_name, build)
        cell = netlist.read_cell(cell_name)
        arcs = {a.name: a for a in delay.arcs(cell) if (cell_name, a.name) not in left_out}
        first, second = data["index_1"], data["index_2"]
        grid = [(a, b) for a in first for b in second]
        transitions = np.array([a for a, _ in grid]) * 1e-9
        loads = np.array([b for _, b in grid]) * 1e-12
        written = 2 * len(grid) * len(data["arcs"])
        cell_rows, total_spice, worst_cell, cell_failed = [], 0.0, (0.0, ""), 0
        for entry in data["arcs"]:
            name = f"{entry['pin']}-{entry['output']}"
            if name not in arcs:
                raise FlowError(f"{cell_name} at {corner_name}: the stage result holds arc {name}, which the cell "
                                "as built does not")
            arc = arcs[name]
            for input_rising in (True, False):
                started = child_cpu_seconds()
                *spice, failed = run_each(cell, arc, corner, thresholds, transitions, loads, input_rising,
                                          folder / "grid_runs" / cell_name, workers())
                spice_cpu = child_cpu_seconds() - started
                total_spice += spice_cpu
                edge = "rise" if input_rising else "fall"
                failures += [(cell_name, name, edge, grid[k][0], grid[k][1], message) for k, message in failed]
                cell_failed += len(failed)
                worst = (0.0, "")
                for group, theirs in zip(characterize.output_groups(arc, input_rising), spice):
                    values = entry["tables"][group]
                    for k, (a, b) in enumerate(grid):
                        if not np.isfinite(theirs[k]):
                            continue
                        ours = values[first.index(a)][second.index(b)] * 1e-9
                        share = share_of_bound(ours, theirs[k])
                        if share > worst[0]:
                            worst = (share, f"{group} {a:g} ns {b:g} pF: {ours * 1e12:.2f} ps, ngspice "
                                            f"{theirs[k] * 1e12:.2f} ps")
                worst_cell = max(worst_cell, worst, key=lambda w: w[0])
                share_cpu = epred_cpu * len(grid) / written
                cell_rows.append([cell_name, name, edge, len(grid),
                                  f"{share_cpu:.2f}", f"{spice_cpu:.2f}", f"{1e3 * share_cpu / len(grid):.2f}",
                                  f"{1e3 * spice_cpu / len(grid):.1f}", f"{spice_cpu / share_cpu:.1f}",
                                  f"{worst[0]:.3f}", worst[1], len(failed)])
        result += cell_rows
        result.append([cell_name, "all", "both", written, f"{epred_cpu:.2f}", f"{total_spice:.2f}",
                       f"{1e3 * epred_cpu / written:.2f}", f"{1e3 * total_spice / written:.1f}",
                       f"{total_spice / epred_cpu:.1f}", f"{worst_cell[0]:.3f}", worst_cell[1], cell_failed])
    write_csv(folder / "grid_benchmark.csv", HEADER, result)
    write_csv(folder / "grid_failed.csv", ["cell", "arc", "input", "transition_ns", "load_pf", "ngspice"], failures)
    return result, failures
