"""Static noise margin (SNM) of a 6T cell from its two voltage transfer curves, and the hold data
retention voltage (DRV) from SNM against supply.

Coordinates: x = V(Q), y = V(QZ).
  curve A: the inverter that drives QZ from Q, swept in x: points (x, fA(x)).
  curve B: the inverter that drives Q from QZ, swept in y: points (fB(y), y).
Both curves are turned by 45 degrees (u = (x - y)/sqrt2, v = (x + y)/sqrt2); along u each is single
valued, and d(u) = vA(u) - vB(u) is the diagonal of the largest square that fits between them at
that u, so the side of the largest square in a lobe is max|d| / sqrt2 (the SRAM lecture notes,
section on the static noise margin, after Seevinck's construction).
  lobe 0: Q low, QZ high (u < 0 side), where d > 0;
  lobe 1: Q high, QZ low (u > 0 side), where d < 0.
A lobe that has closed gives a negative or zero margin: the cell holds only the other state there.
"""
import math

import numpy as np


class MeasureError(Exception):
    """A curve or file that cannot give a margin: the measurement fails rather than guess."""


def read_curve(path):
    """Two columns (sweep, response) written by ngspice's wrdata; every line must parse."""
    rows = []
    try:
        text = open(path).read()
    except OSError as err:
        raise MeasureError(f"{path}: {err.strerror}") from err
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if len(values) != 2 or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected two finite columns, got {line.strip()!r}")
        rows.append(values)
    if len(rows) < 10:
        raise MeasureError(f"{path}: {len(rows)} points; a transfer curve needs at least 10")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the sweep column does not rise monotonically")
    return data[:, 0], data[:, 1]


def diagonal(xa, ya, yb, xb):
    """u grid and d(u) = vA - vB for curve A (xa swept, ya response) and curve B (yb swept, xb response)."""
    r2 = math.sqrt(2.0)
    ua, va = (xa - ya) / r2, (xa + ya) / r2
    ub, vb = (xb - yb) / r2, (xb + yb) / r2
    for name, u in (("A", ua), ("B", ub)):
        if not (np.all(np.diff(u) > 0) or np.all(np.diff(u) < 0)):
            raise MeasureError(f"curve {name} is not monotonic along the 45-degree axis: not an inverter curve")
    ia, ib = np.argsort(ua), np.argsort(ub)
    ua, va, ub, vb = ua[ia], va[ia], ub[ib], vb[ib]
    lo, hi = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if hi <= lo:
        raise MeasureError("the two curves do not overlap along the 45-degree axis")
    u = np.linspace(lo, hi, 4001)
    return u, np.interp(u, ua, va) - np.interp(u, ub, vb)


def lobes(xa, ya, yb, xb):
    """(lobe 0, lobe 1) square sides in volts; a closed lobe gives a value <= 0."""
    u, d = diagonal(np.asarray(xa, float), np.asarray(ya, float), np.asarray(yb, float), np.asarray(xb, float))
    r2 = math.sqrt(2.0)
    i_max, i_min = int(np.argmax(d)), int(np.argmin(d))
    if d[i_max] > 0 > d[i_min]:
        # Bistable: d falls from + (lobe 0) through the metastable point to - (lobe 1). With the
        # regions the other way round the curves cross like two gains below one: no lobe at all.
        a, b = sorted((i_max, i_min))
        k = a + int(np.argmax((d[a:b + 1] <= 0) if i_max < i_min else (d[a:b + 1] > 0)))
        return float(np.max(d[:k]) / r2), float(np.max(-d[k:]) / r2)
    # d keeps one sign: one state only, and the other lobe's figure is <= 0.
    return float(np.max(d) / r2), float(np.max(-d) / r2)


def snm_from_files(path_a, path_b):
    """Lobes from the two wrdata files: A = (V(Q) swept, V(QZ)), B = (V(QZ) swept, V(Q))."""
    xa, ya = read_curve(path_a)
    yb, xb = read_curve(path_b)
    return lobes(xa, ya, yb, xb)


def retention_voltage(supplies, margins):
    """The supply at which the margin reaches zero, from below.

    A closed lobe reads as zero or a little below, not as a true negative margin, so the crossing is
    found by extending the line through the first two points of the final positive run down to
    zero (the margin grows about linearly with supply there), kept between the last closed point and
    the first open one. The margin must be <= 0 at the lowest supply and > 0 at the highest, or the
    sweep did not bracket the retention voltage and no figure is given."""
    v = np.asarray(supplies, float)
    m = np.asarray(margins, float)
    if len(v) < 3 or len(v) != len(m) or np.any(np.diff(v) <= 0):
        raise MeasureError("the supply sweep needs at least 3 rising points with one margin each")
    if m[0] > 0:
        raise MeasureError(f"the margin is already positive at the lowest supply, {v[0]:.3f} V: the sweep must start lower")
    if m[-1] <= 0:
        raise MeasureError(f"the margin is not positive even at {v[-1]:.3f} V: no retention within the sweep")
    k = len(m) - 1
    while m[k - 1] > 0:          # k: the first point of the final positive run; m[0] <= 0 stops it
        k -= 1
    if k + 1 < len(m) and m[k + 1] > m[k]:
        crossing = v[k] - m[k] * (v[k + 1] - v[k]) / (m[k + 1] - m[k])
    else:
        crossing = v[k] - m[k] * (v[k] - v[k - 1]) / (m[k] - m[k - 1])
    return float(min(max(crossing, v[k - 1]), v[k]))
