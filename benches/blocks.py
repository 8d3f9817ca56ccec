"""Block benches of the model: the tuning path with one unit, one integrator with the filter's loads,
and the square-wave path into the comparator. Admittances are i_p per differential volt."""

import numpy as np

import measure
import spice

CODES = range(64)
TRANSFER_CODES = (0, 32, 63)
MID_CODE = 32
NOISE_CODE = MID_CODE
CM_SHIFTS = (-0.35, -0.25, -0.16, -0.1, -0.06, -0.03, -0.015, -0.005, 0.0, 0.005, 0.015, 0.03, 0.06, 0.1, 0.16, 0.25, 0.35)
SWEEP = "dec 100 1e5 1e7"
BUFFER = "sky130_fd_sc_hd__buf_2"

TUNING_PATH = """vsupply vdd 0 {{vdd}}
{codes}
xbias ib_cmgen ib_string ib_sink ib_vsbuf ib_cm1 ib_cm2 ib_cmp vdd 0 bias
xdac c5 c4 c3 c2 c1 c0 vdac vsmid ib_string ib_sink vdd 0 dac
xcmgen ib_cmgen vsmid vcm vsq_hi vsq_lo vs vdd 0 cmgen
xvsbuf vdac vs ib_vsbuf vdd 0 vsbuf

* the rest of the filter's fourteen units load vs, because vsbuf leaves regulation near code 63 with one
{loads}
* held nodes sit on a copy of vcm, because vcm itself can take gate loads only
bheld held 0 v=v(vcm)
bloadp loadp 0 v=v(vcm)
bloadn loadn 0 v=v(vcm)"""


def tuning_path(corner, code=None, units=1, levels=None):
    """At a fixed code, or with the bits from v(code) where code is None, or from the given bit sources."""
    if levels is None and code is None:
        levels = f"vcode code 0 dc {NOISE_CODE}\n{code_bits(corner)}"
    elif levels is None:
        levels = "\n".join(f"vc{bit} c{bit} 0 dc {bit_level(corner, code, bit)}" for bit in range(6))
    loads = "\n".join(f"xload{index} vcm vcm loadp loadn vs vcm vdd 0 ota" for index in range(14 - units))
    return TUNING_PATH.format(codes=levels, loads=loads)


def bit_level(corner, code, bit):
    return corner.vdd if code >> bit & 1 else 0


def echo(name, expression):
    return f"let {name} = {expression}\necho \"{name} = $&{name}\""


# tuning path and one unit

def code_bits(corner):
    """c5 to c0 from v(code), flat around each whole code."""
    lines = []
    for bit in range(6):
        points = []
        for code in CODES:
            level = bit_level(corner, code, bit)
            points += [f"{code - 0.4:g},{level}", f"{code + 0.4:g},{level}"]
        lines.append(f"bc{bit} c{bit} 0 v=pwl(v(code), {', '.join(points)})")
    return "\n".join(lines)


def units(roles, outputs):
    return "\n".join(f"{name} {inputs} {outputs} vs vcm vdd 0 ota" for name, inputs in roles)


def summer(gk, ga1, ga0, gmr):
    """The eight units onto hp, each with its input pair of nets."""
    roles = [("xgk", gk), ("xga1", ga1)] + [(f"xga0{i}", ga0) for i in "abc"] + [(f"xgmr{i}", gmr) for i in "abc"]
    return units(roles, "hpp hpn")


NODE_UNITS = """* the filter's units at their nodes' common modes, each node's differential held near zero
bcmhp cmhp 0 v=(v(hpp) + v(hpn))/2
bcmbp cmbp 0 v=(v(bpp) + v(bpn))/2
bcmlp cmlp 0 v=(v(lpp) + v(lpn))/2
""" + summer("vcm vcm", "cmbp cmbp", "cmlp cmlp", "cmhp cmhp") + """
xint1 cmhp cmhp bpp bpn bp_sense bp_senseref vs vcm vdd 0 integrator
xint2 cmbp cmbp lpp lpn lp_sense lp_senseref vs vcm vdd 0 integrator
xcmbp bpp bpn vcm bp_sense bp_senseref ib_cm1 vs vdd 0 cmamp
xcmlp lpp lpn vcm lp_sense lp_senseref ib_cm2 vs vdd 0 cmamp
rhp hpp hpn 1k
rbp bpp bpn 1k
rlp lpp lpn 1k"""


PATH_COLUMNS = ["v-sweep", "v(vs)", "v(vcm)", "step", "hp", "bp", "lp"]


def path_netlist(corner):
    """The tuning path with the filter's fourteen units as its load, each at its node's common mode."""
    return f"""tuning path with the filter's fourteen units as its load
{corner.includes()}
{tuning_path(corner, units=14)}
{NODE_UNITS}
{spice.KLU}
"""


def path_lines(codes):
    """Control lines for the tuning path's operating point at each of the codes, each solved from
    scratch, into path_NN.txt."""
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        lines += [f"dc vcode {code} {code} 1", "let step = v(vsq_hi) - v(vsq_lo)",
                  "let hp = v(cmhp) - v(vcm)", "let bp = v(cmbp) - v(vcm)", "let lp = v(cmlp) - v(vcm)",
                  f"wrdata path_{code:02d}.txt v(vs) v(vcm) step hp bp lp", "destroy all"]
    return lines


def empty_path():
    return {"vs": np.full(64, np.nan), "vcm": np.full(64, np.nan), "step": np.full(64, np.nan),
            "cm": {node: np.full(64, np.nan) for node in ("hp", "bp", "lp")}}


def read_path(folder, codes, path=None):
    """path_lines' results at the codes, added to path (NaN where a code is not simulated yet)."""
    path = path or empty_path()
    for code in codes:
        table = measure.read_table(folder / f"path_{code:02d}.txt", PATH_COLUMNS)
        if not np.array_equal(table["v-sweep"], [float(code)]):
            raise measure.MeasureError(f"{folder / f'path_{code:02d}.txt'}: not the one point of code {code}")
        for key, column in (("vs", "v(vs)"), ("vcm", "v(vcm)"), ("step", "step")):
            path[key][code] = table[column][0]
        for node in ("hp", "bp", "lp"):
            path["cm"][node][code] = table[node][0]
    return path


def table_source(name, node, values):
    """A source of values[k] at v(code) = k; a lone value is held flat."""
    values = list(values) if len(values) > 1 else [values[0], values[0]]
    points = ", ".join(f"{index},{value:.9g}" for index, value in enumerate(values))
    return f"b{name} {node} 0 v=pwl(v(code), {points})"


def unit_deck(corner, path, codes, fixed=True):
    """One unit at each of the codes' vs and vcm, outputs held at vcm, with its input common mode
    shifted; v(code) indexes the codes. With fixed, also the DC transfer and the admittances at
    TRANSFER_CODES and the noise at NOISE_CODE, which codes must then hold."""
    codes = list(codes)
    position = {code: index for index, code in enumerate(codes)}
    shifts = []
    for index, shift in enumerate(CM_SHIFTS):
        shifts += [f"alter vshift dc={shift}", f"dc vdiff -1m 1m 1m vcode 0 {len(codes) - 1} 1",
                   "let current = (i(eoutp) - i(eoutn))/2", f"wrdata codes_{index}.txt current", "destroy all"]
    transfers, admittances, noise = [], [], []
    if fixed:
        missing = [code for code in (*TRANSFER_CODES, NOISE_CODE) if code not in position]
        if missing:
            raise ValueError(f"the unit deck's fixed figures need codes {missing}")
        for code in TRANSFER_CODES:
            transfers += [f"alter vcode dc={position[code]}", "dc vdiff -0.5 0.5 0.005",
                          "let current = (i(eoutp) - i(eoutn))/2", f"wrdata transfer_{code}.txt current", "destroy all"]
        for code in TRANSFER_CODES:
            admittances += [f"alter vcode dc={position[code]}", "op", "alter vdiff acmag=1", "alter vout acmag=0",
                            "ac lin 1 1e6 1e6",
                            echo(f"yin_re_{code}", "real(-(i(einp) - i(einn))/2)"),
                            echo(f"yin_im_{code}", "imag(-(i(einp) - i(einn))/2)"),
                            echo(f"yf_re_{code}", "real((i(eoutp) - i(eoutn))/2)"),
                            echo(f"yf_im_{code}", "imag((i(eoutp) - i(eoutn))/2)"),
                            "alter vdiff acmag=0", "alter vout acmag=1", "ac lin 1 1e6 1e6",
                            echo(f"yo_re_{code}", "real(-(i(eoutp) - i(eoutn))/2)"),
                            echo(f"yo_im_{code}", "imag(-(i(eoutp) - i(eoutn))/2)"), "destroy all"]
        noise = [f"alter vcode dc={position[NOISE_CODE]}", "op", "noise v(sp, sn) vdiff lin 3 0.9e6 1.1e6",
                 "setplot noise1", echo("noise_density", "onoise_spectrum[1]")]
    return f"""one unit at each code's vs and vcm, outputs held at vcm, codes {" ".join(map(str, codes))}
{corner.includes()}
vsupply vdd 0 {{vdd}}
vcode code 0 dc 0
{table_source("vs", "vs", path["vs"][codes])}
{table_source("vcm", "vcm", path["vcm"][codes])}
bheld held 0 v=v(vcm)
vshift incm vcm dc 0
vdiff dp 0 dc 0 ac 1
einp inp incm dp 0 0.5
einn inn incm dp 0 -0.5
xunit inp inn outp outn vs vcm vdd 0 ota
vout od 0 dc 0 ac 0
eoutp outp held od 0 0.5
eoutn outn held od 0 -0.5
* noiseless transresistances read half the differential output current
hsp sp 0 eoutp 0.5
hsn sn 0 eoutn 0.5
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(shifts)}
alter vshift dc=0
{chr(10).join(transfers)}
{chr(10).join(admittances)}
{chr(10).join(noise)}
.endc
.end
"""


def read_shifts(folder, count):
    """G of the unit at each of count codes (rows) and each input common-mode shift (columns)."""
    shifted = []
    for index in range(len(CM_SHIFTS)):
        table = measure.read_table(folder / f"codes_{index}.txt", ["v-sweep", "current"])
        if len(table["current"]) != 3 * count:
            raise measure.MeasureError(f"codes_{index}.txt: {len(table['current'])} points, expected {3 * count}")
        sweep = table["v-sweep"].reshape(count, 3)
        current = table["current"].reshape(count, 3)
        shifted.append((current[:, 2] - current[:, 0]) / (sweep[:, 2] - sweep[:, 0]))
    shifted = np.array(shifted).T
    if not np.all(shifted > 0):
        raise spice.SimulationError("a unit's transconductance is not positive at every code")
    return shifted


def read_fixed(figures, folder):
    """The admittances at 1 MHz at TRANSFER_CODES, interpolated over every code, the DC transfers
    there and the noise density."""
    def admittance(name):
        values = [complex(*spice.need(figures, f"{name}_re_{code}", f"{name}_im_{code}")) for code in TRANSFER_CODES]
        return np.interp(CODES, TRANSFER_CODES, np.real(values)) + 1j * np.interp(CODES, TRANSFER_CODES, np.imag(values))

    (density,) = spice.need(figures, "noise_density")
    fixed = {"forward": admittance("yf"), "yo": admittance("yo"), "yin": admittance("yin"),
             "noise_density": density, "transfer": {}}
    for code in TRANSFER_CODES:
        transfer = measure.read_table(folder / f"transfer_{code}.txt", ["v-sweep", "current"])
        fixed["transfer"][code] = (transfer["v-sweep"], transfer["current"])
    return fixed


class Tuning:
    """The tuning path and one unit at the codes simulated so far; every other code is NaN. The path
    stays loaded in one ngspice session over the rounds."""

    def __init__(self, corner):
        self.corner = corner
        self.codes = []
        self.path = empty_path()
        self.g_by_cm = np.full((64, len(CM_SHIFTS)), np.nan)
        self.fixed = None
        self.rounds = 0
        self.session = None

    def add(self, codes):
        """Simulate the codes not simulated yet; the first call must hold the fixed codes."""
        new = sorted(set(codes) - set(self.codes))
        if not new:
            return
        if new[0] < 0 or new[-1] > 63:
            raise ValueError(f"codes {new} outside 0 to 63")
        self.rounds += 1
        first = self.fixed is None
        if self.session is None:
            self.session = spice.Session(self.corner, "path", path_netlist(self.corner))
        self.session.run(path_lines(new))
        read_path(self.session.folder, new, self.path)
        figures, folder = spice.run(self.corner, f"unit_{self.rounds}", unit_deck(self.corner, self.path, new, first))
        self.g_by_cm[new] = read_shifts(folder, len(new))
        if first:
            self.fixed = read_fixed(figures, folder)
        self.codes = sorted(self.codes + new)

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None

    def unit(self):
        """The unit's figures as the model takes them, with G from DC and the AC lag at 1 MHz
        between the fixed codes."""
        if self.fixed is None:
            raise ValueError("no code simulated yet")
        conductance = self.g_by_cm[:, CM_SHIFTS.index(0.0)]
        # the AC lag at 1 MHz between the fixed codes
        forward = self.fixed["forward"]
        return {"vs": self.path["vs"], "vcm": self.path["vcm"], "step": self.path["step"],
                "noise_density": self.fixed["noise_density"],
                "yf": conductance * forward / forward.real, "yo": self.fixed["yo"], "yin": self.fixed["yin"],
                "transfer": self.fixed["transfer"], "cm_shifts": np.array(CM_SHIFTS), "g_by_cm": self.g_by_cm,
                "cm": self.path["cm"]}


# one integrator with the filter's loads

def integrator_deck(corner, code=32):
    held = []
    for node in ("out", "c", "hp", "bp", "lp"):
        held += [f"v{node}p {node}p held dc 0 ac 0", f"v{node}n {node}n held dc 0 ac 0 180"]
    drives = ("out", "c", "hp", "bp", "lp")
    on = "\n".join(f"alter v{node}p acmag=0.5\nalter v{node}n acmag=0.5" for node in drives)
    columns = ["y21", "y11"]
    first = "\n".join(f"let {name}_re = real({expr})\nlet {name}_im = imag({expr})" for name, expr in (
        ("y21", "(i(voutp) - i(voutn))/2"), ("y11", "-(i(einp) - i(einn))/2")))
    second = "\n".join(f"let {node}_re = real(-(i(v{node}p) - i(v{node}n))/2)\n"
                       f"let {node}_im = imag(-(i(v{node}p) - i(v{node}n))/2)" for node in drives)
    first_cols = " ".join(f"{name}_re {name}_im" for name in columns)
    second_cols = " ".join(f"{node}_re {node}_im" for node in drives)
    return f"""one integrator at code {code}, with the filter's loads on held nodes
{corner.includes("spice/filter.spice", kit_cells=[BUFFER])}
{tuning_path(corner, code, units=3)}
vdiff dp 0 dc 0 ac 1
einp inp vcm dp 0 0.5
einn inn vcm dp 0 -0.5
xint inp inn outp outn sense senseref vs vcm vdd 0 integrator
xcm outp outn vcm sense senseref ib_cm1 vs vdd 0 cmamp
{chr(10).join(held)}

* the comparator idles with its clock low
vclk_in clk_in 0 0
xclk clk_in 0 0 vdd vdd clk {BUFFER}
xcmp cp cn clk cmp ib_cmp vdd 0 comparator
xloads hpp hpn bpp bpn lpp lpn bp_sense lp_sense vs 0 filter_loads
vbps bp_sense 0 0.5
vlps lp_sense 0 0.5
{spice.KLU}
.control
set wr_singlescale
set wr_vecnames
op
{echo("current_at_zero", "(i(voutp) - i(voutn))/2")}
ac {SWEEP}
{first}
wrdata integrator_in.txt {first_cols}
alter vdiff acmag=0
{on}
ac {SWEEP}
{second}
wrdata integrator_out.txt {second_cols}
.endc
.end
"""


def read_integrator(figures, folder):
    first = measure.read_table(folder / "integrator_in.txt", ["frequency", "y21_re", "y21_im", "y11_re", "y11_im"])
    names = ["out", "c", "hp", "bp", "lp"]
    second = measure.read_table(folder / "integrator_out.txt",
                                ["frequency"] + [f"{n}_{part}" for n in names for part in ("re", "im")])
    if not np.allclose(first["frequency"], second["frequency"]):
        raise spice.SimulationError("the integrator's two sweeps differ in frequency")
    result = {"frequency": first["frequency"],
              "y21": first["y21_re"] + 1j * first["y21_im"],
              "y11": first["y11_re"] + 1j * first["y11_im"]}
    result["y22"] = second["out_re"] + 1j * second["out_im"]
    result["comparator"] = second["c_re"] + 1j * second["c_im"]
    for node in ("hp", "bp", "lp"):
        result[f"load_{node}"] = second[f"{node}_re"] + 1j * second[f"{node}_im"]
    # the input that nulls the output current, from the low-frequency transconductance
    (current,) = spice.need(figures, "current_at_zero")
    result["offset_v"] = -current / result["y21"][0].real
    return result


# square wave into the gK gates, and the comparator's offset and delay

RAMP_MV = 6.0
CLOCK_NS = 250.0


DRIVE_STOP_US = 6.0


def clock_sources(corner):
    """sq, cmp_clk and tune through kit buffers as the tuner drives them: cmp_clk at 2 MHz and sq at
    1 MHz, both from 250 ns."""
    vdd, quarter = corner.vdd, CLOCK_NS
    return f"""vsq_in sq_in 0 pulse(0 {vdd} {quarter}n 0.1n 0.1n {2 * quarter - 0.1}n {4 * quarter}n)
vclk_in clk_in 0 pulse(0 {vdd} {quarter}n 0.1n 0.1n {quarter - 0.1}n {2 * quarter}n)
vtune_in tune_in 0 {vdd}
xbsq sq_in 0 0 vdd vdd sq {BUFFER}
xbclk clk_in 0 0 vdd vdd cmp_clk {BUFFER}
xbtune tune_in 0 0 vdd vdd tune {BUFFER}"""


def comparator_deck(corner, vcm):
    """The comparator on a slow ramp about vcm (the tuning path's, at mid-code), its current from the
    reference, whose other copies sink to ground."""
    ramp = (f"pwl(0 {RAMP_MV}m 2u {RAMP_MV}m 2.001u {-RAMP_MV}m 4u {-RAMP_MV}m "
            f"20u {RAMP_MV}m 36u {-RAMP_MV}m)")
    return f"""the comparator on a slow ramp
{corner.includes(kit_cells=[BUFFER])}
vsupply vdd 0 {{vdd}}
xbias 0 0 0 0 0 0 ib_cmp vdd 0 bias
{clock_sources(corner)}
vramp ramp 0 {ramp}
bcp cp 0 v={vcm:.9g} + v(ramp)/2
bcn cn 0 v={vcm:.9g} - v(ramp)/2
xcmp cp cn cmp_clk cmp ib_cmp vdd 0 comparator
{spice.KLU}
.control
set wr_singlescale
set wr_vecnames
save cmp cmp_clk ramp
tran 1n 36u 0 5n
wrdata comparator.txt v(cmp) v(cmp_clk) v(ramp)
.endc
.end
"""


def drive_deck(corner, code=32):
    """The square wave through inmux into one unit on the tuning path, with the comparator clocked on
    cmp_clk as in the tuner, its inputs held apart by the ramp's first level."""
    return f"""square wave into one unit
{corner.includes(kit_cells=[BUFFER])}
{tuning_path(corner, code, units=14)}
{clock_sources(corner)}
rinp inp vcm 1k
rinn inn vcm 1k
xinmux inp inn vsq_hi vsq_lo tune sq gatep gaten vdd 0 inmux
xunit gatep gaten outp outn vs vcm vdd 0 ota
voutp outp held 0
voutn outn held 0
bcp cp 0 v=v(vcm) + {RAMP_MV / 2}m
bcn cn 0 v=v(vcm) - {RAMP_MV / 2}m
xcmp cp cn cmp_clk cmp ib_cmp vdd 0 comparator
{spice.KLU}
.control
set wr_singlescale
set wr_vecnames
save cmp_clk gatep gaten
tran 1n {DRIVE_STOP_US}u 0 5n
let gate = v(gatep) - v(gaten)
wrdata drive.txt v(cmp_clk) gate
.endc
.end
"""


def read_comparator(corner, folder, drive_folder):
    table = measure.read_table(folder / "comparator.txt", ["time", "v(cmp)", "v(cmp_clk)", "v(ramp)"])
    drive = measure.read_table(drive_folder / "drive.txt", ["time", "v(cmp_clk)", "gate"])
    return {**comparator_figures(table["time"], table["v(cmp)"], table["v(cmp_clk)"], table["v(ramp)"], corner.vdd),
            **drive_figures(drive["time"], drive["v(cmp_clk)"], drive["gate"], corner.vdd)}


def comparator_figures(time, out, clock, ramp, vdd):
    """Offset from the ramp's two flips, and the clock-to-output delay."""
    edges = measure.rising_edges(time, clock, vdd / 2)
    if len(edges) < 40:
        raise measure.MeasureError(f"{len(edges)} comparator clock edges, expected 70")
    decisions = []
    for edge in edges:
        after = edge + 0.9 * CLOCK_NS * 1e-9
        if after > time[-1]:
            break
        decisions.append((edge, float(np.interp(edge, time, ramp)), float(np.interp(after, time, out)) > vdd / 2))
    flips = [(previous, current) for previous, current in zip(decisions, decisions[1:])
             if current[0] > 4e-6 and previous[2] != current[2]]
    rises = [pair for pair in flips if pair[1][2]]
    falls = [pair for pair in flips if not pair[1][2]]
    if len(rises) != 1 or len(falls) != 1:
        raise measure.MeasureError(f"the ramp gave {len(rises)} rising and {len(falls)} falling decisions, "
                                   "not one each: offset out of range or a noisy comparator")
    # each flip lies between the ramp values of its two decisions
    up = (rises[0][0][1] + rises[0][1][1]) / 2
    down = (falls[0][0][1] + falls[0][1][1]) / 2
    offset = (up + down) / 2

    delays = []
    for (_, _, before), (edge, _, level) in zip(decisions, decisions[1:]):
        if level != before:
            crossings = measure.rising_edges(time, out if level else -out, vdd / 2 if level else -vdd / 2)
            later = [t for t in crossings if t > edge]
            if later:
                delays.append(later[0] - edge)
    if not delays:
        raise measure.MeasureError("no output transition to time")
    return {"offset_v": offset, "hysteresis_v": up - down, "delay_s": float(np.mean(delays))}


def drive_figures(time, clock, gate, vdd):
    """The square wave's delay at the gates behind cmp_clk, from its fundamental over three periods
    after the first rising edge past 2 us, and its step."""
    edges = measure.rising_edges(time, clock, vdd / 2)
    period = 4 * CLOCK_NS * 1e-9
    start = next((edge for edge in edges if edge > 2 * period and np.mean(
        gate[(time > edge + 0.05 * period) & (time < edge + 0.45 * period)]) > 0), None)
    if start is None:
        raise measure.MeasureError("no rising square-wave edge at the gates")
    drive_delay = measure.fundamental_delay(time, gate, start, 1 / period, 3)
    step = float(np.percentile(gate, 95) - np.percentile(gate, 5)) / 2
    return {"drive_delay_s": drive_delay, "gate_step_v": step}


# node common modes over the search's code steps

SETTLE_CODES = (32, 16, 24, 20, 22, 23, 39, 47, 43, 45, 44)
SETTLE_START_S = 2e-6
SETTLE_HOLD_S = 8e-6
SETTLE_EDGE_S = 1e-9
# the fit skips the edge's fast kick, which the integrators' zero resistors and the
# direct sense carry away within tens of ns
SETTLE_SKIP_S = 50e-9
# a node settles in two parts: the amplifier's or the direct sense's fast recovery within a
# microsecond, and a slow drift of a fraction of a millivolt over the search's settle time
SETTLE_PARTS = {"fast": (10e-9, 0.7e-6), "slow": (0.7e-6, 20e-6)}

HP_BP_NODES = """* the summer onto hp on its own direct sense, and integrator 1 onto bp with its amplifier
""" + summer("vcm vcm", "bpn bpp", "vcm vcm", "hpn hpp") + """
xint1 hpp hpn bpp bpn bp_sense bp_senseref vs vcm vdd 0 integrator
xcmbp bpp bpn vcm bp_sense bp_senseref ib_cm1 vs vdd 0 cmamp
vlpp lpp held 0
vlpn lpn held 0
vlps lp_sense 0 0.5
rhp hpp hpn 1k
rbp bpp bpn 1k"""

LP_NODES = """* integrator 2 onto lp with its amplifier, and the three ga0 inputs on lp
xint2 vcm vcm lpp lpn lp_sense lp_senseref vs vcm vdd 0 integrator
xcmlp lpp lpn vcm lp_sense lp_senseref ib_cm2 vs vdd 0 cmamp
""" + units([(f"xga0{i}", "lpn lpp") for i in "abc"], "loadp loadn") + """
vhpp hpp held 0
vhpn hpn held 0
vbpp bpp held 0
vbpn bpn held 0
vbps bp_sense 0 0.5
rlp lpp lpn 1k"""

# no deck holds both integrators with the summer, because the filter's own AC is what the model is judged by
SETTLE_DECKS = {"hp_bp": (HP_BP_NODES, 11, ("hp", "bp")), "lp": (LP_NODES, 6, ("lp",))}


def settle_stop_s(codes=SETTLE_CODES):
    return SETTLE_START_S + (len(codes) - 1) * SETTLE_HOLD_S


def step_bits(corner, codes=SETTLE_CODES):
    """c5 to c0 through codes, one step every SETTLE_HOLD_S from SETTLE_START_S."""
    lines = []
    for bit in range(6):
        points = [f"0 {bit_level(corner, codes[0], bit)}"]
        for index, (before, after) in enumerate(zip(codes, codes[1:])):
            edge = SETTLE_START_S + index * SETTLE_HOLD_S
            points += [f"{edge:.6g} {bit_level(corner, before, bit)}",
                       f"{edge + SETTLE_EDGE_S:.6g} {bit_level(corner, after, bit)}"]
        lines.append(f"vc{bit} c{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def settle_deck(corner, name):
    nodes, units, probes = SETTLE_DECKS[name]
    saves = " ".join(["vcm"] + [f"{node}{side}" for node in probes for side in "pn"])
    lets = "\n".join(f"let {node} = (v({node}p) + v({node}n))/2 - v(vcm)" for node in probes)
    return f"""common modes of {" and ".join(probes)} over the search's code steps
{corner.includes("spice/filter.spice")}
{tuning_path(corner, units=units, levels=step_bits(corner))}
{nodes}
xloads hpp hpn bpp bpn lpp lpn bp_sense lp_sense vs 0 filter_loads
{spice.KLU}
.control
set wr_singlescale
set wr_vecnames
save {saves}
tran 5n {settle_stop_s():.6g} 0 20n
{lets}
wrdata settle_{name}.txt {" ".join(probes)}
.endc
.end
"""


def read_settle(folder, name):
    probes = SETTLE_DECKS[name][2]
    table = measure.read_table(folder / f"settle_{name}.txt", ["time", *probes])
    time = table["time"]
    if np.any(np.diff(time) <= 0) or time[-1] < settle_stop_s() * (1 - 1e-6):
        raise measure.MeasureError(f"settle_{name}.txt: the transient does not run to {settle_stop_s() * 1e6:g} us")
    return {node: settle_steps(time, table[node]) for node in probes}


def settle_steps(time, cm, codes=SETTLE_CODES):
    """Each step's final value, and for its fast and slow parts the error against that value, the
    kick that the step added to what the last step left, and the time constant, from
    cm = final + sum of error exp(-(t - edge)/tau) over the hold."""
    steps = []
    left = np.zeros(len(SETTLE_PARTS))
    # the solver's steps crowd the edge, so the fit weighs an even grid in time
    grid = np.linspace(SETTLE_SKIP_S, SETTLE_HOLD_S, 400)
    for index, (before, after) in enumerate(zip(codes, codes[1:])):
        edge = SETTLE_START_S + index * SETTLE_HOLD_S
        window = (time > edge + SETTLE_SKIP_S) & (time <= edge + SETTLE_HOLD_S)
        if np.count_nonzero(window) < 20:
            raise measure.MeasureError(f"{np.count_nonzero(window)} points in the hold after code {after}")
        final, error, tau = exponential_fit(grid, np.interp(edge + grid, time[window], cm[window]))
        # a time constant at the end of its part's range is a bound, not a fit
        resolved = np.array([low < t < high for t, (low, high) in zip(tau, SETTLE_PARTS.values())])
        steps.append({"before": before, "after": after, "final_v": final, "error_v": error,
                      "kick_v": error - left, "tau_s": tau, "resolved": resolved})
        left = error * np.exp(-SETTLE_HOLD_S / tau)
    return steps


def exponential_fit(time, value):
    """final, errors and time constants of value = final + sum of error exp(-time/tau) over the
    parts of SETTLE_PARTS, least squares over each part's range of tau."""
    def fit(taus):
        basis = np.column_stack([np.ones_like(time)] + [np.exp(-time / tau) for tau in taus])
        coefficients = np.linalg.lstsq(basis, value, rcond=None)[0]
        return float(np.sum((basis @ coefficients - value) ** 2)), coefficients

    grids = [np.geomspace(low, high, 40) for low, high in SETTLE_PARTS.values()]
    best = min(((fast, slow) for fast in grids[0] for slow in grids[1]), key=lambda taus: fit(taus)[0])
    fine = [np.geomspace(max(tau / 1.15, low), min(tau * 1.15, high), 11)
            for tau, (low, high) in zip(best, SETTLE_PARTS.values())]
    best = min(((fast, slow) for fast in fine[0] for slow in fine[1]), key=lambda taus: fit(taus)[0])
    coefficients = fit(best)[1]
    return float(coefficients[0]), coefficients[1:], np.array(best)
