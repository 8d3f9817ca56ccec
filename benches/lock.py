"""Whole search from a supply ramp, then AC at the code reached."""

import sys

import chip
import spice


def main():
    corner = spice.Corner()
    result = chip.whole_search(corner, "lock")
    chip.print_whole_search(result)
    print(f"q_at_code = {result['q']:.4f}")
    print(f"gain_at_code = {result['gain']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
