"""Datasheet plots from the run folders of a sign-off run: bandpass response, f_o against code, noise density."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_cold_low_rc", "fast_hot")


def one(root, pattern):
    found = sorted(root.glob(pattern))
    if len(found) != 1:
        raise SystemExit(f"{len(found)} files match {root}/{pattern}, expected one")
    return found[0]


def response(path):
    table = measure.read_table(path, ["frequency", "hr", "hi"])
    return table["frequency"], table["hr"] + 1j * table["hi"]


def finish(fig, ax, path, xlabel, ylabel, title=None, legend_size=None):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=legend_size)
    if title:
        ax.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def bandpass_plot(root, out):
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for code in (0, 32, 63):
        freq, value = response(one(root, f"spec/model/tt/filter_{code:02d}/ac.txt"))
        ax.semilogx(freq / 1e6, 20 * np.log10(np.abs(value)), label=f"code {code}")
    ax.set_ylim(-40, 5)
    finish(fig, ax, out / "bandpass_tt.png", "frequency (MHz)", "bp / input (dB)",
           "bandpass response at tt, schematic with extracted integrators")


def tuning_plot(root, out):
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        table = measure.read_table(one(root, f"spec/model/{corner}/model_codes.txt"), ["code", "fo_hz"])
        # the model bench simulates only the codes that its searches visit
        line, = ax.plot(table["code"], table["fo_hz"] / 1e6, ".-", label=f"{corner}, model")
        codes, fo = [], []
        for code in (0, 32, 63):
            freq, value = response(one(root, f"spec/model/{corner}/filter_{code:02d}/ac.txt"))
            codes.append(code)
            fo.append(measure.bandpass(freq, value)["fo_hz"] / 1e6)
        ax.plot(codes, fo, "o", mfc="none", color=line.get_color())
    ax.axhline(1.0, color="gray", lw=0.8)
    finish(fig, ax, out / "fo_code.png", "code", "f_o (MHz)", "lines: model at the codes its searches visit, rings: transistor AC", 7)


def noise_plot(root, out):
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        # the noise row runs at 105 C, which names each folder after its corner
        path = one(root, f"spec/noise/{corner}_temp_*/noise/noise_density.txt")
        table = measure.read_table(path, ["frequency", "onoise_spectrum"])
        ax.semilogx(table["frequency"] / 1e6, 1e9 * table["onoise_spectrum"], label=path.parent.parent.name)
    finish(fig, ax, out / "noise_density.png", "frequency (MHz)", "bp output noise (nV/rtHz)", legend_size=7)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of a signoff run that holds the bench folders")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    bandpass_plot(args.run, args.out)
    tuning_plot(args.run, args.out)
    noise_plot(args.run, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
