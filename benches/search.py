"""AC decks of the analog core at a fixed code, and the AC binary search on the code."""

import numpy as np

import measure
import spice

CORE_FILES = ("spice/filter.spice", "spice/core.spice")
LOAD_F = 0.5e-12
BUFFER = "sky130_fd_sc_hd__buf_2"


def drivers(levels, waves=None):
    """Logic levels into the core through kit buffers, as the tuner would drive them; waves maps a
    net to a source value that replaces its DC level."""
    waves = waves or {}
    lines = []
    for net, high in levels.items():
        value = waves.get(net, f"{{{'vdd' if high else 0}}}")
        lines.append(f"v{net}_in {net}_in 0 {value}")
        lines.append(f"xbuf_{net} {net}_in 0 0 vdd vdd {net} {BUFFER}")
    return "\n".join(lines)


def code_levels(code, tune=False, sq=False, cmp_clk=False):
    if not 0 <= code <= 63:
        raise ValueError(f"code {code} outside 0 to 63")
    levels = {f"c{bit}": bool(code >> bit & 1) for bit in range(6)}
    levels.update(tune=tune, sq=sq, cmp_clk=cmp_clk)
    return levels


AC_SOURCES = "vsourcep sourcep vcm dc 0 ac 0.5\nvsourcen sourcen vcm dc 0 ac 0.5 180"


# the tuner's 1 MHz square wave with 1 ns edges, first edge at 0.5 us, and cmp_clk, which rises with
# each of its edges
SQUARE_WAVE = "pulse(0 {vdd} 0.5u 1n 1n 499n 1u)"
COMPARATOR_CLOCK = "pulse(0 {vdd} 0.5u 1n 1n 249n 500n)"


def core_bench(corner, code, load_f=LOAD_F, extra="", sources=AC_SOURCES, square_wave=False):
    """Core at a code, inputs from 1 kohm a side around vcm, bp loaded with load_f a side; with
    square_wave, tune is high and sq and cmp_clk run."""
    levels = code_levels(code, tune=square_wave)
    waves = {"sq": SQUARE_WAVE, "cmp_clk": COMPARATOR_CLOCK} if square_wave else None
    return f"""core at code {code}, {corner.name}
{corner.includes(*CORE_FILES, kit_cells=[BUFFER])}
vsupply vdd 0 {{vdd}}
{drivers(levels, waves)}
rinp inp sourcep 1k
rinn inn sourcen 1k
{sources}
cloadp bpp 0 {load_f}
cloadn bpn 0 {load_f}
xcore inp inn bpp bpn vcm sq tune cmp_clk cmp c5 c4 c3 c2 c1 c0 vdd 0 core
{extra}"""


def ac_control(sweep="dec 100 1e5 1e7", extra=""):
    """The bp response into ac.txt, then any further control lines."""
    return f"""
.control
ac {sweep}
let response = v(bpp) - v(bpn)
let hr = real(response)
let hi = imag(response)
set wr_singlescale
set wr_vecnames
wrdata ac.txt hr hi
{extra}.endc
.end
"""


def core_ac(corner, code, name, sweep="dec 100 1e5 1e7", load_f=LOAD_F):
    # KLU solves the operating point faster and gives the same response within 1e-9
    deck = core_bench(corner, code, load_f, extra=spice.KLU) + ac_control(sweep)
    _, folder = spice.run(corner, name, deck)
    table = measure.read_table(folder / "ac.txt", ["frequency", "hr", "hi"])
    return table["frequency"], table["hr"] + 1j * table["hi"]


def phase_at_1mhz(corner, code, name):
    freq, response = core_ac(corner, code, name, sweep="lin 3 0.99e6 1.01e6")
    return measure.phase_deg(freq, response, 1e6)


def ac_search(corner, bits=(5, 4, 3, 2, 1, 0), code=0, label="search"):
    """Binary search on the bp phase at 1 MHz: a leading phase means f_o is above 1 MHz."""
    history = []
    for bit in bits:
        code |= 1 << bit
        phase = phase_at_1mhz(corner, code, f"{label}_{code:02d}")
        history.append((code, phase))
        if phase > 0:
            code &= ~(1 << bit)
    return code, history


def bandpass_at(corner, code, name, load_f=LOAD_F):
    freq, response = core_ac(corner, code, name, load_f=load_f)
    return measure.bandpass(freq, response)


def operating_point(corner, code, name, expressions):
    """DC values of the core at a code, inputs at vcm, as {name: value}."""
    lines = [f"let {key} = {value}\necho \"{key} = $&{key}\"" for key, value in expressions.items()]
    deck = core_bench(corner, code, extra=spice.KLU) + "\n.control\nop\n" + "\n".join(lines) + "\n.endc\n.end\n"
    figures, _ = spice.run(corner, name, deck)
    return dict(zip(expressions, spice.need(figures, *expressions)))


def node_nets(holder=""):
    """hp, bp and lp as net pairs, with holder naming the instance above the core, if any."""
    return {"hp": (f"{holder}xcore.hpp", f"{holder}xcore.hpn"), "bp": ("bpp", "bpn"),
            "lp": (f"{holder}xcore.lpp", f"{holder}xcore.lpn")}


COMMON_MODES = {
    f"cm_{node}_mv": f"1000*((v({plus}) + v({minus}))/2 - v(vcm))" for node, (plus, minus) in node_nets().items()
}


SINE_AMPLITUDE = 0.05
SINE_SETTLE_PERIODS = 16
SINE_MEASURE_PERIODS = 4


def sine_window(fo):
    """Start and stop of the measured periods of the sine transient, in s."""
    period = 1 / fo
    stop = (SINE_SETTLE_PERIODS + SINE_MEASURE_PERIODS) * period
    return stop - SINE_MEASURE_PERIODS * period, stop


def sine_deck(corner, code, fo, before="", after="", extra=""):
    """The core at a frozen code under a 200 mVpp differential sine at fo; extra goes into the netlist."""
    # each side swings 50 mV peak, so the differential input is 200 mVpp
    sources = (f"vsourcep sourcep vcm sin(0 {SINE_AMPLITUDE} {fo})\n"
               f"vsourcen sourcen vcm sin(0 {-SINE_AMPLITUDE} {fo})")
    period = 1 / fo
    _, stop = sine_window(fo)
    return core_bench(corner, code, sources=sources, extra=extra) + f"""
.control
{before}
tran {period / 400} {stop} 0 {period / 200}
{after}
.endc
.end
"""


def square_deck(corner, code, stop_us, before="", after="", extra=""):
    """The core at a frozen code with the square wave on its input from the operating point; extra goes
    into the netlist."""
    return core_bench(corner, code, square_wave=True, extra=extra) + f"""
.control
{before}
tran 5n {stop_us}u 0 10n
{after}
.endc
.end
"""


def common_mode_saves(holder=""):
    """The node nets and vcm, which every common-mode measurement needs."""
    return tuple(net for pair in node_nets(holder).values() for net in pair) + ("vcm",)


def common_mode_swing_control(start, stop, label):
    """meas lines for each node's largest common-mode distance from vcm over start to stop, in s."""
    lines = []
    for node, (plus, minus) in node_nets().items():
        lines.append(f"let cm_{node}_{label} = abs((v({plus}) + v({minus}))/2 - v(vcm))")
        lines.append(f"meas tran cm_{node}_{label}_max max cm_{node}_{label} from={start:.6e} to={stop:.6e}")
    return "\n".join(lines)


def common_mode_swings(figures, label):
    """Each node's largest common-mode error in mV from common_mode_swing_control's figures."""
    values = spice.need(figures, *(f"cm_{node}_{label}_max" for node in node_nets()))
    return {node: 1e3 * value for node, value in zip(node_nets(), values)}
