"""Supply power from a whole search on transistors: the search's average, normal operation after done, and step 2."""

import sys

import chip
import spice


def main():
    corner = spice.Corner()
    release = chip.RELEASE_US
    search_us = chip.FULL_CYCLES * chip.CLK_PERIOD_NS * 1e-3
    step2_from, step2_to = chip.vote_windows(2)[1]
    step2_from -= chip.SETTLE_CYCLES * chip.CLK_PERIOD_NS * 1e-3
    after_from = release + search_us + 3
    after_to = after_from + 8
    control = (f"meas tran isearch avg i(vsupply) from={release}u to={release + search_us}u\n"
               f"meas tran istep2 avg i(vsupply) from={release + step2_from}u to={release + step2_to}u\n"
               f"meas tran inormal avg i(vsupply) from={after_from}u to={after_to}u")
    code, done_us, figures = chip.run_search(corner, "power_tran", margin_us=12, extra_control=control,
                                              saves=("vsupply#branch",))
    isearch, istep2, inormal = spice.need(figures, "isearch", "istep2", "inormal")
    search_mw, step2_mw, normal_mw = (-current * corner.vdd * 1e3 for current in (isearch, istep2, inormal))
    if min(search_mw, step2_mw, normal_mw) <= 0:
        raise spice.SimulationError(f"supply sinks current: {search_mw}, {step2_mw}, {normal_mw} mW")

    # step 2 tries bit 4 on top of what step 1 left of bit 5
    print(f"code = {code}")
    print(f"done_us = {done_us:.3f}")
    print(f"step2_code = {(code & 32) | 16}")
    print(f"step2_mw = {step2_mw:.4f}")
    print(f"search_mw = {search_mw:.4f}")
    print(f"normal_mw = {normal_mw:.4f}")
    print(f"total_mw = {max(search_mw, normal_mw):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
