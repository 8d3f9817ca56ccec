import pytest

import search
import spice


def test_square_wave_drives_sq_and_holds_tune_high():
    text = search.drivers(search.code_levels(5, tune=True), {"sq": search.SQUARE_WAVE})
    lines = dict(line.split(" ", 1) for line in text.splitlines() if line.startswith("v"))
    assert lines["vsq_in"] == "sq_in 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)"
    assert lines["vtune_in"] == "tune_in 0 {vdd}"
    assert lines["vc0_in"] == "c0_in 0 {vdd}"
    assert lines["vc1_in"] == "c1_in 0 {0}"
    assert lines["vcmp_clk_in"] == "cmp_clk_in 0 {0}"


def test_drivers_without_waves_keep_dc_levels():
    text = search.drivers(search.code_levels(0))
    assert "pulse" not in text
    assert "vsq_in sq_in 0 {0}" in text


def test_common_mode_swings_read_every_node_in_millivolts():
    figures = {"cm_hp_swing_max": 0.020, "cm_bp_swing_max": 0.0031, "cm_lp_swing_max": 0.25}
    assert search.common_mode_swings(figures, "swing") == pytest.approx({"hp": 20.0, "bp": 3.1, "lp": 250.0})


def test_common_mode_swings_fail_on_a_missing_node():
    with pytest.raises(spice.SimulationError, match="cm_lp_swing_max"):
        search.common_mode_swings({"cm_hp_swing_max": 0.02, "cm_bp_swing_max": 0.003}, "swing")


def test_common_mode_swing_control_measures_each_node_over_the_window():
    text = search.common_mode_swing_control(8e-6, 16e-6, "swing")
    assert text.count("meas tran") == 3
    assert "abs((v(bpp) + v(bpn))/2 - v(vcm))" in text
    assert "from=8.000000e-06 to=1.600000e-05" in text
