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
import model_bench  # noqa: E402
from model import filter as biquad  # noqa: E402
from model.build import Blocks  # noqa: E402
from model.plant import CLK_PERIOD_S, CodeNeeded, Plant, Settling  # noqa: E402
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


def steps_plant(sign=1.0, unsolved=()):
    fo_hz = 0.3e6 * (1.58 / 0.3) ** (np.arange(64) / 63)
    fo_hz[list(unsolved)] = np.nan
    return Plant(fo_hz=fo_hz, q=3.0, gain=sign, square_v=0.28)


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
    with pytest.raises(ValueError):
        biquad.compression(voltage, current, 0.35)


def test_describing_gain_of_a_cubic():
    voltage = np.linspace(-0.3, 0.3, 601)
    a1, ratio = 30e-6, -5.0
    current = a1 * voltage + a1 * ratio * voltage ** 3
    # the fundamental of a1 A sin + a3 A^3 sin^3 is (a1 + 3/4 a3 A^2) A
    assert biquad.describing_gain(voltage, current, 0.1) == pytest.approx(1 + 0.75 * ratio * 0.01, rel=1e-3)
    assert biquad.describing_gain(voltage, -current, 0.1) == pytest.approx(0.9625, rel=1e-3)
    with pytest.raises(ValueError):
        biquad.describing_gain(voltage, current, 0.35)


def test_search_plant_takes_compressed_fo():
    voltage = np.linspace(-0.3, 0.3, 601)
    ratio = -5.0
    unit = {"yf": np.full(64, 30e-6 + 0j), "yo": np.zeros(64, complex), "yin": np.zeros(64, complex),
            "step": np.full(64, 0.1), "transfer": {32: (voltage, 30e-6 * (voltage + ratio * voltage ** 3))}}
    part = Blocks(unit=unit, integrator={"frequency": [1e6]}, comparator={"drive_delay_s": 0.0},
                  load_f=0.0, temp_c=27.0)
    table = {"fo_hz": np.full(64, 1e6), "q": np.full(64, 3.0), "gain": np.full(64, 1.0)}
    plant = part.plant(table, offset_v=0.0)
    # gK compresses the 0.1 V step to 0.095 V, and bp's fundamental is 4/pi of that
    amplitude = 4 / np.pi * 0.1 * (1 + ratio * 0.1 ** 2)
    assert plant.fo_hz[40] == pytest.approx(1e6 * (1 + 0.75 * ratio * amplitude ** 2), rel=1e-3)
    assert table["fo_hz"][40] == 1e6
    # a peak gain whose swing runs beyond the unit's sweep leaves that code unsolved
    table["gain"][50] = 10.0
    assert np.isnan(part.plant(table, offset_v=0.0).fo_hz[50])


PATH_HEADER = " v-sweep v(vs) v(vcm) step hp bp lp\n"


def test_path_table_garbled(tmp_path):
    (tmp_path / "path_05.txt").write_text(PATH_HEADER + "5 0.3 0.9 oops 0 0 0\n")
    with pytest.raises(measure.MeasureError):
        blocks.read_path(tmp_path, [5])


def test_path_table_missing(tmp_path):
    (tmp_path / "path_05.txt").write_text(PATH_HEADER + "5 0.3 0.9 0.14 0 0 0\n")
    with pytest.raises(measure.MeasureError):
        blocks.read_path(tmp_path, [5, 6])


def test_path_table_wrong_code(tmp_path):
    (tmp_path / "path_05.txt").write_text(PATH_HEADER + "6 0.3 0.9 0.14 0 0 0\n")
    with pytest.raises(measure.MeasureError):
        blocks.read_path(tmp_path, [5])


def test_path_table_adds_codes(tmp_path):
    (tmp_path / "path_05.txt").write_text(PATH_HEADER + "5 0.31 0.9 0.14 -0.002 0.001 0.003\n")
    (tmp_path / "path_40.txt").write_text(PATH_HEADER + "40 0.22 0.91 0.15 0 0 0\n")
    path = blocks.read_path(tmp_path, [5])
    path = blocks.read_path(tmp_path, [40], path)
    assert path["vs"][5] == 0.31 and path["vs"][40] == 0.22
    assert path["cm"]["hp"][5] == -0.002 and path["cm"]["lp"][5] == 0.003
    assert np.count_nonzero(np.isfinite(path["vs"])) == 2


def test_unit_deck_indexes_its_codes():
    class Corner:
        def includes(self, *files, kit_cells=()):
            return "* includes"
    path = blocks.empty_path()
    path["vs"][[0, 20, 32, 63]] = [0.37, 0.3, 0.27, 0.17]
    path["vcm"][[0, 20, 32, 63]] = 0.9
    deck = blocks.unit_deck(Corner(), path, [0, 20, 32, 63])
    assert "pwl(v(code), 0,0.37, 1,0.3, 2,0.27, 3,0.17)" in deck
    assert "vcode 0 3 1" in deck
    # the fixed figures at code 32 take its place in the list, not the code itself
    assert "alter vcode dc=2\ndc vdiff -0.5 0.5 0.005" in deck
    with pytest.raises(ValueError):
        blocks.unit_deck(Corner(), path, [0, 20, 63])
    assert "transfer" not in blocks.unit_deck(Corner(), path, [20], fixed=False)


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
    time, out, clock, ramp, gate = comparator_waves(threshold)
    figures = blocks.comparator_figures(time, out, clock, ramp, 1.8)
    assert figures["offset_v"] == pytest.approx(threshold, abs=0.4e-3)
    assert figures["delay_s"] == pytest.approx(2e-9, abs=1e-9)


@pytest.mark.parametrize("delay", [1e-9, 6e-9])
def test_drive_delay_known_answer(delay):
    time, _, clock, _, _ = comparator_waves(0.0)
    gate = 0.07 * np.sign(np.sin(2 * np.pi * 1e6 * (time - 250e-9 - delay)))
    figures = blocks.drive_figures(time, clock, gate, 1.8)
    assert figures["drive_delay_s"] == pytest.approx(delay, abs=0.5e-9)
    assert figures["gate_step_v"] == pytest.approx(0.07, rel=0.01)


def test_comparator_without_a_flip_fails():
    time, out, clock, ramp, gate = comparator_waves(0.0)
    with pytest.raises(measure.MeasureError):
        blocks.comparator_figures(time, np.zeros_like(out), clock, ramp, 1.8)


def test_drive_without_a_square_wave_fails():
    time, _, clock, _, gate = comparator_waves(0.0)
    with pytest.raises(measure.MeasureError):
        blocks.drive_figures(time, clock, -np.abs(gate), 1.8)


def test_search_refuses_an_unsolved_code():
    plant = steps_plant(unsolved=[48])
    with pytest.raises(ValueError):
        search(plant)


def settling_plant(kick=2e-3, tau=1e-6, sensitivity=10.0):
    """f_o of 1 MHz at every code, one node whose error moves omega by sensitivity per volt."""
    settling = Settling(kick_v_per_code={"bp": kick}, tau_s={"bp": tau}, sensitivity={"bp": sensitivity})
    return Plant(fo_hz=np.full(64, 1e6), q=3.0, gain=1.0, square_v=0.28, settling=settling)


def test_search_refuses_a_code_without_a_sensitivity():
    sensitivity = np.full(64, 10.0)
    sensitivity[32] = np.nan
    with pytest.raises(ValueError):
        search(settling_plant(sensitivity=sensitivity))


@pytest.mark.parametrize("kick, sensitivity", [(2e-3, 10.0), (-2e-3, 10.0), (2e-3, -10.0)])
def test_settling_known_trajectory(kick, sensitivity):
    plant = settling_plant(kick=kick, sensitivity=sensitivity)
    target = 2 * np.pi * 1e6
    plant.clock(32, 0, True, False)
    assert plant.omega == target
    omegas = []
    for _ in range(12):
        plant.clock(36, 0, True, False)
        omegas.append(plant.omega)
    # four codes up at 2 mV a code is 8 mV, times 10 per volt, decaying with 1 us from the step
    expected = [target * (1 + sensitivity * kick * 4 * math.exp(-(n + 1) * CLK_PERIOD_S / 1e-6)) for n in range(12)]
    assert omegas == pytest.approx(expected, rel=1e-12)
    assert (omegas[0] > target) == (kick * sensitivity > 0)


def test_settling_adds_what_the_last_step_left():
    plant = settling_plant()
    plant.clock(32, 0, True, False)
    plant.clock(40, 0, True, False)
    plant.clock(36, 0, True, False)
    left = 8 * 2e-3 * math.exp(-CLK_PERIOD_S / 1e-6)
    expected = (left - 4 * 2e-3) * math.exp(-CLK_PERIOD_S / 1e-6)
    assert plant.errors["bp"] == pytest.approx([expected], rel=1e-12)


def test_settling_per_code_and_part():
    kick = np.array([np.full(64, 1e-3), np.full(64, -0.1e-3)])
    tau = np.array([np.full(64, 0.1e-6), np.full(64, 2e-6)])
    tau[:, 20] *= 2
    settling = Settling(kick_v_per_code={"bp": kick}, tau_s={"bp": tau}, sensitivity={"bp": np.full(64, 3.0)})
    plant = Plant(fo_hz=np.full(64, 1e6), q=3.0, gain=1.0, square_v=0.28, settling=settling)
    plant.clock(16, 0, True, False)
    plant.clock(20, 0, True, False)
    errors = np.array([4e-3 * math.exp(-CLK_PERIOD_S / 0.2e-6), -0.4e-3 * math.exp(-CLK_PERIOD_S / 4e-6)])
    assert plant.errors["bp"] == pytest.approx(errors, rel=1e-12)
    assert plant.omega == pytest.approx(2 * np.pi * 1e6 * (1 + 3.0 * errors.sum()), rel=1e-12)


def test_settling_off_is_the_old_plant():
    old = steps_plant()
    settled = steps_plant()
    settled.settling = Settling(kick_v_per_code={"bp": 0.0}, tau_s={"bp": 1e-6}, sensitivity={"bp": 5.0})
    settled.reset()
    first, second = search(old), search(settled)
    assert (first.code, first.done_us, first.steps) == (second.code, second.done_us, second.steps)
    assert old.omega == 2 * np.pi * old.fo_hz[old.code]


def test_settling_moves_the_search():
    plant = steps_plant()
    baseline = search(plant).code
    # a large kick that omega follows for longer than the settle time pushes every vote up
    plant.settling = Settling(kick_v_per_code={"bp": 5e-3}, tau_s={"bp": 1e-3}, sensitivity={"bp": 10.0})
    plant.reset()
    assert search(plant).code != baseline


def test_settling_refuses_a_bad_time_constant():
    with pytest.raises(ValueError):
        Settling(kick_v_per_code={"bp": 1e-3}, tau_s={"bp": 0.0}, sensitivity={"bp": 1.0})
    with pytest.raises(ValueError):
        Settling(kick_v_per_code={"bp": 1e-3}, tau_s={"hp": 1e-6}, sensitivity={"bp": 1.0})


def settle_waves(error=-8e-3, tau=1.5e-6, fast=-20e-3, fast_tau=0.1e-6):
    """The settling bench's hp column for its code steps, each a fast and a slow exponential."""
    time = np.linspace(0, blocks.settle_stop_s(), 40001)
    cm = np.full_like(time, -5e-3)
    for index, (before, after) in enumerate(zip(blocks.SETTLE_CODES, blocks.SETTLE_CODES[1:])):
        edge = blocks.SETTLE_START_S + index * blocks.SETTLE_HOLD_S
        size = (after - before) / 16
        late = time > edge
        cm[late] = -5e-3 + size * (error * np.exp(-(time[late] - edge) / tau)
                                   + fast * np.exp(-(time[late] - edge) / fast_tau))
    return time, cm


def test_settle_fit_known_answer():
    steps = blocks.settle_steps(*settle_waves())
    first = steps[0]
    assert (first["before"], first["after"]) == (32, 16)
    assert first["final_v"] == pytest.approx(-5e-3, abs=50e-6)
    assert first["error_v"] == pytest.approx([20e-3, 8e-3], rel=0.02)
    assert first["tau_s"] == pytest.approx([0.1e-6, 1.5e-6], rel=0.03)
    # the next step starts from what this one left after its hold
    left = first["error_v"][1] * math.exp(-blocks.SETTLE_HOLD_S / first["tau_s"][1])
    assert steps[1]["kick_v"][1] == pytest.approx(steps[1]["error_v"][1] - left, rel=1e-6)


def write_settle(folder, name, rows):
    columns = " ".join(["time", *blocks.SETTLE_DECKS[name][2]])
    (folder / f"settle_{name}.txt").write_text(f" {columns}\n" + "\n".join(rows) + "\n")


def test_settle_table_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        blocks.read_settle(tmp_path, "lp")


def test_settle_table_garbled(tmp_path):
    write_settle(tmp_path, "lp", ["0 -1e-3", "1e-9 oops"])
    with pytest.raises(measure.MeasureError):
        blocks.read_settle(tmp_path, "lp")


def test_settle_table_short(tmp_path):
    time, cm = settle_waves()
    keep = time < 30e-6
    write_settle(tmp_path, "lp", [f"{t:.9g} {v:.9g}" for t, v in zip(time[keep], cm[keep])])
    with pytest.raises(measure.MeasureError):
        blocks.read_settle(tmp_path, "lp")


def test_settle_table_whole(tmp_path):
    time, cm = settle_waves()
    write_settle(tmp_path, "lp", [f"{t:.9g} {v:.9g}" for t, v in zip(time[::4], cm[::4])])
    steps = blocks.read_settle(tmp_path, "lp")["lp"]
    assert len(steps) == len(blocks.SETTLE_CODES) - 1


def test_search_asks_for_a_code_not_simulated():
    fo_hz = 0.3e6 * (1.58 / 0.3) ** (np.arange(64) / 63)
    simulated = np.zeros(64, dtype=bool)
    simulated[32] = True
    with pytest.raises(CodeNeeded) as asked:
        search(Plant(fo_hz=fo_hz, q=3.0, gain=1.0, square_v=0.28, simulated=simulated))
    # code 32 lies below 1 MHz, so the search keeps bit 5 and tries 48 next
    assert asked.value.code == 48


class CodesPart:
    """A stand-in for the model's blocks whose plant knows f_o only at the codes simulated so far."""

    def __init__(self, fo_hz, simulated):
        self.fo_hz, self.simulated = fo_hz, simulated

    def plant(self, table, q=None, offset_v=None, step_scale=1.0, settling=None):
        return Plant(fo_hz=np.where(self.simulated, self.fo_hz, np.nan), q=3.0 if q is None else q, gain=1.0,
                     square_v=0.28 * step_scale, offset_v=offset_v or 0.0, simulated=self.simulated)


@pytest.mark.parametrize("rising", [True, False])
def test_rounds_reach_the_full_table_answer(rising):
    fo_hz = 0.3e6 * (1.58 / 0.3) ** (np.arange(64) / 63)
    if not rising:
        # f_o that rises faster at the bottom, so the answer sits in another group
        fo_hz = 0.5e6 * (1.4 / 0.5) ** np.sqrt(np.arange(64) / 63)
    full, _ = model_bench.searches(CodesPart(fo_hz, np.ones(64, dtype=bool)), None, None)
    simulated = np.zeros(64, dtype=bool)
    simulated[list(model_bench.FIXED_CODES)] = True
    for rounds in range(1, 65):
        found, needed = model_bench.searches(CodesPart(fo_hz, simulated.copy()), None, None)
        if not needed:
            break
        simulated[list(needed)] = True
    assert {key: result.code for key, result in found.items()} == {key: result.code for key, result in full.items()}
    assert rounds <= 10 and np.count_nonzero(simulated) < 30
    # every end code is simulated, so its f_o is known
    assert all(simulated[result.code] for result in found.values())


def test_a_sample_starts_test_mode_from_its_own_group_only():
    fo_hz = 0.3e6 * (1.58 / 0.3) ** (np.arange(64) / 63)
    found, _ = model_bench.searches(CodesPart(fo_hz, np.ones(64, dtype=bool)), None, None, neighbours=False)
    starts = [key[1] for key in found if key[0] == "test"]
    assert starts == [found["settled"].code & ~3]
    found, _ = model_bench.searches(CodesPart(fo_hz, np.ones(64, dtype=bool)), None, None)
    assert len([key for key in found if key[0] == "test"]) == 3
