"""Model of the column and its converter"""
import copy
import json

import numpy as np
import pytest

from sylmac import model, model_report
from sylmac.stimulus import dot_product_rows

CURRENT = 0.4e-6
WINDOW = 20e-9
LINE = 0.5e-12
VDD = 1.8


def flat(current=CURRENT, capacitance=LINE, match=0.0, other=0.0):
    """Parameters of a constant-current cell on a linear line, with no coupling, kick or droop."""
    volts = list(np.linspace(1.0, VDD, 81))
    return {
        "vdd": VDD, "temperature_k": 300.0, "window_s": WINDOW,
        "cell": {"line_v": volts, "current_a": [[current] * 81, [current] * 81],
                 "vwl_gain_per_v": 6.0, "vdd_gain_per_v": 0.02},
        "line": {"kick_v": [0.0, 0.0], "ground_f_poly": [[0.0, capacitance], [0.0, capacitance]],
                 "coupling_f": 0.0, "sampling_gain": 1.0, "sampling_offset_v": 0.0,
                 "dac_unit_v": CURRENT * WINDOW / LINE, "top_f": 0.5e-12},
        "edge": {"held_v": [1.75, 1.4], "match_c": [[match, match], [match, match]],
                 "other_c": [[other, other], [other, other]], "vwl_droop_v_16": 0.0},
    }


def test_constant_current_gives_s_i_t_over_c():
    column = model.Column(flat())
    for s in (-16, -7, -1, 0, 1, 9, 16):
        active, plus = dot_product_rows(s)
        assert column.split_v(active, plus) == pytest.approx(s * CURRENT * WINDOW / LINE, rel=1e-6, abs=1e-9)


def test_factor_of_two_in_capacitance_is_caught():
    single, double = model.Column(flat()), model.Column(flat(capacitance=2 * LINE))
    assert double.split_v(16, 16) == pytest.approx(single.split_v(16, 16) / 2, rel=1e-6)
    assert abs(double.split_v(16, 16) - 16 * CURRENT * WINDOW / LINE) > 0.4 * 16 * CURRENT * WINDOW / LINE


def test_edge_charge_adds_per_count_and_doubles():
    charge = 4e-15
    once = model.Column(flat(current=0.0, match=charge))
    twice = model.Column(flat(current=0.0, match=2 * charge))
    assert once.split_v(16, 12) == pytest.approx(8 * charge / LINE, rel=1e-6)
    assert twice.split_v(16, 12) == pytest.approx(2 * once.split_v(16, 12), rel=1e-6)


def test_charge_on_both_lines_cancels():
    column = model.Column(flat(current=0.0, match=3e-15, other=3e-15))
    assert column.split_v(16, 13) == pytest.approx(0.0, abs=1e-12)


def test_swapping_lines_flips_the_sign():
    parameters = flat(match=4e-15, other=0.3e-15)
    parameters["cell"]["current_a"][1] = [1.1 * CURRENT] * 81
    parameters["line"]["ground_f_poly"][1] = [0.0, 1.2 * LINE]
    parameters["line"]["coupling_f"] = 2e-15
    swapped = copy.deepcopy(parameters)
    for table, key in (("cell", "current_a"), ("line", "ground_f_poly"), ("edge", "match_c"), ("edge", "other_c")):
        swapped[table][key] = swapped[table][key][::-1]
    column, mirror = model.Column(parameters), model.Column(swapped)
    for plus in (3, 11, 16):
        assert mirror.split_v(16, 16 - plus) == pytest.approx(-column.split_v(16, plus), rel=1e-6)


def test_codes_follow_the_offset_thresholds():
    unit = 0.02
    cases = [(-16.3, -16), (-8.8, -9), (-8.7, -8), (-1.0, -1), (-0.3, -1), (-0.2, 0),
             (0.2, 0), (0.3, 1), (7.2, 7), (7.3, 8), (14.3, 15), (16.0, 15)]
    for units, code in cases:
        assert model.convert(units * unit, unit) == code
    assert model.convert(0.1 * unit, unit, offset=-0.5 * unit) == -1


def test_dot_product_rows_both_parities():
    assert dot_product_rows(16) == (16, 16)
    assert dot_product_rows(-16) == (16, 0)
    assert dot_product_rows(3) == (15, 9)
    assert dot_product_rows(-1) == (15, 7)
    with pytest.raises(ValueError):
        dot_product_rows(17)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "parameters.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(flat())[:-40])
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


@pytest.mark.parametrize("table, key, value", [
    ("line", "coupling_f", "0.1p"),
    ("cell", "current_a", [[1e-7] * 81]),
    ("edge", "held_v", [1.75, float("nan")]),
    ("line", "top_f", None),
])
def test_wrong_parameter_fails(tmp_path, table, key, value):
    parameters = flat()
    if value is None:
        del parameters[table][key]
    else:
        parameters[table][key] = value
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


def spread(offset=0.0):
    return {"cell_sigma": 0.0, "offset_sigma_v": offset, "comparator_noise_v": 0.0}


def test_report_of_an_exact_column_has_no_code_error():
    parameters = flat()
    parameters["temperature_k"] = 1e-9
    parameters["spread"] = spread()
    entry = model_report.corner_report(parameters, patterns=200, seed=1)
    assert entry["histogram"] == {"0": 200}
    assert entry["gain_error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert entry["sign_error_rate"] == {"plus_one": 0.0, "minus_one": 0.0}


def test_report_counts_sign_errors_of_a_large_offset():
    parameters = flat()
    parameters["spread"] = spread(offset=10 * CURRENT * WINDOW / LINE)
    rates = model_report.corner_report(parameters, patterns=400, seed=1)["sign_error_rate"]
    assert 0.3 < rates["plus_one"] < 0.6 and 0.3 < rates["minus_one"] < 0.6


def test_report_needs_a_spread_table():
    with pytest.raises(model.ModelError):
        model_report.corner_report(flat(), patterns=10, seed=1)


def decisions(sign=(0.0, 1e-3, 0.0), last=(0.0, 1e-3, 0.0)):
    names = ("offset_mean_v", "offset_sigma_v", "history_v")
    return {"sign": dict(zip(names, sign)), "last": dict(zip(names, last))}


def margin_column(**tables):
    parameters = flat()
    parameters["temperature_k"] = 1e-9
    parameters["spread"] = dict(spread(), decisions=decisions(**tables))
    return model.Column(parameters)


def random_v(comparator, switched):
    """Comparator sigma with the DAC mismatch of the plates switched so far."""
    unit = CURRENT * WINDOW / LINE
    return np.hypot(comparator, unit * model.dac_mismatch_units(switched))


def test_sign_margin_takes_s_plus_one_at_the_last_threshold():
    # With a gain of one, s = +1 lies 0.75 unit above the threshold of code 1 and s = -1
    # 0.75 unit below the sign threshold; the sign threshold would leave s = +1 1.25 units clear
    unit = CURRENT * WINDOW / LINE
    plus_only = margin_column(sign=(0.0, 0.1e-3, 0.0), last=(0.0, 1e-3, 0.0))
    minus_only = margin_column(sign=(0.0, 1e-3, 0.0), last=(0.0, 0.1e-3, 0.0))
    assert plus_only.sign_margin_sigma() == pytest.approx(
        0.75 * unit / random_v(1e-3, model.SWITCHED_AT_LAST), rel=1e-3)
    assert minus_only.sign_margin_sigma() == pytest.approx(
        0.75 * unit / random_v(1e-3, model.SWITCHED_AT_SIGN), rel=1e-3)


def test_sign_margin_subtracts_mean_and_history_of_either_sign():
    unit = CURRENT * WINDOW / LINE
    for mean, history in ((1e-3, 0.5e-3), (-1e-3, -0.5e-3), (0.5e-3, -1e-3)):
        column = margin_column(sign=(0.0, 0.1e-3, 0.0), last=(mean, 1e-3, history))
        assert column.sign_margin_sigma() == pytest.approx(
            (0.75 * unit - 1.5e-3) / random_v(1e-3, model.SWITCHED_AT_LAST), rel=1e-3)
    column = margin_column(sign=(2e-3, 1e-3, 1e-3), last=(0.0, 0.1e-3, 0.0))
    assert column.sign_margin_sigma() == pytest.approx(
        (0.75 * unit - 3e-3) / random_v(1e-3, model.SWITCHED_AT_SIGN), rel=1e-3)


def test_plate_errors_move_the_thresholds():
    # s = +1 at a gain of one decides P, then N, N, N with 0.75 unit left for the last decision;
    # a P bit-3 group 0.8 unit large takes it below and the code falls from 1 to 0, and the same
    # error on the N bit-3 group, which never switches here, leaves it
    unit = 1e-3
    exact = (0.0, [0.0] * 4, [0.0] * 4)
    assert model.convert(1 * unit, unit, plates=exact) == 1
    assert model.convert(1 * unit, unit, plates=(0.0, [0.8, 0, 0, 0], [0.0] * 4)) == 0
    assert model.convert(1 * unit, unit, plates=(0.0, [0.0] * 4, [0.8, 0, 0, 0])) == 1
    # a negative offset-plate error of 0.3 unit puts s = 0 below the sign threshold
    assert model.convert(0.0, unit, plates=exact) == 0
    assert model.convert(0.0, unit, plates=(-0.3, [0.0] * 4, [0.0] * 4)) == -1


def test_dac_mismatch_follows_the_kit_expression():
    # One unit plate of 3.6 um: 2.8 % over 3.6 um; four of them: twice that; the quarter-unit
    # plate's sigma is 2.8 % of its own capacitance over 1.7 um
    assert model.dac_mismatch_units((3.6,)) == pytest.approx(0.028 / 3.6, rel=1e-9)
    assert model.dac_mismatch_units((3.6,) * 4) == pytest.approx(2 * 0.028 / 3.6, rel=1e-9)
    quarter = model.mim_f(1.7) / model.mim_f(3.6)
    assert quarter == pytest.approx(0.2468, rel=1e-3)
    assert model.dac_mismatch_units((1.7,)) == pytest.approx(0.028 * quarter / 1.7, rel=1e-9)
    # s = +1 is decided after 14.75 units have switched, s = -1 after a quarter unit
    assert model.dac_mismatch_units(model.SWITCHED_AT_LAST) == pytest.approx(0.0299, rel=0.01)
    assert model.dac_mismatch_units(model.SWITCHED_AT_SIGN) == pytest.approx(0.00407, rel=0.01)


def test_sign_margin_needs_the_decision_table():
    parameters = flat()
    parameters["spread"] = spread()
    with pytest.raises(model.ModelError):
        model.Column(parameters).sign_margin_sigma()
    parameters["spread"]["decisions"] = {"sign": decisions()["sign"]}
    with pytest.raises(model.ModelError):
        model.Column(parameters)
