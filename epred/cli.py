import argparse
import sys

from epred import flow, kit, pending


def table(header, rows):
    widths = [max(len(str(x)) for x in column) for column in zip(header, *rows)]
    lines = ["  ".join(str(x).ljust(w) for x, w in zip(header, widths))]
    lines += ["  ".join(str(x).ljust(w) for x, w in zip(row, widths)) for row in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epred")
    parser.add_argument("step", choices=["device", "stage", "check", "pending"])
    parser.add_argument("--corner", default=kit.DEFAULT_CORNER)
    parser.add_argument("--cells", nargs="*", help="stage only these cells, then rewrite the Liberty")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)

    rows = pending.read()
    if args.step == "pending":
        print(f"signoff/pending: {len(rows)} rows")
        for row in rows:
            print(f"  {row.key}  {row.reason}")
        return 0

    problems = []
    corner_built = args.corner not in pending.left_out_corners(rows)
    cells = flow.built_cells(args.corner, flow.LIBRARY_CELLS, rows) if corner_built else []
    if args.step == "device":
        report, problems = flow.device_step(args.corner, flow.SLICE_CELLS, args.build)
        print(table(["geometry", "unseen above Vth %", "below Vth % Idsat", "delay region %", "verdict",
                     "held-out above Vth %", "below Vth % Idsat", "delay region %", "verdict"], report))
    elif args.step == "stage" and not cells:
        print(f"no cell is built at {args.corner} (signoff/pending), so no Liberty is written")
    elif args.step == "stage":
        for cell in args.cells or cells:
            if cell not in cells:
                print(f"{cell} is not a built cell at {args.corner}", file=sys.stderr)
                return 2
            data = flow.stage_cell(args.corner, cell, args.build, rows)
            print(f"{cell}: {len(data['index_1'])}x{len(data['index_2'])} grid, {data['points']} points, "
                  f"{data['model_cpu_seconds']:.1f} s CPU, {data['model_cpu_seconds'] / data['points'] * 1e3:.1f} ms a point")
            for note in data["notes"]:
                print(f"  note: {note}")
        path = flow.assemble_liberty(args.corner, cells, args.build)
        print(f"wrote {path}")
    elif args.step == "check":
        report, problems, benchmark = flow.stage_check(args.corner, flow.SLICE_CELLS, args.build, rows)
        print(table(["cell", "arc", "table", "ns", "pF", "EPRED ps", "ngspice ps", "error %", "of bound"], report))
        print(table(["cell", "arc", "input", "points", "EPRED ms a point", "ngspice ms a point", "ratio"], benchmark))
        switching = flow.switching_report(args.corner, flow.SLICE_CELLS, args.build)
        print(table(["cell", "arc", "EPRED mV", "PSP mV", "difference mV"], switching))
        problems += flow.switching_verdicts(args.corner, switching, rows)
        passed, message, problem = flow.mapping_check(args.corner, args.build, rows)
        print(f"Yosys mapping: {'pass' if passed else 'miss'}, {message}")
        problems += [problem] if problem else []
    for problem in problems:
        print(f"FAIL {problem}", file=sys.stderr)
    return 1 if problems else 0
