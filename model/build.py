"""The model of one part, from its block benches: f_o, Q and gain at every code, HD3, noise and the plant."""

from dataclasses import dataclass

import numpy as np

from model import filter as biquad
from model.plant import Plant, Settling

MID_CODE = 32
REFERENCE_HZ = 1e6
# the node whose common mode sits on each unit's inputs (gK takes vcm through the input mux)
INPUT_NODES = {"gk": None, "ga1": "bp", "ga0": "lp", "gmr": "hp", "int1": "hp", "int2": "bp"}


@dataclass
class Blocks:
    """What the block benches measured, as plain arrays (admittances are i_p per differential volt).

    unit: gain, output and input at 1 MHz for codes 0 to 63, the square-wave step at every code,
    the unit's DC transfer at a few codes and its output noise density at mid-code; a code that the
    tuning path's bench has not simulated is NaN in yf, step and the common modes.
    integrator: its forward, output and input admittances, the filter's node loads and the comparator
    input over frequency at mid-code, and its DC offset.
    comparator: threshold, delay and the square wave's delay at the gK gates.
    settle: for each node, every code step of the settling bench with its kick and time constant.
    """

    unit: dict
    integrator: dict
    comparator: dict
    load_f: float
    temp_c: float
    settle: dict = None

    def __post_init__(self):
        for key in ("yf", "yo", "yin", "step"):
            if len(self.unit[key]) != 64:
                raise ValueError(f"unit {key} holds {len(self.unit[key])} codes, not 64")
        self.simulated = np.isfinite(np.real(self.unit["yf"]))
        if not np.any(self.simulated):
            raise ValueError("the unit holds no simulated code")
        if not np.all(np.real(self.unit["yf"])[self.simulated] > 0):
            raise ValueError("a unit's transconductance is not positive at every simulated code")
        self.frequency = np.asarray(self.integrator["frequency"], dtype=float)
        self.reference = int(np.argmin(np.abs(self.frequency - REFERENCE_HZ)))
        if abs(self.frequency[self.reference] / REFERENCE_HZ - 1) > 1e-6:
            raise ValueError("the integrator sweep holds no point at 1 MHz")

    # admittances at a code

    def units(self, code, frequency=None, errors=None):
        f = self.frequency if frequency is None else np.asarray(frequency, dtype=float)

        def at(values):
            values = np.asarray(values)
            return np.interp(np.log(f), np.log(self.frequency), values.real) + 1j * np.interp(
                np.log(f), np.log(self.frequency), values.imag)

        integrator = self.integrator
        shape = at(integrator["y21"]) / integrator["y21"][self.reference]
        errors = errors or {}
        gain = {role: self.gain_ratio(code, node, errors.get(node, 0.0)) for role, node in INPUT_NODES.items()}
        scale = f / REFERENCE_HZ

        def unit_output(c):
            value = self.unit["yo"][c]
            return value.real + 1j * value.imag * scale

        yin = self.unit["yin"][code]
        output = unit_output(code)
        loads = {"hp": at(integrator["load_hp"]), "lp": at(integrator["load_lp"]),
                 "bp": at(integrator["load_bp"]) + at(integrator["comparator"]) + 1j * np.pi * f * self.load_f}
        return biquad.Units(
            frequency=f,
            forward={role: self.unit["yf"][code] * gain[role] * shape for role in ("gk", "ga1", "ga0", "gmr")},
            output=output,
            input=yin.real + 1j * yin.imag * scale,
            integrator_forward={role: at(integrator["y21"]) * gain[role] * self.code_ratio(code)
                                for role in ("int1", "int2")},
            integrator_output=at(integrator["y22"]) + 3 * (output - unit_output(MID_CODE)),
            integrator_input=at(integrator["y11"]),
            loads=loads,
        )

    def code_ratio(self, code):
        return self.unit["yf"][code].real / self.unit["yf"][MID_CODE].real

    def gain_ratio(self, code, node, error=0.0):
        """A unit's G at its input node's common mode plus an error, over its G at vcm."""
        if node is None:
            return 1.0
        shift = self.unit["cm"][node][code] + error
        shifts, table = self.unit["cm_shifts"], self.unit["g_by_cm"][code]
        if not shifts[0] <= shift <= shifts[-1]:
            raise ValueError(f"the {node} common mode is {1e3 * shift:.1f} mV from vcm at code {code}, "
                             "outside the unit's sweep")
        return np.interp(shift, shifts, table) / np.interp(0.0, shifts, table)

    def response(self, code, errors=None):
        return biquad.response(self.units(code, errors=errors))[:, 1]

    # figures at a code

    def bandpass(self, code, measure, errors=None):
        return measure.bandpass(self.frequency, self.response(code, errors))

    def codes(self, measure):
        """f_o, Q and gain at every simulated code; NaN where the model has no bandpass, which the plant
        refuses, and where no code was simulated, which the plant asks for."""
        rows = []
        for code in range(64):
            if not self.simulated[code]:
                rows.append({"fo_hz": np.nan, "q": np.nan, "gain": np.nan})
                continue
            try:
                rows.append(self.bandpass(code, measure))
            except (ValueError, measure.MeasureError):
                rows.append({"fo_hz": np.nan, "q": np.nan, "gain": np.nan})
        return {key: np.array([row[key] for row in rows]) for key in ("fo_hz", "q", "gain")}

    def nearest_transfer(self, code):
        codes = sorted(self.unit["transfer"])
        return self.unit["transfer"][min(codes, key=lambda c: abs(c - code))]

    def compression(self, code):
        voltage, current = self.nearest_transfer(code)
        return biquad.compression(voltage, current, self.unit["step"][code])

    def cubic_ratio(self, code):
        voltage, current = self.nearest_transfer(code)
        a1, a3 = biquad.odd_fit(voltage, current, 0.15)
        return a3 / a1

    def hd3_dbc(self, code, fo_hz, amplitude=0.1):
        ratio = biquad.hd3(self.units(code, [fo_hz]), self.units(code, [3 * fo_hz]), self.cubic_ratio(code),
                           amplitude)
        return 20 * np.log10(ratio)

    def noise_uvrms(self, code):
        # thermal channel noise goes with the pair's G
        ratio = self.unit["yf"][code].real / self.unit["yf"][MID_CODE].real
        density = self.unit["noise_density"] * np.sqrt(ratio)
        return 1e6 * biquad.noise_rms(self.units(code), density)

    # the tuner's view

    def offset_v(self):
        """What the comparator adds to bp at its decision: integrator 2's offset less its threshold."""
        return self.integrator["offset_v"] - self.comparator["offset_v"]

    def settling(self, table, measure, shift=1e-3):
        """For each node and each part of its settling, the kick per code of step and the time constant
        at every code, from the settling bench's steps by their new code, and d ln(f_o)/dv of the node's
        common-mode error at every code from the units' G over input common mode."""
        if not self.settle:
            raise ValueError("the settling bench gave no steps")
        kicks, taus, sensitivities = {}, {}, {}
        for node, steps in self.settle.items():
            sizes = np.array([step["after"] - step["before"] for step in steps], dtype=float)
            kick = np.array([step["kick_v"] for step in steps]).T
            tau = np.array([step["tau_s"] for step in steps]).T
            after = np.array([step["after"] for step in steps])
            if len(steps) < 2 or np.any(sizes == 0) or not np.all(np.isfinite(kick)) or not np.all(tau > 0):
                raise ValueError(f"the settling bench's {node} steps are incomplete or not finite")
            kicks[node] = np.array([by_code(after, part / sizes) for part in kick])
            # a step that barely moved the node, or whose fit ran to a bound, gives no time constant
            resolved = np.array([step["resolved"] for step in steps]).T
            kept = [(np.abs(part) >= 20e-6) & fitted for part, fitted in zip(kick, resolved)]
            kept = [keep if np.any(keep) else np.ones(len(keep), dtype=bool) for keep in kept]
            taus[node] = np.array([np.exp(by_code(after[keep], np.log(part[keep]))) for part, keep in zip(tau, kept)])

            values = np.full(64, np.nan)
            for code in range(64):
                if not np.isfinite(table["fo_hz"][code]):
                    continue
                try:
                    up = self.bandpass(code, measure, {node: shift})["fo_hz"]
                    down = self.bandpass(code, measure, {node: -shift})["fo_hz"]
                except (ValueError, measure.MeasureError):
                    continue
                values[code] = (up - down) / (2 * shift * table["fo_hz"][code])
            sensitivities[node] = values
        return Settling(kick_v_per_code=kicks, tau_s=taus, sensitivity=sensitivities)

    def square_v(self, code=MID_CODE, step_scale=1.0):
        """The square wave's peak-to-peak drive as the filter takes it, after the gK units' compression."""
        return 2 * self.unit["step"][code] * self.compression(code) * step_scale

    def search_compression(self, table, square_v):
        """G under the search's own swing over small-signal G at every code.

        At f_o every node carries about bp's fundamental, 4/pi of the drive times the peak gain, so
        every unit's G and with it f_o falls by the unit's describing gain at that amplitude.
        """
        factors = np.full(64, np.nan)
        for code in range(64):
            voltage, current = self.nearest_transfer(code)
            amplitude = 4 / np.pi * square_v / 2 * abs(table["gain"][code])
            # beyond the unit's sweep the code stays unsolved, and only a visit to it fails
            if np.isfinite(amplitude) and amplitude <= min(-voltage.min(), voltage.max()):
                factors[code] = biquad.describing_gain(voltage, current, amplitude)
        return factors

    def plant(self, table, code=MID_CODE, q=None, offset_v=None, step_scale=1.0, settling=None):
        """The filter during the search: f_o falls with the units' compression at the square wave's swing,
        while the table keeps the small-signal f_o that the filter has once the code is held."""
        square = self.square_v(code, step_scale)
        fo_hz = table["fo_hz"] * self.search_compression(table, square)
        return Plant(fo_hz=fo_hz, q=table["q"] if q is None else q, gain=table["gain"],
                     square_v=square, offset_v=self.offset_v() if offset_v is None else offset_v,
                     drive_delay_s=self.comparator["drive_delay_s"], settling=settling, simulated=self.simulated)


def by_code(codes, values):
    """values at every code, the mean where a code repeats and held flat beyond the ends."""
    unique, index = np.unique(codes, return_inverse=True)
    means = np.bincount(index, weights=values) / np.bincount(index)
    return np.interp(np.arange(64), unique, means)
