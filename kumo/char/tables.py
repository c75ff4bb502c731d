"""Index grids of the Liberty tables, in ns and pF."""

import bisect

from kumo.errors import KumoError


class Index:
    """Strictly rising, positive index points of one table axis."""

    def __init__(self, name, points, span=None):
        points = tuple(float(p) for p in points)
        if len(points) < 2:
            raise KumoError(f"index {name}: needs at least two points, has {len(points)}")
        if any(p <= 0 for p in points):
            raise KumoError(f"index {name}: every point must be above zero ({', '.join(map(str, points))})")
        if any(b <= a for a, b in zip(points, points[1:])):
            raise KumoError(f"index {name}: points are not strictly rising ({', '.join(map(str, points))})")
        if span and (points[0] != span[0] or points[-1] != span[1]):
            raise KumoError(f"index {name}: runs from {points[0]:g} to {points[-1]:g}, "
                            f"but must span {span[0]:g} to {span[1]:g} exactly")
        self.name, self.points = name, points

    def __iter__(self):
        return iter(self.points)

    def __len__(self):
        return len(self.points)

    def position(self, value):
        """The index of value among the points; a value off the grid is refused."""
        for i, point in enumerate(self.points):
            if abs(point - value) <= 1e-9 * point:
                return i
        raise KumoError(f"index {self.name}: {value:g} is not one of its points ({self.text()})")

    def bracket(self, value):
        """The two points around value, for interpolation; a value outside the span is refused."""
        low, high = self.points[0], self.points[-1]
        if not low <= value <= high:
            raise KumoError(f"index {self.name}: {value:g} is outside its span {low:g} to {high:g}")
        i = min(max(bisect.bisect_right(self.points, value) - 1, 0), len(self.points) - 2)
        return i, i + 1

    def text(self):
        return ", ".join(f"{p:g}" for p in self.points)


def lookup(table, rows, columns, row, column):
    """Bilinear interpolation in a table of len(rows) by len(columns) values, as a timing tool reads it."""
    i0, i1 = rows.bracket(row)
    j0, j1 = columns.bracket(column)
    r0, r1 = rows.points[i0], rows.points[i1]
    c0, c1 = columns.points[j0], columns.points[j1]
    u = (row - r0) / (r1 - r0)
    v = (column - c0) / (c1 - c0)
    return ((1 - u) * (1 - v) * table[i0][j0] + u * (1 - v) * table[i1][j0]
            + (1 - u) * v * table[i0][j1] + u * v * table[i1][j1])


# INDEX GRIDS
# Denser at the low end, where delay bends against slew and load.
CORE_SLEW_SPAN = (0.05, 1.5)
PAD_SLEW_SPAN = (0.05, 5.0)
PAD_LOAD_SPAN = (0.5, 20.0)
CORE_LOAD_SPAN = (0.001, 0.2)

CORE_SLEWS = Index("core input slew", (0.05, 0.1, 0.2, 0.4, 0.7, 1.0, 1.5), CORE_SLEW_SPAN)
PAD_SLEWS = Index("pad input slew", (0.05, 0.2, 0.5, 1.0, 2.0, 3.5, 5.0), PAD_SLEW_SPAN)
ENABLE_SLEWS = Index("enable input slew", (0.05, 0.4, 1.5), CORE_SLEW_SPAN)
PAD_LOADS = Index("pad load", (0.5, 1.0, 2.0, 5.0, 10.0, 15.0, 20.0), PAD_LOAD_SPAN)
CORE_LOADS = Index("core load", (0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2), CORE_LOAD_SPAN)
