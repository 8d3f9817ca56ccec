"""AC search, then .noise of the differential bandpass output from 0.5 to 2 MHz, and one unit's noise factor."""

import sys

import search
import spice

BOLTZMANN = 1.380649e-23


def unit_noise_factor(corner, vs, vcm):
    """xi: one output terminal's current noise over 4kT G, at 1 MHz, outputs held at vcm."""
    deck = f"""one ota unit, outputs held at vcm
{corner.includes()}
vsupply vdd 0 {{vdd}}
vvs vs 0 {vs}
vvcm vcm 0 {vcm}
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac 0.5 180
xunit inp inn outp outn vs vcm vdd 0 ota
voutp outp vcm 0
voutn outn vcm 0
* a noiseless 1 ohm transresistance reads the output current as a voltage
hsense sense 0 voutp 1
.control
op
ac lin 1 1e6 1e6
let g_us = 1e6*abs(v(sense))
echo "g_us = $&g_us"
noise v(sense) vinp lin 3 0.9e6 1.1e6
setplot noise1
let density = onoise_spectrum[1]
echo "density = $&density"
.endc
.end
"""
    figures, _ = spice.run(corner, "unit_noise", deck)
    g_us, density = spice.need(figures, "g_us", "density")
    if g_us <= 0 or density <= 0:
        raise spice.SimulationError(f"unit G of {g_us} uS and noise of {density} A/rtHz")
    kelvin = corner.temp + 273.15
    return g_us, density ** 2 / (4 * BOLTZMANN * kelvin * g_us * 1e-6)


def main():
    corner = spice.Corner()
    code, _ = search.ac_search(corner, label="search")

    # the comparator clock and the mux stay still, so this is the continuous-time
    # noise of the filter in normal operation, an estimate for the clocked circuit
    deck = search.core_bench(corner, code) + """
.control
op
echo "vs = $&v(xcore.vs)"
echo "vcm = $&v(vcm)"
noise v(bpp, bpn) vsourcep dec 50 0.5e6 2e6
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum
setplot noise2
let out_uvrms = onoise_total * 1e6
echo "out_uvrms = $&out_uvrms"
.endc
.end
"""
    figures, _ = spice.run(corner, "noise", deck)
    noise, vs, vcm = spice.need(figures, "out_uvrms", "vs", "vcm")
    g_us, xi = unit_noise_factor(corner, vs, vcm)
    print(f"code = {code}")
    print(f"temp_c = {corner.temp:g}")
    print(f"unit_g_us = {g_us:.3f}")
    print(f"xi = {xi:.3f}")
    print(f"out_uvrms = {noise:.2f}")
    spice.print_cost()
    return 0


if __name__ == "__main__":
    sys.exit(main())
