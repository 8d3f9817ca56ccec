"""Whole-circuit transients: supply ramp, reset release and the tuner in d_cosim."""

import spice

CHIP_FILES = ("spice/filter.spice", "spice/core.spice", "spice/arbitune.spice")
RAMP_US = 5.0
RELEASE_US = 10.0
CLK_PERIOD_NS = 250.0
FULL_CYCLES = 304
TEST_CYCLES = 144


def logic_source(net, high, vdd):
    level = vdd if high else 0.0
    return f"v{net}_src {net}_src 0 pwl(0 0 {RAMP_US}u {level})\nr{net} {net}_src {net} 100"


def chip_bench(corner, stop_us, test_code=None, extra_control="", input_source=None):
    vdd = corner.vdd
    test = test_code is not None
    code_in = test_code or 0
    sources = [logic_source("test_en", test, vdd)]
    sources += [logic_source(f"ci{bit}", bool(code_in >> bit & 1), vdd) for bit in range(6)]
    if input_source is None:
        input_source = "rinp inp vcm 1k\nrinn inn vcm 1k"
    release = RELEASE_US * 1e-6
    half = CLK_PERIOD_NS / 2
    return f"""whole circuit, {corner.name}, {'test mode from code ' + str(code_in) if test else 'full search'}
{corner.includes(*CHIP_FILES)}
vsupply vdd 0 pwl(0 0 {RAMP_US}u {vdd})
vclk_src clk_src 0 pulse(0 {vdd} {half}n 1n 1n {half - 1}n {CLK_PERIOD_NS}n)
rclk clk_src clk 100
vrst_src rst_src 0 pwl(0 0 {release} 0 {release + 1e-9} {vdd})
rrst rst_src rst_n 100
{chr(10).join(sources)}
{input_source}
cloadp bpp 0 0.5p
cloadn bpn 0 0.5p
xchip inp inn bpp bpn vcm clk rst_n test_en ci5 ci4 ci3 ci2 ci1 ci0 c5 c4 c3 c2 c1 c0 done vdd 0 arbitune
.control
tran 5n {stop_us}u 0 10n uic
meas tran done_at when v(done)={vdd / 2} rise=1
{chr(10).join(f'meas tran code{bit} find v(c{bit}) at={stop_us}u' for bit in range(6))}
{extra_control}
.endc
.end
"""


def run_search(corner, name, test_code=None, margin_us=8.0, extra_control=""):
    """Run a search to done and return (code, done time after reset release in us, figures)."""
    cycles = TEST_CYCLES if test_code is not None else FULL_CYCLES
    stop_us = RELEASE_US + cycles * CLK_PERIOD_NS * 1e-3 + margin_us
    deck = chip_bench(corner, stop_us, test_code, extra_control)
    figures, _ = spice.run(corner, name, deck)
    bits = spice.need(figures, *(f"code{bit}" for bit in range(6)))
    (done_at,) = spice.need(figures, "done_at")
    for bit, level in enumerate(bits):
        if 0.2 * corner.vdd < level < 0.8 * corner.vdd:
            raise spice.SimulationError(f"code bit {bit} sits at {level:.3f} V, not a logic level")
    code = sum(1 << bit for bit, level in enumerate(bits) if level > corner.vdd / 2)
    return code, done_at * 1e6 - RELEASE_US, figures
