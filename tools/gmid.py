#!/usr/bin/env python3
"""gm/ID, gm/gds and fT tables of the kit's devices from ngspice sweeps."""

import argparse
import concurrent.futures
import csv
import math
import os
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "arbitune.limits.toml"

DEVICES = {
    "nfet_01v8_lvt": {"polarity": 1, "lengths": [0.35, 0.5, 1, 2, 4]},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.35, 0.5, 1, 2, 4]},
    "nfet_01v8": {"polarity": 1, "lengths": [0.15, 0.5, 1, 2]},
}
WIDTH = 10.0
VDS = 0.6
VGS_STEP = 0.01
COLUMNS = ["device", "corner", "l_um", "vgs", "vds", "id_per_w_a_um", "gm_id", "gm_gds", "ft_hz", "vth"]


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: c for c in table["corner"]}


def deck(device, corner, length):
    sign = DEVICES[device]["polarity"]
    model = f"sky130_fd_pr__{device}"
    inner = f"@m.xm1.m{model}"
    ad = 0.29 * WIDTH
    pd = 2 * (WIDTH + 0.29)
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    vector = " ".join(f"{inner}[{p}]" for p in ("id", "gm", "gds", "cgg", "vth"))
    return f"""gm/ID sweep {device} {corner['name']} l={length}
.lib {lib} {corner['process']}
.temp {corner['temp']}
xm1 d g 0 0 {model} w={WIDTH} l={length} nf=1 ad={ad} as={ad} pd={pd} ps={pd}
vd d 0 {sign * VDS}
vg g 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(g) {vector}
dc vg 0 {sign * 1.8} {sign * VGS_STEP}
wrdata sweep.txt v(g) {vector}
.endc
.end
"""


def run_one(device, corner, length):
    with tempfile.TemporaryDirectory() as work:
        Path(work, "sweep.sp").write_text(deck(device, corner, length))
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
        table = Path(work, "sweep.txt")
        if result.returncode != 0 or not table.exists():
            raise RuntimeError(f"ngspice failed for {device} {corner['name']} l={length}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        lines = table.read_text().split("\n")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        vgs, current, gm, gds, cgg, vth = (abs(float(x)) for x in fields[1:7])
        if current <= 0 or gm <= 0 or gds <= 0 or cgg <= 0:
            continue
        rows.append({
            "device": device, "corner": corner["name"], "l_um": length,
            "vgs": round(vgs, 4), "vds": VDS,
            "id_per_w_a_um": current / WIDTH, "gm_id": gm / current,
            "gm_gds": gm / gds, "ft_hz": gm / (2 * math.pi * cgg), "vth": vth,
        })
    if len(rows) < 100:
        raise RuntimeError(f"sweep of {device} {corner['name']} l={length} gave {len(rows)} points")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid"))
    # one ngspice run a core; nothing else runs while the tables are built
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    tasks = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for device, info in DEVICES.items():
            for corner in corners().values():
                for length in info["lengths"]:
                    tasks[(device, corner["name"], length)] = pool.submit(run_one, device, corner, length)
        results = {key: task.result() for key, task in tasks.items()}

    for device in DEVICES:
        for name in corners():
            path = out / f"{device}_{name}.csv"
            with open(path, "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=COLUMNS)
                writer.writeheader()
                for (dev, corner, _), rows in sorted(results.items()):
                    if dev == device and corner == name:
                        writer.writerows(rows)
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
