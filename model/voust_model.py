from dataclasses import dataclass
from bisect import bisect_right
from math import log, sqrt

import numpy as np
from scipy.stats import norm

LN10 = log(10.0)


# the accessed cell: the line's current and its 0 nodes' net charging current against 0-node,
# word line and bitline voltage, from DC sweeps with the nodes held; the nodes' capacitance
@dataclass
class Cell:
    v_node: np.ndarray      # V, ascending
    v_wl: np.ndarray        # V, ascending
    v_bl: np.ndarray        # V, ascending
    line_amps: np.ndarray   # A from the line into the cell, shape (nodes, word line, bitline)
    node_amps: np.ndarray   # A into the 0 nodes (access in, pull-down out), same shape
    c_node: float           # F, the three 0 nodes together
    scale: float = 1.0

    def __post_init__(self):
        axes = [np.asarray(a, float) for a in (self.v_node, self.v_wl, self.v_bl)]
        self.v_node, self.v_wl, self.v_bl = axes
        shape = tuple(a.size for a in axes)
        self.line_amps = np.asarray(self.line_amps, float)
        self.node_amps = np.asarray(self.node_amps, float)
        if self.line_amps.shape != shape or self.node_amps.shape != shape:
            raise ValueError("cell current tables do not match their axes")
        if any(a.size < 2 or np.any(np.diff(a) <= 0) for a in axes):
            raise ValueError("cell current axes must rise")
        if not self.c_node > 0:
            raise ValueError("the cell's node capacitance must be positive")
        self._axes = [a.tolist() for a in axes]
        self._line = self.line_amps.tolist()
        self._node = self.node_amps.tolist()

    def currents(self, v_node, v_wl, v_bl):
        """Trilinear in the tables, the word line and bitline clipped to them."""
        if not self.v_node[0] - 1e-9 <= v_node <= self.v_node[-1] + 1e-9:
            raise ValueError(f"0-node voltage {v_node:.3f} V lies outside the cell's table")
        corners = []
        for axis, x in zip(self._axes, (v_node, v_wl, v_bl)):
            x = min(max(x, axis[0]), axis[-1])
            i = min(max(bisect_right(axis, x) - 1, 0), len(axis) - 2)
            corners.append((i, (x - axis[i]) / (axis[i + 1] - axis[i])))
        (i, a), (j, b), (k, c) = corners
        out = []
        for grid in (self._line, self._node):
            value = 0.0
            for di, wi in ((0, 1 - a), (1, a)):
                for dj, wj in ((0, 1 - b), (1, b)):
                    row = grid[i + di][j + dj]
                    value += wi * wj * (row[k] * (1 - c) + row[k + 1] * c)
            out.append(self.scale * value)
        return out[0], out[1]

    def scaled(self, k):
        return Cell(self.v_node, self.v_wl, self.v_bl, self.line_amps, self.node_amps, self.c_node,
                    self.scale * k)


# the line's charge against its drop below the start level: C_BL(V) = dQ/dV
@dataclass
class BitlineCharge:
    drop: np.ndarray        # V below the start level, ascending from 0
    charge: np.ndarray      # C drawn from the line at that drop, ascending from 0

    def __post_init__(self):
        self.drop = np.asarray(self.drop, float)
        self.charge = np.asarray(self.charge, float)
        if self.drop.size < 2 or self.drop.size != self.charge.size:
            raise ValueError("bitline charge table needs two or more points")
        if self.drop[0] != 0 or self.charge[0] != 0:
            raise ValueError("bitline charge table must start at zero drop and zero charge")
        if np.any(np.diff(self.drop) <= 0) or np.any(np.diff(self.charge) <= 0):
            raise ValueError("bitline charge must rise with the drop")

    def drop_at(self, q):
        if q > self.charge[-1]:
            # past the measured range the line goes on at its last capacitance
            slope = (self.drop[-1] - self.drop[-2]) / (self.charge[-1] - self.charge[-2])
            return self.drop[-1] + (q - self.charge[-1]) * slope
        return float(np.interp(q, self.charge, self.drop))

    def capacitance(self, up_to):
        """Mean capacitance over the first up_to volts of drop."""
        return float(np.interp(up_to, self.drop, self.charge)) / up_to

    def scaled(self, k):
        return BitlineCharge(self.drop, self.charge * k)


def bitline_split(times, v_wl, cell, line, vdda, t_end, step=1e-12):
    """Split at t_end, from the line at VDDA and the 0 nodes at 0 V:
    dQ/dt = I_line(V_n, V_WL(t), V_BL), C_n dV_n/dt = I_node(V_n, V_WL(t), V_BL),
    V_BL = VDDA - drop(Q), clipped to 0..VDDA. The other line faces the cell's high side and
    keeps its level."""
    times = np.asarray(times, float)
    v_wl = np.asarray(v_wl, float)
    if t_end <= times[0] or t_end > times[-1]:
        raise ValueError("split time lies outside the word line waveform")
    grid = np.append(np.arange(times[0], t_end, step), t_end)
    wl = np.interp(grid, times, v_wl)

    def level(q):
        return min(max(vdda - line.drop_at(q), 0.0), vdda)

    q, vn = 0.0, 0.0
    for k in range(grid.size - 1):
        dt = grid[k + 1] - grid[k]
        i_line0, i_node0 = cell.currents(vn, wl[k], level(q))
        q1, vn1 = q + i_line0 * dt, vn + i_node0 * dt / cell.c_node
        i_line1, i_node1 = cell.currents(max(vn1, 0.0), wl[k + 1], level(q1))
        q += 0.5 * (i_line0 + i_line1) * dt
        vn = max(vn + 0.5 * (i_node0 + i_node1) * dt / cell.c_node, 0.0)
    return vdda - level(q)


# sense decision (SAE 50% to DOUT 50%) against split, piecewise linear in ln(split)
@dataclass
class Decision:
    split: np.ndarray       # V, ascending
    seconds: np.ndarray

    def __post_init__(self):
        order = np.argsort(self.split)
        self.split = np.asarray(self.split, float)[order]
        self.seconds = np.asarray(self.seconds, float)[order]
        if self.split.size < 2 or np.any(self.split <= 0) or np.any(np.diff(self.split) <= 0):
            raise ValueError("decision table needs two or more distinct positive splits")

    def __call__(self, split):
        """Outside the measured splits the decision follows the latch's log law,
        t = t0 + tau ln(1/split), with the slope of the nearest two points."""
        if not split > 0:
            raise ValueError(f"split {split * 1e3:.2f} mV: no decision for a split of the wrong sign")
        x, y = np.log(self.split), self.seconds
        if split < self.split[0]:
            return float(y[0] + (log(split) - x[0]) * (y[1] - y[0]) / (x[1] - x[0]))
        if split > self.split[-1]:
            return float(y[-1] + (log(split) - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2]))
        return float(np.interp(log(split), x, y))


def access_time(t_wlen_to_sae, t_wlen_to_wl, t_decision):
    """Word line 50% at its driver to DOUT 50%: SAE runs from WLEN beside the decoder."""
    return t_wlen_to_sae - t_wlen_to_wl + t_decision


def split_sigma(times, v_wl, cell, line, vdda, t_end, current_sigma_rel):
    """Spread of the split from the cell's read-current sigma (relative), by the split's
    sensitivity to the current."""
    high = bitline_split(times, v_wl, cell.scaled(1 + current_sigma_rel), line, vdda, t_end)
    low = bitline_split(times, v_wl, cell.scaled(1 - current_sigma_rel), line, vdda, t_end)
    return 0.5 * (high - low)


def noise_sigma(freq, density, window):
    """RMS input noise of a decision that integrates over window seconds: the input-referred
    density (V/sqrt(Hz)) weighted by the integrator's sinc^2 over the simulated band."""
    freq = np.asarray(freq, float)
    density = np.asarray(density, float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or np.any(density < 0) or window <= 0:
        raise ValueError("noise density needs rising frequencies, a non-negative density and a window")
    weight = np.sinc(freq * window) ** 2
    return sqrt(float(np.trapezoid(density ** 2 * weight, freq)))


def log10_read_error(split_mean, split_sd, offset_sd, noise_sd):
    """log10 of the probability that a read decides the wrong way: the split, less the
    amplifier's offset and noise, below zero."""
    total = sqrt(split_sd ** 2 + offset_sd ** 2 + noise_sd ** 2)
    if total <= 0:
        raise ValueError("no spread to take a probability from")
    return float(norm.logcdf(-split_mean / total)) / LN10


def error_pct(model, reference):
    return 100.0 * abs(model - reference) / abs(reference)


def worst_read(reads):
    """The corner's figures from its two reads (stored 1 and stored 0): the longer access, the
    smaller split and the likelier error, each of model and column on its own; the larger of
    the two reads' errors; with the bitline capacitance doubled, the smaller split error."""
    if set(reads) != {"one", "zero"}:
        raise ValueError("both reads are needed")
    r = list(reads.values())
    return {
        "access_ns": 1e9 * max(x["access"] for x in r),
        "column_access_ns": 1e9 * max(x["column_access"] for x in r),
        "access_error_pct": max(error_pct(x["access"], x["column_access"]) for x in r),
        "split_mv": 1e3 * min(x["split"] for x in r),
        "column_split_mv": 1e3 * min(x["column_split"] for x in r),
        "split_error_pct": max(error_pct(x["split"], x["column_split"]) for x in r),
        "decision_ns": 1e9 * max(x["decision"] for x in r),
        "column_decision_ns": 1e9 * max(x["column_decision"] for x in r),
        "decision_error_pct": max(error_pct(x["decision"], x["column_decision"]) for x in r),
        "split_error_doubled_cbl_pct": min(error_pct(x["split_doubled_cbl"], x["column_split"]) for x in r),
        "log10_read_error": max(x["log10_read_error"] for x in r),
    }


# upset recovery: the struck node's charge balance, C(V) dV/dt = I_cell(V, V_line) +- I_strike(t),
# and its bitline's, C_line dV_line/dt = I_line(V, V_line), from the cell's DC currents and
# capacitances (block runs at no strike); judged against the upset bench by recovery time
PHASES = ("hold", "read")
CASES = [(phase, stored, node) for phase in PHASES for stored in (1, 0) for node in range(1, 7)]
ROW_LIMIT = 5e-9            # the upset row's recovery limit
TIME_TOLERANCE = (0.2e-9, 0.10)   # model and bench agree within 0.2 ns or 10%, the larger


def case_name(phase, stored, node):
    return f"s{stored}_I{node}_{phase}"


def strike_current(t, charge, rise, fall):
    """The bench's double exponential, I(t) = Ipk (exp(-t/fall) - exp(-t/rise)), carrying charge."""
    t = np.maximum(np.asarray(t, float), 0.0)
    return charge / (fall - rise) * (np.exp(-t / fall) - np.exp(-t / rise))


@dataclass
class StruckNode:
    """One case: currents into the struck node and into its bitline from the cell, against node
    and line level (the rest of the cell at its stored levels, the nodes that the struck one
    gates following it); the node's capacitance against its level; the line's capacitance."""
    v_node: np.ndarray      # V, ascending, evenly spaced
    v_line: np.ndarray      # V, ascending, evenly spaced
    node_amps: np.ndarray   # A into the node, shape (line, node)
    line_amps: np.ndarray   # A into the line, same shape
    cap_levels: np.ndarray  # V, ascending
    cap: np.ndarray         # F at those levels
    c_line: float           # F
    high: bool              # the node holds 1
    vdda: float

    def __post_init__(self):
        self.v_node = np.asarray(self.v_node, float)
        self.v_line = np.asarray(self.v_line, float)
        self.node_amps = np.asarray(self.node_amps, float)
        self.line_amps = np.asarray(self.line_amps, float)
        self.cap_levels = np.asarray(self.cap_levels, float)
        self.cap = np.asarray(self.cap, float)
        shape = (self.v_line.size, self.v_node.size)
        if self.node_amps.shape != shape or self.line_amps.shape != shape:
            raise ValueError("struck-node current tables do not match their axes")
        for axis in (self.v_node, self.v_line):
            step = np.diff(axis)
            if axis.size < 2 or np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
                raise ValueError("struck-node axes must rise in even steps")
        if self.cap_levels.size < 2 or self.cap.size != self.cap_levels.size or np.any(np.diff(self.cap_levels) <= 0):
            raise ValueError("node capacitance needs two or more rising levels")
        if np.any(self.cap <= 0) or not self.c_line > 0:
            raise ValueError("node and line capacitances must be positive")
        if not self.v_node[0] < 0 < self.vdda < self.v_node[-1]:
            raise ValueError("the node's table must reach past both rails")

    @property
    def rail(self):
        return self.vdda if self.high else 0.0


def _charge(levels, cap, v, q):
    """Charge and capacitance at v (case,) for capacitances cap (case, level) on common levels with
    the charge q (case, level) at them; C is linear between the levels, so the charge is its exact
    integral, and held at its end values outside them."""
    n = np.arange(cap.shape[0])
    i = np.minimum(np.maximum(np.searchsorted(levels, v) - 1, 0), levels.size - 2)
    dv = np.minimum(np.maximum(v, levels[0]), levels[-1]) - levels[i]
    slope = (cap[n, i + 1] - cap[n, i]) / (levels[i + 1] - levels[i])
    c = cap[n, i] + slope * dv
    charge = q[n, i] + cap[n, i] * dv + 0.5 * slope * dv ** 2
    charge += np.where(v < levels[0], cap[n, 0] * (v - levels[0]), 0.0)
    charge += np.where(v > levels[-1], cap[n, -1] * (v - levels[-1]), 0.0)
    return charge, c


def _bilinear(tables, xs, ys, x, y):
    """tables (case, y, x) on even grids xs, ys (case, n); x, y (case,): clipped to the grids.
    Returns the value and its slope along x."""
    n = np.arange(tables.shape[0])
    fx = (x - xs[:, 0]) / (xs[:, 1] - xs[:, 0])
    fy = (y - ys[:, 0]) / (ys[:, 1] - ys[:, 0])
    i = np.minimum(np.maximum(np.floor(fx).astype(int), 0), xs.shape[1] - 2)
    j = np.minimum(np.maximum(np.floor(fy).astype(int), 0), ys.shape[1] - 2)
    ax = np.minimum(np.maximum(fx - i, 0.0), 1.0)
    ay = np.minimum(np.maximum(fy - j, 0.0), 1.0)
    t00, t01, t10, t11 = tables[n, j, i], tables[n, j, i + 1], tables[n, j + 1, i], tables[n, j + 1, i + 1]
    low = t00 + (t01 - t00) * ax
    high = t10 + (t11 - t10) * ax
    slope = ((t01 - t00) * (1 - ay) + (t11 - t10) * ay) / (xs[:, 1] - xs[:, 0])
    return low + (high - low) * ay, slope


def recovery(nodes, charges, rise, fall, t_end=10e-9, step=(2e-12, 10e-12)):
    """Recovery after a strike at t = 0 of each node with its charge, all at once: backward Euler on
    the node's charge (Newton on its level), the line's level carried forward; the short step for
    the strike's first five fall times, the long one after. For each returns
    (time of the last entry into the band within 10% of VDDA of the rail, or None if the node ends
    outside it; the largest excursion from the rail). The line starts at VDDA, floating."""
    if len(nodes) != len(charges) or not nodes:
        raise ValueError("one charge per struck node")
    if len({(n.v_node.size, n.v_line.size) for n in nodes}) != 1:
        raise ValueError("the struck nodes' tables must share their sizes")
    levels = nodes[0].cap_levels
    if any(n.cap_levels.shape != levels.shape or np.any(n.cap_levels != levels) for n in nodes):
        raise ValueError("the struck nodes' capacitances must share their levels")
    cap = np.array([n.cap for n in nodes])
    q_levels = np.concatenate([np.zeros((len(nodes), 1)),
                               np.cumsum(0.5 * (cap[:, 1:] + cap[:, :-1]) * np.diff(levels), axis=1)], axis=1)
    node_amps = np.array([n.node_amps for n in nodes])
    line_amps = np.array([n.line_amps for n in nodes])
    xs = np.array([n.v_node for n in nodes])
    ys = np.array([n.v_line for n in nodes])
    sign = np.array([-1.0 if n.high else 1.0 for n in nodes])
    vdda = np.array([n.vdda for n in nodes])
    rail = np.array([n.rail for n in nodes])
    c_line = np.array([n.c_line for n in nodes])
    charges = np.asarray(charges, float)
    v, v_line = rail.copy(), vdda.copy()
    inside = np.ones(len(nodes), bool)
    last = np.zeros(len(nodes))
    excursion = np.zeros(len(nodes))
    short = int(round(5 * fall / step[0]))
    times = np.concatenate((step[0] * np.arange(1, short + 1),
                            np.arange(short * step[0] + step[1], t_end + 0.5 * step[1], step[1])))
    for k, t in enumerate(times):
        dt = t - (times[k - 1] if k else 0.0)
        strike = sign * strike_current(t, charges, rise, fall)
        q_old = _charge(levels, cap, v, q_levels)[0]

        # Newton held inside a bracket that the residual's sign keeps (the charge rises with the
        # level, the cell's current falls with it), so a kink of the tables cannot cycle it
        low, high = xs[:, 0].copy(), xs[:, -1].copy()
        x = v.copy()
        for _ in range(80):
            q_new, c_new = _charge(levels, cap, x, q_levels)
            i_cell, slope = _bilinear(node_amps, xs, ys, x, v_line)
            f = q_new - q_old - dt * (i_cell + strike)
            low = np.where(f < 0, x, low)
            high = np.where(f > 0, x, high)
            newton = x - f / (c_new - dt * np.minimum(slope, 0.0))
            moved = np.where((newton > low) & (newton < high), newton, 0.5 * (low + high))
            done = (np.abs(moved - x) < 1e-6) | (high - low < 1e-6)
            x = moved
            if np.all(done):
                break
        else:
            raise ValueError("struck-node step did not converge")
        v_line = v_line + dt * _bilinear(line_amps, xs, ys, x, v_line)[0] / c_line
        v = x
        excursion = np.maximum(excursion, np.abs(v - rail))
        now = np.abs(v - rail) <= 0.1 * vdda
        last = np.where(now & ~inside, t, last)
        inside = now
    return [(float(l) if ok else None, float(e)) for l, ok, e in zip(last, inside, excursion)]


def recovers(seconds):
    """The upset row's test: back within its band and by the row's limit."""
    return seconds is not None and seconds <= ROW_LIMIT


def upset_mismatch(model, bench):
    """Model and bench disagree: on the row's test, or on a recovery time by more than the tolerance."""
    if recovers(model) != recovers(bench):
        return True
    if model is None or bench is None:
        return False
    return abs(model - bench) > max(TIME_TOLERANCE[0], TIME_TOLERANCE[1] * bench)
