"""Supply power from a whole-circuit transient, during a search and after done."""

import sys

import chip
import spice

GROUP = 32


def main():
    corner = spice.Corner()
    search_from = chip.RELEASE_US + 20
    search_to = chip.RELEASE_US + 34
    after_from = chip.RELEASE_US + chip.TEST_CYCLES * chip.CLK_PERIOD_NS * 1e-3 + 3
    after_to = after_from + 8
    control = (f"meas tran isearch avg i(vsupply) from={search_from}u to={search_to}u\n"
               f"meas tran inormal avg i(vsupply) from={after_from}u to={after_to}u")
    code, done_us, figures = chip.run_search(corner, "power_tran", test_code=GROUP, margin_us=12, extra_control=control)
    isearch, inormal = spice.need(figures, "isearch", "inormal")
    search_mw = -isearch * corner.vdd * 1e3
    normal_mw = -inormal * corner.vdd * 1e3
    if search_mw <= 0 or normal_mw <= 0:
        raise spice.SimulationError(f"supply sinks current: {search_mw} mW, {normal_mw} mW")
    print(f"code = {code}")
    print(f"done_us = {done_us:.3f}")
    print(f"search_mw = {search_mw:.4f}")
    print(f"normal_mw = {normal_mw:.4f}")
    print(f"total_mw = {max(search_mw, normal_mw):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
