import pytest

import drift
import measure
import spice


def grid(values):
    points = [(temp, vdd) for temp in (-40.0, 27.0, 105.0) for vdd in (1.7, 1.8, 1.9)]
    return dict(zip(points, values))


def test_summary_of_a_known_grid():
    # f_o falls 2% from -40 to 105 C and rises 1% from 1.7 to 1.9 V
    fo = {}
    for temp, slope in ((-40.0, 0.0), (27.0, -0.01), (105.0, -0.02)):
        for vdd, step in ((1.7, 0.0), (1.8, 0.005), (1.9, 0.01)):
            fo[(temp, vdd)] = 1.02e6 * (1 + slope + step)
    summary = drift.drift_summary(fo, 1.0e6)
    assert summary["fo_err_worst_pct"] == pytest.approx(3.02)
    assert summary["drift_max_pct"] == pytest.approx(3.02)
    assert summary["drift_min_pct"] == pytest.approx(-0.04)
    assert summary["drift_worst_pct"] == pytest.approx(3.02)
    assert summary["temp_change_pct"] == pytest.approx(2.04)
    assert summary["supply_change_pct"] == pytest.approx(1.02)


def test_worst_drift_keeps_the_larger_side_in_both_orders():
    low_first = grid([0.95e6, 1.0e6, 1.0e6, 1.0e6, 1.0e6, 1.0e6, 1.0e6, 1.0e6, 1.03e6])
    high_first = grid([1.03e6, 1.0e6, 1.0e6, 1.0e6, 1.0e6, 1.0e6, 1.0e6, 1.0e6, 0.95e6])
    for fo in (low_first, high_first):
        summary = drift.drift_summary(fo, 1.0e6)
        assert summary["drift_worst_pct"] == pytest.approx(5.0)
        assert summary["drift_min_pct"] == pytest.approx(-5.0)
        assert summary["drift_max_pct"] == pytest.approx(3.0)
        assert summary["fo_err_worst_pct"] == pytest.approx(5.0)
    low_last = grid([1.0e6] * 8 + [0.97e6])
    low_last[(-40.0, 1.7)] = 1.01e6
    assert drift.drift_summary(low_last, 1.0e6)["drift_worst_pct"] == pytest.approx(3.0)


def test_drift_is_taken_from_the_trim_point_and_error_from_1_mhz():
    summary = drift.drift_summary(grid([1.05e6] * 9), 1.05e6)
    assert summary["drift_worst_pct"] == pytest.approx(0.0)
    assert summary["fo_err_worst_pct"] == pytest.approx(5.0)


def test_spreads_take_one_supply_or_one_temperature():
    fo = grid([1.0e6] * 9)
    fo[(105.0, 1.8)] = 0.96e6
    fo[(27.0, 1.9)] = 1.01e6
    summary = drift.drift_summary(fo, 1.0e6)
    assert summary["temp_change_pct"] == pytest.approx(4.0)
    assert summary["supply_change_pct"] == pytest.approx(4.0)
    fo[(105.0, 1.8)] = 1.0e6
    summary = drift.drift_summary(fo, 1.0e6)
    assert summary["temp_change_pct"] == pytest.approx(1.0)
    assert summary["supply_change_pct"] == pytest.approx(1.0)


def test_summary_fails_on_a_missing_or_bad_point():
    fo = grid([1.0e6] * 9)
    del fo[(27.0, 1.8)]
    with pytest.raises(measure.MeasureError, match="no f_o"):
        drift.drift_summary(fo, 1.0e6)
    fo = grid([1.0e6] * 8 + [float("nan")])
    with pytest.raises(measure.MeasureError):
        drift.drift_summary(fo, 1.0e6)
    with pytest.raises(measure.MeasureError):
        drift.drift_summary(grid([1.0e6] * 9), 0.0)
    with pytest.raises(measure.MeasureError):
        drift.drift_summary({(27.0, 1.8): 1.0e6}, 1.0e6)


def test_conditions_are_read_from_the_log():
    log = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nsupply_v = 1.7\n"
    drift.check_conditions(log, {"supply_v": 1.7}, -40.0, 1.7)
    with pytest.raises(spice.SimulationError, match="not 105 C"):
        drift.check_conditions(log, {"supply_v": 1.7}, 105.0, 1.7)
    with pytest.raises(spice.SimulationError, match="not 1.9 V"):
        drift.check_conditions(log, {"supply_v": 1.7}, -40.0, 1.9)
    with pytest.raises(spice.SimulationError, match="missing figures: supply_v"):
        drift.check_conditions(log, {}, -40.0, 1.7)
    with pytest.raises(measure.MeasureError, match="no analysis temperature"):
        drift.check_conditions("Doing analysis at TEMP = \n", {"supply_v": 1.7}, -40.0, 1.7)
    mixed = log + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    with pytest.raises(spice.SimulationError, match="not -40 C"):
        drift.check_conditions(mixed, {"supply_v": 1.7}, -40.0, 1.7)


def test_labels_name_each_point_once():
    names = {drift.label(temp, vdd) for temp in drift.TEMPERATURES for vdd in drift.SUPPLIES}
    assert len(names) == 9
    assert drift.label(-40.0, 1.7) == "m40c_1v7"
    assert drift.label(105.0, 1.9) == "105c_1v9"
    assert all(spice.FIGURE.match(f"fo_mhz_{name} = 1.0") for name in names)


def test_deck_overrides_follow_the_header(tmp_path):
    class Corner:
        name = "tt"
        folder = tmp_path
        netlist = tmp_path / "cells.spice"
        header = tmp_path / "header.spice"

        def includes(self, *files, kit_cells=()):
            return f".include {self.header}"

    deck = drift.frozen_deck(Corner(), 40, -40.0, 1.9)
    assert deck.index(".include") < deck.index(".temp -40\n") < deck.index(".control")
    assert ".param vdd=1.9\n" in deck
    assert "supply_v" in deck
