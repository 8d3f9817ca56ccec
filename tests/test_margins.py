import math
from pathlib import Path

import pytest

import margins
import spice
from margins import MarginError

CASES = Path(__file__).parent / "cases"
GK = "xcore.xfilter.xgk.xcore"
INT1 = "xcore.xfilter.xint1.xunit1"
INT2 = "xcore.xfilter.xint2.xunit1"

NETLIST = """* cells
.subckt ota_core inp inn outp outn sensep sensen senseref vs vcm vdd vss
* inp side
xmip1 pmir_p inp vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPDP pdmid_p pmir_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmndp ndmid_p nmir_p ndsrc_p vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmtdp1 ndsrc_p senseref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbr pcas vcm vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbp pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
.subckt ota inp inn outp outn vs vcm vdd vss
xcore inp inn outp outn outp outn vcm vs vcm vdd vss ota_core
.ends
.subckt integrator inp inn outp outn sense senseref vs vcm vdd vss
xunit1 inp inn outp outn sense sense senseref vs vcm vdd vss ota_core
.ends
.subckt filter inp inn hpp hpn bpp bpn lpp lpn vs vcm vdd vss
xgk inp inn hpp hpn vs vcm vdd vss ota
xga0a lpn lpp hpp hpn vs vcm vdd vss ota
xgmra hpn hpp hpp hpn vs vcm vdd vss ota
xint1 hpp hpn bpp bpn bp_sense bp_senseref vs vcm vdd vss integrator
xint2 bpp bpn lpp lpn lp_sense lp_senseref vs vcm vdd vss integrator
.ends
"""


def table():
    return margins.parse_devices((CASES / "margins_op.log").read_text())


def test_unit_devices_classify_and_keep_the_bias_diode_apart():
    devices = margins.unit_devices(NETLIST)
    assert devices == [
        ("xmip1", "sky130_fd_pr__nfet_01v8_lvt", 0.5, 2.8, "input"),
        ("xmpdp", "sky130_fd_pr__pfet_01v8_lvt", 2.0, 1.0, "mirror"),
        ("xmndp", "sky130_fd_pr__nfet_01v8_lvt", 0.84, 2.0, "mirror"),
        ("xmtdp1", "sky130_fd_pr__nfet_01v8", 0.5, 0.5, "triode"),
        ("xmbr", "sky130_fd_pr__nfet_01v8_lvt", 0.5, 2.8, "input"),
        ("xmbp", "sky130_fd_pr__pfet_01v8_lvt", 0.42, 3.0, None),
    ]


def test_probed_reaches_every_unit_by_name():
    devices, labels = margins.probed(NETLIST)
    paths = [path for path, _, _ in devices]
    assert len(paths) == 5 * 5
    assert f"{GK}.xmip1" in paths and f"{INT2}.xmtdp1" in paths
    assert f"{GK}.xmbp" not in paths
    assert labels[f"{INT1}.xmpdp"] == "xmpdp"


def test_unit_devices_fail_without_a_kind_or_the_subckt():
    with pytest.raises(MarginError, match="no triode"):
        margins.unit_devices(NETLIST.replace("xmtdp1", "xmxdp1"))
    with pytest.raises(MarginError, match="no subcircuit"):
        margins.unit_devices(NETLIST.replace("ota_core inp", "ota_x inp"))
    with pytest.raises(MarginError, match="w and l"):
        margins.unit_devices(NETLIST.replace("w=0.84 l=2", "w=0.84"))


def extracted(units=2, extra=""):
    sizes = [("sky130_fd_pr__nfet_01v8_lvt", "w=0.5 l=2.8", "inp"), ("sky130_fd_pr__pfet_01v8_lvt", "w=2 l=1", "a"),
             ("sky130_fd_pr__nfet_01v8_lvt", "w=0.84 l=2", "b"), ("sky130_fd_pr__nfet_01v8", "w=0.5 l=0.5", "sense"),
             ("sky130_fd_pr__nfet_01v8_lvt", "w=0.5 l=2.8", "vcm"), ("sky130_fd_pr__pfet_01v8_lvt", "w=0.42 l=3", "c")]
    lines = [f"X{index} d {gate} s vss {model} ad=0.1 pd=1 as=0.1 ps=1 {size}"
             for index, (model, size, gate) in enumerate(sizes * units)]
    body = "\n".join(lines + ["X99 capp vss sky130_fd_pr__cap_mim_m3_1 l=27.3 w=27.3", extra])
    return NETLIST.replace(
        "xunit1 inp inn outp outn sense sense senseref vs vcm vdd vss ota_core", body)


def test_extracted_integrator_is_mapped_by_size():
    unit = margins.unit_devices(NETLIST)
    devices = margins.integrator_devices(extracted(), unit)
    assert [(name, kind) for name, _, kind, _ in devices] == [
        ("x0", "input"), ("x1", "mirror"), ("x2", "mirror"), ("x3", "triode"), ("x4", "input"),
        ("x6", "input"), ("x7", "mirror"), ("x8", "mirror"), ("x9", "triode"), ("x10", "input")]
    assert devices[0][3] == "xmip1/xmbr"
    _, labels = margins.probed(extracted())
    assert labels["xcore.xfilter.xint1.x3"] == "xmtdp1"


def test_extracted_integrator_with_a_stranger_or_a_part_unit_fails():
    unit = margins.unit_devices(NETLIST)
    with pytest.raises(MarginError, match="matches no ota_core"):
        margins.integrator_devices(extracted(extra="X98 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1"), unit)
    with pytest.raises(MarginError, match="whole number"):
        margins.integrator_devices(extracted(extra="X98 d g s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5"), unit)
    ambiguous = NETLIST.replace("xmbp pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3",
                                "xmbp pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1")
    with pytest.raises(MarginError, match="could be any"):
        margins.integrator_devices(extracted(), margins.unit_devices(ambiguous))


def test_hierarchy_check_fails_on_a_missing_unit():
    margins.check_hierarchy(NETLIST)
    with pytest.raises(MarginError, match="xgmra"):
        margins.check_hierarchy(NETLIST.replace("xgmra hpn", "xgmrx hpn"))


def test_print_lines_ask_for_the_right_quantities():
    devices = [(f"{GK}.xmpdp", "sky130_fd_pr__pfet_01v8_lvt", "mirror"),
               (f"{GK}.xmtdp1", "sky130_fd_pr__nfet_01v8", "triode")]
    lines = margins.print_lines(devices).splitlines()
    assert lines[0] == ("print @m.xcore.xfilter.xgk.xcore.xmpdp.msky130_fd_pr__pfet_01v8_lvt[vds] "
                        "@m.xcore.xfilter.xgk.xcore.xmpdp.msky130_fd_pr__pfet_01v8_lvt[vdsat]")
    assert lines[1].endswith("xmtdp1.msky130_fd_pr__nfet_01v8[vth]")
    assert "[vgs]" in lines[1]


def test_saturation_margins_known_answers():
    values = margins.saturation_margins(table(), [f"{GK}.xmip1", f"{GK}.xmpacp", f"{INT1}.xmpap"])
    assert values[f"{GK}.xmip1"] == pytest.approx(0.225058, abs=1e-6)
    assert values[f"{GK}.xmpacp"] == pytest.approx(0.199512, abs=1e-6)
    assert values[f"{INT1}.xmpap"] == pytest.approx(-0.349354, abs=1e-6)
    assert margins.worst(values, "min") == (f"{INT1}.xmpap", pytest.approx(-0.349354, abs=1e-6))


def test_pmos_with_raw_signs_fails():
    log = ("@m.xa.xmpap.msky130_fd_pr__pfet_01v8_lvt[vds] = -5.97e-01\n"
           "@m.xa.xmpap.msky130_fd_pr__pfet_01v8_lvt[vdsat] = -3.98e-01\n")
    with pytest.raises(MarginError, match="magnitude"):
        margins.saturation_margins(margins.parse_devices(log), ["xa.xmpap"])


def test_triode_ratios_known_answers():
    ratios = margins.triode_ratios(table(), [f"{GK}.xmtop1", f"{INT2}.xmtdn2"])
    assert ratios[f"{GK}.xmtop1"] == pytest.approx(0.049091 / 0.275031, rel=1e-4)
    assert ratios[f"{INT2}.xmtdn2"] == math.inf
    assert margins.worst(ratios, "max")[0] == f"{INT2}.xmtdn2"


def test_worst_in_both_orders():
    assert margins.worst({"a": 0.061, "b": 0.075}, "min") == ("a", 0.061)
    assert margins.worst({"b": 0.075, "a": 0.061}, "min") == ("a", 0.061)
    assert margins.worst({"a": 0.2, "b": 0.4}, "max") == ("b", 0.4)
    assert margins.worst({"b": 0.4, "a": 0.2}, "max") == ("b", 0.4)
    with pytest.raises(MarginError):
        margins.worst({}, "min")
    with pytest.raises(MarginError):
        margins.worst({"a": 0.1, "b": math.nan}, "min")
    with pytest.raises(MarginError):
        margins.worst({"a": 0.1}, "mean")


def test_density_known_answer():
    assert margins.density(table(), f"{GK}.xmip1", "xcore.xcmgen.xm1") == pytest.approx(1.05)
    with pytest.raises(MarginError):
        margins.density(table(), f"{INT1}.xmip1", "xcore.xcmgen.xm1")


@pytest.mark.parametrize("line,message", [
    ("@m.xa.xm1.msky130_fd_pr__nfet_01v8[vds] = 5.9e-0x", "unreadable value"),
    ("@m.xa.xm1.msky130_fd_pr__nfet_01v8[vds] = nan", "not finite"),
    ("@m.xa.xm1.msky130_fd_pr__nfet_01v8[vds] =", "unreadable device line"),
    ("@m.xa.xm1[vds] = 0.5", "unreadable device line"),
])
def test_garbled_lines_fail(line, message):
    with pytest.raises(MarginError, match=message):
        margins.parse_devices(line + "\n")


def test_repeated_or_missing_quantities_fail():
    line = "@m.xa.xm1.msky130_fd_pr__nfet_01v8[vds] = 0.5\n"
    with pytest.raises(MarginError, match="twice"):
        margins.parse_devices(line + line)
    with pytest.raises(MarginError, match="lacks vdsat"):
        margins.saturation_margins(margins.parse_devices(line), ["xa.xm1"])
    with pytest.raises(MarginError, match="no values"):
        margins.saturation_margins(margins.parse_devices(line), ["xa.xm2"])
    with pytest.raises(MarginError, match="lacks vgs, vth"):
        margins.triode_ratios(margins.parse_devices(line), ["xa.xm1"])


DEVICES = [(f"{GK}.xmpdp", "sky130_fd_pr__pfet_01v8_lvt", "mirror"),
           (f"{GK}.xmtop1", "sky130_fd_pr__nfet_01v8", "triode"),
           (f"{INT1}.xmtop1", "sky130_fd_pr__nfet_01v8", "triode")]


def test_peak_control_names_results_apart_from_their_vectors():
    save, lines, keys = margins.peak_control(DEVICES, 1e-5, 1.4e-5)
    assert keys == [path for path, _, _ in DEVICES]
    assert save.count("@m.") == 2 + 3 + 3
    assert "meas tran margin_0_min min margin_0 from=1.000000e-05 to=1.400000e-05" in lines
    assert "meas tran ratio_2_max max ratio_2 " in lines
    assert lines.count("meas tran") == 1 + 2 * 2


def test_peak_results_known_answers_and_a_triode_at_threshold():
    figures = {"margin_0_min": 0.052, "overdrive_1_min": 0.21, "ratio_1_max": 0.43,
               "overdrive_2_min": -0.01, "ratio_2_max": 0.3}
    keys = [path for path, _, _ in DEVICES]
    sat, tri = margins.peak_results(figures, DEVICES, keys)
    assert sat == {f"{GK}.xmpdp": 0.052}
    assert tri == {f"{GK}.xmtop1": 0.43, f"{INT1}.xmtop1": math.inf}
    del figures["ratio_1_max"]
    with pytest.raises(spice.SimulationError, match="ratio_1_max"):
        margins.peak_results(figures, DEVICES, keys)
    with pytest.raises(MarginError):
        margins.peak_results(figures, DEVICES, keys[::-1])


def test_held_swing_takes_the_worst_bp_or_lp_in_both_orders():
    quiet = {"hp": 40.0, "bp": 0.8, "lp": 0.6}
    pumped = {"hp": 1.0, "bp": 2.0, "lp": 31.5}
    assert margins.held_swing(quiet, pumped) == pytest.approx(31.5)
    assert margins.held_swing(pumped, quiet) == pytest.approx(31.5)
    assert margins.held_swing(quiet) == pytest.approx(0.8)


def test_held_swing_fails_without_runs_or_a_node():
    with pytest.raises(margins.MarginError):
        margins.held_swing()
    with pytest.raises(KeyError):
        margins.held_swing({"hp": 1.0, "bp": 2.0})
    with pytest.raises(margins.MarginError, match="nan"):
        margins.held_swing({"hp": 1.0, "bp": float("nan"), "lp": 2.0})
