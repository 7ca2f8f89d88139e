import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from epred import liberty
from epred.stage import delay

INTERPOLATION_SHARE = 0.01       # of the value, the interpolation part of the stage budget
INTERPOLATION_FLOOR = 0.4e-12    # s, the same share of the 2 ps floor
ROUNDS = 5


@dataclass
class ArcTables:
    arc: delay.Arc
    tables: dict                         # Liberty group name -> liberty.Table
    worst_midpoint: float = 0.0          # relative to the bound, after the last round


@dataclass
class CellResult:
    index_1: list
    index_2: list
    arcs: list
    points: int = 0
    rounds: int = 0
    notes: list = field(default_factory=list)


def output_groups(arc, input_rising):
    output_rising = input_rising == (arc.sense == "positive_unate")
    return ("cell_rise", "rise_transition") if output_rising else ("cell_fall", "fall_transition")


# the evaluator and batches that a pool's processes read, set before they are forked
_BATCHES = None


def _batch(number):
    evaluator, jobs = _BATCHES
    arc, input_rising, missing = jobs[number]
    delays, slews = evaluator.run(arc, input_rising, missing)
    return delays, slews, {kind: seen.record() for kind, seen in (evaluator.visited or {}).items()}


class Evaluator:
    """Stage model values per arc and input edge, computed once per (transition, load).

    visited, the dict of delay.Visited by device kind that the models add to, takes in the
    extremes that the batches run in a pool reach.
    """

    def __init__(self, cell, models, vdd, thresholds, visited=None):
        self.cell, self.models, self.vdd, self.thresholds = cell, models, vdd, thresholds
        self.visited = visited
        self.cache = {}
        self.points = 0

    def run(self, arc, input_rising, missing):
        transitions = np.array([p[0] for p in missing]) * 1e-9
        loads = np.array([p[1] for p in missing]) * 1e-12
        return delay.run_arc(self.cell, arc, self.models, self.vdd, self.thresholds, transitions, loads,
                             input_rising)

    def keep(self, arc, input_rising, missing, delays, slews):
        store = self.cache.setdefault((arc.name, input_rising), {})
        for point, d, s in zip(missing, delays, slews):
            store[point] = (d * 1e9, s * 1e9)
        self.points += len(missing)
        return store

    def prefetch(self, arcs, points, processes):
        """Every arc and edge's missing points, each batch one job of a pool of `processes`. Each
        batch is the one that need() would run, so the values are the same as in one process."""
        global _BATCHES
        jobs = []
        for arc in arcs:
            for input_rising in (True, False):
                store = self.cache.get((arc.name, input_rising), {})
                missing = sorted({p for p in points if p not in store})
                if missing:
                    jobs.append((arc, input_rising, missing))
        if processes <= 1 or len(jobs) <= 1:
            return
        _BATCHES = (self, jobs)
        with ProcessPoolExecutor(max_workers=min(processes, len(jobs)),
                                 mp_context=multiprocessing.get_context("fork")) as pool:
            found = list(pool.map(_batch, range(len(jobs))))
        for (arc, input_rising, missing), (delays, slews, reached) in zip(jobs, found):
            self.keep(arc, input_rising, missing, delays, slews)
            for kind, extremes in reached.items():
                seen = self.visited.setdefault(kind, delay.Visited())
                for name, (low, high) in extremes.items():
                    seen.add(**{name: [low, high]})

    def need(self, arc, input_rising, points):
        store = self.cache.setdefault((arc.name, input_rising), {})
        missing = sorted({p for p in points if p not in store})
        if not missing:
            return store
        delays, slews = self.run(arc, input_rising, missing)
        return self.keep(arc, input_rising, missing, delays, slews)


def midpoints(index):
    return [round(0.5 * (a + b), 6) for a, b in zip(index[:-1], index[1:])]


def characterize(cell, arcs, models, vdd, thresholds, index_1, index_2, rounds=ROUNDS, processes=1,
                 visited=None):
    """Delay and transition tables of every arc, with points added where interpolation misses.

    Each table cell is checked at the midpoints of its edges and at its centre. An interval is
    split on the axis whose edge midpoint misses; a cell that misses only at its centre is split
    on the axis with the larger edge error. Each round's batches, one an arc and input edge, run
    in a pool of `processes`; visited is the dict of delay.Visited that the models add to.
    """
    evaluator = Evaluator(cell, models, vdd, thresholds, visited)
    first, second = list(index_1), list(index_2)
    for round_number in range(1, rounds + 1):
        middle_1, middle_2 = midpoints(first), midpoints(second)
        points = ([(a, b) for a in first for b in second] + [(a, b) for a in middle_1 for b in second]
                  + [(a, b) for a in first for b in middle_2] + [(a, b) for a in middle_1 for b in middle_2])
        split_first, split_second = set(), set()
        results = []
        evaluator.prefetch(arcs, points, processes)
        for arc in arcs:
            tables, worst = {}, 0.0
            for input_rising in (True, False):
                store = evaluator.need(arc, input_rising, points)
                for column, group in enumerate(output_groups(arc, input_rising)):
                    table = liberty.Table(first, second,
                                          [[store[(a, b)][column] for b in second] for a in first])
                    tables[group] = table
                    liberty.check_table(table, f"{cell.name} {arc.name} {group}")

                    def miss(a, b):
                        model = store[(a, b)][column]
                        bound = max(INTERPOLATION_SHARE * abs(model), INTERPOLATION_FLOOR * 1e9)
                        return abs(liberty.lookup(table, a, b, checked=True) - model) / bound

                    for i, a in enumerate(middle_1):
                        for j, b in enumerate(middle_2):
                            along_first = max(miss(a, second[j]), miss(a, second[j + 1]))
                            along_second = max(miss(first[i], b), miss(first[i + 1], b))
                            centre = miss(a, b)
                            worst = max(worst, along_first, along_second, centre)
                            if along_first > 1.0:
                                split_first.add(i)
                            if along_second > 1.0:
                                split_second.add(j)
                            if centre > 1.0 and along_first <= 1.0 and along_second <= 1.0:
                                if along_first >= along_second:
                                    split_first.add(i)
                                else:
                                    split_second.add(j)
            results.append(ArcTables(arc, tables, worst))
        result = CellResult(first, second, results, evaluator.points, round_number)
        if not split_first and not split_second:
            return result
        if round_number == rounds:
            worst = max(r.worst_midpoint for r in results)
            result.notes.append(f"midpoint interpolation error is {worst:.2f} times its share after {rounds} rounds")
            return result
        first = refine(first, split_first)
        second = refine(second, split_second)


def refine(index, intervals):
    return sorted(set(index) | {midpoints(index)[i] for i in intervals})
