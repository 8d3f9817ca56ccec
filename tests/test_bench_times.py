import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import bench_times  # noqa: E402


def run(folder, bench, point, wall_s, cpu_min=None, deck=False, start=1_800_000_000):
    """A run folder as signoff leaves it: a command file at the start and a log written at the end."""
    place = folder / "spec" / bench / point
    place.mkdir(parents=True)
    name = "run.log" if deck else "command.log"
    command, log = place / f"{name}.cmd", place / name
    command.write_text("cd . && true\n")
    log.write_text("" if cpu_min is None else f"code = 34\nbench_cpu_min = {cpu_min}\nbench_wall_min = 1\n")
    os.utime(command, (start, start))
    os.utime(log, (start + wall_s, start + wall_s))


def test_known_times(tmp_path):
    run(tmp_path, "model", "tt", 180, cpu_min=2.5)
    run(tmp_path, "model", "tt_sample_1", 120, cpu_min=1.5)
    run(tmp_path, "model", "tt_sample_2", 240, cpu_min=3.5)
    run(tmp_path, "cmfb_loop", "fast_hot", 30, deck=True)
    found = bench_times.runs(tmp_path)
    assert sorted((bench, point, round(wall, 3), cpu) for _, bench, point, wall, cpu in found) == [
        ("cmfb_loop", "fast_hot", 0.5, 0.5), ("model", "tt", 3.0, 2.5),
        ("model", "tt_sample_1", 2.0, 1.5), ("model", "tt_sample_2", 4.0, 3.5)]
    rows = {(line, bench, where): (count, round(longest, 3), cpu)
            for line, bench, where, count, longest, cpu in bench_times.rows(found)}
    # the samples group together, with the longer of the two runs and the sum of their CPU
    assert rows[("model", "model", "tt samples")] == (2, 4.0, 5.0)
    assert rows[("decks", "cmfb_loop", "fast_hot")] == (1, 0.5, 0.5)


def test_longest_run_either_order(tmp_path):
    run(tmp_path / "a", "ac", "tt_sample_1", 60, cpu_min=1.0)
    run(tmp_path / "a", "ac", "tt_sample_2", 300, cpu_min=4.0)
    run(tmp_path / "b", "ac", "tt_sample_1", 300, cpu_min=4.0)
    run(tmp_path / "b", "ac", "tt_sample_2", 60, cpu_min=1.0)
    for folder in ("a", "b"):
        (row,) = bench_times.rows(bench_times.runs(tmp_path / folder))
        assert row[3:] == (2, pytest.approx(5.0), 5.0)


def test_fault_runs_count_against_their_fault(tmp_path):
    run(tmp_path / "faults" / "fourth_ga0" / "run", "model", "fast_hot", 200, cpu_min=3.0)
    run(tmp_path, "model", "fast_hot", 200, cpu_min=3.2)
    lines = {row[0] for row in bench_times.rows(bench_times.runs(tmp_path))}
    assert lines == {"model", "fault fourth_ga0"}


def test_report_totals_and_remainder(tmp_path):
    run(tmp_path, "model", "tt", 180, cpu_min=2.5)
    run(tmp_path, "lock", "tt", 600, cpu_min=10.0)
    text = bench_times.report(bench_times.runs(tmp_path), total_cpu=20.0)
    assert "   other, 7.5, 6\n" in text
    assert "   total, 20.0, 240\n" in text
    assert "   model, model, tt, 1, 3.0, 2.5\n" in text
    assert sum(bench_times.BUDGET.values()) == 240
    with pytest.raises(bench_times.TimesError):
        bench_times.report(bench_times.runs(tmp_path), total_cpu=5.0)


def test_a_run_without_its_log_fails(tmp_path):
    run(tmp_path, "model", "tt", 180, cpu_min=2.5)
    (tmp_path / "spec/model/tt/command.log").unlink()
    with pytest.raises(bench_times.TimesError):
        bench_times.runs(tmp_path)


def test_a_command_bench_without_its_cpu_fails(tmp_path):
    run(tmp_path, "model", "tt", 180)
    with pytest.raises(bench_times.TimesError):
        bench_times.runs(tmp_path)


def test_a_garbled_cpu_line_fails(tmp_path):
    run(tmp_path, "model", "tt", 180)
    (tmp_path / "spec/model/tt/command.log").write_text("bench_cpu_min = lots\n")
    with pytest.raises(bench_times.TimesError):
        bench_times.runs(tmp_path)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.runs(tmp_path)


def test_a_bench_without_a_budget_fails(tmp_path):
    run(tmp_path, "drift", "tt", 60, cpu_min=1.0)
    with pytest.raises(bench_times.TimesError):
        bench_times.report(bench_times.runs(tmp_path))
