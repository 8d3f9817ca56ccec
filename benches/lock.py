"""Whole search from a supply ramp, then AC at the code reached."""

import sys

import chip
import measure
import search
import spice


def main():
    corner = spice.Corner()
    steps = 6
    code, done_us, figures = chip.run_search(corner, "lock_tran", extra_control=chip.common_mode_control(steps),
                                          saves=chip.COMMON_MODE_SAVES)
    errors = chip.common_mode_errors(figures, steps)
    result = search.bandpass_at(corner, code, "lock_ac")
    print(f"code = {code}")
    print(f"done_us = {done_us:.3f}")
    print(f"fo_mhz = {result['fo_hz'] / 1e6:.5f}")
    print(f"q_at_code = {result['q']:.4f}")
    print(f"gain_at_code = {result['gain']:.4f}")
    for node, error in errors.items():
        print(f"cm_{node}_mv = {error:.2f}")
    print(f"cm_error_mv = {max(errors['bp'], errors['lp']):.2f}")
    print(f"fo_err_pct = {measure.fo_error_pct(result['fo_hz']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
