"""AC search for bits 5 to 2, test-mode searches for bits 1 and 0, AC at the code reached, and at the
extreme corners the whole search beside them."""

import concurrent.futures
import sys

import chip
import measure
import search
import spice


# signoff starts a project row's runs only after every locked row's, so the whole search at the
# extreme corners runs here, from the start, rather than in the lock bench
WHOLE_SEARCH_CORNERS = ("slow_cold", "slow_cold_low_rc", "fast_hot")


def main():
    corner = spice.Corner()
    whole = None
    if corner.name in WHOLE_SEARCH_CORNERS:
        whole_pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
        whole = whole_pool.submit(chip.whole_search, corner, "search")

    group, _ = search.ac_search(corner, bits=(5, 4, 3, 2), label="group")

    starts = {"test_mode": group}
    if group >= 4:
        starts["test_mode_below"] = group - 4
    if group <= 55:
        starts["test_mode_above"] = group + 4
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(starts)) as pool:
        # the test-mode search from the searched group also measures the square wave and the
        # node common modes over its two vote windows
        measured = chip.square_wave_control() + "\n" + chip.common_mode_control(2)
        runs = {name: pool.submit(chip.run_search, corner, name, test_code=start,
                                  extra_control=measured if name == "test_mode" else "",
                                  saves=chip.SQUARE_WAVE_SAVES + chip.COMMON_MODE_SAVES if name == "test_mode" else ())
                for name, start in starts.items()}
        searches = {name: run.result()[:2] for name, run in runs.items()}
    vsq_step, sq_delay = chip.square_wave_figures(corner, "test_mode", runs["test_mode"].result()[2])
    test_errors = chip.common_mode_errors(runs["test_mode"].result()[2], 2)

    code, done_us = searches["test_mode"]
    if code >> 2 != group >> 2:
        raise spice.SimulationError(f"test mode from {group} changed bits 5 to 2 (ended at {code})")
    below = searches.get("test_mode_below", (None,))[0]
    above = searches.get("test_mode_above", (None,))[0]
    failures = measure.direction_failures(group, below, above)
    for name, value in (("below", below), ("above", above)):
        if value is not None:
            print(f"code_from_{name} = {value}")
    ends = [end for end, _ in searches.values()]

    fixed = (0, 32, 63)
    results = {c: search.bandpass_at(corner, c, f"ac_{c:02d}") for c in sorted(set(ends) | set(fixed))}
    error = measure.worst([measure.fo_error_pct(results[c]["fo_hz"]) for c in (ends if failures else [code])], "max")

    for c in fixed:
        print(f"fo_code{c}_mhz = {results[c]['fo_hz'] / 1e6:.5f}")
    print(f"vsq_step_mv = {1e3 * vsq_step:.2f}")
    print(f"sq_delay_ns = {1e9 * sq_delay:.3f}")
    print(f"group_code = {group}")
    print(f"code = {code}")
    print(f"done_us = {done_us:.3f}")
    print(f"direction_failures = {failures}")
    for node, value in test_errors.items():
        print(f"test_cm_{node}_mv = {value:.2f}")
    print(f"test_cm_error_mv = {max(test_errors['bp'], test_errors['lp']):.2f}")
    print(f"fo_mhz = {results[code]['fo_hz'] / 1e6:.5f}")
    print(f"q = {results[code]['q']:.4f}")
    print(f"gain = {results[code]['gain']:.4f}")
    print(f"fo_err_pct = {error:.4f}")

    if whole is not None:
        result = whole.result()
        whole_pool.shutdown()
        print(f"search_code = {result['code']}")
        print(f"search_done_us = {result['done_us']:.3f}")
        print(f"search_fo_mhz = {result['fo_hz'] / 1e6:.5f}")
        for node, error in result["errors"].items():
            print(f"search_cm_{node}_mv = {error:.2f}")
        print(f"search_cm_error_mv = {max(result['errors']['bp'], result['errors']['lp']):.2f}")
        print(f"search_fo_err_pct = {measure.fo_error_pct(result['fo_hz']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
