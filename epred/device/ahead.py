"""Residuals of a least-squares solve with each Jacobian's columns evaluated ahead by helpers.

scipy's least_squares ('2-point', no relative step) builds each Jacobian by evaluating the
residual at the last point with one parameter at a time moved forward by sqrt(eps) times the
larger of one and its size, or backward where that would leave the bounds. When a call
arrives at the first of those points, the others are known: helper processes evaluate the
last of them while this process evaluates the first ones as the solver asks for them. A call
is answered from a helper's result for exactly its point, compared by the bytes of the
parameter vector, and any other call is evaluated here. The solver therefore receives the same
values in the same order as without helpers, and its result is the same to the last bit; only
the wall time differs.

The helpers are forked processes that each read points from a pipe and write back results in
the same order; the parent starts no thread, so nothing it forks can inherit a held lock.
"""
import multiprocessing

import numpy as np

STEP = np.finfo(np.float64).eps ** 0.5


class AheadError(RuntimeError):
    pass


def forward_points(x0, lower, upper):
    """Each column's point of a forward-difference Jacobian at x0 within the bounds, one a row."""
    sign = np.where(x0 >= 0, 1.0, -1.0)
    step = STEP * sign * np.maximum(1.0, np.abs(x0))
    below, above = x0 - lower, upper - x0
    outside = (x0 + step < lower) | (x0 + step > upper)
    fits = np.abs(step) <= np.maximum(below, above)
    adjusted = np.where(outside & fits, -step, step)
    adjusted = np.where(~fits & (above >= below), above, adjusted)
    adjusted = np.where(~fits & (above < below), -below, adjusted)
    return x0 + np.diag(adjusted)


def _helper(evaluate, connection, inherited):
    # the parent's ends of this pipe and of the earlier helpers' pipes, which the fork copied: with
    # them closed, a helper whose parent has gone reads the end of its pipe and stops
    for other in inherited:
        other.close()
    while True:
        try:
            x = connection.recv()
        except EOFError:
            break
        if x is None:
            break
        connection.send(evaluate(x))


class Ahead:
    """evaluate(x) for a solve, with each Jacobian's columns shared among `processes`: this
    process takes the first 1/processes of them, and `processes - 1` helpers the rest in turn.

    With one process nothing is evaluated ahead. Use it as a context manager, so that the
    helpers stop when the solve ends.
    """

    def __init__(self, evaluate, lower, upper, processes):
        self.evaluate = evaluate
        self.lower, self.upper = np.asarray(lower, float), np.asarray(upper, float)
        self.last, self.waiting = None, {}
        self.sweeps = self.answered = 0
        self.helpers = []
        self.sent = []               # per helper, the keys of points sent and not yet read back
        self.results = {}            # key -> result read back ahead of its call
        context = multiprocessing.get_context("fork")
        for _ in range(max(processes, 1) - 1):
            parent, child = context.Pipe()
            inherited = [parent] + [connection for _, connection in self.helpers]
            process = context.Process(target=_helper, args=(evaluate, child, inherited), daemon=True)
            process.start()
            child.close()
            self.helpers.append((process, parent))
            self.sent.append([])

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        # a helper may be part way through a column the solver no longer wants, or waiting to
        # send it back: it holds nothing, so it is stopped at once
        for process, connection in self.helpers:
            process.kill()
            connection.close()
        for process, _ in self.helpers:
            process.join()
        return False

    def _read(self, helper):
        """The next result of a helper, which must still be alive."""
        try:
            result = self.helpers[helper][1].recv()
        except (EOFError, OSError):
            raise AheadError(f"a helper of the fit stopped (exit code {self.helpers[helper][0].exitcode})") from None
        self.results[self.sent[helper].pop(0)] = result

    def _drain(self):
        """Read back every point still out, so that the pipes hold nothing from an earlier sweep."""
        for helper, sent in enumerate(self.sent):
            while sent:
                self._read(helper)
        self.results, self.waiting = {}, {}

    def __call__(self, x):
        x = np.array(x, dtype=np.float64)
        key = x.tobytes()
        helper = self.waiting.pop(key, None)
        if helper is not None:
            while key not in self.results:
                self._read(helper)
            self.answered += 1
            result = self.results.pop(key)
        else:
            if self.helpers and self.last is not None and len(x) > 1:
                points = forward_points(self.last, self.lower, self.upper)
                if points[0].tobytes() == key:
                    self._drain()
                    self.sweeps += 1
                    own = -(-len(points) // (len(self.helpers) + 1))
                    for number, point in enumerate(points[own:]):
                        helper = number % len(self.helpers)
                        self.helpers[helper][1].send(point)
                        self.sent[helper].append(point.tobytes())
                        self.waiting[point.tobytes()] = helper
            result = self.evaluate(x)
        self.last = x
        return result
