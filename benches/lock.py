"""Whole search from a supply ramp, then AC at the code reached and at each step's trial code, with the
supply power of the same transient."""

import sys

import chip
import measure
import spice


def main():
    corner = spice.Corner()
    result = chip.whole_search(corner, "lock", power=True)
    chip.print_whole_search(result)
    print(f"q_at_code = {result['q']:.4f}")
    print(f"gain_at_code = {result['gain']:.4f}")
    print(f"direction_failures = {result['direction_failures']}")
    print(f"fo_err_pct = {measure.fo_error_pct(result['fo_hz']):.4f}")

    # step 2 tries bit 4 on top of what step 1 left of bit 5
    print(f"step2_mw = {result['step2_mw']:.4f}")
    print(f"search_mw = {result['search_mw']:.4f}")
    print(f"normal_mw = {result['normal_mw']:.4f}")
    print(f"power_mw = {max(result['search_mw'], result['normal_mw']):.4f}")
    spice.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(main())
