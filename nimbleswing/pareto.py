"""Non-dominated candidates, every figure to be minimised."""

import numpy as np


class ParetoError(ValueError):
    pass


def _table(points):
    table = np.asarray(points, dtype=float)
    if table.size == 0 and len(table) == 0:
        return table.reshape(0, 0)
    if table.ndim != 2 or table.shape[1] == 0:
        raise ParetoError(f"points must form a table of rows, not an array of shape {table.shape}")
    if not np.all(np.isfinite(table)):
        rows = sorted({int(row) for row in np.argwhere(~np.isfinite(table))[:, 0]})
        raise ParetoError(f"rows {rows} have a figure that is not a finite number")
    return table


def dominates(a, b):
    """A is no worse than B in every figure and better in one."""
    return bool(np.all(a <= b) and np.any(a < b))


def front(points):
    """Boolean mask of the rows that no other row dominates; equal rows are all kept."""
    table = _table(points)
    keep = np.ones(len(table), dtype=bool)
    for index, row in enumerate(table):
        for other in table:
            if dominates(other, row):
                keep[index] = False
                break
    return keep
