"""Whole search from a supply ramp, then AC at the code reached, with the supply power of the same transient."""

import sys

import chip
import measure
import spice


def main():
    corner = spice.Corner()
    result = chip.whole_search(corner, "lock", power=True)
    errors = result["errors"]
    print(f"code = {result['code']}")
    print(f"done_us = {result['done_us']:.3f}")
    print(f"fo_mhz = {result['fo_hz'] / 1e6:.5f}")
    print(f"q_at_code = {result['q']:.4f}")
    print(f"gain_at_code = {result['gain']:.4f}")
    for node, error in errors.items():
        print(f"cm_{node}_mv = {error:.2f}")
    print(f"cm_error_mv = {max(errors['bp'], errors['lp']):.2f}")
    print(f"fo_err_pct = {measure.fo_error_pct(result['fo_hz']):.4f}")

    # step 2 tries bit 4 on top of what step 1 left of bit 5
    print(f"step2_code = {(result['code'] & 32) | 16}")
    print(f"step2_mw = {result['step2_mw']:.4f}")
    print(f"search_mw = {result['search_mw']:.4f}")
    print(f"normal_mw = {result['normal_mw']:.4f}")
    print(f"power_mw = {max(result['search_mw'], result['normal_mw']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
