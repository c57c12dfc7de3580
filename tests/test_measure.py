"""Measurement code against signals with known answers."""
import importlib.util
import json
import os
import pathlib

import numpy as np
import pytest

from sylmac import measure, rawfile, stimulus

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.8


def write_raw(path, names, columns, binary=True):
    """Write a real-valued ngspice raw file."""
    data = np.column_stack(columns)
    header = ["Title: test case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    if binary:
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())
    else:
        lines = header + ["Values:"]
        for point, row in enumerate(data):
            lines.append(f" {point}\t{row[0]:.12e}")
            lines += [f"\t{value:.12e}" for value in row[1:]]
        path.write_text("\n".join(lines) + "\n")
    return path


def step(time, at, low=0.0, high=VDD, edge=0.1e-9):
    return np.clip((time - at) / edge, 0, 1) * (high - low) + low


def code_waves(tmp_path, codes, done_ns):
    """DONE pulses with CODE bits set just before each rising edge."""
    time = np.arange(0, done_ns[-1] + 40, 0.05) * 1e-9
    done = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(5)]
    for code, at in zip(codes, done_ns):
        done += step(time, at * 1e-9) - step(time, (at + 20) * 1e-9)
        pattern = code & 0x1F
        for bit in range(5):
            if (pattern >> bit) & 1:
                bits[bit] += step(time, (at - 0.5) * 1e-9) - step(time, (at + 20) * 1e-9)
    path = write_raw(tmp_path / "codes.raw", ["time", "done"] + [f"code{bit}" for bit in range(5)],
                     [time, done] + bits)
    return rawfile.read(path)


def conversions_for(values, rows_of=None):
    result = []
    for index, s in enumerate(values):
        start = 100.0 + 200.0 * index
        rows = rows_of[index] if rows_of else list(range(16))
        weights = [1 if (s > 0) == (row % 2 == 0) else -1 for row in range(16)]
        result.append({"s": s, "rows": rows, "weights": weights, "start_ns": start,
                       "evaluation_ns": start + 10, "sample_ns": start + 40, "done_ns": start + 160})
    return result


# Codes

def test_twos_complement_known_values():
    assert measure.twos_complement([1, 0, 0, 0, 0]) == 1
    assert measure.twos_complement([1, 1, 1, 1, 1]) == -1
    assert measure.twos_complement([0, 0, 0, 0, 1]) == -16
    assert measure.twos_complement([1, 1, 1, 1, 0]) == 15


def test_all_match_pattern_gives_full_scale(tmp_path):
    conversions = conversions_for([-16, 16])
    waves = code_waves(tmp_path, [-16, 15], [c["done_ns"] for c in conversions])
    codes = measure.decode_codes(waves, VDD, conversions)
    assert codes == [-16, 15]
    assert measure.ideal_code(16) == 15
    assert measure.dotproduct_figures(codes, conversions)["code_error_max"] == 0


def test_missing_done_edge_fails(tmp_path):
    conversions = conversions_for([1, 2])
    waves = code_waves(tmp_path, [1], [conversions[0]["done_ns"]])
    with pytest.raises(measure.MeasureError, match="1 DONE edges for 2 conversions"):
        measure.decode_codes(waves, VDD, conversions)


def test_late_done_edge_fails(tmp_path):
    conversions = conversions_for([3])
    waves = code_waves(tmp_path, [3], [conversions[0]["done_ns"] + 20])
    with pytest.raises(measure.MeasureError, match="planned near"):
        measure.decode_codes(waves, VDD, conversions)


def test_function_counts_wrong_and_zero_reads():
    conversions = [{"rows": [row], "weights": [1, -1, 1, -1] + [1] * 12} for row in range(4)]
    assert measure.function_figures([1, -1, 1, -1], conversions)["bit_errors"] == 0
    assert measure.function_figures([1, 1, 0, -1], conversions)["bit_errors"] == 2


# Dot-product figures

def test_code_error_worst_pick_in_both_orders():
    conversions = [{"s": s} for s in (1, 2)]
    assert measure.dotproduct_figures([1, 4], conversions)["code_error_max"] == 2
    assert measure.dotproduct_figures([3, 2], conversions)["code_error_max"] == 2


def test_sign_and_monotonic_counts():
    conversions = [{"s": s} for s in (-2, -1, 0, 1, 2)]
    figures = measure.dotproduct_figures([-2, 0, 0, 0, 1], conversions)
    assert figures["sign_errors"] == 2
    assert figures["monotonic_errors"] == 0
    figures = measure.dotproduct_figures([-1, -2, 0, 1, 2], conversions)
    assert figures["sign_errors"] == 0
    assert figures["monotonic_errors"] == 1


def test_sweep_out_of_order_fails():
    with pytest.raises(measure.MeasureError):
        measure.dotproduct_figures([0, 1], [{"s": 1}, {"s": 0}])


# Edges, latency and power

def test_crossings_known_answer_and_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert measure.crossings(time, values, 1.5, rising=True) == pytest.approx([1.5])
    assert measure.crossings(time, values, 1.5, rising=False) == pytest.approx([2.5])


def test_latency_uses_precharge_release_to_done(tmp_path):
    time = np.arange(0, 400, 0.05) * 1e-9
    pre_n = step(time, 30e-9) - step(time, 170e-9)
    done = step(time, 180e-9)
    strobe = sum(step(time, (80 + 20 * k) * 1e-9) - step(time, (90 + 20 * k) * 1e-9) for k in range(5))
    positive = np.full_like(time, VDD)
    negative = np.zeros_like(time)
    path = write_raw(tmp_path / "latency.raw",
                     ["time", "done", "xdut.pre_n", "xdut.cmp_clk", "xdut.xcomparator.decp", "xdut.xcomparator.decn"],
                     [time, done, pre_n, strobe, positive, negative])
    conversions = [{"start_ns": 20.0, "done_ns": 180.0}]
    figures = measure.latency_figures(rawfile.read(path), VDD, conversions)
    assert figures["conversion_ns"] == pytest.approx(150.0, abs=0.01)
    assert figures["unresolved"] == 0
    assert figures["strobes"] == 5


def strobe_run(tmp_path, decp, decn, outputs=(VDD, 0.0)):
    time = np.arange(0, 100, 0.05) * 1e-9
    strobe = step(time, 40e-9) - step(time, 50e-9)
    names = ["time", "xdut.cmp_clk", "xdut.xcomparator.decp", "xdut.xcomparator.decn", "xdut.cmpp", "xdut.cmpn"]
    columns = [time, strobe] + [np.full_like(time, level) for level in (decp, decn, *outputs)]
    return rawfile.read(write_raw(tmp_path / "strobe.raw", names, columns))


def test_unresolved_decision_is_counted(tmp_path):
    assert measure.unresolved_decisions(strobe_run(tmp_path, 0.9, 0.9), VDD) == (1, 1)


def test_decision_is_judged_on_the_latch_nodes_not_the_held_outputs(tmp_path):
    # Both latch nodes low is a strobe that never regenerated, while CMPP and CMPN still hold
    # the previous decision at full swing
    assert measure.unresolved_decisions(strobe_run(tmp_path, 0.0, 0.0), VDD) == (1, 1)
    assert measure.unresolved_decisions(strobe_run(tmp_path, VDD, VDD), VDD) == (1, 1)
    assert measure.unresolved_decisions(strobe_run(tmp_path, VDD, 0.0, outputs=(0.0, VDD)), VDD) == (0, 1)
    assert measure.unresolved_decisions(strobe_run(tmp_path, 0.0, VDD), VDD) == (0, 1)


def test_latency_prints_no_time_after_an_unresolved_decision():
    figures = {"conversion_ns": 150.0, "unresolved": 1, "strobes": 35}
    assert measure.latency_result(figures, 0) == {"unresolved": 1, "sign_errors": 0}
    figures["unresolved"] = 0
    assert measure.latency_result(figures, 2) == {"unresolved": 0, "sign_errors": 2, "conversion_ns": 150.0}


def test_missing_latch_node_fails(tmp_path):
    time = np.arange(0, 100, 0.05) * 1e-9
    strobe = step(time, 40e-9) - step(time, 50e-9)
    path = write_raw(tmp_path / "strobe.raw", ["time", "xdut.cmp_clk", "xdut.cmpp", "xdut.cmpn"],
                     [time, strobe, np.full_like(time, VDD), np.zeros_like(time)])
    with pytest.raises(measure.MeasureError):
        measure.unresolved_decisions(rawfile.read(path), VDD)


def test_power_known_answer(tmp_path):
    time = np.arange(0, 100, 0.5) * 1e-9
    current = np.full_like(time, -10e-6)
    path = write_raw(tmp_path / "power.raw", ["time", "vdd", "vdd#branch"],
                     [time, np.full_like(time, VDD), current])
    power = measure.average_power_uw(rawfile.read(path), (10.0, 90.0), {"vdd": "vdd"})
    assert power == pytest.approx(18.0, rel=1e-6)


def test_power_window_outside_run_fails(tmp_path):
    time = np.arange(0, 100, 0.5) * 1e-9
    path = write_raw(tmp_path / "power.raw", ["time", "vdd", "vdd#branch"],
                     [time, np.full_like(time, VDD), np.zeros_like(time)])
    with pytest.raises(measure.MeasureError):
        measure.average_power_uw(rawfile.read(path), (50.0, 150.0), {"vdd": "vdd"})


def test_phase_charges_known_answer(tmp_path):
    # 10 uA during C0 high and 2 uA elsewhere, two conversions of 200 ns
    time = np.arange(0, 410, 0.05) * 1e-9
    high = ((time % 200e-9) < 10e-9)
    current = -np.where(high, 10e-6, 2e-6)
    path = write_raw(tmp_path / "power.raw", ["time", "vdd", "vdd#branch"],
                     [time, np.full_like(time, VDD), current])
    conversions = [{"start_ns": 0.0}, {"start_ns": 200.0}]
    charges = measure.phase_charges_pc(rawfile.read(path), conversions)
    assert charges["c0_high"] == pytest.approx(0.1, rel=1e-2)
    assert charges["evaluation"] == pytest.approx(0.04, rel=1e-2)
    assert charges["after_wordlines"] == pytest.approx(0.02, rel=1e-2)
    assert charges["conversion"] == pytest.approx(0.32, rel=1e-2)


def test_phase_charges_need_the_source(tmp_path):
    time = np.arange(0, 400, 0.5) * 1e-9
    path = write_raw(tmp_path / "power.raw", ["time", "vdd"], [time, np.full_like(time, VDD)])
    with pytest.raises(measure.MeasureError):
        measure.phase_charges_pc(rawfile.read(path), [{"start_ns": 0.0}])


def test_block_energies_known_answer(tmp_path):
    # 1 uA into the column and 2 uA into the comparator at VDD, 1 uA into the logic at VDDL
    time = np.arange(0, 400.5, 0.5) * 1e-9
    meters = [meter for meters in measure.POWER_BLOCKS.values() for meter in meters]
    meters += list(measure.LOGIC_METERS)
    currents = {meter: np.zeros_like(time) for meter in meters}
    currents["v.xdut.vmeter_column_vdd"] += 1e-6
    currents["v.xdut.vmeter_comparator_vdd"] += 2e-6
    currents["v.xdut.vmeter_logic_vddl"] += 1e-6
    names = ["time", "vdd", "vwl_src", "vref_src", "vddl"] + [f"{meter}#branch" for meter in meters]
    levels = [np.full_like(time, level) for level in (VDD, 0.85, 0.418, VDD)]
    path = write_raw(tmp_path / "power.raw", names, [time] + levels + [currents[meter] for meter in meters])
    energies = measure.block_energies_pj(rawfile.read(path), (0.0, 400.0), [{}, {}])
    assert energies["column_pj"] == pytest.approx(0.36, rel=1e-6)
    assert energies["comparator_pj"] == pytest.approx(0.72, rel=1e-6)
    assert energies["cdac_pj"] == pytest.approx(0.0, abs=1e-12)
    assert energies["blocks_pj"] == pytest.approx(1.08, rel=1e-6)
    assert energies["logic_vddl_pj"] == pytest.approx(0.36, rel=1e-6)


def test_metered_top_level_moves_every_supply_pin():
    from sylmac import metered
    text, meters = metered.metered_top((pathlib.Path(__file__).parent.parent / "spice" / "sylmac.spice").read_text())
    instances, current = [], None
    for line in text.splitlines():
        if line.lower().startswith("x"):
            current = [line]
            instances.append(current)
        elif line.startswith("+") and current is not None:
            current.append(line)
        else:
            current = None
    for lines in instances:
        nodes = " ".join(lines).split()[1:-1]
        assert not set(nodes) & set(metered.SUPPLIES), lines[0]
    names = {name for name, _, _ in meters}
    for block_meters in list(measure.POWER_BLOCKS.values()) + [measure.LOGIC_METERS]:
        for meter in block_meters:
            assert meter.removeprefix("v.xdut.") in names


def test_power_patterns_select_every_row():
    for pattern in stimulus.POWER_PATTERNS:
        program = stimulus.power_program(pattern)
        assert len(program.conversions) == 8
        rows = [len(conversion["rows"]) for conversion in program.conversions]
        assert rows == [16] * 8 if pattern != "random_half" else max(rows) < 16
    assert [c["s"] for c in stimulus.power_program("all_minus").conversions] == [-16] * 8
    with pytest.raises(ValueError):
        stimulus.power_program("none")


# Sampled differences and ripple

def test_swapping_lines_flips_the_sign(tmp_path):
    time = np.arange(0, 100, 0.5) * 1e-9
    high = np.full_like(time, 1.8)
    low = np.full_like(time, 1.8 - 0.12)
    conversions = [{"sample_ns": 40.0}]
    normal = write_raw(tmp_path / "normal.raw", ["time", "topp", "topn"], [time, high, low])
    swapped = write_raw(tmp_path / "swapped.raw", ["time", "topp", "topn"], [time, low, high])
    first = measure.sampled_differences(rawfile.read(normal), conversions)
    second = measure.sampled_differences(rawfile.read(swapped), conversions)
    assert first[0] == pytest.approx(0.12)
    assert second[0] == pytest.approx(-0.12)


def test_ripple_worst_shift_in_both_orders():
    clean = [0.0075, 0.1265]
    runs = [[0.0075 + 0.003, 0.1265], [0.0075, 0.1265 - 0.006]]
    shifts = measure.worst_shift_lsb(clean, runs, 0.015)
    assert shifts == pytest.approx([0.2, 0.4])
    assert measure.worst_shift_lsb(clean, runs[::-1], 0.015) == pytest.approx([0.2, 0.4])


def test_vwl_droop_worst_pick(tmp_path):
    time = np.arange(0, 600, 0.5) * 1e-9
    vwl = np.full_like(time, 0.85)
    vwl[(time > 105e-9) & (time < 115e-9)] = 0.84
    vwl[(time > 305e-9) & (time < 315e-9)] = 0.83
    path = write_raw(tmp_path / "vwl.raw", ["time", "vwl"], [time, vwl])
    conversions = [{"start_ns": 100.0, "evaluation_ns": 110.0}, {"start_ns": 300.0, "evaluation_ns": 310.0}]
    assert measure.vwl_droop_mv(rawfile.read(path), conversions) == pytest.approx(20.0)
    assert measure.vwl_droop_mv(rawfile.read(path), conversions[::-1]) == pytest.approx(20.0)


# Butterfly

def test_snm_of_ideal_symmetric_cell_is_half_supply():
    sweep = np.linspace(0, VDD, 3601)
    curve = VDD / 2 * (1 - np.tanh((sweep - VDD / 2) / 0.001))
    assert measure.butterfly_snm(sweep, curve, curve) == pytest.approx(VDD / 2, abs=0.01)


def test_snm_takes_the_smaller_lobe_in_both_orders():
    sweep = np.linspace(0, VDD, 3601)
    early = VDD / 2 * (1 - np.tanh((sweep - 0.6) / 0.004))
    late = VDD / 2 * (1 - np.tanh((sweep - 1.2) / 0.004))
    one = measure.butterfly_snm(sweep, early, late)
    other = measure.butterfly_snm(sweep, late, early)
    assert one == pytest.approx(other, abs=0.005)
    assert one < VDD / 2 - 0.1


def test_snm_of_monostable_pair_is_zero():
    sweep = np.linspace(0, VDD, 1801)
    flat = np.full_like(sweep, 0.2)
    falling = VDD / 2 * (1 - np.tanh((sweep - VDD / 2) / 0.004))
    assert measure.butterfly_snm(sweep, flat, falling) == 0.0


# Missing and garbled inputs

def test_truncated_raw_file_fails(tmp_path):
    time = np.arange(0, 10, 0.5)
    path = write_raw(tmp_path / "cut.raw", ["time", "done"], [time, time])
    path.write_bytes(path.read_bytes()[:-12])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


def test_committed_truncated_case_fails():
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(CASES / "truncated.raw")


def test_committed_ascii_case_reads():
    waves = rawfile.read(CASES / "ascii_ramp.raw")
    assert waves.time[-1] == pytest.approx(4e-9)
    assert measure.crossings(waves.time, waves["v(ramp)"], 0.9) == pytest.approx([2e-9])


def test_garbled_header_fails():
    with pytest.raises(rawfile.RawFileError, match="garbled"):
        rawfile.read(CASES / "garbled_header.raw")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="no raw file"):
        rawfile.read(tmp_path / "absent.raw")


def test_missing_vector_fails(tmp_path):
    time = np.arange(0, 10, 0.5)
    waves = rawfile.read(write_raw(tmp_path / "few.raw", ["time", "done"], [time, time]))
    with pytest.raises(measure.MeasureError, match="no vector code0"):
        measure.vector(waves, "code0")


def test_missing_and_garbled_schedule_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no schedule"):
        measure.load_schedule(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"conversions": [{"s": "one"}]}))
    with pytest.raises(measure.MeasureError, match="garbled schedule"):
        measure.load_schedule(garbled)


def test_levels_without_lsb_fail(tmp_path):
    path = tmp_path / "levels.spice"
    path.write_text(".param vwl=0.85\n")
    with pytest.raises(measure.MeasureError, match="sets no lsb"):
        measure.levels(path)


@pytest.mark.xfail(strict=True, reason="the typical LSB is 22.8 mV, above the planned 12 to 20 mV; listed in signoff/pending")
def test_shared_levels_read():
    values = measure.levels(pathlib.Path(__file__).parents[1] / "benches/include/levels.spice")
    assert 0.012 <= values["lsb"] <= 0.020
    assert 0.6 <= values["vwl"] <= 1.0


# Stimulus

def test_dotproduct_program_visits_every_value_with_one_write_between():
    program = stimulus.dotproduct_program()
    values = [conversion["s"] for conversion in program.conversions]
    assert values == list(range(-16, 17))
    sizes = [len(conversion["rows"]) for conversion in program.conversions]
    assert sizes == [16 if s % 2 == 0 else 15 for s in values]
    starts = [conversion["start_ns"] for conversion in program.conversions]
    writes = [write["edge_ns"] for write in program.writes][16:]
    assert len(writes) == 33
    assert all(start > write for start, write in zip(starts, writes))


def test_function_program_reads_each_row_alone_twice():
    program = stimulus.function_program()
    rows = [conversion["rows"] for conversion in program.conversions]
    assert rows == [[row] for row in range(16)] * 2
    first = program.conversions[0]["weights"]
    second = program.conversions[16]["weights"]
    assert all(a == -b for a, b in zip(first, second))


def test_ripple_groups_split_clean_and_phases():
    conversions = [{"s": s, "ripple_phase_ns": phase} for phase in (None, 0.0, 25.0) for s in (0, 8, -8)]
    values = [0.01, 0.17, -0.16, 0.012, 0.17, -0.16, 0.01, 0.175, -0.16]
    clean, disturbed = measure.ripple_groups(conversions, values)
    assert clean == [0.01, 0.17, -0.16]
    assert disturbed == [[0.012, 0.17, -0.16], [0.01, 0.175, -0.16]]


def test_ripple_without_clean_repetition_fails():
    conversions = [{"s": 0, "ripple_phase_ns": 0.0}]
    with pytest.raises(measure.MeasureError, match="clean repetition"):
        measure.ripple_groups(conversions, [0.0])


# Sign under mismatch

def sign_conversions():
    return [dict(conversion, rows=[index]) for index, conversion in enumerate(conversions_for([1, -1]))]


def test_sign_run_known_answer_and_swapped_sign():
    conversions = sign_conversions()
    assert measure.sign_figures([1, -1], conversions)["sign_errors"] == 0
    assert measure.sign_figures([-1, 1], conversions)["sign_errors"] == 2
    assert measure.sign_figures([0, -1], conversions)["sign_errors"] == 1
    assert measure.sign_figures([1, 0], conversions)["sign_errors"] == 1


def test_sign_run_of_other_values_fails():
    with pytest.raises(measure.MeasureError, match="s = \\+1 and s = -1"):
        measure.sign_figures([2, -1], conversions_for([2, -1], [[0, 1], [2]]))
    with pytest.raises(measure.MeasureError, match="s = \\+1 and s = -1"):
        measure.sign_figures([1, 1], conversions_for([1, 1], [[0], [2]]))


def strobe_waves(tmp_path, inputs_mv, strobes_ns):
    """TOPP - TOPN stepping to each input 5 ns ahead of its strobe, TOPN at 1.7 V."""
    time = np.arange(0, 700, 0.05) * 1e-9
    topn = np.full_like(time, 1.7)
    topp = topn.copy()
    strobe = np.zeros_like(time)
    for value, at in zip(inputs_mv, strobes_ns):
        topp = np.where(time > (at - 5) * 1e-9, 1.7 + value / 1000, topp)
        strobe += step(time, at * 1e-9) - step(time, (at + 10) * 1e-9)
    path = write_raw(tmp_path / "strobes.raw", ["time", "xdut.topp", "xdut.topn", "xdut.cmp_clk"],
                     [time, topp, topn, strobe])
    return rawfile.read(path)


def test_strobe_inputs_known_answer_in_both_orders(tmp_path):
    conversions = conversions_for([1, -1])
    strobes = [conversion["start_ns"] + 60 + 20 * k for conversion in conversions for k in range(5)]
    inputs = [30.0, -150.0, 40.0, -20.0, 9.0, -9.5, 170.0, 90.0, 50.0, 30.0]
    found = measure.strobe_inputs_mv(strobe_waves(tmp_path, inputs, strobes), conversions, VDD)
    assert [min(values) for values in found] == pytest.approx([9.0, 9.5], abs=0.01)
    swapped = inputs[5:] + inputs[:5]
    found = measure.strobe_inputs_mv(strobe_waves(tmp_path, swapped, strobes), conversions, VDD)
    assert [min(values) for values in found] == pytest.approx([9.5, 9.0], abs=0.01)


def test_strobe_inputs_with_missing_strobe_fail(tmp_path):
    conversions = conversions_for([1, -1])
    strobes = [conversion["start_ns"] + 60 + 20 * k for conversion in conversions for k in range(5)][:-1]
    waves = strobe_waves(tmp_path, [10.0] * 9, strobes)
    with pytest.raises(measure.MeasureError, match="4 strobes"):
        measure.strobe_inputs_mv(waves, conversions, VDD)


def test_ripple_program_keeps_sixteen_inputs_and_every_phase():
    program = stimulus.ripple_program()
    assert all(len(conversion["rows"]) == 16 for conversion in program.conversions)
    phases = (None, 0.0, 12.5, 25.0, 37.5)
    measured = [conversion for conversion in program.conversions if conversion["measured"]]
    visits = [(conversion["s"], conversion["ripple_phase_ns"]) for conversion in measured]
    assert sorted(visits, key=str) == sorted([(s, phase) for s in (0, 8, -8) for phase in phases], key=str)
    clean, disturbed = measure.ripple_groups(program.conversions, [c["s"] for c in program.conversions])
    assert clean == [0, 8, -8]
    assert len(disturbed) == 4


def test_ripple_program_measures_only_after_a_like_conversion():
    program = stimulus.ripple_program()
    writes = [write["edge_ns"] for write in program.writes]
    for before, conversion in zip(program.conversions, program.conversions[1:]):
        if conversion["measured"]:
            assert before["s"] == conversion["s"] and before["rows"] == conversion["rows"]
            assert not any(before["start_ns"] < edge < conversion["start_ns"] for edge in writes)


def test_ripple_groups_skip_unmeasured_conversions():
    conversions = [{"s": 0, "ripple_phase_ns": None, "measured": False},
                   {"s": 0, "ripple_phase_ns": None}, {"s": 0, "ripple_phase_ns": 0.0}]
    clean, disturbed = measure.ripple_groups(conversions, [0.5, 0.01, 0.012])
    assert clean == [0.01]
    assert disturbed == [[0.012]]


def test_programs_stop_after_the_last_done():
    for build in (stimulus.function_program, stimulus.dotproduct_program, stimulus.ripple_program):
        program = build()
        last = program.conversions[-1]["done_ns"]
        assert last + measure.CODE_SETTLE_NS < program.stop_ns() <= last + stimulus.PERIOD_NS


def test_sign_errors_count_zero_and_wrong_sign():
    conversions = [{"s": s} for s in (1, -1, 0, 7, -8)]
    assert measure.sign_errors([1, -1, 0, 5, -6], conversions) == 0
    assert measure.sign_errors([0, -1, 3, 5, 2], conversions) == 2
    assert measure.sign_errors([-1, 1, 0, 5, -6], conversions) == 2


def test_benches_write_inner_probes_out_by_name():
    # An extracted cell's inner nets are renamed only where the deck spells them out
    benches = pathlib.Path(__file__).parent.parent / "benches"
    decks = sorted(benches.glob("*.sp"))
    assert decks
    for deck in decks:
        for number, line in enumerate(deck.read_text().splitlines(), 1):
            if not line.lstrip().startswith("*"):
                assert not ("v(" in line and "{$" in line), f"{deck.name}:{number} builds a probe name"


# Standby

KIT_SPICE = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def standby_waves(tmp_path, weights, currents_ua, extracted=False):
    """Cells holding weights and constant supply currents over a 3 us run with the clock stopped at 1 us."""
    time = np.arange(0, 3000, 5.0) * 1e-9
    names, columns = ["time", "ready"], [time, np.full_like(time, VDD)]
    for row, weight in enumerate(weights):
        separator = "_" if extracted else "."
        names += [f"v(xcolumn.xcell{row}{separator}q)", f"v(xcolumn.xcell{row}{separator}qb)"]
        columns += [np.full_like(time, 0.0 if weight > 0 else VDD), np.full_like(time, VDD if weight > 0 else 0.0)]
    for source, current in currents_ua.items():
        names.append(f"i({source})")
        columns.append(np.full_like(time, -current * 1e-6))
    return rawfile.read(write_raw(tmp_path / "standby.raw", names, columns))


def checkerboard_weights():
    return [stimulus.checkerboard(row) for row in range(16)]


STANDBY_CURRENTS = {"vdd": 1.25, "vddl": 2.5, "vvwl": 0.125, "vvref": 0.0625}


def test_standby_known_answer_and_breakdown(tmp_path):
    schedule = measure.load_schedule(CASES / "standby.json")
    for extracted in (False, True):
        waves = standby_waves(tmp_path, checkerboard_weights(), STANDBY_CURRENTS, extracted)
        figures = measure.standby_figures(waves, VDD, schedule)
        assert figures["idd_ua"] == pytest.approx(3.9375, rel=1e-6)
        assert figures["vddl_ua"] == pytest.approx(2.5, rel=1e-6)
        assert figures["vref_ua"] == pytest.approx(0.0625, rel=1e-6)


def test_standby_wrong_weight_fails(tmp_path):
    weights = checkerboard_weights()
    weights[9] = -weights[9]
    waves = standby_waves(tmp_path, weights, STANDBY_CURRENTS)
    with pytest.raises(measure.MeasureError, match=r"rows \[9\]"):
        measure.standby_figures(waves, VDD, measure.load_schedule(CASES / "standby.json"))


def test_standby_missing_cell_or_supply_fails(tmp_path):
    schedule = measure.load_schedule(CASES / "standby.json")
    waves = standby_waves(tmp_path, checkerboard_weights()[:15], STANDBY_CURRENTS)
    with pytest.raises(measure.MeasureError, match="cell 15"):
        measure.standby_figures(waves, VDD, schedule)
    currents = {source: value for source, value in STANDBY_CURRENTS.items() if source != "vddl"}
    waves = standby_waves(tmp_path, checkerboard_weights(), currents)
    with pytest.raises(measure.MeasureError, match="vddl"):
        measure.standby_figures(waves, VDD, schedule)


def test_standby_row_without_weight_and_missing_stop_fail(tmp_path):
    waves = standby_waves(tmp_path, checkerboard_weights(), STANDBY_CURRENTS)
    with pytest.raises(measure.MeasureError, match=r"rows \[7\] have no weight"):
        measure.standby_figures(waves, VDD, measure.load_schedule(CASES / "standby_row_missing.json"))
    schedule = measure.load_schedule(CASES / "standby.json")
    schedule["pauses"] = []
    with pytest.raises(measure.MeasureError, match="no clock stop"):
        measure.standby_figures(waves, VDD, schedule)


def test_standby_program_stops_the_clock_in_idle():
    program = stimulus.standby_program()
    assert program.weights == checkerboard_weights()
    assert not program.writes
    assert [conversion["rows"] for conversion in program.conversions] == [list(range(16))]
    stop, duration = program.pauses[-1]
    assert program.clock_pwl()[-1][0] <= stop + stimulus.EDGE_NS
    assert program.stop_ns() == stop + duration
    assert stop + measure.STANDBY_WINDOW_NS[1] <= program.stop_ns()


def test_standby_deck_sets_the_program_weights():
    deck = (pathlib.Path(__file__).parents[1] / "benches/standby.sp").read_text()
    for row, weight in enumerate(stimulus.standby_program().weights):
        low, high = ("0", "{vdd}") if weight > 0 else ("{vdd}", "0")
        assert f".ic v(xcolumn.xcell{row}.q)={low} v(xcolumn.xcell{row}.qb)={high}" in deck


def test_standby_deck_repeats_the_top_level():
    root = pathlib.Path(__file__).parents[1]

    def instances(text):
        lines = []
        for line in text.splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line[:1].lower() == "x":
                lines.append(line.strip())
        return [" ".join(line.split()) for line in lines]

    top = (root / "spice/sylmac.spice").read_text()
    body = top[top.lower().index(".subckt sylmac"):top.lower().index(".ends sylmac")]
    deck = instances((root / "benches/standby.sp").read_text())
    for line in instances(body.split("\n", 1)[1]):
        assert line in deck, f"benches/standby.sp lacks '{line.split()[0]}' as spice/sylmac.spice has it"


# Synthesized netlist to SPICE

def synth_to_spice():
    path = pathlib.Path(__file__).parents[1] / "flow/synth_to_spice.py"
    spec = importlib.util.spec_from_file_location("synth_to_spice", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_synth_netlist_keeps_wrapper_ports_and_powers_cells(tmp_path):
    convert = synth_to_spice()
    target = tmp_path / "small.spice"
    count = convert.write(target, CASES / "synth_small.v", CASES / "synth_small_wrapper.spice", KIT_SPICE)
    assert count == 3
    lines = target.read_text().splitlines()
    assert lines[0].startswith("* Generated by flow/synth_to_spice.py")
    assert ".subckt sar_control CLK RST_N D0 D1 Q0 Q1 VDDL VSS" in lines
    assert "xstate_0___DFF_PN0 in_CLK in_D0 in_RST_N VSS VSS VDDL VDDL out_Q0 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "x1 in_D1 out_Q0 VSS VSS VDDL VDDL n_next_1 sky130_fd_sc_hd__nand2_1" in lines
    assert "xout_Q1 out_Q1 VSS VSS VDDL VDDL Q1 sky130_fd_sc_hd__buf_4" in lines


def test_synth_netlist_with_assign_or_other_ports_fails(tmp_path):
    convert = synth_to_spice()
    text = (CASES / "synth_small.v").read_text()
    assigned = tmp_path / "assigned.v"
    assigned.write_text(text.replace("endmodule", "  assign Q[1] = D[1];\nendmodule"))
    with pytest.raises(convert.NetlistError, match="assign"):
        convert.write(tmp_path / "out.spice", assigned, CASES / "synth_small_wrapper.spice", KIT_SPICE)
    renamed = tmp_path / "renamed.v"
    renamed.write_text(text.replace("input [1:0] D;", "input [2:0] D;"))
    with pytest.raises(convert.NetlistError, match="ports differ"):
        convert.write(tmp_path / "out.spice", renamed, CASES / "synth_small_wrapper.spice", KIT_SPICE)
