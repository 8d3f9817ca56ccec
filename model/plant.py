"""The filter and comparator seen by the tuner, advanced one clk period at a time."""

from dataclasses import dataclass, field

import numpy as np

CLK_PERIOD_S = 250e-9


class CodeNeeded(Exception):
    """The search visits a code that has not been simulated yet."""

    def __init__(self, code):
        super().__init__(f"code {code} is not simulated yet")
        self.code = code


class UnsolvedCode(ValueError):
    """The search visits a code where the model has no bandpass."""


@dataclass
class Settling:
    """Each node's common-mode error has a few parts. A step from code m to code n adds
    kick_v_per_code[node][part, n] (n - m) to a part, which then decays with tau_s[node][part, n],
    and omega = target (1 + sum over the nodes of sensitivity[node][n] times the node's error).

    The pairs' G follows the code at once, so only the part of G that comes from a node's common
    mode settles. sensitivity is d ln(omega)/dv of the node's error.
    """

    kick_v_per_code: dict
    tau_s: dict
    sensitivity: dict

    def __post_init__(self):
        nodes = set(self.kick_v_per_code)
        if not nodes or set(self.tau_s) != nodes or set(self.sensitivity) != nodes:
            raise ValueError("the kicks, time constants and sensitivities name different nodes")
        kicks, taus, sensitivities = {}, {}, {}
        for node in nodes:
            kick = np.atleast_2d(np.asarray(self.kick_v_per_code[node], dtype=float))
            tau = np.atleast_2d(np.asarray(self.tau_s[node], dtype=float))
            kicks[node] = np.broadcast_to(kick, (len(kick), 64)).copy()
            taus[node] = np.broadcast_to(tau, (len(kick), 64)).copy()
            sensitivities[node] = np.broadcast_to(np.asarray(self.sensitivity[node], dtype=float), (64,)).copy()
            if not np.all(np.isfinite(kicks[node])):
                raise ValueError(f"the {node} kick is not finite at every code")
            if not np.all(taus[node] > 0):
                raise ValueError(f"the {node} time constant is not positive at every code")
        self.kick_v_per_code, self.tau_s, self.sensitivity = kicks, taus, sensitivities

    def parts(self):
        return {node: np.zeros(len(kick)) for node, kick in self.kick_v_per_code.items()}

    def kick(self, errors, before, after):
        return {node: error + self.kick_v_per_code[node][:, after] * (after - before) for node, error in errors.items()}

    def decay(self, errors, code, span):
        return {node: error * np.exp(-span / self.tau_s[node][:, code]) for node, error in errors.items()}

    def deviation(self, errors, code):
        return sum(self.sensitivity[node][code] * np.sum(error) for node, error in errors.items())


@dataclass
class Plant:
    """bp = K (w/Q) s / (s^2 + (w/Q) s + w^2) of the filter input, w = 2 pi fo(code)."""

    fo_hz: np.ndarray
    q: np.ndarray
    gain: np.ndarray
    square_v: float
    offset_v: float = 0.0
    sample_delay_s: float = 0.0
    drive_delay_s: float = 0.0
    settling: Settling = None
    simulated: np.ndarray = None
    state: np.ndarray = field(default_factory=lambda: np.zeros(2))
    cmp: int = 0

    def __post_init__(self):
        self.fo_hz = np.asarray(self.fo_hz, dtype=float)
        self.q = np.broadcast_to(np.asarray(self.q, dtype=float), self.fo_hz.shape).copy()
        self.gain = np.broadcast_to(np.asarray(self.gain, dtype=float), self.fo_hz.shape).copy()
        if self.fo_hz.shape != (64,):
            raise ValueError(f"fo_hz holds {self.fo_hz.size} codes, not 64")
        # a code that the model could not solve is NaN, and only a visit to it fails
        known = np.isfinite(self.fo_hz) & np.isfinite(self.q) & np.isfinite(self.gain)
        if not (np.all(self.fo_hz[known] > 0) and np.all(self.q[known] > 0) and np.all(self.gain[known] != 0)):
            raise ValueError("fo and Q must be positive and the gain non-zero at every code")
        self.solved = known
        # codes that the block benches have not reached yet; a visit asks for them
        self.simulated = np.ones(64, dtype=bool) if self.simulated is None else np.asarray(self.simulated, dtype=bool)
        if self.simulated.shape != (64,):
            raise ValueError("the simulated mask must hold 64 codes")
        self.settled = np.ones(64, dtype=bool)
        if self.settling:
            for sensitivity in self.settling.sensitivity.values():
                self.settled &= np.isfinite(sensitivity)
        if not 0 <= self.sample_delay_s < CLK_PERIOD_S or not 0 <= self.drive_delay_s < CLK_PERIOD_S:
            raise ValueError("the sample and drive delays must lie within one clk period")
        self.reset()

    def reset(self):
        self.state = np.zeros(2)
        self.cmp = 0
        self.sample = None
        self.code = None
        self.omega = None
        self.drive = 0.0
        self.sq = 0
        self.errors = self.settling.parts() if self.settling else {}

    # one clk period

    def clock(self, code, sq, tune, cmp_clk_rose):
        """Advance one clk period with the tuner's outputs as they stand after its rising edge."""
        if not self.simulated[code]:
            raise CodeNeeded(code)
        if not self.solved[code]:
            raise UnsolvedCode(f"the search visits code {code}, which the model could not solve")
        if not self.settled[code]:
            raise ValueError(f"the search visits code {code}, where the model has no common-mode sensitivity")
        target = 2 * np.pi * self.fo_hz[code]
        if self.settling and self.code is not None and code != self.code:
            self.errors = self.settling.kick(self.errors, self.code, code)
        self.code = code
        new_drive = (self.square_v / 2 if sq else -self.square_v / 2) if tune else 0.0
        sampled = None
        for start, end, drive in self._segments(new_drive):
            if cmp_clk_rose and sampled is None and end > self.sample_delay_s >= start:
                self._advance(code, target, self.sample_delay_s - start, drive)
                sampled = self.state[0]
                self._advance(code, target, end - self.sample_delay_s, drive)
            else:
                self._advance(code, target, end - start, drive)
        self.drive = new_drive
        self.sq = sq
        if cmp_clk_rose:
            self.sample = sampled
            self.cmp = int(sampled + self.offset_v > 0)
        return self.cmp

    def _segments(self, new_drive):
        delay = min(max(self.drive_delay_s, 0.0), CLK_PERIOD_S)
        if delay > 0:
            yield 0.0, delay, self.drive
        yield delay, CLK_PERIOD_S, new_drive

    def _advance(self, code, target, span, drive):
        if span <= 0:
            return
        w = self.omega = target
        if self.settling:
            # omega at the span's middle drives it, and omega at its end is kept
            w = target * (1 + self.settling.deviation(self.settling.decay(self.errors, code, span / 2), code))
            self.errors = self.settling.decay(self.errors, code, span)
            self.omega = target * (1 + self.settling.deviation(self.errors, code))
        q, k = self.q[code], self.gain[code]
        a = np.array([[-w / q, -w], [w, 0.0]])
        b = np.array([w * k / q, 0.0])
        self.state = step(a, b, self.state, drive, span)


def step(a, b, x, u, span):
    """Exact response of dx/dt = a x + b u over span with u held."""
    n = len(x)
    m = np.zeros((n + 1, n + 1))
    m[:n, :n] = a * span
    m[:n, n] = b * span
    e = expm(m)
    return e[:n, :n] @ x + e[:n, n] * u


def expm(m):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(m), axis=1))
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0 else 0
    scaled = m / 2 ** squarings
    result = np.eye(len(m))
    term = np.eye(len(m))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result
