#!/usr/bin/env python3
"""Plot of the gm/ID tables at the three corners, written to doc/plots/gmid.png."""

import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8")
CORNERS = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}
LENGTH = "1"


def load(device, corner):
    path = TABLES / f"{device}_{corner}.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run tools/gmid.py first")
    curves = defaultdict(list)
    with open(path) as handle:
        for row in csv.DictReader(handle):
            curves[row["l_um"]].append(row)
    return curves


def main():
    figure, axes = plt.subplots(1, 3, figsize=(12, 3.6))
    for colour, device in zip(("C0", "C1", "C2"), DEVICES):
        for corner, style in CORNERS.items():
            rows = [r for r in load(device, corner)[LENGTH] if float(r["gm_id"]) > 2 and float(r["id_per_w_a_um"]) > 1e-9]
            gm_id = [float(r["gm_id"]) for r in rows]
            label = f"{device} {corner}"
            axes[0].semilogy(gm_id, [float(r["id_per_w_a_um"]) for r in rows], style, color=colour, label=label)
            axes[1].plot(gm_id, [float(r["gm_gds"]) for r in rows], style, color=colour)
            axes[2].semilogy(gm_id, [float(r["ft_hz"]) for r in rows], style, color=colour)
    for axis, name in zip(axes, ("I_D/W (A/um)", "gm/gds", "fT (Hz)")):
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_ylabel(name)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=6)
    figure.suptitle(f"L = {LENGTH} um, |VDS| = 0.6 V, from ngspice sweeps (tools/gmid.py)")
    figure.tight_layout()
    out = ROOT / "doc" / "plots" / "gmid.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
