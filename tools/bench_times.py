"""Wall and CPU minutes of every bench run under sign-off folders, against each bench's CPU budget.

A run's wall time runs from its command file to its log's last write. A command bench prints its own
CPU time (bench_cpu_min: its process and every ngspice run that it waited for); a deck bench is one
ngspice thread, so its CPU time is taken as its wall time. Runs under a fault's folder count against
that fault. The budgets sum to 240 CPU-minutes for the whole of .ci/run, what a 2-core machine gives
CI in its 120 minutes, and the part that no bench holds (setup, pytest, extraction and the checks) is
what the total leaves.

    python3 tools/bench_times.py build/signoff/arbitune build/signoff/integrator --total-cpu-min 200
"""

import argparse
import re
import sys
from pathlib import Path

# CPU minutes for all of a bench's runs in one .ci/run
BUDGET = {
    "model": 80,
    "trim": 60,
    "hd3": 36,
    "lock": 12,
    "ac": 11,
    "decks": 10,
    "noise": 4,
    "flow": 4,
    "logic": 2,
    "fault fourth_ga0": 12,
    "fault cmamp_mirror_long": 2,
    "fault vote_sign": 1,
    "other": 6,
}
DECKS = ("vsbuf_loop", "cmfb_loop", "bias_start", "integrator_phase", "integrator_row")
LOGIC = ("logic", "reset")
CPU = re.compile(r"^bench_cpu_min\s*=\s*([0-9.]+)\s*$", re.MULTILINE)
POINT = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")


class TimesError(ValueError):
    pass


def runs(folder):
    """(fault, bench, point, wall, cpu) for every bench run under a sign-off folder."""
    found = []
    for command in sorted(Path(folder).rglob("spec/*/*/*.log.cmd")):
        log = command.with_suffix("")
        point, bench = command.parent.name, command.parent.parent.name
        if not log.is_file():
            raise TimesError(f"{command} has no log: the run did not end")
        wall = (log.stat().st_mtime - command.stat().st_mtime) / 60
        cpu = CPU.findall(log.read_text(errors="replace"))
        if command.name == "command.log.cmd" and not cpu:
            raise TimesError(f"{log} prints no bench_cpu_min")
        fault = next((part.parent.name for part in command.parents if part.name == "run" and part.parent.parent.name == "faults"), None)
        found.append((fault, bench, point, wall, float(cpu[-1]) if cpu else wall))
    if not found:
        raise TimesError(f"no bench runs under {folder}")
    return found


def group(fault, bench):
    if fault:
        return f"fault {fault}"
    if bench in DECKS:
        return "decks"
    if bench in LOGIC:
        return "logic"
    return bench


def rows(found):
    """One row a bench and corner, the samples together: (group, bench, where, runs, longest wall, CPU)."""
    table = {}
    for fault, bench, point, wall, cpu in found:
        match = POINT.match(point)
        where = match["corner"] + (" samples" if match["sample"] else "")
        key = (group(fault, bench), bench, where)
        count, longest, total = table.get(key, (0, 0.0, 0.0))
        table[key] = (count + 1, max(longest, wall), total + cpu)
    return [(*key, *value) for key, value in table.items()]


def report(found, total_cpu=None):
    """The runs a bench and corner, then each budget line against its budget, as two reST tables."""
    lines = [".. csv-table::", '   :header: "budget line", "bench", "corner", "runs", "longest run, wall min", "CPU min"', ""]
    table = rows(found)
    for line, bench, where, count, longest, cpu in sorted(table, key=lambda row: (list(BUDGET).index(row[0]) if row[0] in BUDGET else 99, row[1], row[2])):
        lines.append(f"   {line}, {bench}, {where}, {count}, {longest:.1f}, {cpu:.1f}")
    used = {}
    for line, _, _, _, _, cpu in table:
        used[line] = used.get(line, 0.0) + cpu
    unknown = sorted(set(used) - set(BUDGET))
    if unknown:
        raise TimesError(f"no budget for {', '.join(unknown)}")
    if total_cpu is not None:
        used["other"] = total_cpu - sum(used.values())
        if used["other"] < 0:
            raise TimesError(f"the benches used {sum(used.values()):.1f} CPU minutes, more than the total {total_cpu}")
    lines += ["", ".. csv-table::", '   :header: "budget line", "CPU min used", "budget, CPU min"', ""]
    for line, budget in BUDGET.items():
        value = f"{used[line]:.1f}" if line in used else "not measured"
        lines.append(f"   {line}, {value}, {budget}")
    summed = f"{sum(used.values()):.1f}" + ("" if total_cpu is not None else " (benches only)")
    lines.append(f"   total, {summed}, {sum(BUDGET.values())}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", type=Path)
    parser.add_argument("--total-cpu-min", type=float, help="user plus system minutes of the whole .ci/run")
    args = parser.parse_args(argv)
    found = [run for folder in args.folders for run in runs(folder)]
    sys.stdout.write(report(found, args.total_cpu_min))
    return 0


if __name__ == "__main__":
    sys.exit(main())
