# ==============================================================================
# test_slicer_char.py    DAC table, pedestal, noise, sampling and records
# ==============================================================================

import numpy as np
import pytest

from hurdlerx import slicer_char as char, slicer_search as search

PERIOD = char.PERIOD


def sweep(threshold, phase=0, index=0, ratio=0.03, mute=0.0):
    probe = np.linspace(-5, 5, 201)
    pins = ratio * probe + mute
    return {"v-sweep": probe, f"in{phase}": pins, f"m{search.name(index)}": 3 * (pins - threshold)}


# ------------------------------------------------------------------------------
# DAC table and pedestal
# ------------------------------------------------------------------------------

def test_dac_table_known_answer():
    codes = char.CODES
    table, lsb = char.dac_table(1e-3 + 5e-3 * codes)
    assert lsb == pytest.approx(5e-3)
    assert table[codes == 0][0] == 0
    assert table[0] == pytest.approx(-160e-3)
    assert table[-1] == pytest.approx(155e-3)


def test_dac_table_that_falls_or_is_short_fails():
    with pytest.raises(search.MeasureError):
        char.dac_table(-5e-3 * char.CODES)
    steps = 5e-3 * char.CODES.astype(float)
    steps[40] = steps[39]
    with pytest.raises(search.MeasureError):
        char.dac_table(steps)
    with pytest.raises(search.MeasureError):
        char.dac_table(np.zeros(63))


def test_scaled_dac_from_currents_and_preamp():
    currents = 13e-6 * char.CODES
    gain = 0.8
    # 8 codes raise the threshold by 40 mV, so the preamp output falls by 32 mV
    log = "\n".join(f"preamp_{name}_{search.name(index)} = {value}"
                    for index in range(6) for name, value in (("m8", 0.532), ("8", 0.468)))
    table = char.scaled_dac(currents, log, 2, gain, 0.5)
    assert table[char.CODES == 31][0] == pytest.approx(155e-3)
    assert table[char.CODES == -32][0] == pytest.approx(-160e-3)

    # a code-0 output off centre bends the two codes apart
    with pytest.raises(search.MeasureError):
        char.scaled_dac(currents, log, 2, gain, 0.51)


def test_scaled_dac_with_a_swapped_sign_or_a_bend_fails():
    currents = 13e-6 * char.CODES
    swapped = "\n".join(f"preamp_{name}_{search.name(index)} = {value}"
                        for index in range(6) for name, value in (("m8", -0.032), ("8", 0.032)))
    with pytest.raises(search.MeasureError):
        char.scaled_dac(currents, swapped, 0, 0.8, 0.0)
    bent = "\n".join(f"preamp_{name}_{search.name(index)} = {value}"
                     for index in range(6) for name, value in (("m8", 0.032), ("8", -0.030)))
    with pytest.raises(search.MeasureError):
        char.scaled_dac(currents, bent, 0, 0.8, 0.0)
    with pytest.raises(search.MeasureError):
        char.scaled_dac(currents, "preamp_m8_00 = 0.032", 0, 0.8, 0.0)


def test_dac_currents_missing_code_fails():
    log = "\n".join(f"dac_current_{'m' if code < 0 else ''}{abs(code)} = {1e-6 * code}" for code in char.CODES[1:])
    with pytest.raises(search.MeasureError):
        char.dac_currents(log)


@pytest.mark.parametrize("index, shift, expected", [(0, -113e-3, 113e-3), (2, 113e-3, 113e-3), (1, 0.0, 0.0)])
def test_pedestal_in_the_sense_of_its_slicer(index, shift, expected):
    phase, _ = search.SLICERS[index]
    zero = sweep(1e-3, phase, index)
    moved = sweep(1e-3 + shift, phase, index)
    assert char.pedestal(zero, moved, index) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("index, shift", [(0, 60e-3), (2, -113e-3), (3, 25e-3), (5, -40e-3)])
def test_pedestal_of_the_wrong_sign_is_kept_negative(index, shift, capsys):
    phase, _ = search.SLICERS[index]
    found = char.pedestal(sweep(0.0, phase, index), sweep(shift, phase, index), index)
    assert found == pytest.approx(-abs(shift), abs=1e-9)
    assert "wrong way" in capsys.readouterr().err


def test_middle_slicer_that_moves_fails():
    with pytest.raises(search.MeasureError):
        char.pedestal(sweep(0.0, 0, 1), sweep(20e-3, 0, 1), 1)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_input_noise_known_answer():
    log = "\n".join([f"output_noise_{level} = {3e-3 * (level + 1)}" for level in range(3)]
                    + [f"noise_gain_{level} = 3" for level in range(3)])
    assert char.input_noise(log) == pytest.approx([1e-3, 2e-3, 3e-3])


def test_input_noise_garbled_fails():
    with pytest.raises(search.MeasureError):
        char.input_noise("output_noise_0 = 1e-3\nnoise_gain_0 = 3")
    log = "\n".join([f"output_noise_{level} = 1e-3" for level in range(3)] + [f"noise_gain_{level} = 0.5" for level in range(3)])
    with pytest.raises(search.MeasureError):
        char.input_noise(log)


# ------------------------------------------------------------------------------
# Clocked runs
# ------------------------------------------------------------------------------

def test_flip_point_known_answer_and_either_order():
    offsets = np.arange(-10, 11) * 1e-12
    high = offsets < 3.5e-12
    assert char.flip_point(offsets, high) == pytest.approx(3.5e-12)
    assert char.flip_point(offsets[::-1], high[::-1]) == pytest.approx(3.5e-12)


def test_flip_point_rising_or_double_fails():
    offsets = np.arange(-10, 11) * 1e-12
    with pytest.raises(search.MeasureError):
        char.flip_point(offsets, offsets > 0)
    high = offsets < 3.5e-12
    high[2] = False
    with pytest.raises(search.MeasureError):
        char.flip_point(offsets, high)


def test_count_threshold_known_answer_and_one_out_of_order():
    levels = 0.113 + np.arange(-12, 13) * 0.5e-3
    high = levels > 0.1162
    assert char.count_threshold(levels, high) == pytest.approx(0.11625, abs=1e-9)
    high[18], high[19] = True, False
    assert char.count_threshold(levels, high) == pytest.approx(0.11625, abs=1e-9)
    assert char.count_threshold(levels[::-1], (levels > 0.1162)[::-1]) == pytest.approx(0.11625, abs=1e-9)


def test_count_threshold_out_of_span_fails():
    levels = np.arange(10) * 1e-3
    with pytest.raises(search.MeasureError):
        char.count_threshold(levels, np.ones(10, dtype=bool))


def pulse_corners(line):
    """Times within one period at which a PULSE source starts or ends an edge, as ngspice reads them."""
    fields = line[line.index("pulse(") + 6:line.rindex(")")].split()
    delay, rise, fall, width, period = (float(field) for field in fields[2:7])
    return {(delay + offset) % period for offset in (0.0, rise, rise + width, rise + width + fall)}


def test_clock_edges_of_both_phases_share_their_breakpoints():
    corner = type("Corner", (), {"vcc": 2.5, "vdd": 1.2})()
    sources = [line for line in char.clock_lines(corner) if line.startswith("vck")]
    assert len(sources) == 12
    corners = sorted(set().union(*(pulse_corners(line) for line in sources)))

    # Edges 3e-16 s apart, as with six printed digits, cost the transient
    # about 17 steps each. Rounding in the last bit is merged by ngspice.
    groups = [[corners[0]]]
    for value in corners[1:]:
        if value - groups[-1][-1] < 1e-21:
            groups[-1].append(value)
        else:
            groups.append([value])
    ramp = 20e-12 / 0.6
    assert [group[0] for group in groups] == pytest.approx(
        [ramp / 2, PERIOD / 2 - ramp / 2, PERIOD / 2 + ramp / 2, PERIOD - ramp / 2], abs=1e-18)


def synthetic_scan(instant, phase=0):
    """Clock, pin steps and slicer output of an ideal sampler that samples instant after each clock crossing."""
    levels, plan = char.scan_levels([1.0, 1.0], [0.0, 0.0])
    time_axis = np.arange(0, (char.SETTLE_CYCLES + len(plan) + 2) * PERIOD, 0.25e-12)
    edges = char.edge_time(phase) + np.arange(0, len(plan) + char.SETTLE_CYCLES + 2) * PERIOD
    clock = np.sin(2 * np.pi * (time_axis - char.edge_time(phase)) / PERIOD)
    times, values = levels[phase]
    pins = np.interp(time_axis, times, values)
    sampled = np.interp(edges + instant, time_axis, pins)
    held = np.repeat(np.where(sampled > 0, 0.25, -0.25), 1)
    index = np.clip(np.searchsorted(edges + 40e-12, time_axis) - 1, 0, len(edges) - 1)
    output = np.where(time_axis < edges[0] + 40e-12, -0.25, held[index])
    tag = search.name(3 * phase)
    return {"time": time_axis, f"v(c{tag}p)": clock / 2, f"v(c{tag}n)": -clock / 2,
            f"v(out{phase}p)": pins / 2, f"v(out{phase}n)": -pins / 2,
            f"v(t{tag}p)": output / 2, f"v(t{tag}n)": -output / 2}, plan


@pytest.mark.parametrize("instant", [-7e-12, 4e-12])
def test_sampling_instant_known_answer(instant):
    data, plan = synthetic_scan(instant)
    found, both = char.sampling_instant(data, 0, plan)
    assert found == pytest.approx(instant, abs=0.6e-12)
    assert len(both) == 2


def undecided_after(data, tag, edges, numbers):
    """The output of the given cycles held near zero from 40 ps after their clock edge, as a metastable latch."""
    output = data[f"v(t{tag}p)"] - data[f"v(t{tag}n)"]
    for number in numbers:
        inside = (data["time"] >= edges[number] + 40e-12) & (data["time"] < edges[number] + 80e-12)
        output = np.where(inside, 0.01, output)
    data[f"v(t{tag}p)"], data[f"v(t{tag}n)"] = output / 2, -output / 2


def test_sampling_instant_leaves_out_an_undecided_output():
    data, plan = synthetic_scan(4e-12)
    edges = char.clock_edges(data, 0, len(plan))
    seen, _ = char.decisions(data, 0, edges)
    rising = [number for number, (_, sense) in enumerate(plan) if sense == 1]
    flip = next(number for number, after in zip(rising, rising[1:]) if seen[number] != seen[after])
    undecided_after(data, "00", edges, [flip])
    found, _ = char.sampling_instant(data, 0, plan)
    assert found == pytest.approx(4e-12, abs=1.2e-12)


def test_sampling_instant_with_three_undecided_outputs_fails():
    data, plan = synthetic_scan(4e-12)
    edges = char.clock_edges(data, 0, len(plan))
    undecided_after(data, "00", edges, [3, 9, 15])
    with pytest.raises(search.MeasureError):
        char.sampling_instant(data, 0, plan)


def test_sampling_instant_with_an_inverted_output_fails():
    data, plan = synthetic_scan(4e-12)
    data["v(t00p)"], data["v(t00n)"] = data["v(t00n)"], data["v(t00p)"]
    with pytest.raises(search.MeasureError):
        char.sampling_instant(data, 0, plan)


# ------------------------------------------------------------------------------
# Headers and records
# ------------------------------------------------------------------------------

HEADER = """.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1
.temp 27
.param vdd=1.2
.param vcc=2.5
"""


def test_mismatch_header_swaps_every_section(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(HEADER)
    text = char.mismatch_header(source, tmp_path, 7).read_text()
    assert text.count("_mismatch") == 5
    assert "dio_tt_mismatch" not in text
    assert ".option seed=7" in text and ".option seed=1" not in text
    corner = char.Corner(source)
    assert (corner.vdd, corner.vcc, corner.temp) == (1.2, 2.5, 27.0)
    source.write_text(HEADER.replace(".temp 27", ".temp -20"))
    assert char.Corner(source).temp == -20.0
    source.write_text(HEADER.replace(".temp 27\n", ""))
    with pytest.raises(search.MeasureError):
        char.Corner(source)


def test_mismatch_header_of_a_wrong_kit_fails(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(".lib /nokit/models.lib tt\n.param vdd=1.2\n.param vcc=2.5\n")
    with pytest.raises(search.MeasureError):
        char.mismatch_header(source, tmp_path, 1)
    with pytest.raises(FileNotFoundError):
        char.mismatch_header(tmp_path / "missing.spice", tmp_path, 1)


def test_mismatch_deck_keeps_the_default_solver():
    corner = type("Corner", (), {"vcc": 2.375, "vdd": 1.14, "temp": 110.0})()
    assert ".option klu" in char.dc_lines(corner)
    assert ".option klu" not in char.dc_lines(corner, klu=False)
    assert char.dc_lines(corner, klu=False) == char.dc_lines(corner)[:-1]


def result(count=6):
    slicers = []
    for index in range(count):
        slicers.append({"lsb": 5e-3, "ped": 0.113 if index % 3 != 1 else 0.0, "off_lane": 1e-4 * index,
                        "off_mismatch": -2e-3 + 1e-3 * index, "noise": 0.5e-3, "speed": 1e-3,
                        "dac": 5e-3 * char.CODES.astype(float)})
    return {"slicers": slicers, "clock_to_sample": 3e-12}


def test_records_format():
    lines = char.records(result())
    assert len(lines) == 13
    fields = lines[0].split()
    assert fields[:2] == ["slicer", "0"] and len(fields) == 8
    assert float(fields[2]) == pytest.approx(5e-3)
    dac = lines[6].split()
    assert dac[:2] == ["dac", "0"] and len(dac) == 66
    assert float(dac[2]) == pytest.approx(-0.16) and float(dac[34]) == 0
    assert lines[-1].split()[0] == "clock_to_sample"


def test_records_garbled_input_fails():
    with pytest.raises(ValueError):
        char.records(result(5))
    broken = result()
    broken["slicers"][2]["noise"] = float("nan")
    with pytest.raises(ValueError):
        char.records(broken)
    short = result()
    short["slicers"][1]["dac"] = short["slicers"][1]["dac"][:63]
    with pytest.raises(ValueError):
        char.records(short)


def synthetic_speed(shifts):
    """Pins and outputs of ideal phase-0 samplers whose thresholds sit shifts above 113 mV x (-1, 0, 1)."""
    dc = [[-0.113, 0.0, 0.113], [-0.113, 0.0, 0.113]]
    levels, plan = char.speed_levels([1.0, 1.0], [0.0, 0.0], dc)
    count = char.SPEED_SETTLE_CYCLES + 2 * len(plan) + 2
    time_axis = np.arange(0, count * PERIOD, 0.5e-12)
    edges = np.arange(0, count) * PERIOD
    times, values = levels[0]
    pins = np.interp(time_axis, times, values)
    data = {"time": time_axis, "v(out0p)": pins / 2, "v(out0n)": -pins / 2}
    sampled = np.interp(edges, time_axis, pins)
    index = np.clip(np.searchsorted(edges + 40e-12, time_axis) - 1, 0, len(edges) - 1)
    clock = np.sin(2 * np.pi * time_axis / PERIOD)
    for level in range(3):
        high = np.where(sampled > dc[0][level] + shifts[level], 0.25, -0.25)
        output = np.where(time_axis < 40e-12, -0.25, high[index])
        data[f"v(t0{level}p)"], data[f"v(t0{level}n)"] = output / 2, -output / 2
        data[f"v(c0{level}p)"], data[f"v(c0{level}n)"] = clock / 2, -clock / 2
    return data, plan


def test_speed_thresholds_known_answer_for_each_level():
    shifts = [-4.2e-3, 0.3e-3, 5.1e-3]
    data, plan = synthetic_speed(shifts)
    for level in range(3):
        found = char.speed_thresholds(data, level, plan)
        assert found == pytest.approx([-0.113, 0.0, 0.113][level] + shifts[level], abs=char.TEST_STEP / 2 + 0.1e-3)


def test_speed_thresholds_beyond_the_test_span_fail():
    data, plan = synthetic_speed([0.0, 0.0, char.TEST_SPAN + 5e-3])
    with pytest.raises(search.MeasureError):
        char.speed_thresholds(data, 2, plan)


def test_speed_thresholds_leave_out_an_undecided_test():
    shifts = [0.0, 0.3e-3, 0.0]
    data, plan = synthetic_speed(shifts)
    edges = char.clock_edges(data, 1, 2 * len(plan), char.SPEED_SETTLE_CYCLES)
    tests = [2 * number + 1 for number, (level, step) in enumerate(plan) if level == 1 and abs(step) < 1e-6]
    undecided_after(data, "01", edges, tests)
    found = char.speed_thresholds(data, 1, plan)
    assert found == pytest.approx(0.3e-3, abs=char.TEST_STEP / 2 + 0.1e-3)
