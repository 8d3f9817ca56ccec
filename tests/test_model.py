import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import measure  # noqa: E402
from model import filter as biquad  # noqa: E402
from model.plant import Plant  # noqa: E402
from model.search import search  # noqa: E402

G = 31.5e-6
C = 30e-12
FREQUENCY = np.logspace(5, 7, 401)


def ideal_units(g=G, c=C, frequency=FREQUENCY):
    zero = np.zeros(len(frequency), dtype=complex)
    w = 2 * np.pi * frequency
    return biquad.Units(frequency=frequency, forward={role: g + zero for role in ("gk", "ga1", "ga0", "gmr")},
                        output=zero, input=zero,
                        integrator_forward={"int1": 3 * g + zero, "int2": 3 * g + zero},
                        integrator_output=1j * w * c / 2, integrator_input=zero,
                        loads={"hp": zero, "bp": zero, "lp": zero})


def test_biquad_from_g_and_c():
    result = measure.bandpass(FREQUENCY, biquad.response(ideal_units())[:, 1])
    assert result["fo_hz"] == pytest.approx(6 * G / (2 * math.pi * C), rel=1e-3)
    assert result["q"] == pytest.approx(3.0, rel=5e-3)
    assert result["gain"] == pytest.approx(1.0, rel=1e-3)


def test_biquad_follows_g_and_not_its_double():
    slow = measure.bandpass(FREQUENCY, biquad.response(ideal_units(g=G))[:, 1])["fo_hz"]
    fast = measure.bandpass(FREQUENCY, biquad.response(ideal_units(g=2 * G))[:, 1])["fo_hz"]
    assert fast / slow == pytest.approx(2.0, rel=2e-3)


def test_biquad_matches_the_ideal_bandpass():
    fo = 6 * G / (2 * math.pi * C)
    model = biquad.response(ideal_units())[:, 1]
    assert np.allclose(model, biquad.biquad(fo, 3.0, 1.0, FREQUENCY), rtol=1e-9, atol=1e-12)


def edge_sample(fo_hz, q, harmonics=401):
    """bp at the rising edge of a +-1 square wave at 1 MHz, summed over its odd harmonics."""
    total = 0.0
    for n in range(1, harmonics + 1, 2):
        # the square wave that rises at t = 0 is the sum of 4/(pi n) sin(n w t)
        total += 4 / (math.pi * n) * biquad.biquad(fo_hz, q, 1.0, [n * 1e6])[0].imag
    return total


def plant_sample(fo_hz, q, periods=40):
    plant = Plant(fo_hz=np.full(64, fo_hz), q=q, gain=1.0, square_v=2.0)
    for cycle in range(4 * periods):
        # sq rises every fourth clk, as the tuner runs it
        plant.clock(0, (cycle // 2) % 2 == 0, True, cycle % 4 == 0)
    plant.clock(0, True, True, True)
    return plant.sample


def root(function, low=0.9e6, high=1.1e6):
    f_low = function(low)
    for _ in range(40):
        middle = (low + high) / 2
        if (function(middle) > 0) == (f_low > 0):
            low, f_low = middle, function(middle)
        else:
            high = middle
    return (low + high) / 2


@pytest.mark.parametrize("q", [2.4, 3.0, 3.6])
def test_lock_point_against_the_edge_samples(q):
    direct = root(lambda fo: edge_sample(fo, q))
    stepped = root(lambda fo: plant_sample(fo, q))
    assert stepped == pytest.approx(direct, rel=2e-4)
    # the odd harmonics move the lock point above 1 MHz
    assert 0.0 < direct / 1e6 - 1 < 0.05


def trimmed_error_pct(plant):
    found = search(plant)
    return abs(plant.fo_hz[found.code] / 1e6 - 1) * 100


def steps_plant(sign=1.0):
    codes = np.arange(64)
    return Plant(fo_hz=0.3e6 * (1.58 / 0.3) ** (codes / 63), q=3.0, gain=sign, square_v=0.28)


def test_search_locks_within_a_code():
    assert trimmed_error_pct(steps_plant()) < 2.7


def test_vote_sign_swapped_fails():
    inverted = steps_plant()
    inverted.gain = -inverted.gain
    assert trimmed_error_pct(inverted) > 20


def test_compression_known_answer():
    voltage = np.linspace(-0.3, 0.3, 121)
    current = 30e-6 * 0.2 * np.tanh(voltage / 0.2)
    expected = math.tanh(0.14 / 0.2) / (0.14 / 0.2)
    assert biquad.compression(voltage, current, 0.14) == pytest.approx(expected, rel=2e-3)
    a1, a3 = biquad.odd_fit(voltage, current, 0.15)
    assert a1 == pytest.approx(30e-6, rel=2e-3)
    assert a3 / a1 == pytest.approx(-1 / (3 * 0.2 ** 2), rel=0.05)


def test_path_table_garbled(tmp_path):
    (tmp_path / "path.txt").write_text(" v-sweep v(vs) v(vcm) step\n0 0.3 0.9 oops\n")
    with pytest.raises(measure.MeasureError):
        blocks.read_path(tmp_path)


def test_path_table_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        blocks.read_path(tmp_path)


def test_path_table_short(tmp_path):
    rows = "\n".join(f"{code} 0.3 0.9 0.14" for code in range(10))
    (tmp_path / "path.txt").write_text(" v-sweep v(vs) v(vcm) step\n" + rows + "\n")
    with pytest.raises(measure.MeasureError):
        blocks.read_path(tmp_path)


def comparator_waves(threshold, delay=2e-9, vdd=1.8):
    time = np.arange(0, 36e-6, 0.5e-9)
    clock = np.where(((time - 250e-9) % 500e-9) < 250e-9, vdd, 0.0) * (time >= 250e-9)
    ramp = np.interp(time, [0, 2e-6, 2.001e-6, 4e-6, 20e-6, 36e-6], [6e-3, 6e-3, -6e-3, -6e-3, 6e-3, -6e-3])
    out = np.zeros_like(time)
    level = 0.0
    edges = measure.rising_edges(time, clock, vdd / 2)
    index = 0
    for k, t in enumerate(time):
        while index < len(edges) and edges[index] + delay <= t:
            level = vdd if np.interp(edges[index], time, ramp) > threshold else 0.0
            index += 1
        out[k] = level
    gate = 0.07 * np.sign(np.sin(2 * np.pi * 1e6 * (time - 250e-9 - 1e-9)))
    return time, out, clock, ramp, gate


@pytest.mark.parametrize("threshold", [1.2e-3, -0.8e-3])
def test_comparator_offset_known_answer(threshold):
    figures = blocks.comparator_figures(*comparator_waves(threshold), 1.8)
    assert figures["offset_v"] == pytest.approx(threshold, abs=0.4e-3)
    assert figures["delay_s"] == pytest.approx(2e-9, abs=1e-9)
    assert figures["drive_delay_s"] == pytest.approx(1e-9, abs=0.5e-9)


def test_comparator_without_a_flip_fails():
    time, out, clock, ramp, gate = comparator_waves(0.0)
    with pytest.raises(measure.MeasureError):
        blocks.comparator_figures(time, np.zeros_like(out), clock, ramp, gate, 1.8)


def test_search_refuses_an_unsolved_code():
    plant = steps_plant()
    plant.fo_hz[48] = np.nan
    with pytest.raises(ValueError):
        search(plant)
