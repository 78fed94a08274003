from dataclasses import dataclass, field
from math import log, sqrt

import numpy as np
from scipy.interpolate import RegularGridInterpolator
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
        self._line = RegularGridInterpolator(axes, self.line_amps)
        self._node = RegularGridInterpolator(axes, self.node_amps)

    def currents(self, v_node, v_wl, v_bl):
        if not self.v_node[0] - 1e-9 <= v_node <= self.v_node[-1] + 1e-9:
            raise ValueError(f"0-node voltage {v_node:.3f} V lies outside the cell's table")
        point = (min(max(v_node, self.v_node[0]), self.v_node[-1]),
                 min(max(v_wl, self.v_wl[0]), self.v_wl[-1]),
                 min(max(v_bl, self.v_bl[0]), self.v_bl[-1]))
        return self.scale * float(self._line(point)), self.scale * float(self._node(point))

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


# upset recovery: critical charge by node, stored value and phase, each bisected on the upset
# row's own test (the struck node within 10% of its rail by 5 ns, all six nodes at their rails)
PHASES = ("hold", "read")
CASES = [(phase, stored, node) for phase in PHASES for stored in (1, 0) for node in range(1, 7)]
Q_FIRST = 100e-15
Q_BRACKET = (12.5e-15, 800e-15)


def case_name(phase, stored, node):
    return f"s{stored}_i{node}_{phase}"


@dataclass
class Qcrit:
    recovered: float = None     # largest charge seen to recover
    failed: float = None        # smallest charge seen to fail

    def add(self, charge, ok):
        if ok:
            if self.failed is not None and charge >= self.failed:
                raise ValueError("a charge above one that failed recovered")
            self.recovered = charge if self.recovered is None else max(self.recovered, charge)
        else:
            if self.recovered is not None and charge <= self.recovered:
                raise ValueError("a charge below one that recovered failed")
            self.failed = charge if self.failed is None else min(self.failed, charge)

    def next_charge(self):
        if self.recovered is None and self.failed is None:
            return Q_FIRST
        low = self.recovered if self.recovered is not None else Q_BRACKET[0]
        high = self.failed if self.failed is not None else Q_BRACKET[1]
        return sqrt(low * high)

    def recovers(self, charge):
        """True, False, or None where the charge lies inside the bracket."""
        if self.recovered is not None and charge <= self.recovered:
            return True
        if self.failed is not None and charge >= self.failed:
            return False
        return None


@dataclass
class UpsetTable:
    entries: dict = field(default_factory=lambda: {c: Qcrit() for c in CASES})

    def recovers(self, phase, stored, node, charge):
        return self.entries[(phase, stored, node)].recovers(charge)

    def predicted_failures(self, charge):
        """Cases the table says fail at this charge; the undecided ones are returned apart."""
        fail, undecided = set(), set()
        for case, entry in self.entries.items():
            verdict = entry.recovers(charge)
            if verdict is None:
                undecided.add(case)
            elif not verdict:
                fail.add(case)
        return fail, undecided
