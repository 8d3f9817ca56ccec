import math

import numpy as np
import pytest

import measure
from measure import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def biquad(fo, q, gain=1.0, points=401, span=(1e5, 1e7)):
    freq = np.logspace(math.log10(span[0]), math.log10(span[1]), points)
    s = 2j * math.pi * freq
    wo = 2 * math.pi * fo
    return freq, gain * (wo / q) * s / (s * s + (wo / q) * s + wo * wo)


@pytest.mark.parametrize("fo,q", [(1.0e6, 3.0), (0.963e6, 2.4), (1.37e6, 3.6), (2.0e6, 3.0)])
def test_bandpass_recovers_fo_and_q(fo, q):
    freq, h = biquad(fo, q, gain=0.9)
    result = measure.bandpass(freq, h)
    assert result["fo_hz"] == pytest.approx(fo, rel=2e-3)
    assert result["q"] == pytest.approx(q, rel=5e-3)
    assert result["gain"] == pytest.approx(0.9, rel=5e-3)


def test_bandpass_inverted_fails():
    freq, h = biquad(1e6, 3)
    with pytest.raises(MeasureError, match="inverted"):
        measure.bandpass(freq, -h)


def test_bandpass_lowpass_fails():
    freq = np.logspace(5, 7, 401)
    s = 2j * math.pi * freq
    wo = 2 * math.pi * 1e6
    with pytest.raises(MeasureError):
        measure.bandpass(freq, wo * wo / (s * s + wo / 3 * s + wo * wo))


def test_bandpass_peak_outside_sweep_fails():
    freq, h = biquad(3e6, 3, span=(1e5, 2e6))
    with pytest.raises(MeasureError, match="edge"):
        measure.bandpass(freq, h)


def test_bandpass_garbled_input_fails():
    freq, h = biquad(1e6, 3)
    h[10] = np.nan
    with pytest.raises(MeasureError):
        measure.bandpass(freq, h)
    with pytest.raises(MeasureError):
        measure.bandpass(freq[::-1], h)
    with pytest.raises(MeasureError):
        measure.bandpass(freq[:5], h[:5])


def test_phase_sign_at_one_megahertz():
    freq, h = biquad(1.1e6, 3)
    assert measure.phase_deg(freq, h, 1e6) > 10
    freq, h = biquad(0.9e6, 3)
    assert measure.phase_deg(freq, h, 1e6) < -10


def sine(a1, a3, phase3=0.7, fo=1e6, periods=6, points=3000):
    t = np.linspace(0, periods / fo, points)
    w = 2 * math.pi * fo
    return t, 0.01 + a1 * np.sin(w * t) + a3 * np.sin(3 * w * t + phase3)


def test_hd3_recovers_known_ratio():
    t, v = sine(0.1, 0.001)
    assert measure.hd3_dbc(t, v, 1e6) == pytest.approx(-40.0, abs=0.05)
    t, v = sine(0.1, 0.02)
    assert measure.hd3_dbc(t, v, 1e6) == pytest.approx(-13.98, abs=0.05)


def test_hd3_swapped_harmonics_read_positive():
    t, v = sine(0.001, 0.1)
    assert measure.hd3_dbc(t, v, 1e6) == pytest.approx(40.0, abs=0.05)


def test_hd3_garbled_fails():
    t, v = sine(0.1, 0.001)
    with pytest.raises(MeasureError):
        measure.hd3_dbc(t[:100], v[:100], 1e6)
    v[5] = np.inf
    with pytest.raises(MeasureError):
        measure.hd3_dbc(t, v, 1e6)
    with pytest.raises(MeasureError):
        measure.hd3_dbc(t[::-1], v, 1e6)


def test_worst_in_both_orders():
    assert measure.worst([61.0, 75.0], "min") == 61.0
    assert measure.worst([75.0, 61.0], "min") == 61.0
    assert measure.worst([1.2, 3.4], "max") == 3.4
    assert measure.worst([3.4, 1.2], "max") == 3.4
    with pytest.raises(MeasureError):
        measure.worst([], "max")
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")], "max")


def test_fo_error():
    assert measure.fo_error_pct(1.03e6) == pytest.approx(3.0)
    assert measure.fo_error_pct(0.97e6) == pytest.approx(3.0)
    assert measure.fo_error_pct(2e6) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        measure.fo_error_pct(-1e6)


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency v(a) \n 1 2\n 3 4\n")
    table = measure.read_table(good, ["frequency", "v(a)"])
    assert list(table["v(a)"]) == [2.0, 4.0]
    with pytest.raises(MeasureError, match="no column"):
        measure.read_table(good, ["v(b)"])
    with pytest.raises(MeasureError, match="no such"):
        measure.read_table(tmp_path / "missing.txt")
    for case in ("garbled_table.txt", "short_row_table.txt", "empty_table.txt"):
        with pytest.raises(MeasureError):
            measure.read_table(CASES / case)


def test_parse_figures_from_ngspice_log():
    import spice

    log = """isearch             =  -2.617326e-04 from=  3.000000e-05 to=  4.400000e-05
done_at             =  4.587622e-05
Error: measure  code9  when(WHEN) : out of interval
code9 = failed
note = 1.2abc
"""
    figures = spice.parse_figures(log)
    assert figures == {"isearch": -2.617326e-04, "done_at": 4.587622e-05}
    with pytest.raises(spice.SimulationError, match="code9"):
        spice.need(figures, "done_at", "code9")


def test_simulation_error_lines():
    import spice

    assert spice.FATAL.search("Error: measure  done_at  when(WHEN) : out of interval")
    assert spice.FATAL.search("doAnalyses: TRAN:  Timestep too small")
    assert not spice.FATAL.search("Note: Starting source stepping")


# f_o rises 2.5% a code and crosses 1 MHz between codes 34 and 35
FO_BY_CODE = {code: 1e6 * 1.025 ** (code - 34.5) for code in range(64)}


def test_search_decisions_of_a_sound_search():
    decisions = measure.search_decisions([32, 48, 40, 36, 34, 35], 35)
    assert decisions == [(32, True), (48, False), (40, False), (36, False), (34, True), (35, True)]
    # 32, 48 and 40 lie more than 4% from 1 MHz, 36, 34 and 35 within it
    assert measure.decision_failures(decisions, FO_BY_CODE) == (0, 3)


def test_a_comparator_that_never_decides_fails():
    # every vote sum reads zero, which clears each bit
    cleared = measure.search_decisions([32, 16, 8, 4, 2, 1], 0)
    assert measure.decision_failures(cleared, FO_BY_CODE) == (6, 6)
    kept = measure.search_decisions([32, 48, 56, 60, 62, 63], 63)
    assert measure.decision_failures(kept, FO_BY_CODE) == (5, 6)


def test_a_swapped_decision_is_counted_either_way():
    # bit 4 kept at code 48, which lies 30% above 1 MHz
    up = measure.search_decisions([32, 48, 56, 52, 50, 49], 48)
    assert measure.decision_failures(up, FO_BY_CODE) == (1, 6)
    # bit 5 cleared at code 32, which lies 6% below it
    down = measure.search_decisions([32, 16, 24, 28, 30, 31], 31)
    assert measure.decision_failures(down, FO_BY_CODE)[0] == 1
    assert measure.decision_failures(down, FO_BY_CODE, band_pct=10.0)[0] == 0


@pytest.mark.parametrize("trials, final", [
    ([32, 48, 40, 36, 34], 35),            # five steps
    ([33, 48, 40, 36, 34, 35], 35),        # not the search's first code
    ([32, 48, 44, 36, 34, 35], 35),        # a cleared bit that came back
    ([32, 48, 40, 36, 34, 35], 39),        # an end that sets a decided bit
])
def test_search_decisions_refuse_garbled_codes(trials, final):
    with pytest.raises(MeasureError):
        measure.search_decisions(trials, final)


def test_decision_failures_need_each_trial_fo():
    decisions = measure.search_decisions([32, 48, 40, 36, 34, 35], 35)
    with pytest.raises(MeasureError):
        measure.decision_failures(decisions, {32: 0.9e6})
    with pytest.raises(MeasureError):
        measure.decision_failures(decisions, {**FO_BY_CODE, 40: float("nan")})


def square(time, start, delay, period=1e-6, droop=0.0):
    phase = ((time - start - delay) / period) % 1.0
    level = np.where(phase < 0.5, 1.0, -1.0)
    # each edge's gate charge pulls the levels together, and they recover with a time constant
    inside = (phase % 0.5) * period
    return level * (1 - droop * np.exp(-inside / 100e-9))


def test_rising_edges_interpolate():
    time = np.linspace(0, 4e-6, 4001)
    clock = np.where(((time - 0.25e-6) % 1e-6) < 0.5e-6, 1.8, 0.0)
    edges = measure.rising_edges(time, clock, 0.9)
    assert len(edges) == 4
    assert edges[0] == pytest.approx(0.25e-6, abs=1.1e-9)
    assert np.diff(edges) == pytest.approx([1e-6] * 3, abs=2e-9)
    with pytest.raises(MeasureError):
        measure.rising_edges(time[::-1], clock, 0.9)


@pytest.mark.parametrize("delay", [0.0, 3e-9, -2e-9, 20e-9])
def test_fundamental_delay_of_a_shifted_square(delay):
    time = np.linspace(0, 6e-6, 60001)
    wave = square(time, 1e-6, delay)
    assert measure.fundamental_delay(time, wave, 1e-6, 1e6, 4) == pytest.approx(delay, abs=0.2e-9)


def test_fundamental_delay_sees_droop_that_the_edge_hides():
    time = np.linspace(0, 6e-6, 60001)
    sharp = measure.fundamental_delay(time, square(time, 1e-6, 0.0), 1e-6, 1e6, 4)
    drooped = measure.fundamental_delay(time, square(time, 1e-6, 0.0, droop=0.1), 1e-6, 1e6, 4)
    assert drooped - sharp > 1e-9


def test_fundamental_delay_fails_on_the_wrong_polarity_or_short_wave():
    time = np.linspace(0, 6e-6, 60001)
    wave = square(time, 1e-6, 0.0)
    with pytest.raises(MeasureError, match="polarity"):
        measure.fundamental_delay(time, -wave, 1e-6, 1e6, 4)
    with pytest.raises(MeasureError):
        measure.fundamental_delay(time, wave, 3e-6, 1e6, 4)
    wave[100] = np.nan
    with pytest.raises(MeasureError):
        measure.fundamental_delay(time, wave, 1e-6, 1e6, 4)


def edge_waves(delay=5e-9, phase=0.3):
    time = np.linspace(0, 6e-6, 60001)
    square = np.where((time % 1e-6) >= 0.5e-6, 1.8, 0.0)
    clock = np.where(((time - 0.5e-6 - delay) % 0.5e-6) < 0.25e-6, 1.8, 0.0)
    value = 0.1 * np.sin(2 * math.pi * 1e6 * (time - 0.5e-6) + phase)
    return time, value, square, clock


def test_edge_samples_read_the_clock_after_each_rising_edge():
    time, value, square, clock = edge_waves(delay=5e-9, phase=0.3)
    samples = measure.edge_samples(time, value, square, clock, 0.9, 1e-6)
    expected = 0.1 * math.sin(2 * math.pi * 1e6 * 5e-9 + 0.3)
    assert len(samples) == 5
    assert samples == pytest.approx([expected] * 5, abs=2e-4)


def test_edge_samples_use_rising_not_falling_square_edges():
    time, value, square, clock = edge_waves(delay=5e-9, phase=0.3)
    samples = measure.edge_samples(time, value, 1.8 - square, clock, 0.9, 1.2e-6)
    assert len(samples) == 4
    assert samples == pytest.approx([-0.1 * math.sin(2 * math.pi * 1e6 * 5e-9 + 0.3)] * 4, abs=2e-4)


def test_edge_samples_fail_without_clock_or_edges():
    time, value, square, clock = edge_waves()
    with pytest.raises(MeasureError, match="no clock rise"):
        measure.edge_samples(time, value, square, np.zeros_like(time), 0.9, 1e-6)
    with pytest.raises(MeasureError, match="no rising square-wave edge"):
        measure.edge_samples(time, value, np.zeros_like(time), clock, 0.9, 1e-6)
    with pytest.raises(MeasureError):
        measure.edge_samples(time[:1], value[:1], square[:1], clock[:1], 0.9, 0)


def test_lock_point_interpolates_between_neighbours():
    fo, step = measure.lock_point({24: -30e-3, 25: 10e-3}, {24: 1.02e6, 25: 1.045e6})
    assert fo == pytest.approx(1.03875e6)
    assert step == pytest.approx(0.025e6)
    fo, _ = measure.lock_point({23: -50e-3, 24: -30e-3, 25: 10e-3, 26: 40e-3},
                               {23: 0.99e6, 24: 1.02e6, 25: 1.045e6, 26: 1.07e6})
    assert fo == pytest.approx(1.03875e6)


def test_lock_point_on_a_zero_sample_is_that_code():
    fo, _ = measure.lock_point({24: -30e-3, 25: 0.0}, {24: 1.02e6, 25: 1.045e6})
    assert fo == pytest.approx(1.045e6)


@pytest.mark.parametrize("samples,fo_by_code,match", [
    ({24: 30e-3, 25: -10e-3}, {24: 1.02e6, 25: 1.045e6}, "exactly once"),
    ({24: -30e-3, 25: -10e-3}, {24: 1.02e6, 25: 1.045e6}, "exactly once"),
    ({23: -5e-3, 24: 30e-3, 25: -10e-3, 26: 20e-3}, {c: 1e6 + c for c in range(23, 27)}, "exactly once"),
    ({24: -30e-3, 26: 10e-3}, {24: 1.02e6, 26: 1.07e6}, "neighbours"),
    ({24: -30e-3, 25: 10e-3}, {24: 1.045e6, 25: 1.02e6}, "falls"),
    ({24: -30e-3, 25: 10e-3}, {24: 1.02e6}, "f_o nan"),
    ({24: math.nan, 25: 10e-3}, {24: 1.02e6, 25: 1.045e6}, "sample nan"),
])
def test_lock_point_refuses_swapped_or_garbled_input(samples, fo_by_code, match):
    with pytest.raises(MeasureError, match=match):
        measure.lock_point(samples, fo_by_code)
