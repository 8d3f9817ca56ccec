import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402

FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
OUTPUTS = ("logs", "objects", "reports", "results")

# slow with the kit's largest RC, fast with its smallest
RC_RULES = {"slow": "max", "fast": "min"}

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path.name} is missing")
    return path.read_text()


def worst_slack(text):
    """Worst slack over the paths of one report_checks report."""
    starts = len(re.findall(r"^Startpoint: ", text, re.MULTILINE))
    lines = [line for line in text.splitlines() if "slack (" in line]
    if not starts or len(lines) != starts:
        raise ReportError(f"{starts} paths and {len(lines)} slack lines")
    slacks = []
    for line in lines:
        found = re.fullmatch(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*", line)
        if not found:
            raise ReportError(f"unread slack line: {line.strip()}")
        slack = float(found.group(1))
        if (found.group(2) == "MET") != (slack >= 0):
            raise ReportError(f"slack and verdict disagree: {line.strip()}")
        slacks.append(slack)
    return min(slacks)


def unannotated(text):
    """Drivers that report_parasitic_annotation -report_unannotated lists."""
    lines = text.splitlines()
    counts = [index for index, line in enumerate(lines) if re.fullmatch(r"Found \d+ unannotated drivers\.", line)]
    partial = [line for line in lines if re.fullmatch(r"Found \d+ partially unannotated drivers\.", line)]
    if len(counts) != 1 or len(partial) != 1:
        raise ReportError("no annotation summary")
    if partial[0].split()[1] != "0":
        raise ReportError(partial[0])
    first = counts[0]
    count = int(lines[first].split()[1])
    names = [line.strip() for line in lines[first + 1:first + 1 + count]]
    if len(names) != count or not all(names) or any(" " in name for name in names):
        raise ReportError(f"expected {count} unannotated drivers")
    return names


def one_number(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} matches where one was expected")
    return float(found[0])


def run(command, log, env, folder):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=folder, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text().splitlines()[-30:])
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")


def flow_variables(make, env, folder, names):
    result = subprocess.run(make + [f"print-{name}" for name in names], cwd=folder, env=env,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"make print failed: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names and value.strip():
            values[name] = value.split()
    missing = sorted(set(names) - set(values))
    if missing:
        raise RuntimeError(f"the flow does not set {', '.join(missing)}")
    return values


def corner_timing(corner, env, threads, folder, reports):
    log = reports / f"timing_{corner}.log"
    run(["openroad", "-no_init", "-threads", str(threads), "-exit", str(FLOW / "timing.tcl")], log, env, folder)
    prefix = reports / corner

    floating = set(read_report(f"{prefix}_floating.txt").split())
    bare = [name for name in unannotated(read_report(f"{prefix}_annotation.rpt")) if name not in floating]
    if bare:
        raise ReportError(f"{corner}: nets without parasitics: {' '.join(bare)}")
    check = read_report(f"{prefix}_check.rpt").strip()
    if check:
        raise ReportError(f"{corner}: check_setup reports\n{check}")

    return (worst_slack(read_report(f"{prefix}_setup.rpt")),
            worst_slack(read_report(f"{prefix}_hold.rpt")))


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise RuntimeError(f"{name} is not set")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    if folder.is_relative_to(Path(os.environ["FLOW_HOME"]).resolve()):
        raise RuntimeError(f"{folder} lies inside FLOW_HOME")
    folder.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        shutil.rmtree(folder / name, ignore_errors=True)
    reports = folder / "checks"
    shutil.rmtree(reports, ignore_errors=True)
    reports.mkdir()

    threads = min(2, os.cpu_count() or 1)
    env = dict(os.environ, WORK_HOME=str(folder))
    # yosys-abc hangs under a long TMPDIR
    env["TMPDIR"] = "/tmp"
    make = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={threads}"]

    start = time.monotonic()
    run(make, folder / "flow.log", env, folder)
    flow_minutes = (time.monotonic() - start) / 60

    variables = flow_variables(make, env, folder, ["RESULTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    final = (folder / variables["RESULTS_DIR"][0] / "6_final.odb").resolve()
    if not final.is_file():
        raise RuntimeError(f"the flow left no {final}")
    env.update(FINAL_ODB=str(final), REPORTS=str(reports), SDC=str(FLOW / "tuner.sdc"))

    checks_log = reports / "checks.log"
    run(["openroad", "-no_init", "-threads", str(threads), "-exit", str(FLOW / "checks.tcl")], checks_log, env, folder)
    checks = read_report(checks_log)
    antenna = int(one_number(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", checks, "antenna nets"))
    drc = int(one_number(r"^drc markers: (\d+)$", checks, "DRC markers"))
    cells = int(one_number(r"^cells: (\d+)$", checks, "cells"))
    cell_area = one_number(rf"^cell area: ({NUMBER})$", checks, "cell area")
    die_area = one_number(rf"^die area: ({NUMBER})$", checks, "die area")

    slacks = {}
    for corner, rc in RC_RULES.items():
        rules = Path(env["PDK_ROOT"]) / f"sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre"
        corner_env = dict(env, CORNER=corner, RC_RULES=str(rules),
                          LIBERTY=" ".join(variables[f"{corner.upper()}_LIB_FILES"]))
        slacks[corner] = corner_timing(corner, corner_env, threads, folder, reports)

    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {cell_area:.1f}")
    print(f"die_area_um2 = {die_area:.1f}")
    print(f"flow_minutes = {flow_minutes:.2f}")
    spice.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(main())
