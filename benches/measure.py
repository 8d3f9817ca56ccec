"""Figures from ngspice results: f_o, Q, gain, phase, HD3 and worst-of picks."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, columns=None):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such result file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {name: data[:, index] for index, name in enumerate(names)}
    for name in columns or []:
        if name not in table:
            raise MeasureError(f"{path}: no column {name} (has {', '.join(names)})")
    return table


def _check_sweep(freq, response, minimum=20):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape:
        raise MeasureError("frequency and response differ in shape")
    if len(freq) < minimum:
        raise MeasureError(f"sweep has {len(freq)} points, needs {minimum} or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise MeasureError("sweep holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    return freq, response


def _crossing(x, y, level):
    """x where y crosses level between two neighbouring samples, linear in log x."""
    for i in range(len(y) - 1):
        if (y[i] - level) * (y[i + 1] - level) <= 0 and y[i] != y[i + 1]:
            share = (level - y[i]) / (y[i + 1] - y[i])
            return math.exp(math.log(x[i]) + share * (math.log(x[i + 1]) - math.log(x[i])))
    return None


def bandpass(freq, response):
    """Centre frequency, Q and peak gain of a bandpass response.

    f_o is the zero crossing of the phase, falling through the peak, and Q is
    f_o over the -3 dB bandwidth. An inverted or non-bandpass response fails.
    """
    freq, response = _check_sweep(freq, response)
    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(freq) - 1:
        raise MeasureError(f"peak at the sweep edge ({freq[peak]:.4g} Hz)")

    phase = np.degrees(np.unwrap(np.angle(response)))
    phase -= 360.0 * round(phase[peak] / 360.0)
    if abs(phase[peak]) > 45.0:
        raise MeasureError(f"phase at the peak is {phase[peak]:.1f} deg: inverted or not a bandpass")
    if not phase[0] > 45.0 > -45.0 > phase[-1]:
        raise MeasureError(f"phase runs from {phase[0]:.1f} to {phase[-1]:.1f} deg, not from +90 to -90")

    window = slice(max(peak - 3, 0), min(peak + 4, len(freq)))
    fo = _crossing(freq[window], phase[window], 0.0)
    if fo is None:
        raise MeasureError("phase does not cross zero near the peak")

    half = magnitude[peak] / math.sqrt(2.0)
    low = _crossing(freq[: peak + 1], magnitude[: peak + 1], half)
    high = _crossing(freq[peak:], magnitude[peak:], half)
    if low is None or high is None:
        raise MeasureError("the -3 dB points lie outside the sweep")

    gain = float(np.interp(math.log(fo), np.log(freq), magnitude))
    return {"fo_hz": fo, "q": fo / (high - low), "gain": gain, "f_low_hz": low, "f_high_hz": high}


def phase_deg(freq, response, at):
    freq, response = _check_sweep(freq, response, minimum=2)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at} Hz lies outside the sweep")
    phase = np.degrees(np.unwrap(np.angle(response)))
    value = float(np.interp(math.log(at), np.log(freq), phase))
    return (value + 180.0) % 360.0 - 180.0


def harmonics(time, value, fundamental_hz, periods, orders=(1, 3)):
    """Amplitudes of the given harmonics over the last whole periods of a transient."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 16:
        raise MeasureError("waveform is too short or misshapen")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if fundamental_hz <= 0 or periods < 1:
        raise MeasureError("fundamental and period count must be positive")
    span = periods / fundamental_hz
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(f"waveform covers {time[-1] - time[0]:.3g} s, needs {span:.3g} s")
    points = 256 * periods
    grid = time[-1] - span + span * np.arange(points) / points
    sample = np.interp(grid, time, value)
    phase = 2 * math.pi * fundamental_hz * (grid - grid[0])
    result = {}
    for order in orders:
        c = 2.0 / points * np.sum(sample * np.exp(-1j * order * phase))
        result[order] = abs(c)
    return result


def hd3_dbc(time, value, fundamental_hz, periods=4):
    amplitude = harmonics(time, value, fundamental_hz, periods)
    if amplitude[1] <= 0:
        raise MeasureError("no fundamental")
    if amplitude[3] <= 0:
        raise MeasureError("third harmonic is exactly zero; the waveform is not a simulation")
    return 20 * math.log10(amplitude[3] / amplitude[1])


def fo_error_pct(fo_hz, target_hz=1e6):
    if not (math.isfinite(fo_hz) and fo_hz > 0):
        raise MeasureError(f"f_o of {fo_hz} Hz")
    return abs(fo_hz / target_hz - 1) * 100


def worst(values, sense):
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError(f"no worst of {values}")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise MeasureError(f"unknown sense {sense}")


def search_decisions(trials, final):
    """(trial code, bit kept) for each step of a full search, from the code held in each step's votes
    and the code at the end; codes that are not the tuner's binary search from 32 are refused."""
    if len(trials) != 6:
        raise MeasureError(f"{len(trials)} trial codes, not six")
    decisions, expected = [], 32
    for step, trial in enumerate(trials):
        bit = 32 >> step
        if trial != expected:
            raise MeasureError(f"step {step + 1} held code {trial}, where the search must try {expected}")
        after = trials[step + 1] if step < 5 else final
        kept = bool(after & bit)
        if after & ~(bit - 1) != (trial if kept else trial & ~bit):
            raise MeasureError(f"step {step + 1} from code {trial} went on to {after}")
        decisions.append((trial, kept))
        expected = (trial if kept else trial & ~bit) | bit >> 1
    return decisions


def decision_failures(decisions, fo_by_code, band_pct=4.0):
    """(failures, judged) over the decisions whose trial code has f_o more than band_pct from 1 MHz,
    where the bit must be kept below 1 MHz and cleared above it; closer decisions lie within the
    lock's own biases and are not judged."""
    failures = judged = 0
    for trial, kept in decisions:
        error = (fo_by_code.get(trial, math.nan) / 1e6 - 1) * 100
        if not math.isfinite(error):
            raise MeasureError(f"no f_o at trial code {trial}")
        if abs(error) > band_pct:
            judged += 1
            failures += kept != (error < 0)
    return failures, judged


def rising_edges(time, value, level):
    """Times at which value rises through level, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("waveform is too short or misshapen")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise MeasureError("waveform is not finite or its time does not rise")
    below = value < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def fundamental_delay(time, value, start, fundamental_hz, periods):
    """Delay of a square wave's fundamental behind an ideal one that rises at start.

    The ideal wave is positive for the first half period after start, so a wave of
    the other polarity reads half a period late, and fails as too large.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if fundamental_hz <= 0 or periods < 1:
        raise MeasureError("fundamental and period count must be positive")
    span = periods / fundamental_hz
    if not (time[0] <= start and start + span <= time[-1]):
        raise MeasureError(f"waveform does not cover {span:.3g} s from {start:.3g} s")
    harmonics(time, value, fundamental_hz, periods)
    points = 4096 * periods
    grid = start + span * (np.arange(points) + 0.5) / points
    sample = np.interp(grid, time, value)
    c1 = 2.0 / points * np.sum(sample * np.exp(-2j * math.pi * fundamental_hz * (grid - start)))
    if abs(c1) == 0:
        raise MeasureError("no fundamental")
    lag = (-math.degrees(math.atan2(c1.imag, c1.real)) - 90.0 + 180.0) % 360.0 - 180.0
    delay = lag / 360.0 / fundamental_hz
    if abs(delay) > 0.125 / fundamental_hz:
        raise MeasureError(f"fundamental is {1e9 * delay:.1f} ns off the edge: wrong polarity or no lock to it")
    return delay


def edge_samples(time, value, square, clock, level, start, window_s=60e-9):
    """value at each rise of clock that follows a rising edge of square after start within window_s."""
    edges = [t for t in rising_edges(time, square, level) if t > start]
    clocks = rising_edges(time, clock, level)
    if not edges:
        raise MeasureError(f"no rising square-wave edge after {start:.3g} s")
    samples = []
    for edge in edges:
        after = clocks[(clocks >= edge - 1e-12) & (clocks <= edge + window_s)]
        if len(after) == 0:
            if edge + window_s > time[-1]:
                break
            raise MeasureError(f"no clock rise within {1e9 * window_s:.0f} ns of the square wave's edge at {edge:.4g} s")
        samples.append(float(np.interp(after[0], time, value)))
    if not samples:
        raise MeasureError("no sampled square-wave edge")
    return samples


def lock_point(samples, fo_by_code):
    """(f_o at the lock point, f_o step between the codes around it) from the edge sample of bp at
    each code, which must rise through zero between two neighbouring codes; f_o is linear between them.

    The search clears a bit where the sample is zero or above, so the lock lies above the highest
    code with a negative sample."""
    codes = sorted(samples)
    for code in codes:
        value, fo = samples[code], fo_by_code.get(code, math.nan)
        if not (math.isfinite(value) and math.isfinite(fo) and fo > 0):
            raise MeasureError(f"code {code}: sample {value}, f_o {fo}")
    brackets = [(low, high) for low, high in zip(codes, codes[1:]) if samples[low] < 0 <= samples[high]]
    falls = [(low, high) for low, high in zip(codes, codes[1:]) if samples[low] >= 0 > samples[high]]
    if len(brackets) != 1 or falls:
        raise MeasureError(f"the samples {samples} do not rise through zero exactly once")
    low, high = brackets[0]
    if high != low + 1:
        raise MeasureError(f"codes {low} and {high} are not neighbours")
    step = fo_by_code[high] - fo_by_code[low]
    if step <= 0:
        raise MeasureError(f"f_o falls from code {low} to {high}")
    share = -samples[low] / (samples[high] - samples[low])
    return fo_by_code[low] + share * step, step
