"""Known answers for the bench figures."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import figures  # noqa: E402


def linear_trim(base, step):
    return {code: base + step * code for code in figures.CODES}


def test_trim_picks_nearest_code():
    table = linear_trim(1.100, 0.006)
    result = figures.trim_figures(table, 1.100 + 0.006 * 5 + 0.001)
    assert result["code"] == 5
    assert result["error_mv"] == pytest.approx(-1.0)
    assert result["untrimmed_mv"] == pytest.approx(-31.0)
    assert result["step_mv"] == pytest.approx(6.0)
    assert result["margin_codes"] == 10


def test_trim_margin_counts_from_either_end():
    table = linear_trim(1.100, 0.006)
    low = figures.trim_figures(table, table[-15])
    high = figures.trim_figures(table, table[14])
    assert (low["code"], low["margin_codes"]) == (-15, 1)
    assert (high["code"], high["margin_codes"]) == (14, 1)


def test_trim_largest_step_in_either_order():
    table = linear_trim(1.100, 0.006)
    table[3] += 0.004
    assert figures.trim_figures(table, 1.1)["step_mv"] == pytest.approx(10.0)
    table = linear_trim(1.100, 0.006)
    table[-3] -= 0.004
    assert figures.trim_figures(table, 1.1)["step_mv"] == pytest.approx(10.0)


def test_trim_swapped_select_shows_as_large_step():
    table = linear_trim(1.100, 0.006)
    for code in range(-16, 16, 2):
        table[code], table[code + 1] = table[code + 1], table[code]
    assert figures.trim_figures(table, 1.1)["step_mv"] == pytest.approx(18.0)


def test_trim_needs_every_code():
    table = linear_trim(1.100, 0.006)
    del table[7]
    with pytest.raises(figures.BenchError):
        figures.trim_figures(table, 1.1)


def test_box_known_answer():
    temperatures = [-40 + 5 * index for index in range(34)]
    vref = [1.04 + 1e-6 * (temperature - 42.5) ** 2 for temperature in temperatures]
    result = figures.box_figures(temperatures, vref, 1.04)
    spread = max(vref) - min(vref)
    assert result["box_ppm"] == pytest.approx(spread / (1.04 * 165) * 1e6)
    assert result["error_mv"] == pytest.approx(1e3 * (max(vref) - 1.04))


def sloped(low, high):
    """A dense sweep from -40 to 125 C running linearly from low to high."""
    temperatures = [-40 + 5 * index for index in range(34)]
    return temperatures, [low + (high - low) * (temperature + 40) / 165 for temperature in temperatures]


def test_box_error_is_the_distance_with_the_sign_kept_apart():
    # the far end is 5 mV below target in the first two, 5 mV above in the third
    for low, high, signed in ((1.035, 1.043, -5.0), (1.043, 1.035, -5.0), (1.037, 1.045, 5.0)):
        result = figures.box_figures(*sloped(low, high), 1.04)
        assert result["error_mv"] == pytest.approx(5.0)
        assert result["signed_error_mv"] == pytest.approx(signed)


def test_box_needs_both_ends():
    with pytest.raises(figures.BenchError):
        figures.box_figures([-40, 0, 100], [1.04, 1.04, 1.04], 1.04)


def test_dead_reference_fails_tc_and_line():
    temperatures, _ = sloped(0, 0)
    with pytest.raises(figures.BenchError, match="not conducting"):
        figures.box_figures(temperatures, [1e-6] * len(temperatures), 1.04)
    supplies = [2.3 + 0.05 * index for index in range(27)]
    with pytest.raises(figures.BenchError, match="not conducting"):
        figures.line_delta(supplies, [1e-6] * len(supplies))


def test_false_first_point_fails():
    # the slow-corner sample that read 1.2646 V at -40 C and 1.0472 V at -35 C
    temperatures, vref = sloped(1.039, 1.039)
    vref[0], vref[1] = 1.2646, 1.0472
    with pytest.raises(figures.BenchError):
        figures.box_figures(temperatures, vref, 1.0429)
    # a jump inside the band fails too
    vref[0], vref[1] = 1.10, 1.039
    with pytest.raises(figures.BenchError, match="jumps"):
        figures.box_figures(temperatures, vref, 1.0429)


def ramp_record(settle_at, end=200e-6, step=1e-6):
    times = [step * index for index in range(int(round(end / step)) + 1)]
    supply = [min(3.3, 3.3 * time / 10e-6) for time in times]
    values = [1.2 if index >= round(settle_at / step) else 0.5 for index in range(len(times))]
    return times, supply, values


def test_settle_known_answer():
    times, supply, values = ramp_record(40e-6)
    crossing = 10e-6 * 2.3 / 3.3
    result = figures.settle_time(times, values, supply, 1.2, 0.01, 2.3, 20e-6)
    assert result == pytest.approx(40e-6 - crossing, abs=1e-9)


def test_settle_takes_last_excursion():
    times, supply, values = ramp_record(30e-6)
    values[70] = 1.1
    result = figures.settle_time(times, values, supply, 1.2, 0.01, 2.3, 20e-6)
    assert result == pytest.approx(71e-6 - 10e-6 * 2.3 / 3.3, abs=1e-9)


def test_settle_fails_when_stuck_at_wrong_level():
    times, supply, _ = ramp_record(30e-6)
    values = [0.8] * len(times)
    with pytest.raises(figures.BenchError):
        figures.settle_time(times, values, supply, 1.06, 0.01, 2.3, 20e-6)


def test_settle_fails_when_record_too_short():
    times, supply, values = ramp_record(190e-6)
    with pytest.raises(figures.BenchError):
        figures.settle_time(times, values, supply, 1.2, 0.01, 2.3, 20e-6)


def write(folder, name, text):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


def staircase(table, settle=30e-6, slot=10e-6, step=1e-8):
    """A code walk record: VREF steps to each slot's code, with a short glitch at each edge."""
    times, values = [], []
    for point in range(int(round((settle + 32 * slot) / step)) + 5):
        time = point * step
        index = int((time - settle) // slot) if time >= settle else -1
        code = 0 if index < 0 else (index if index < 16 else index - 32)
        value = table[code] if index < 32 else table[-1]
        if index >= 0 and time - settle - index * slot < 2 * step:
            value += 0.05
        times.append(time)
        values.append(value)
    return times, values


def test_walk_samples_each_code():
    table = linear_trim(1.1, 0.006)
    times, values = staircase(table)
    sampled = figures.walk_table(times, values, 30e-6, 10e-6)
    assert sorted(sampled) == figures.CODES
    for code in figures.CODES:
        assert sampled[code] == pytest.approx(table[code], abs=1e-9)


def test_walk_too_short_fails():
    table = linear_trim(1.1, 0.006)
    times, values = staircase(table)
    with pytest.raises(figures.BenchError):
        figures.walk_table(times[:-200], values[:-200], 30e-6, 10e-6)


def write_walk(folder, table, target_mv):
    times, values = staircase(table)
    write(folder, "target.txt", f"{target_mv}\n")
    write(folder, "walk.txt", "3e-05 1e-05\n")
    write(folder, "trim_walk.txt", "".join(f"{time:.9e} {value:.9e}\n" for time, value in zip(times, values)))


def test_run_trim_from_files(tmp_path):
    write_walk(tmp_path, linear_trim(1.1, 0.006), 1112)
    result = figures.run_trim(str(tmp_path))
    assert result["code"] == 2
    assert result["error_mv"] == pytest.approx(0.0, abs=1e-6)


def write_tc(folder, code):
    table = linear_trim(1.1, 0.006)
    write(folder, "target.txt", "1112\n")
    write(folder, "trim_table.txt", "".join(f"{code} {1e3 * table[code]}\n" for code in figures.CODES))
    write(folder, "trim_code.txt", f"{code}\n")
    write(folder, "tc_start.txt", f"{1.112 + 1e-5 * 25}\n")
    write(folder, "tc_hot.txt", "".join(f"{temperature} {1.112 + 1e-5 * temperature}\n"
                                        for temperature in range(25, 130, 5)))
    write(folder, "tc_cold.txt", "".join(f"{temperature} {1.112 + 1e-5 * temperature}\n"
                                         for temperature in range(25, -45, -5)))


def test_run_tc_from_files(tmp_path):
    write_tc(tmp_path, 2)
    result = figures.run_tc(str(tmp_path))
    assert result["code"] == 2
    assert result["error_mv"] == pytest.approx(1.25)
    assert result["box_ppm"] == pytest.approx(1e-5 * 165 / (1.112 * 165) * 1e6)


def test_run_tc_needs_both_sweeps_from_25(tmp_path):
    write_tc(tmp_path, 2)
    write(tmp_path, "tc_cold.txt", "".join(f"{temperature} 1.112\n" for temperature in range(-40, 30, 5)))
    with pytest.raises(figures.BenchError, match="from 25"):
        figures.run_tc(str(tmp_path))
    os.remove(tmp_path / "tc_cold.txt")
    with pytest.raises(figures.BenchError, match="missing"):
        figures.run_tc(str(tmp_path))


def test_run_tc_refuses_a_false_first_point(tmp_path):
    # the first point of the cold sweep 180 mV above the 25 C operating point
    write_tc(tmp_path, 2)
    rows = [(temperature, 1.112 + 1e-5 * temperature) for temperature in range(25, -45, -5)]
    rows[0] = (25, 1.2925)
    write(tmp_path, "tc_cold.txt", "".join(f"{temperature} {value}\n" for temperature, value in rows))
    with pytest.raises(figures.BenchError, match="first point"):
        figures.run_tc(str(tmp_path))


def test_run_tc_keeps_the_deck_code_on_a_tie(tmp_path):
    # codes 2 and 3 lie 3 mV either side of target, to the table's six digits
    write_tc(tmp_path, 3)
    write(tmp_path, "target.txt", "1115\n")
    result = figures.run_tc(str(tmp_path))
    assert result["code"] == 3


def test_run_tc_refuses_disagreeing_deck(tmp_path):
    write_tc(tmp_path, 3)
    with pytest.raises(figures.BenchError):
        figures.run_tc(str(tmp_path))


@pytest.mark.parametrize("text", ["", "1.1 x\n", "1.1\n", "nan 1.1\n"])
def test_garbled_records_fail(tmp_path, text):
    write(tmp_path, "target.txt", "1100\n")
    write(tmp_path, "walk.txt", "3e-05 1e-05\n")
    write(tmp_path, "trim_walk.txt", text)
    with pytest.raises(figures.BenchError):
        figures.run_trim(str(tmp_path))


def test_missing_folder_fails_from_command_line(tmp_path):
    assert figures.main(["figures.py", "tc", str(tmp_path / "none")]) == 1


def test_line_known_answer_both_orders():
    supplies = [2.3 + 0.1 * index for index in range(14)]
    rising = [1.04 + 0.001 * index for index in range(14)]
    assert figures.line_delta(supplies, rising) == pytest.approx(0.013)
    assert figures.line_delta(supplies, rising[::-1]) == pytest.approx(0.013)


def test_line_needs_whole_range():
    with pytest.raises(figures.BenchError):
        figures.line_delta([2.5, 3.0, 3.6], [1.04, 1.04, 1.04])


RAW = """Title: stress
Plotname: Transient Analysis
Flags: real
No. Variables: {count}
No. Points: {points}
Variables:
{names}
Values:
{values}
"""

NETLIST = """* stress test case
.subckt pair VDD VSS IN OUT
xm1 OUT IN VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
xm2 OUT IN
+ VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends
.subckt top VDD VSS A Y
xinv VDD VSS A MID pair
xbuf VDD VSS MID Y pair
.ends
xdut vdd 0 a y top
.control
xfake should not count
.endc
"""


def raw_text(vectors):
    names = ["time"] + list(vectors)
    points = len(next(iter(vectors.values())))
    lines = "\n".join(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
                      for index, name in enumerate(names))
    rows = []
    for point in range(points):
        row = [point * 1e-6] + [vectors[name][point] for name in names[1:]]
        rows.append(f" {point}\t" + "\n\t".join(f"{value:.6e}" for value in row))
    return RAW.format(count=len(names), points=points, names=lines, values="\n".join(rows))


def test_hv_devices_flattens_hierarchy():
    devices = figures.hv_devices(NETLIST)
    assert ("inv", "xdut.mid", "a", "0", "0") in devices
    assert ("inv", "xdut.mid", "a", "vdd", "vdd") in devices
    assert ("buf", "y", "xdut.mid", "vdd", "vdd") in devices
    assert len(devices) == 4


def stress_case(tmp_path, vectors, kept=("inv",)):
    write(tmp_path, "run.sp", NETLIST)
    write(tmp_path, "cells.spice", "")
    write(tmp_path, "stress.raw", raw_text(vectors))
    return figures.run_stress(str(tmp_path), kept, rail="v(y)")


def test_stress_known_answer(tmp_path):
    vectors = {"v(vdd)": [3.6, 3.6], "v(a)": [0.0, 3.0], "v(xdut.mid)": [3.5, 0.1], "v(y)": [0.2, 3.4]}
    result = stress_case(tmp_path, vectors)
    assert result["max_vgs_inv_v"] == pytest.approx(3.6)
    assert result["max_vds_inv_v"] == pytest.approx(3.5)
    assert result["max_vgs_buf_v"] == pytest.approx(3.5)
    assert result["max_vds_buf_v"] == pytest.approx(3.4)
    assert (result["max_vgs_v"], result["max_vds_v"]) == (pytest.approx(3.6), pytest.approx(3.5))
    # gate to drain: 3.5 V in inv (a 0, mid 3.5), 3.3 V in buf (mid 3.5, y 0.2)
    assert result["max_vgd_inv_v"] == pytest.approx(3.5)
    assert result["max_vgd_buf_v"] == pytest.approx(3.3)
    assert result["max_kept_v"] == pytest.approx(3.6)
    assert stress_case(tmp_path, vectors, ("buf",))["max_kept_v"] == pytest.approx(3.5)


def test_stress_rail_peak_in_either_order(tmp_path):
    forward = {"v(vdd)": [3.6, 3.6, 3.6], "v(a)": [0.0, 0.0, 0.0], "v(xdut.mid)": [3.0, 3.0, 3.0],
               "v(y)": [2.8, 3.05, 2.9]}
    backward = {name: values[::-1] for name, values in forward.items()}
    assert stress_case(tmp_path, forward)["max_vddt_v"] == pytest.approx(3.05)
    assert stress_case(tmp_path, backward)["max_vddt_v"] == pytest.approx(3.05)


def test_stress_without_rail_fails(tmp_path):
    vectors = {"v(vdd)": [3.6], "v(a)": [0.0], "v(xdut.mid)": [3.0], "v(y)": [0.0]}
    write(tmp_path, "run.sp", NETLIST)
    write(tmp_path, "cells.spice", "")
    write(tmp_path, "stress.raw", raw_text(vectors))
    with pytest.raises(figures.BenchError):
        figures.run_stress(str(tmp_path), ("inv",), rail="v(xdut.xtrim.vddt)")


def test_stress_counts_gate_to_drain(tmp_path):
    # a at -0.5 V and mid at 3 V: |VGD| 3.5 V, every other pair at most 3 V
    vectors = {"v(vdd)": [1.0], "v(a)": [-0.5], "v(xdut.mid)": [3.0], "v(y)": [0.0]}
    result = stress_case(tmp_path, vectors)
    assert result["max_vgd_inv_v"] == pytest.approx(3.5)
    assert result["max_kept_v"] == pytest.approx(3.5)


BODY_NETLIST = """* body test case
.subckt cell VDD VSS IN OUT
xm1 OUT IN OUT VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends
.subckt top VDD VSS A Y
xdiode VDD VSS A Y cell
.ends
xdut vdd 0 a y top
"""


def test_stress_counts_gate_to_body(tmp_path):
    # body at VDD 3.6 V, gate at 0 V, source and drain at 1 V: |VGB| 3.6 V
    write(tmp_path, "run.sp", BODY_NETLIST)
    write(tmp_path, "cells.spice", "")
    write(tmp_path, "stress.raw", raw_text({"v(vdd)": [3.6], "v(a)": [0.0], "v(y)": [1.0]}))
    result = figures.run_stress(str(tmp_path), ("diode",), rail="v(y)")
    assert result["max_vgb_diode_v"] == pytest.approx(3.6)
    assert result["max_vgs_diode_v"] == pytest.approx(1.0)
    assert result["max_kept_v"] == pytest.approx(3.6)


def test_stress_needs_every_kept_block(tmp_path):
    vectors = {"v(vdd)": [3.6, 3.6], "v(a)": [0.0, 3.0], "v(xdut.mid)": [3.5, 0.1], "v(y)": [0.2, 3.4]}
    with pytest.raises(figures.BenchError):
        stress_case(tmp_path, vectors, ("inv", "mirror"))


def test_stress_worst_point_in_either_order(tmp_path):
    forward = {"v(vdd)": [3.3, 3.3], "v(a)": [1.0, 2.0], "v(xdut.mid)": [1.0, 1.0], "v(y)": [1.0, 1.0]}
    backward = {name: values[::-1] for name, values in forward.items()}
    assert stress_case(tmp_path, forward)["max_vgs_inv_v"] == pytest.approx(2.3)
    assert stress_case(tmp_path, backward)["max_vgs_inv_v"] == pytest.approx(2.3)


def test_stress_missing_net_fails(tmp_path):
    with pytest.raises(figures.BenchError):
        stress_case(tmp_path, {"v(vdd)": [3.3, 3.3], "v(a)": [0.0, 3.0], "v(y)": [0.0, 3.0]})


def test_stress_truncated_raw_fails(tmp_path):
    vectors = {"v(vdd)": [3.6, 3.6], "v(a)": [0.0, 3.0], "v(xdut.mid)": [3.5, 0.1], "v(y)": [0.2, 3.4]}
    text = raw_text(vectors)
    write(tmp_path, "run.sp", NETLIST)
    write(tmp_path, "cells.spice", "")
    write(tmp_path, "stress.raw", text[: len(text) - 30])
    with pytest.raises(figures.BenchError):
        figures.run_stress(str(tmp_path), ("inv",), rail="v(y)")


def test_stress_without_devices_fails():
    with pytest.raises(figures.BenchError):
        figures.hv_devices("* nothing\nr1 a 0 1k\n")


def test_run_settle_reports_final_distance(tmp_path):
    times, supply, values = ramp_record(40e-6)
    values[-1] = 1.203
    write(tmp_path, "vref_dc.txt", "1.2\n")
    write(tmp_path, "startup_tran.txt", "".join(f"{t:.9e} {s:.9e} {v:.9e}\n"
                                                for t, s, v in zip(times, supply, values)))
    result = figures.run_settle(str(tmp_path))
    assert result["final_dev_pct"] == pytest.approx(0.25, abs=1e-6)
    assert result["settle_us"] == pytest.approx(40 - 10 * 2.3 / 3.3, abs=1e-3)


def test_meter_known_answer():
    # a 1.2 GOhm meter behind 100 kOhm reads VREF low by VREF / 12001
    free = linear_trim(1.04, 0.0057)
    loaded = {code: value * 12000 / 12001 for code, value in free.items()}
    result = figures.meter_figures(free, loaded, 1.0429)
    assert result["reading_error_mv"] == pytest.approx(1e3 * 1.04 / 12001, rel=1e-6)
    assert result["worst_reading_error_mv"] == pytest.approx(1e3 * free[15] / 12001, rel=1e-6)
    assert result["code_shift"] == 0


def test_meter_sees_a_10_megohm_meter_move_the_trim():
    # 10 MOhm behind 100 kOhm reads about 10 mV low, nearly two steps
    free = linear_trim(1.0429, 0.0057)
    loaded = {code: value * 100 / 101 for code, value in free.items()}
    result = figures.meter_figures(free, loaded, 1.0429)
    assert result["reading_error_mv"] == pytest.approx(1e3 * 1.0429 / 101, rel=1e-6)
    assert result["code_shift"] == 2


def test_meter_worst_code_in_either_order():
    free = linear_trim(1.04, 0.0057)
    for near, far in ((-16, 15), (15, -16)):
        loaded = dict(free)
        loaded[near] -= 0.0002
        loaded[far] -= 0.0005
        assert figures.meter_figures(free, loaded, 1.0429)["worst_reading_error_mv"] == pytest.approx(0.5)


def test_run_meter_from_files(tmp_path):
    free = linear_trim(1.04, 0.0057)
    loaded = {code: value - 0.00008 for code, value in free.items()}
    write(tmp_path, "target.txt", "1042.9\n")
    write(tmp_path, "walk.txt", "3e-05 1e-05\n")
    for name, table in (("meter_free.txt", free), ("meter_loaded.txt", loaded)):
        times, values = staircase(table)
        write(tmp_path, name, "".join(f"{time:.9e} {value:.9e}\n" for time, value in zip(times, values)))
    assert figures.run_meter(str(tmp_path))["reading_error_mv"] == pytest.approx(0.08, abs=1e-6)
    os.remove(os.path.join(tmp_path, "meter_loaded.txt"))
    with pytest.raises(figures.BenchError):
        figures.run_meter(str(tmp_path))


# power-up sequences

CODE0, CODE15, CODE_LOW = 1.04, 1.10, 0.95
CASES = os.path.join(os.path.dirname(__file__), "cases")


def sequence_record(held=CODE0, target=CODE15, ramp=1e-3, rise=800e-6, fall=None, settle=5e-6,
                    end=1.15e-3, step=1e-6):
    """VDD ramps to 3.3 V, VDDT follows it up to 3.0 V, and OK goes from 0 to
    VDDT over 2 us centred on rise (and back centred on fall). VREF holds
    `held` until the release, sits 2 % off `target` for `settle`, then holds target."""
    times = [step * index for index in range(int(round(end / step)) + 1)]
    vdd = [min(3.3, 3.3 * time / ramp) for time in times]
    vddt = [min(3.0, supply) for supply in vdd]
    ok, vref = [], []
    release = rise if fall is None else fall
    for index, (time, rail) in enumerate(zip(times, vddt)):
        level = min(1.0, max(0.0, (index - round(rise / step)) * step / 2e-6 + 0.5))
        if fall is not None:
            level = min(level, min(1.0, max(0.0, (round(fall / step) - index) * step / 2e-6 + 0.5)))
        ok.append(rail * level)
        # by point number, so that rounding in time moves no edge
        if index < round(release / step):
            vref.append(held)
        elif index < round((release + settle) / step):
            vref.append(target * 1.02 if target > held else target * 0.98)
        else:
            vref.append(target)
    return times, vdd, vref, ok, vddt


def at(times, moment):
    return min(range(len(times)), key=lambda index: abs(times[index] - moment))


def test_sequence_known_answer():
    times, vdd, vref, ok, vddt = sequence_record()
    result = figures.sequence_figures(times, vdd, vref, ok, vddt, CODE0, CODE15, False)
    assert result["release_us"] == pytest.approx(800.0, abs=1e-6)
    assert result["hold_pct"] == pytest.approx(0.0)
    # the 2 % overshoot lies above the final value
    assert result["band_pct"] == pytest.approx(2.0, abs=1e-9)
    assert result["settle_us"] == pytest.approx(5.0, abs=1e-6)


def test_sequence_passing_record_with_a_small_hold_error():
    times, vdd, vref, ok, vddt = sequence_record()
    # VREF passes through the band, then overshoots by 0.5 % and settles 3 us after the release
    for index in range(at(times, 800e-6), at(times, 803e-6)):
        vref[index] = 1.07
    for index in range(at(times, 803e-6), at(times, 806e-6)):
        vref[index] = CODE15 * 1.005
    # VDD passes 2.3 V at 697 us: a step at 740 us is before the window, one at 760 us inside
    vref[at(times, 740e-6)] = 0.9
    vref[at(times, 760e-6)] = CODE0 * 1.004
    result = figures.sequence_figures(times, vdd, vref, ok, vddt, CODE0, CODE15, False)
    assert result["hold_pct"] == pytest.approx(0.4, abs=1e-9)
    assert result["band_pct"] == pytest.approx(0.5, abs=1e-9)
    assert result["settle_us"] == pytest.approx(3.0, abs=1e-6)


def test_sequence_visit_to_another_tap():
    times, vdd, vref, ok, vddt = sequence_record(held=CODE0, target=CODE_LOW)
    # a tap 3 % below code -16 for 2 us, then back
    vref[at(times, 801e-6)] = CODE_LOW * 0.97
    vref[at(times, 802e-6)] = CODE_LOW * 0.97
    result = figures.sequence_figures(times, vdd, vref, ok, vddt, CODE0, CODE_LOW, False)
    assert result["band_pct"] == pytest.approx(3.0, abs=1e-9)
    assert result["band_pct"] > 1


def test_sequence_band_worst_in_either_order():
    for first, second in ((1.015, 0.97), (0.97, 1.015)):
        times, vdd, vref, ok, vddt = sequence_record(settle=0.0)
        vref[at(times, 820e-6)] = CODE15 * first if first > 1 else CODE0 - CODE15 * (1 - first)
        vref[at(times, 830e-6)] = CODE15 * second if second > 1 else CODE0 - CODE15 * (1 - second)
        result = figures.sequence_figures(times, vdd, vref, ok, vddt, CODE0, CODE15, False)
        assert result["band_pct"] == pytest.approx(3.0, abs=1e-9)


def test_sequence_hold_worst_in_either_order():
    for first, second in ((1.003, 0.992), (0.992, 1.003)):
        times, vdd, vref, ok, vddt = sequence_record()
        vref[at(times, 760e-6)] = CODE0 * first
        vref[at(times, 780e-6)] = CODE0 * second
        result = figures.sequence_figures(times, vdd, vref, ok, vddt, CODE0, CODE15, False)
        assert result["hold_pct"] == pytest.approx(0.8, abs=1e-9)


def test_sequence_late_settle():
    times, vdd, vref, ok, vddt = sequence_record(settle=30e-6)
    result = figures.sequence_figures(times, vdd, vref, ok, vddt, CODE0, CODE15, False)
    assert result["settle_us"] == pytest.approx(30.0, abs=1e-6)


def test_sequence_early_release_judged_from_50_us():
    # OK rises at 400 us, before VDD passes 2.3 V at 697 us; VREF is still 2 % off
    # until 760 us, 13.03 us after the 747 us start
    times, vdd, vref, ok, vddt = sequence_record(rise=400e-6, settle=360e-6)
    result = figures.sequence_figures(times, vdd, vref, ok, vddt, CODE0, CODE15, False)
    start = 1e6 * (1e-3 * 2.3 / 3.3 + 50e-6)
    assert result["release_us"] == pytest.approx(400.0, abs=1e-6)
    assert result["hold_pct"] == 0.0
    assert result["settle_us"] == pytest.approx(760 - start, abs=1e-6)
    times, vdd, vref, ok, vddt = sequence_record(rise=400e-6, settle=5e-6)
    result = figures.sequence_figures(times, vdd, vref, ok, vddt, CODE0, CODE15, False)
    assert result["settle_us"] == 0.0


def test_sequence_falling_ok():
    # VDD up in 10 us, OK up at 20 us and down at 900 us; VREF holds code 15, then returns to code 0
    times, vdd, vref, ok, vddt = sequence_record(held=CODE15, target=CODE0, ramp=10e-6, rise=20e-6,
                                                 fall=900e-6, settle=7e-6, end=1.2e-3)
    vref[at(times, 500e-6)] = CODE15 * 0.994
    result = figures.sequence_figures(times, vdd, vref, ok, vddt, CODE15, CODE0, True)
    assert result["release_us"] == pytest.approx(900.0, abs=1e-6)
    assert result["hold_pct"] == pytest.approx(0.6, abs=1e-9)
    assert result["band_pct"] == pytest.approx(2.0, abs=1e-9)
    assert result["settle_us"] == pytest.approx(7.0, abs=1e-6)


def test_sequence_release_never_comes():
    times, vdd, vref, ok, vddt = sequence_record(rise=2e-3)
    with pytest.raises(figures.BenchError, match="OK never"):
        figures.sequence_figures(times, vdd, vref, ok, vddt, CODE0, CODE15, False)
    # OK rises but never drops
    times, vdd, vref, ok, vddt = sequence_record(rise=20e-6, ramp=10e-6)
    with pytest.raises(figures.BenchError, match="OK never"):
        figures.sequence_figures(times, vdd, vref, ok, vddt, CODE15, CODE0, True)


def test_sequence_fails_without_vdd_or_settling():
    times, vdd, vref, ok, vddt = sequence_record()
    with pytest.raises(figures.BenchError, match="VDD never"):
        figures.sequence_figures(times, [2.2 * value / 3.3 for value in vdd], vref, ok, vddt,
                                 CODE0, CODE15, False)
    times, vdd, vref, ok, vddt = sequence_record(settle=1e-3)
    with pytest.raises(figures.BenchError):
        figures.sequence_figures(times, vdd, vref, ok, vddt, CODE0, CODE15, False)
    times, vdd, vref, ok, vddt = sequence_record(settle=340e-6)
    with pytest.raises(figures.BenchError, match="long enough"):
        figures.sequence_figures(times, vdd, vref, ok, vddt, CODE0, CODE15, False)


def write_sequence(folder, record, dc="2 15 1.04 1.1\n"):
    write(folder, "sequence_dc.txt", dc)
    times, vdd, vref, ok, vddt = record
    write(folder, "sequence_tran.txt", "".join(
        f"{t:.12e} {s:.12e} 1.2 {v:.12e} {o:.12e} {r:.12e}\n" for t, s, v, o, r in zip(times, vdd, vref, ok, vddt)))


def test_run_sequence_from_files(tmp_path):
    write_sequence(tmp_path, sequence_record())
    result = figures.run_sequence(str(tmp_path))
    assert result["release_us"] == pytest.approx(800.0, abs=1e-3)
    assert result["settle_us"] == pytest.approx(5.0, abs=1e-3)
    # sequence 5 swaps the held value and the target
    write_sequence(tmp_path, sequence_record(held=CODE15, target=CODE0, ramp=10e-6, rise=20e-6, fall=900e-6,
                                             end=1.2e-3), dc="5 15 1.04 1.1\n")
    assert figures.run_sequence(str(tmp_path))["release_us"] == pytest.approx(900.0, abs=1e-3)


@pytest.mark.parametrize("dc", ["2 15 1.04\n", "2 15 0.02 1.1\n", "7 15 1.04 1.1\n", "2 15.5 1.04 1.1\n",
                                "2 15 1.04 1.1\n2 15 1.04 1.1\n"])
def test_run_sequence_refuses_bad_operating_points(tmp_path, dc):
    write_sequence(tmp_path, sequence_record(), dc=dc)
    with pytest.raises(figures.BenchError):
        figures.run_sequence(str(tmp_path))


def test_run_sequence_garbled_or_missing(tmp_path):
    write(tmp_path, "sequence_dc.txt", "2 15 1.04 1.1\n")
    assert figures.main(["figures.py", "sequence", str(tmp_path)]) == 1
    with open(os.path.join(CASES, "sequence_garbled.txt")) as handle:
        write(tmp_path, "sequence_tran.txt", handle.read())
    with pytest.raises(figures.BenchError):
        figures.run_sequence(str(tmp_path))
    write_sequence(tmp_path, [values[:5] for values in sequence_record()])
    with pytest.raises(figures.BenchError, match="points"):
        figures.run_sequence(str(tmp_path))


def test_sequence_passes_over_a_pulse_while_the_core_starts():
    # OK pulses at 300 us while VREF is still at 0.5 V
    times, vdd, vref, ok, vddt = sequence_record()
    for index in range(at(times, 450e-6)):
        vref[index] = 0.5
    for index in range(at(times, 400e-6), at(times, 410e-6)):
        ok[index] = vddt[index]
    result = figures.sequence_figures(times, vdd, vref, ok, vddt, CODE0, CODE15, False)
    assert result["release_us"] == pytest.approx(800.0, abs=1e-6)


def test_sequence_release_before_the_core_conducts():
    # OK rises at 400 us and stays high; VREF reaches the band only at 450 us
    times, vdd, vref, ok, vddt = sequence_record(rise=400e-6)
    for index in range(at(times, 450e-6)):
        vref[index] = 0.5
    result = figures.sequence_figures(times, vdd, vref, ok, vddt, CODE0, CODE15, False)
    assert result["release_us"] == pytest.approx(400.0, abs=1e-6)
    assert result["settle_us"] == 0.0


def test_sequence_chatter_at_the_release():
    # OK drops for 2 us just after the release; VREF stays inside the band
    times, vdd, vref, ok, vddt = sequence_record(settle=0.0)
    for index in range(at(times, 801e-6), at(times, 803e-6)):
        ok[index] = 0.0
        vref[index] = 1.07
    result = figures.sequence_figures(times, vdd, vref, ok, vddt, CODE0, CODE15, False)
    assert result["release_us"] == pytest.approx(800.0, abs=1e-6)
    assert result["hold_pct"] == 0.0
    assert result["band_pct"] == 0.0
    assert result["settle_us"] == pytest.approx(3.0, abs=1e-6)


def test_sequence_early_pulse_shows_in_the_settling():
    # a pulse at 760 us moves VREF to the final code and back until the release at 800 us
    times, vdd, vref, ok, vddt = sequence_record()
    for index in range(at(times, 760e-6), at(times, 770e-6)):
        ok[index] = vddt[index]
        vref[index] = CODE15
    result = figures.sequence_figures(times, vdd, vref, ok, vddt, CODE0, CODE15, False)
    # OK steps between the points at 759 and 760 us
    assert result["release_us"] == pytest.approx(759.5, abs=0.01)
    assert result["settle_us"] == pytest.approx(805 - 759.5, abs=0.01)


def test_sequence_leaves_out_ok_on_a_low_rail():
    # OK at VDDT while the rail is under 1 V, then low for good
    times, vdd, vref, ok, vddt = sequence_record(rise=2e-3)
    for index in range(at(times, 200e-6)):
        ok[index] = vddt[index]
    with pytest.raises(figures.BenchError, match="OK never"):
        figures.sequence_figures(times, vdd, vref, ok, vddt, CODE0, CODE15, False)


def test_sequence_ok_high_since_the_rail_came_up():
    # VDDD before VDD: OK follows VDDT from the start and never crosses half of it,
    # so the release is the first point with VDDT at 1 V (304 us)
    times, vdd, vref, ok, vddt = sequence_record(rise=0.0, settle=5e-6)
    result = figures.sequence_figures(times, vdd, vref, ok, vddt, CODE0, CODE15, False)
    assert result["release_us"] == pytest.approx(304.0, abs=1e-6)
    assert result["hold_pct"] == 0.0
    assert result["band_pct"] == 0.0
    assert result["settle_us"] == 0.0
