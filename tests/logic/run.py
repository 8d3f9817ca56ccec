import os
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TESTS = ("full_search", "test_mode", "mid_search_reset", "vote_signs")

sys.path[:0] = [str(ROOT), str(HERE), str(ROOT / "benches")]

import results  # noqa: E402
import spice  # noqa: E402


class BenchError(Exception):
    pass


def tail(path, lines=40):
    if path.is_file():
        print("".join(path.read_text(errors="replace").splitlines(True)[-lines:]), file=sys.stderr)


def simulate(work):
    try:
        from cocotb_tools.check_results import get_results
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not importable ({error})") from None
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp is not on PATH")

    checks = work / "checks.txt"
    checks.unlink(missing_ok=True)
    runner = get_runner("icarus")
    build_log, sim_log = work / "build.log", work / "sim.log"
    try:
        runner.build(sources=[ROOT / "rtl" / "tuner.sv"], hdl_toplevel="tuner", build_dir=work / "sim_build",
                     always=True, log_file=build_log)
    except (RuntimeError, SystemExit) as error:
        tail(build_log)
        raise BenchError(f"the RTL did not compile ({error})") from None
    try:
        xml = runner.test(test_module="tuner_bench", hdl_toplevel="tuner", build_dir=work / "sim_build",
                          test_dir=work, extra_env={"LOGIC_CHECKS": str(checks)}, seed=1, log_file=sim_log)
        tests, failed = get_results(Path(xml))
    except (RuntimeError, SystemExit) as error:
        tail(sim_log)
        raise BenchError(f"the simulation did not finish ({error})") from None
    if failed or tests != len(TESTS):
        tail(sim_log)
        raise BenchError(f"{failed} of {tests} cocotb tests crashed, {len(TESTS)} expected")
    if not checks.is_file():
        raise BenchError(f"{checks} was not written")
    return results.parse(checks.read_text(), TESTS)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        summary = simulate(work)
    except (BenchError, results.ResultError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for message in summary.failures:
        print(f"failed: {message}")
    print(f"checks = {summary.checks}")
    print(f"failures = {len(summary.failures)}")
    print(f"done_us = {summary.worst_done_us:.3f}")
    spice.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(main())
