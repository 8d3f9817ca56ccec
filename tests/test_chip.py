import pytest

import chip
import spice


def test_vote_windows_follow_the_tuner_schedule():
    windows = chip.vote_windows(6)
    assert windows[0] == pytest.approx((22.0, 26.0))
    assert windows[1] == pytest.approx((32.0, 36.0))
    assert windows[-1][1] == pytest.approx(chip.FULL_CYCLES * chip.CLK_PERIOD_NS * 1e-3)
    assert chip.vote_windows(2)[-1][1] == pytest.approx(chip.TEST_CYCLES * chip.CLK_PERIOD_NS * 1e-3)
    with pytest.raises(ValueError):
        chip.vote_windows(0)


def test_common_mode_errors_take_the_largest_window_in_millivolts():
    figures = {f"cm_{node}_{index}": 0.001 * (index + 1) for node in chip.NODES for index in range(2)}
    figures["cm_bp_0"] = 0.009
    figures["cm_lp_1"] = 0.0005
    errors = chip.common_mode_errors(figures, 2)
    assert errors["bp"] == pytest.approx(9.0)
    assert errors["lp"] == pytest.approx(1.0)
    assert errors["hp"] == pytest.approx(2.0)


def test_common_mode_errors_fail_on_a_missing_window():
    figures = {f"cm_{node}_0": 0.001 for node in chip.NODES}
    with pytest.raises(spice.SimulationError, match="missing figures: cm_hp_1"):
        chip.common_mode_errors(figures, 2)


def test_common_mode_control_measures_every_node_and_window():
    text = chip.common_mode_control(6)
    assert text.count("meas tran") == 3 * 6
    assert "from=32.0000u to=36.0000u" in text
    assert "v(bpp) + v(bpn)" in text


def test_a_transient_operating_point_voids_the_run(tmp_path, monkeypatch):
    class Corner:
        folder = tmp_path

    class Result:
        returncode = 0
        stdout = "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\nx = 1\n"
        stderr = ""

    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(spice.SimulationError, match="operating point failed"):
        spice.run(Corner(), "deck", "title\n.end\n")
    Result.stdout = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nx = 1\n"
    figures, _ = spice.run(Corner(), "deck", "title\n.end\n")
    assert figures == {"x": 1.0}


def test_a_search_without_the_compiled_tuner_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(chip, "TUNER", tmp_path / "tuner.vvp")
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: pytest.fail("ngspice was started"))
    with pytest.raises(spice.SimulationError, match="make rtl"):
        chip.run_search(None, "lock_tran")


class PowerCorner:
    vdd = 1.8


def test_power_figures_turn_supply_current_into_milliwatts():
    # the supply source's current is negative while it delivers power
    figures = {"isearch": -0.5e-3, "istep2": -0.6e-3, "inormal": -0.4e-3}
    power = chip.power_figures(PowerCorner(), figures)
    assert power["search_mw"] == pytest.approx(0.9)
    assert power["step2_mw"] == pytest.approx(1.08)
    assert power["normal_mw"] == pytest.approx(0.72)


def test_power_figures_fail_on_a_sinking_supply_or_a_missing_window():
    with pytest.raises(spice.SimulationError, match="sinks current"):
        chip.power_figures(PowerCorner(), {"isearch": 0.5e-3, "istep2": -0.6e-3, "inormal": -0.4e-3})
    with pytest.raises(spice.SimulationError, match="missing figures: inormal"):
        chip.power_figures(PowerCorner(), {"isearch": -0.5e-3, "istep2": -0.6e-3})


def test_power_control_averages_the_search_step_two_and_normal_operation():
    text = chip.power_control()
    release, search_end = chip.RELEASE_US, chip.RELEASE_US + chip.FULL_CYCLES * chip.CLK_PERIOD_NS * 1e-3
    assert f"isearch avg i(vsupply) from={release}u to={search_end}u" in text
    # step 2 settles from 22 us after release and votes until 36 us
    assert f"istep2 avg i(vsupply) from={release + 26.0}u to={release + 36.0}u" in text
    assert f"inormal avg i(vsupply) from={search_end + chip.NORMAL_FROM_US}u" in text
