"""AC search, then a 200 mVpp differential sine at f_o with the code frozen."""

import sys

import measure
import search
import spice

AMPLITUDE = 0.05
SETTLE_PERIODS = 16
MEASURE_PERIODS = 4


def main():
    corner = spice.Corner()
    code, _ = search.ac_search(corner, label="search")
    fo = search.bandpass_at(corner, code, "ac")["fo_hz"]

    # each side swings 50 mV peak, so the differential input is 200 mVpp
    sources = (f"vsourcep sourcep vcm sin(0 {AMPLITUDE} {fo})\n"
               f"vsourcen sourcen vcm sin(0 {-AMPLITUDE} {fo})")
    period = 1 / fo
    stop = (SETTLE_PERIODS + MEASURE_PERIODS) * period
    deck = search.core_bench(corner, code, sources=sources) + f"""
.control
tran {period / 400} {stop} 0 {period / 200}
let response = v(bpp) - v(bpn)
set wr_singlescale
set wr_vecnames
wrdata sine.txt response
.endc
.end
"""
    _, folder = spice.run(corner, "sine", deck)
    table = measure.read_table(folder / "sine.txt", ["time", "response"])
    amplitude = measure.harmonics(table["time"], table["response"], fo, MEASURE_PERIODS)
    print(f"code = {code}")
    print(f"fo_mhz = {fo / 1e6:.5f}")
    print(f"bp_fundamental_mvpp = {2e3 * amplitude[1]:.2f}")
    print(f"hd3_dbc = {measure.hd3_dbc(table['time'], table['response'], fo, MEASURE_PERIODS):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
