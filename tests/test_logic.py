# ==============================================================================
# test_logic.py    measurements of the logic bench
# ==============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from hurdlerx import logic, prbs, training

CASES  = Path(__file__).resolve().parent / "cases"
SLICER = logic.Slicer(5e-3, 0.118, 0.0, 0.0, 0.7e-3, 0.0,
                      tuple(5e-3 * code for code in range(-32, 32)))


# ------------------------------------------------------------------------------
# Result and trace files
# ------------------------------------------------------------------------------

def result_text(state=5, trims=(2, -1, 0, 3, -4, 1)):
    lines = [f"{key} 0" for key in training.SCALARS if key not in ("state", "locked")]
    lines += [f"state {state}", "locked 1", "training_ns 201234.5"]
    for index, trim in enumerate(trims):
        lines.append(f"slicer {index} trim {trim} thr {trim + 1} low -9 high 10 low_full 0 high_full 0")
        lines.append(f"nominal {index} low -8 high 9 open 1")
    return "\n".join(lines) + "\n"


def test_result_reads_back(tmp_path):
    path = tmp_path / "result.txt"
    path.write_text(result_text())
    values = training.read_result(path)
    assert values["training_ns"] == 201234.5
    assert [slicer["trim"] for slicer in values["slicers"]] == [2, -1, 0, 3, -4, 1]
    assert values["nominal"][5] == {"low": -8, "high": 9, "open": 1}


@pytest.mark.parametrize("change", [
    lambda text: text.replace("steps 0\n", ""),
    lambda text: text.replace("slicer 5 trim 1", "slicer 5 trim x"),
    lambda text: text.replace("nominal 3 low -8", "nominal 3 lo -8"),
    lambda text: text + "surprise 1\n",
    lambda text: text.replace("state 5", "state 7"),
])
def test_result_refuses_garbled(tmp_path, change):
    path = tmp_path / "result.txt"
    path.write_text(change(result_text()))
    with pytest.raises(ValueError):
        training.read_result(path)


def test_result_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        training.read_result(tmp_path / "absent.txt")


def test_summary_of_a_lock_and_of_a_time_out(tmp_path):
    path = tmp_path / "result.txt"
    path.write_text(result_text())
    values = training.read_result(path)
    values["trace"] = "trace.txt"
    figures = training.summary(values)
    assert figures["locked"] and figures["error_state"] is None
    assert figures["training_us"] == pytest.approx(201.2345)
    assert figures["thr"] == [3, 0, 1, 4, -3, 2]
    path.write_text(result_text(state=8).replace("locked 1", "locked 0"))
    values = training.read_result(path)
    values["trace"] = "trace.txt"
    figures = training.summary(values)
    assert not figures["locked"] and figures["error_state"] == "TIMEOUT_TRIM"
    assert figures["training_us"] is None


def test_train_refuses_bad_arguments(tmp_path):
    with pytest.raises(FileNotFoundError):
        training.train(tmp_path / "absent.txt", tmp_path)
    with pytest.raises(ValueError):
        training.train(CASES / "logic_nominal.txt", tmp_path, offsets="typical")


def test_trace_rows_and_garbled_line(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("# header\n3 3 29 1 -4 515 515 0\n")
    assert training.read_trace(path) == [dict(step=3, state=3, ctle=29, slicer=1, threshold=-4,
                                              count=515, expected=515, order=0)]
    path.write_text("3 3 29 1 -4 515\n")
    with pytest.raises(ValueError):
        training.read_trace(path)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameter_file_reads():
    levels, slicers = logic.read_slicers(CASES / "logic_nominal.txt")
    assert levels == (-1.0, -0.35, 0.35, 1.0)
    assert slicers[0].offset_mismatch == pytest.approx(-12.3e-3)
    assert logic.dac_volts(slicers[1], 0) == 0.0
    assert logic.dac_volts(slicers[1], 31) == pytest.approx(5e-3 * 31 * (1 + 0.02 * 31 / 32), rel=1e-6)


def test_parameter_file_refuses_garbled(tmp_path):
    text = (CASES / "logic_nominal.txt").read_text()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in text.splitlines() if not line.startswith("dac 5")))
    with pytest.raises(ValueError):
        logic.read_slicers(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace("slicer 2 ", "slicer 2 x"))
    with pytest.raises(ValueError):
        logic.read_slicers(garbled)
    with pytest.raises(ValueError):
        logic.dac_volts(SLICER, 32)


# ------------------------------------------------------------------------------
# Trim residual
# ------------------------------------------------------------------------------

def test_residual_known_answer():
    slicers = [SLICER._replace(offset_mismatch=-12e-3, speed=1e-3),
               SLICER._replace(offset_mismatch=7e-3)]
    assert logic.trim_residuals(slicers, [2, -1]) == pytest.approx([-1e-3, 2e-3])
    assert logic.trim_residuals(slicers, [2, -1], offsets="lane") == pytest.approx([11e-3, -5e-3])
    with pytest.raises(ValueError):
        logic.trim_residuals(slicers, [2])


def test_worst_magnitude_in_both_orders():
    assert logic.worst_magnitude([1e-3, -9e-3, 4e-3]) == (pytest.approx(9e-3), 1)
    assert logic.worst_magnitude([4e-3, -9e-3, 1e-3][::-1]) == (pytest.approx(9e-3), 1)
    assert logic.worst_magnitude([9e-3, -2e-3]) == (pytest.approx(9e-3), 0)
    assert logic.worst_magnitude([-2e-3, 9e-3]) == (pytest.approx(9e-3), 1)
    with pytest.raises(ValueError):
        logic.worst_magnitude([])
    with pytest.raises(ValueError):
        logic.worst_magnitude([np.nan])


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def sweep(low, high, inside=771, outside=700):
    return [inside if low <= code <= high else outside for code in range(-32, 32)]


def test_sweep_edges_known_answers():
    assert logic.sweep_edges(sweep(-5, 7), 771) == (-5, 7, False, False)
    assert logic.sweep_edges(sweep(-5, 7, inside=775), 771) == (-5, 7, False, False)
    assert logic.sweep_edges(sweep(-5, 7, inside=776), 771) is None
    assert logic.sweep_edges(sweep(-32, 3), 771) == (-32, 3, True, False)
    assert logic.sweep_edges(sweep(20, 31), 771, -32, 28) == (20, 28, False, True)
    counts = sweep(-5, 7)
    counts[20 + 32] = 771
    assert logic.sweep_edges(counts, 771) == (-5, 7, False, False)
    with pytest.raises(ValueError):
        logic.sweep_edges(counts[:63], 771)


def test_window_covers_one_phase():
    assert logic.window_positions(0)[:3].tolist() == [0, 2, 4]
    assert logic.window_positions(1)[63:65].tolist() == [127 % 127 + 0, 2]
    assert len(logic.window_positions(1)) == 1024


def test_predicted_edges_of_an_open_eye():
    pattern = prbs.pattern()
    samples = 0.175 * np.asarray(prbs.LEVELS)[pattern]
    # middle eye +-61.25 mV, DAC 5 mV a code
    assert logic.predicted_nominal_edges(samples, pattern, SLICER, 1, 0)[:2] == (-12, 12)
    assert logic.predicted_nominal_edges(samples, pattern, SLICER, 1, 2)[:2] == (-14, 10)
    # lowest eye -175 to -61.25 mV about the -118 mV pedestal
    assert logic.predicted_nominal_edges(samples, pattern, SLICER, 0, 0)[:2] == (-11, 11)
    assert logic.predicted_nominal_edges(samples, pattern, SLICER, 5, 0)[:2] == (-11, 11)
    shifted = SLICER._replace(offset_lane=10e-3)
    assert logic.predicted_nominal_edges(samples, pattern, shifted, 4, 0)[:2] == (-14, 10)


def test_predicted_edges_of_a_closed_eye():
    pattern = prbs.pattern()
    samples = 0.175 * np.asarray(prbs.LEVELS)[pattern]
    # a few level-1 symbols below every level-0 symbol: no threshold counts them right
    low_ones = np.flatnonzero(pattern == 1)[:4]
    samples[low_ones] = -0.2
    assert logic.predicted_nominal_edges(samples, pattern, SLICER, 1, 0)[:2] == (-12, 12)
    assert logic.predicted_nominal_edges(samples, pattern, SLICER, 0, 0) is None
    with pytest.raises(ValueError):
        logic.predicted_nominal_edges(samples[:100], pattern[:100], SLICER, 0, 0)


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def test_reset_parse():
    assert logic.parse_reset("x\nreset_checks = 466\nreset_unknowns = 0\n") == (0, 466)
    with pytest.raises(ValueError):
        logic.parse_reset("reset_checks = 466\n")
    with pytest.raises(ValueError):
        logic.parse_reset("reset_unknowns = 0\nreset_checks = 0\n")


def test_reset_test_finds_an_unreset_output(tmp_path):
    assert shutil.which(logic.ICARUS), "Icarus Verilog is required"
    unknowns, checks = logic.reset_test(tmp_path, CASES / "logic_unreset_top.sv")
    assert checks > 400
    assert unknowns == checks


def test_reset_test_of_the_logic(tmp_path):
    unknowns, checks = logic.reset_test(tmp_path)
    assert checks > 400
    assert unknowns == 0
