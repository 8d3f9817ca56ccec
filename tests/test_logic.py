import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "logic")]

import plants  # noqa: E402
import reset  # noqa: E402
import results  # noqa: E402
from results import ResultError  # noqa: E402

TESTS = ("full_search", "vote_signs")


def edges(release_ns, done_edge, count=320):
    return [(release_ns + 125 + 250 * index, int(index >= done_edge)) for index in range(count)]


def test_done_time_known_answer():
    assert results.done_time_us(1000.0, edges(1000.0, 303)) == pytest.approx(75.875)
    assert results.done_time_us(0.0, edges(0.0, 143)) == pytest.approx(35.875)


def test_done_time_needs_a_rise():
    with pytest.raises(ResultError, match="never rose"):
        results.done_time_us(0.0, edges(0.0, 400))
    with pytest.raises(ResultError, match="already high"):
        results.done_time_us(0.0, edges(0.0, 0))
    with pytest.raises(ResultError, match="never rose"):
        results.done_time_us(0.0, [])


def test_done_time_garbled_samples_fail():
    samples = edges(0.0, 10)
    with pytest.raises(ResultError, match="reads"):
        results.done_time_us(0.0, samples[:5] + [(samples[5][0], None)] + samples[6:])
    with pytest.raises(ResultError, match="not after"):
        results.done_time_us(0.0, samples[:5] + [samples[3]] + samples[6:])
    with pytest.raises(ResultError, match="not after"):
        results.done_time_us(5000.0, samples)


def test_runs_keeps_order():
    assert results.runs([32, 32, 48, 48, 40, 40, 41, 40]) == [32, 48, 40, 41, 40]
    assert results.runs([]) == []


LOG = """pass full_search tt: code 35 against the model's 35
fail full_search slow_cold: code 47 against the model's 48
done_us tt 75.875
done_us slow_cold 80.5
end full_search
pass vote_signs far_above: code 0, expected 0
done_us far_above 75.875
end vote_signs
"""


def test_parse_known_answer():
    summary = results.parse(LOG, TESTS)
    assert summary.checks == 3
    assert summary.failures == ["full_search: slow_cold: code 47 against the model's 48"]
    assert summary.worst_done_us == pytest.approx(80.5)


def test_parse_worst_in_both_orders():
    lines = LOG.splitlines()
    swapped = lines[:2] + [lines[3], lines[2]] + lines[4:]
    assert results.parse("\n".join(swapped), TESTS).worst_done_us == pytest.approx(80.5)
    assert results.parse(LOG.replace("80.5", "70.5"), TESTS).worst_done_us == pytest.approx(75.875)


def test_parse_written_by_log(tmp_path):
    log = results.Log(tmp_path / "checks.txt", "full_search")
    assert log.check(True, "tt: code 35")
    assert not log.check(False, "tt: done at inf us")
    log.done("tt", math.inf)
    log.end()
    summary = results.parse((tmp_path / "checks.txt").read_text(), ("full_search",))
    assert (summary.checks, len(summary.failures), summary.worst_done_us) == (2, 1, math.inf)


@pytest.mark.parametrize("text,match", [
    (LOG.replace("end vote_signs\n", ""), "no end line for vote_signs"),
    (LOG + "failures = 0\n", "unreadable"),
    (LOG.replace("pass full_search", "passed full_search"), "unreadable"),
    (LOG.replace("80.5", "80,5"), "no number"),
    (LOG.replace("80.5", "nan"), "out of range"),
    ("".join(line + "\n" for line in LOG.splitlines() if not line.startswith("done_us")), "no done_us"),
    ("", "no end line"),
])
def test_parse_missing_or_garbled_fails(text, match):
    with pytest.raises(ResultError, match=match):
        results.parse(text, TESTS)


def test_fo_table_is_log_linear():
    table = plants.fo_table([0.296, 0.961, 1.577])
    assert table.shape == (64,)
    assert table[[0, 32, 63]] == pytest.approx([0.296e6, 0.961e6, 1.577e6])
    assert table[16] == pytest.approx(math.sqrt(0.296 * 0.961) * 1e6)
    assert all(table[1:] > table[:-1])


@pytest.mark.parametrize("values", [[0.3, 0.9], [0.3, 0.0, 1.5], [0.3, float("nan"), 1.5]])
def test_fo_table_bad_input_fails(values):
    with pytest.raises(plants.PlantError):
        plants.fo_table(values)


def test_plants_file():
    cases = plants.load()
    assert {"tt", "slow_cold", "fast_hot"} <= set(cases)
    plant = cases["tt"].plant()
    assert plant.square_v == pytest.approx(0.278)
    assert plant.fo_hz[32] == pytest.approx(0.961e6)
    assert cases["far_above"].expect == 0 and cases["far_below"].expect == 63
    assert any(case.offset_mv > 0 for case in cases.values()) and any(case.offset_mv < 0 for case in cases.values())


@pytest.mark.parametrize("body,match", [
    ('[[plant]]\nname = "a"\nfo_mhz = [0.3, 1, 1.6]\nvsq_mv = 139\nsquare = 1\n', "unknown keys"),
    ('[[plant]]\nname = "a"\nfo_mhz = [0.3, 1, 1.6]\n', "vsq_mv"),
    ('[[plant]]\nname = "a"\nfo_mhz = [0.3, 1, 1.6]\nvsq_mv = 139\nexpect = 64\n', "expect"),
    ("", "no plants"),
])
def test_plants_file_garbled_fails(tmp_path, body, match):
    path = tmp_path / "plants.toml"
    path.write_text("q = 3.0\ngain = 1.0\n" + body)
    with pytest.raises(plants.PlantError, match=match):
        plants.load(path)


def test_unknown_outputs_known_answer():
    assert reset.unknown_outputs("unknown output: tune\nunknown_outputs = 1\nreset_tb.sv:55: $finish called\n") == 1
    assert reset.unknown_outputs("unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "reset_tb.sv:55: $finish called\n", "unknown_outputs = x\n",
                                  "unknown_outputs = -1\n", "unknown_outputs = 7\n",
                                  "unknown_outputs = 0\nunknown_outputs = 0\n", "unknown_outputs = 2 of 5\n"])
def test_unknown_outputs_missing_or_garbled_fails(text):
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs(text)
