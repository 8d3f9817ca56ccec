"""AC search, then a 200 mVpp differential sine at f_o with the code frozen: its third harmonic, and
beside it the units' margins and the node common modes under the sine and the square waves."""

import sys

import lockpoint
import margins
import measure
import search
import spice

RESPONSE = """let response = v(bpp) - v(bpn)
set wr_singlescale
set wr_vecnames
wrdata sine.txt response"""


def main():
    corner = spice.Corner()
    code, _ = search.ac_search(corner, label="search")
    fo = search.bandpass_at(corner, code, "ac")["fo_hz"]
    print(f"code = {code}")
    print(f"fo_mhz = {fo / 1e6:.5f}")
    sample = margins.headroom(corner, code, fo, sine_after=RESPONSE)

    table = measure.read_table(corner.folder / "sine" / "sine.txt", ["time", "response"])
    amplitude = measure.harmonics(table["time"], table["response"], fo, search.SINE_MEASURE_PERIODS)
    print(f"bp_fundamental_mvpp = {2e3 * amplitude[1]:.2f}")
    print(f"hd3_dbc = {measure.hd3_dbc(table['time'], table['response'], fo, search.SINE_MEASURE_PERIODS):.2f}",
          flush=True)

    samples, fo_by_code = {code: sample}, {code: fo}
    lockpoint.report(samples, fo_by_code, *lockpoint.find(corner, samples, fo_by_code))
    spice.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(main())
