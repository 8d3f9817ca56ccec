"""AC search on all six bits, then AC at the code found, with and without the output load."""

import sys

import measure
import search
import spice


def main():
    corner = spice.Corner()
    code, _ = search.ac_search(corner, label="search")
    loaded = search.bandpass_at(corner, code, "ac_loaded")
    unloaded = search.bandpass_at(corner, code, "ac_unloaded", load_f=0.0)
    point = search.operating_point(corner, code, "op", {
        **search.COMMON_MODES,
        "bp_offset_mv": "1000*(v(bpp) - v(bpn))",
    })
    print(f"code = {code}")
    print(f"fo_mhz = {loaded['fo_hz'] / 1e6:.5f}")
    print(f"fo_err_pct = {measure.fo_error_pct(loaded['fo_hz']):.4f}")
    print(f"gain = {loaded['gain']:.4f}")
    for key, value in point.items():
        print(f"{key} = {value:.3f}")
    print(f"cm_error_mv = {max(abs(point['cm_bp_mv']), abs(point['cm_lp_mv'])):.3f}")
    print(f"q_unloaded = {unloaded['q']:.4f}")
    print(f"q = {loaded['q']:.4f}")
    spice.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(main())
