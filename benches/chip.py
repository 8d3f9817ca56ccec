"""Whole-circuit transients: supply ramp, reset release and the tuner in d_cosim."""

import numpy as np

import measure
import search
import spice

CHIP_FILES = ("spice/filter.spice", "spice/core.spice", "spice/arbitune.spice")
TUNER = spice.ROOT / "build/rtl/tuner.vvp"
RAMP_US = 5.0
RELEASE_US = 10.0
CLK_PERIOD_NS = 250.0
FULL_CYCLES = 304
TEST_CYCLES = 144
WAIT_CYCLES = 64
SETTLE_CYCLES = 24
DECIDE_CYCLES = 16
NODES = search.node_nets("xchip.")
COMMON_MODE_SAVES = search.common_mode_saves("xchip.")
SQUARE_WAVE_SAVES = ("xchip.xcore.filter_inp", "xchip.xcore.filter_inn", "xchip.cmp_clk",
                     "xchip.xcore.vsq_hi", "xchip.xcore.vsq_lo")


def logic_source(net, high, vdd):
    level = vdd if high else 0.0
    return f"v{net}_src {net}_src 0 pwl(0 0 {RAMP_US}u {level})\nr{net} {net}_src {net} 100"


def chip_bench(corner, stop_us, test_code=None, extra_control="", input_source=None, saves=()):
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
{spice.KLU}
.control
{spice.TRTOL}
save {" ".join(("done",) + tuple(f"c{bit}" for bit in range(6)) + tuple(saves))}
tran 5n {stop_us}u 0 10n uic
meas tran done_at when v(done)={vdd / 2} rise=1
{chr(10).join(f'meas tran code{bit} find v(c{bit}) at={stop_us}u' for bit in range(6))}
{extra_control}
.endc
.end
"""


# the code bits are read this long after the search's last clock
MARGIN_US = 2.0


def run_search(corner, name, test_code=None, margin_us=MARGIN_US, extra_control="", saves=()):
    """Run a search to done and return (code, done time after reset release in us, figures)."""
    # without the compiled tuner d_cosim waits for its simulator with no error until the time-out
    if not TUNER.is_file():
        raise spice.SimulationError(f"{TUNER} is missing: make rtl builds it")
    cycles = TEST_CYCLES if test_code is not None else FULL_CYCLES
    stop_us = RELEASE_US + cycles * CLK_PERIOD_NS * 1e-3 + margin_us
    deck = chip_bench(corner, stop_us, test_code, extra_control, saves=saves)
    figures, _ = spice.run(corner, name, deck)
    (done_at,) = spice.need(figures, "done_at")
    return logic_code(corner, figures, "code{bit}"), done_at * 1e6 - RELEASE_US, figures


def logic_code(corner, figures, pattern):
    """The code from the six bit levels printed under pattern, each of which must be a logic level."""
    bits = spice.need(figures, *(pattern.format(bit=bit) for bit in range(6)))
    for bit, level in enumerate(bits):
        if 0.2 * corner.vdd < level < 0.8 * corner.vdd:
            raise spice.SimulationError(f"{pattern.format(bit=bit)} sits at {level:.3f} V, not a logic level")
    return sum(1 << bit for bit, level in enumerate(bits) if level > corner.vdd / 2)


def trial_control(steps=6):
    """meas lines for the code bits in the middle of each step's votes, the code that step tries."""
    lines = []
    for step, (start, end) in enumerate(vote_windows(steps)):
        middle = RELEASE_US + (start + end) / 2
        lines += [f"meas tran trial{step}_c{bit} find v(c{bit}) at={middle:.4f}u" for bit in range(6)]
    return "\n".join(lines)


def trial_codes(corner, figures, steps=6):
    return [logic_code(corner, figures, f"trial{step}_c{{bit}}") for step in range(steps)]


def vote_windows(steps):
    """Start and end of each step's decision phase, in us after reset release."""
    if steps < 1:
        raise ValueError(f"{steps} steps")
    clock_us = CLK_PERIOD_NS * 1e-3
    windows = []
    for step in range(steps):
        start = (WAIT_CYCLES + step * (SETTLE_CYCLES + DECIDE_CYCLES) + SETTLE_CYCLES) * clock_us
        windows.append((start, start + DECIDE_CYCLES * clock_us))
    return windows


def common_mode_control(steps):
    """meas lines for each node's largest common-mode distance from vcm in every vote window."""
    lines = []
    for node, (plus, minus) in NODES.items():
        lines.append(f"let cm_{node} = abs((v({plus}) + v({minus}))/2 - v(vcm))")
        for index, (start, end) in enumerate(vote_windows(steps)):
            lines.append(f"meas tran cm_{node}_{index} max cm_{node} "
                         f"from={RELEASE_US + start:.4f}u to={RELEASE_US + end:.4f}u")
    return "\n".join(lines)


def common_mode_errors(figures, steps):
    """Largest common-mode error of each node over the vote windows, in mV."""
    errors = {}
    for node in NODES:
        values = spice.need(figures, *(f"cm_{node}_{index}" for index in range(steps)))
        errors[node] = 1e3 * max(values)
    return errors



# normal operation is averaged from 3 to 11 us after the search's last clock
NORMAL_FROM_US = 3.0
NORMAL_US = 8.0


def power_control():
    """meas lines for the supply current over the search, over step 2 and in normal operation."""
    search_us = FULL_CYCLES * CLK_PERIOD_NS * 1e-3
    step2_from, step2_to = vote_windows(2)[1]
    step2_from -= SETTLE_CYCLES * CLK_PERIOD_NS * 1e-3
    after_from = RELEASE_US + search_us + NORMAL_FROM_US
    return (f"meas tran isearch avg i(vsupply) from={RELEASE_US}u to={RELEASE_US + search_us}u\n"
            f"meas tran istep2 avg i(vsupply) from={RELEASE_US + step2_from}u to={RELEASE_US + step2_to}u\n"
            f"meas tran inormal avg i(vsupply) from={after_from}u to={after_from + NORMAL_US}u")


def power_figures(corner, figures):
    """Supply power in mW over the search, over step 2 and in normal operation."""
    currents = spice.need(figures, "isearch", "istep2", "inormal")
    search_mw, step2_mw, normal_mw = (-current * corner.vdd * 1e3 for current in currents)
    if min(search_mw, step2_mw, normal_mw) <= 0:
        raise spice.SimulationError(f"supply sinks current: {search_mw}, {step2_mw}, {normal_mw} mW")
    return {"search_mw": search_mw, "step2_mw": step2_mw, "normal_mw": normal_mw}


def whole_search(corner, name, power=False):
    """The full search from the supply ramp, its bp and lp common-mode errors, AC at the code reached,
    and each of its six decisions against AC at the code that the step tried.

    With power, the transient runs on past done for normal operation and the supply power is returned too.
    """
    steps = 6
    control = common_mode_control(steps) + "\n" + trial_control(steps)
    saves = COMMON_MODE_SAVES
    margin_us = MARGIN_US
    if power:
        control += "\n" + power_control()
        saves += ("vsupply#branch",)
        margin_us = NORMAL_FROM_US + NORMAL_US + 1.0
    code, done_us, figures = run_search(corner, f"{name}_tran", margin_us=margin_us, extra_control=control,
                                        saves=saves)
    result = search.bandpass_at(corner, code, f"{name}_ac")
    decisions = measure.search_decisions(trial_codes(corner, figures, steps), code)
    fo_by_code = {code: result["fo_hz"]}
    for trial, _ in decisions:
        if trial not in fo_by_code:
            fo_by_code[trial] = search.bandpass_at(corner, trial, f"{name}_ac_{trial:02d}")["fo_hz"]
    failures, judged = measure.decision_failures(decisions, fo_by_code)
    if power:
        result.update(power_figures(corner, figures))
    return {"code": code, "done_us": done_us, "errors": common_mode_errors(figures, steps), "decisions": decisions,
            "trial_fo_hz": fo_by_code, "direction_failures": failures, "directions_judged": judged, **result}


def print_whole_search(result, prefix=""):
    """The whole search's figures: code, done time, f_o, the common-mode errors and each step."""
    print(f"{prefix}code = {result['code']}")
    print(f"{prefix}done_us = {result['done_us']:.3f}")
    print(f"{prefix}fo_mhz = {result['fo_hz'] / 1e6:.5f}")
    for node, error in result["errors"].items():
        print(f"{prefix}cm_{node}_mv = {error:.2f}")
    print(f"{prefix}cm_error_mv = {max(result['errors']['bp'], result['errors']['lp']):.2f}")
    for step, (trial, kept) in enumerate(result["decisions"], start=1):
        print(f"{prefix}step{step}_code = {trial}")
        print(f"{prefix}step{step}_fo_mhz = {result['trial_fo_hz'][trial] / 1e6:.5f}")
        print(f"{prefix}step{step}_kept = {int(kept)}")
    print(f"{prefix}directions_judged = {result['directions_judged']}")


SQUARE_WAVE_CONTROL = """let sq_gate = v(xchip.xcore.filter_inp) - v(xchip.xcore.filter_inn)
let clock = v(xchip.cmp_clk)
let vsq_step = v(xchip.xcore.vsq_hi) - v(xchip.xcore.vsq_lo)
meas tran vsq_step_v avg vsq_step from={start}u to={end}u
set wr_singlescale
set wr_vecnames
wrdata sq.txt sq_gate clock"""


def square_wave_window():
    """From 4 us before step 2's votes in test mode to their end, in us of simulated time."""
    start, end = vote_windows(2)[1]
    return RELEASE_US + start - 4, RELEASE_US + end


def square_wave_control():
    start, end = square_wave_window()
    return SQUARE_WAVE_CONTROL.format(start=start, end=end)


def square_wave_figures(corner, name, figures):
    """vsq_hi - vsq_lo, and the delay of the square wave's fundamental at the gK gates behind cmp_clk."""
    (step,) = spice.need(figures, "vsq_step_v")
    table = measure.read_table(corner.folder / name / "sq.txt", ["time", "sq_gate", "clock"])
    start = square_wave_window()[0] * 1e-6
    edges = [t for t in measure.rising_edges(table["time"], table["clock"], corner.vdd / 2) if t > start]
    period = 4 * CLK_PERIOD_NS * 1e-9
    for edge in edges[:2]:
        inside = (table["time"] > edge + 0.05 * period) & (table["time"] < edge + 0.45 * period)
        if np.mean(table["sq_gate"][inside]) > 0:
            delay = measure.fundamental_delay(table["time"], table["sq_gate"], edge, 1 / period, 3)
            return step, delay
    raise measure.MeasureError("no rising square-wave edge at the gK gates after cmp_clk")
