"""AC search, then .noise of the differential bandpass output from 0.5 to 2 MHz."""

import sys

import search
import spice


def main():
    corner = spice.Corner()
    code, _ = search.ac_search(corner, label="search")

    # the comparator clock and the mux stay still, so this is the continuous-time
    # noise of the filter in normal operation, an estimate for the clocked circuit
    deck = search.core_bench(corner, code) + """
.control
op
noise v(bpp, bpn) vsourcep dec 50 0.5e6 2e6
setplot noise2
let out_uvrms = onoise_total * 1e6
echo "out_uvrms = $&out_uvrms"
.endc
.end
"""
    figures, _ = spice.run(corner, "noise", deck)
    (noise,) = spice.need(figures, "out_uvrms")
    print(f"code = {code}")
    print(f"temp_c = {corner.temp:g}")
    print(f"out_uvrms = {noise:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
