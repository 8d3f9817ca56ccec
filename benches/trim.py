"""AC search for bits 5 to 2, the test-mode search for bits 1 and 0, AC at the code reached, and at every
corner but tt the whole search beside them, with each of its decisions checked against AC."""

import concurrent.futures
import sys

import chip
import measure
import search
import spice


# signoff starts a project row's runs only after every locked row's, so the whole search at the
# other corners (and at the crossings) runs here, from the start, rather than in the lock bench,
# which runs it at tt
LOCK_CORNER = "tt"


def test_mode(corner):
    """The AC search for the group, then test mode from it, which also measures the square wave and
    the node common modes over its two vote windows."""
    group, _ = search.ac_search(corner, bits=(5, 4, 3, 2), label="group")
    measured = chip.square_wave_control() + "\n" + chip.common_mode_control(2)
    code, done_us, figures = chip.run_search(corner, "test_mode", test_code=group, extra_control=measured,
                                             saves=chip.SQUARE_WAVE_SAVES + chip.COMMON_MODE_SAVES)
    if code >> 2 != group >> 2:
        raise spice.SimulationError(f"test mode from {group} changed bits 5 to 2 (ended at {code})")
    vsq_step, sq_delay = chip.square_wave_figures(corner, "test_mode", figures)
    return {"group": group, "code": code, "done_us": done_us, "vsq_step": vsq_step, "sq_delay": sq_delay,
            "errors": chip.common_mode_errors(figures, 2)}


def main():
    corner = spice.Corner()
    # within the bench's share of the cores, the longest transient first
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.share()) as pool:
        whole = pool.submit(chip.whole_search, corner, "search") if corner.name != LOCK_CORNER else None
        trimmed = pool.submit(test_mode, corner)
        trimmed = trimmed.result()
        whole = whole.result() if whole else None

    code = trimmed["code"]
    fixed = (0, 32, 63)
    results = {c: search.bandpass_at(corner, c, f"ac_{c:02d}") for c in sorted({code, *fixed})}
    ends = [code]
    if whole is not None and whole["direction_failures"]:
        # a comparator that decides wrongly where f_o is far from 1 MHz fails fo_trim too, by the
        # worse of the two searches' ends
        ends.append(whole["code"])
        results.setdefault(whole["code"], {"fo_hz": whole["fo_hz"]})
    error = measure.worst([measure.fo_error_pct(results[c]["fo_hz"]) for c in ends], "max")

    for c in fixed:
        print(f"fo_code{c}_mhz = {results[c]['fo_hz'] / 1e6:.5f}")
    print(f"vsq_step_mv = {1e3 * trimmed['vsq_step']:.2f}")
    print(f"sq_delay_ns = {1e9 * trimmed['sq_delay']:.3f}")
    print(f"group_code = {trimmed['group']}")
    print(f"code = {code}")
    print(f"done_us = {trimmed['done_us']:.3f}")
    for node, value in trimmed["errors"].items():
        print(f"test_cm_{node}_mv = {value:.2f}")
    print(f"test_cm_error_mv = {max(trimmed['errors']['bp'], trimmed['errors']['lp']):.2f}")
    print(f"fo_mhz = {results[code]['fo_hz'] / 1e6:.5f}")
    print(f"q = {results[code]['q']:.4f}")
    print(f"gain = {results[code]['gain']:.4f}")
    print(f"fo_err_pct = {error:.4f}")

    if whole is not None:
        chip.print_whole_search(whole, "search_")
        print(f"direction_failures = {whole['direction_failures']}")
        print(f"search_fo_err_pct = {measure.fo_error_pct(whole['fo_hz']):.4f}")
    spice.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(main())
