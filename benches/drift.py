"""AC search at the corner, then f_o with the code frozen over temperature and supply."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import measure
import search
import spice

TEMPERATURES = (-40.0, 27.0, 105.0)
SUPPLIES = (1.7, 1.8, 1.9)
TARGET_HZ = 1e6
ANALYSIS_TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


def label(temp, vdd):
    sign = "m" if temp < 0 else ""
    return f"{sign}{abs(temp):g}c_{vdd:.1f}".replace(".", "v")


def frozen_deck(corner, code, temp, vdd):
    # the overrides follow the header, and ngspice keeps the last .temp and .param vdd,
    # so the corner's process and passives stay while the kit's models see temp
    overrides = f".temp {temp:g}\n.param vdd={vdd:g}"
    supply = 'let supply_v = @vsupply[dc]\necho "supply_v = $&supply_v"\n'
    return search.core_bench(corner, code, extra=overrides) + search.ac_control(extra=supply)


def analysis_temperatures(log):
    found = [float(value) for value in ANALYSIS_TEMPERATURE.findall(log)]
    if not found:
        raise measure.MeasureError("the log names no analysis temperature")
    return found


def check_conditions(log, figures, temp, vdd):
    seen = analysis_temperatures(log)
    if any(abs(value - temp) > 1e-6 for value in seen):
        raise spice.SimulationError(f"analysis ran at {seen} C, not {temp:g} C")
    supply, = spice.need(figures, "supply_v")
    if abs(supply - vdd) > 1e-9:
        raise spice.SimulationError(f"supply source at {supply} V, not {vdd:g} V")


def frozen_fo(corner, code, temp, vdd):
    name = f"frozen_{label(temp, vdd)}"
    figures, folder = spice.run(corner, name, frozen_deck(corner, code, temp, vdd))
    check_conditions((folder / f"{name}.log").read_text(), figures, temp, vdd)
    table = measure.read_table(folder / "ac.txt", ["frequency", "hr", "hi"])
    return measure.bandpass(table["frequency"], table["hr"] + 1j * table["hi"])["fo_hz"]


def drift_summary(fo_by_point, fo_trim_hz, target_hz=TARGET_HZ):
    """Worst error and drift over a grid of (temp, vdd) points, in percent.

    temp_change_pct is the largest f_o spread over temperature at one supply,
    supply_change_pct the largest over supply at one temperature, both of the
    trim point's f_o.
    """
    if not (math.isfinite(fo_trim_hz) and fo_trim_hz > 0):
        raise measure.MeasureError(f"trim point f_o of {fo_trim_hz} Hz")
    temps = sorted({temp for temp, _ in fo_by_point})
    supplies = sorted({vdd for _, vdd in fo_by_point})
    if len(temps) < 2 or len(supplies) < 2:
        raise measure.MeasureError("the grid needs two temperatures and two supplies at least")
    missing = [(t, v) for t in temps for v in supplies if (t, v) not in fo_by_point]
    if missing:
        raise measure.MeasureError(f"no f_o at {missing}")
    errors = [measure.fo_error_pct(fo, target_hz) for fo in fo_by_point.values()]
    drifts = [100 * (fo / fo_trim_hz - 1) for fo in fo_by_point.values()]

    def spread(values):
        values = list(values)
        return 100 * (measure.worst(values, "max") - measure.worst(values, "min")) / fo_trim_hz

    return {
        "fo_err_worst_pct": measure.worst(errors, "max"),
        "drift_worst_pct": measure.worst([abs(d) for d in drifts], "max"),
        "drift_min_pct": measure.worst(drifts, "min"),
        "drift_max_pct": measure.worst(drifts, "max"),
        "temp_change_pct": max(spread(fo_by_point[(t, v)] for t in temps) for v in supplies),
        "supply_change_pct": max(spread(fo_by_point[(t, v)] for v in supplies) for t in temps),
    }


def main():
    corner = spice.Corner()
    # signoff starts the corners together, so one deck at a time keeps a corner to one core
    threads = int(os.environ.get("DRIFT_THREADS", "1"))
    if threads < 1:
        raise ValueError(f"DRIFT_THREADS of {threads}")

    # the AC search on all six bits stands in for the test-mode transient, which
    # takes about 13 minutes of one core at each corner
    code, _ = search.ac_search(corner, label="search")
    fo_trim = search.bandpass_at(corner, code, "trim_point")["fo_hz"]

    points = [(temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES]
    with ThreadPoolExecutor(max_workers=threads) as pool:
        results = list(pool.map(lambda point: frozen_fo(corner, code, *point), points))
    fo_by_point = dict(zip(points, results))
    summary = drift_summary(fo_by_point, fo_trim)

    print(f"code = {code}")
    print(f"fo_trim_mhz = {fo_trim / 1e6:.5f}")
    print(f"fo_trim_err_pct = {measure.fo_error_pct(fo_trim):.4f}")
    for (temp, vdd), fo in fo_by_point.items():
        print(f"fo_mhz_{label(temp, vdd)} = {fo / 1e6:.5f}")
        print(f"fo_err_pct_{label(temp, vdd)} = {measure.fo_error_pct(fo):.4f}")
    for key, value in summary.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
