"""AC search for bits 5 to 2, test-mode searches for bits 1 and 0, AC at the code reached."""

import sys

import chip
import measure
import search
import spice


def main():
    corner = spice.Corner()

    group, _ = search.ac_search(corner, bits=(5, 4, 3, 2), label="group")
    code, done_us, _ = chip.run_search(corner, "test_mode", test_code=group)
    if code >> 2 != group >> 2:
        raise spice.SimulationError(f"test mode from {group} changed bits 5 to 2 (ended at {code})")

    # a comparator that never decides keeps every bit, so the group below must keep
    # both bits and the group above must clear bit 1 (its bit 0 trial may sit inside
    # the harmonic bias of the lock point)
    ends = [code]
    failures = 0
    if group >= 4:
        below, _, _ = chip.run_search(corner, "test_mode_below", test_code=group - 4)
        ends.append(below)
        failures += below != group - 1
        print(f"code_from_below = {below}")
    if group <= 55:
        above, _, _ = chip.run_search(corner, "test_mode_above", test_code=group + 4)
        ends.append(above)
        failures += bool(above & 2)
        print(f"code_from_above = {above}")

    results = {c: search.bandpass_at(corner, c, f"ac_{c:02d}") for c in sorted(set(ends))}
    error = measure.worst([measure.fo_error_pct(results[c]["fo_hz"]) for c in (ends if failures else [code])], "max")

    for edge in (0, 63):
        print(f"fo_code{edge}_mhz = {search.bandpass_at(corner, edge, f'ac_edge_{edge:02d}')['fo_hz'] / 1e6:.5f}")
    print(f"group_code = {group}")
    print(f"code = {code}")
    print(f"done_us = {done_us:.3f}")
    print(f"direction_failures = {failures}")
    print(f"fo_mhz = {results[code]['fo_hz'] / 1e6:.5f}")
    print(f"q = {results[code]['q']:.4f}")
    print(f"gain = {results[code]['gain']:.4f}")
    print(f"fo_err_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
