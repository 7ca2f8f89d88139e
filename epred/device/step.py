from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from epred import kit, pending
from epred.device import card, charge, fit, sweep
from epred.flow import cpu_seconds, say, workers
from epred.spice import runner


def device_folder(build, corner_name):
    return Path(build) / "devices" / corner_name


def card_path(build, corner_name):
    return device_folder(build, corner_name) / "card.lib"


def section_key(corner):
    return f"own:device:section:{corner.section}"


def section_left_out(corner, rows):
    return section_key(corner) in {r.key for r in rows}


def device_step(corner_name, cells, build="build", progress=say, rows=None, params=None):
    """Sweeps, C-V runs and fits of every device the cells use, and the corner's card.

    The device gate is not part of this step: it runs in the check step, so that a build
    always runs to the end and shows its effect on the arcs. A section left out in
    signoff/pending gets no card, since its model misses. With `params`, a parameter file
    that an earlier fit wrote (the one committed under models/), the sweeps and C-V runs are
    made as always and that file takes the place of the fit; it must hold every swept geometry.
    """
    corner = kit.corner(corner_name)
    folder = device_folder(build, corner_name)
    rows = pending.read() if rows is None else rows
    card_path(build, corner_name).unlink(missing_ok=True)
    (folder / "params.json").unlink(missing_ok=True)
    geometries, instances = device_sweeps(corner, cells, folder, progress)
    if params is not None:
        return committed_params(corner, geometries, instances, folder, Path(params), rows, build, progress)

    # one process a kind: each kind's bins are fitted in turn, each starting from those before it, and
    # each solve shares its Jacobians' columns among as many processes as this step may use
    fitted = {}
    started = cpu_seconds()
    with ProcessPoolExecutor(max_workers=min(2, workers())) as pool:
        futures = {kind: pool.submit(fit.fit_kind, sweep.read_iv(folder / f"iv_{kind}.csv"), corner.vdd,
                                     corner.temp, processes=workers()) for kind in ("n", "p")}
        for kind, future in futures.items():
            fitted.update(future.result())
            progress(f"fitted the {len(geometries[kind])} {kind.upper()}MOS geometries")
    fit_cpu = cpu_seconds() - started
    fit.write_params(folder / "params.json", fitted)
    if not section_left_out(corner, rows):
        card.write_card(card_path(build, corner_name), corner, fitted, sorted({g.ng for g in instances}))
    return fit_report(fitted), fit_cpu


def fit_report(fitted):
    """A row a geometry: its bin, the shared set's worst share and its own."""
    return [[key, entry["record"]["bin"], f"{entry['record']['shared_worst_share']:.3f}",
             f"{entry['record']['worst_share']:.3f}"] for key, entry in sorted(fitted.items())]


def committed_params(corner, geometries, instances, folder, params, rows, build, progress):
    """The parameters of an earlier fit in place of the fit, copied byte for byte, and the card."""
    fitted = fit.read_params(params)
    swept = {g.key for kind in ("n", "p") for g in geometries[kind]}
    missing = sorted(swept - set(fitted))
    if missing:
        raise fit.FitError(f"{params}: no parameters of {', '.join(missing)}, which the device step sweeps; "
                           "run make run and commit models/")
    (folder / "params.json").write_bytes(params.read_bytes())
    progress(f"parameters of the {len(swept)} geometries from {params}, not fitted")
    if not section_left_out(corner, rows):
        card.write_card(card_path(build, corner.name), corner, fitted, sorted({g.ng for g in instances}))
    return fit_report(fitted), 0.0


def device_sweeps(corner, cells, folder, progress=say):
    """PSP sweeps of every geometry by kind, and C-V tables of every cell instance's geometry."""
    folder.mkdir(parents=True, exist_ok=True)
    geometries = sweep.sweep_geometries(cells)
    instances = sweep.cell_geometries(cells)
    jobs = [sweep.iv_job(corner, kind, geometries[kind], folder / "runs" / f"iv_{kind}") for kind in ("n", "p")]
    jobs += [charge.cv_job(corner, g, folder / "runs" / f"cv_{g.instance_key}") for g in instances]
    progress(f"{corner.name}: {len(jobs)} ngspice runs (I-V sweeps and C-V tables)")
    runs = runner.run_many(jobs, workers())
    failed = [r for r in runs if isinstance(r, Exception)]
    if failed:
        raise failed[0]
    for kind in ("n", "p"):
        run = folder / "runs" / f"iv_{kind}"
        sweep.write_iv(folder / f"iv_{kind}.csv", sweep.read_iv_run(run, kind, geometries[kind]))
        sweep.write_iv(folder / f"swing_{kind}.csv", sweep.read_swing_run(run, kind, geometries[kind]))
    for g in instances:
        charge.write_cv(folder / f"cv_{g.instance_key}.csv",
                        charge.read_cv_run(corner, g, folder / "runs" / f"cv_{g.instance_key}"))
    return geometries, instances
