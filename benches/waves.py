"""Waveform arithmetic for the benches: crossings, periods, pulse widths, phase drift."""
import numpy as np


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as a dict of arrays.

    ngspice writes the saved vectors with `wrdata` (one time column, `set wr_singlescale`); the
    other functions here work on the numpy arrays read from that table.
    """
    data = np.loadtxt(path, skiprows=1)
    cols = {"time": data[:, 0]}
    for i, n in enumerate(names):
        cols[n] = data[:, i + 1]
    return cols


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation between samples)."""
    s = v - level
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    t0, t1, s0, s1 = t[idx], t[idx + 1], s[idx], s[idx + 1]
    return t0 + (t1 - t0) * (-s0) / (s1 - s0)


def high_time(t, v, level, t_from, t_to):
    """Time that v spends above level within [t_from, t_to], from interpolated crossings."""
    m = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(m) < 2:
        return 0.0
    tt, vv = t[m], v[m]
    edges = sorted([(x, 1) for x in crossings(tt, vv, level, True)]
                   + [(x, 0) for x in crossings(tt, vv, level, False)])
    high, start = 0.0, (tt[0] if vv[0] > level else None)
    for x, rising in edges:
        if rising:
            start = x
        elif start is not None:
            high += x - start
            start = None
    if start is not None:
        high += tt[-1] - start
    return float(high)


def mean_over(t, v, t_from, t_to):
    """The time average of v over [t_from, t_to] (trapezoids on the samples, v interpolated at
    both ends)."""
    if not t_to > t_from:
        raise ValueError("mean_over: an empty window")
    m = (t > t_from) & (t < t_to)
    tt = np.concatenate([[t_from], t[m], [t_to]])
    vv = np.concatenate([[np.interp(t_from, t, v)], v[m], [np.interp(t_to, t, v)]])
    return float(np.trapezoid(vv, tt) / (t_to - t_from))


def mean_period(edges):
    """Mean period of a list of edge times (least squares over all edges)."""
    if len(edges) < 3:
        return float("nan")
    k = np.arange(len(edges))
    return float(np.polyfit(k, edges, 1)[0])


def phase_drift_turns(edges, period):
    """How far a clock's edges drift against an ideal clock of the given period, in turns.

    A locked divider keeps its phase against the injection (drift near 0); one that beats
    against it turns at the difference frequency.
    """
    if len(edges) < 3:
        return float("inf")
    ph = (edges - edges[0]) / period
    ph = ph - np.round(ph)              # the fraction of a turn at each edge
    ph = np.unwrap(ph * 2 * np.pi) / (2 * np.pi)
    return float(np.max(ph) - np.min(ph))


def duty(t, v, level, t_from, t_to):
    """Duty cycle in % of a clock over whole periods within [t_from, t_to].

    From interpolated crossings: each high time is a falling crossing less the rising one
    before it, over the periods between the first and the last rising crossing.
    """
    r = crossings(t, v, level, True)
    f = crossings(t, v, level, False)
    r = r[(r >= t_from) & (r <= t_to)]
    if len(r) < 2:
        return float("nan")
    high = 0.0
    for a, b in zip(r[:-1], r[1:]):
        fall = f[(f > a) & (f < b)]
        if len(fall) != 1:
            return float("nan")
        high += fall[0] - a
    return 100.0 * high / (r[-1] - r[0])
