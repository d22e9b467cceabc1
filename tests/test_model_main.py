# ==============================================================================
# test_model_main.py    model bench steps, codeword corners and CPU figures
# ==============================================================================

import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from hurdlerx import budget, characterise, model

CASES = Path(__file__).resolve().parent / "cases"

ROOT = Path(__file__).resolve().parent.parent
CODEWORD_FIGURES = ("model.worst_codeword_symbol_errors", "model.symbols")
TRAIN = model.train


def test_codeword_corners_are_those_of_its_rows():
    limits = tomllib.loads((ROOT / "signoff" / "hurdlerx.limits.toml").read_text())
    rows = [row for row in limits["spec"] if row["figure"] in CODEWORD_FIGURES]
    assert len(rows) == 2
    for row in rows:
        assert tuple(row["corners"]) == model.CODEWORD_CORNERS


def bench(monkeypatch, tmp_path, corner, fail=None):
    """main with every step replaced by a stand-in; returns the exit status and the printed figures."""
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "netlist.spice"), ("SIGNOFF_CORNER", corner)):
        monkeypatch.setenv(name, value)
    steps = []

    def characterised(env, folder):
        steps.append("characterise")
        if fail == "characterise":
            raise characterise.CharacterisationError("stand-in failure")
        return tmp_path / "model.params"

    characterised.figures = {"char_cpu_s": 0.5, "noise_ctle_mv": 1.0}
    monkeypatch.setattr(characterise, "characterise", characterised)
    monkeypatch.setattr(model, "module", lambda name: SimpleNamespace(build=lambda folder, **options: steps.append(f"build {name}")))
    monkeypatch.setattr(model, "train", lambda params, folder, offsets: (
        steps.append("train") or {"locked": 1, "training_us": 140.0}, {"hf": 6, "lf": 3, "thr": [0] * 6, "ped": True}))
    monkeypatch.setattr(model, "model_figures", lambda params, codes, folder, offsets: (
        steps.append("model") or {"com_db": 8.0, "raw_ber": 1e-20}, None))
    monkeypatch.setattr(model, "codeword_figures", lambda params, codes, folder, offsets: (
        steps.append("codeword") or {"symbols": model.SYMBOLS, "worst_codeword_symbol_errors": 0}))
    return steps


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def test_codeword_run_only_at_slow(monkeypatch, tmp_path, capsys):
    steps = bench(monkeypatch, tmp_path, "tt")
    assert model.main([]) == 0
    figures = printed(capsys)
    assert "codeword" not in steps and "symbols" not in figures and "codeword_cpu_s" not in figures
    assert figures["locked"] == 1 and figures["training_us"] == 140 and figures["com_db"] == 8

    steps = bench(monkeypatch, tmp_path, "slow")
    assert model.main([]) == 0
    figures = printed(capsys)
    assert steps[-1] == "codeword" and figures["symbols"] == model.SYMBOLS and "codeword_cpu_s" in figures


def test_every_step_prints_its_cpu(monkeypatch, tmp_path, capsys):
    steps = bench(monkeypatch, tmp_path, "fast")
    assert model.main([]) == 0
    assert steps == ["characterise", "build training", "train", "build rxmodel", "model"]
    figures = printed(capsys)
    for name in ("char_cpu_s", "training_build_cpu_s", "training_cpu_s", "model_build_cpu_s", "model_cpu_s", "cpu_s"):
        assert 0 <= figures[name] < 60, name
    assert figures["char_blocks_cpu_s"] == 0.5
    assert figures["training_build_cpu_s"] <= figures["training_cpu_s"] <= figures["cpu_s"]


def test_failed_characterisation_still_prints_its_cpu(monkeypatch, tmp_path, capsys):
    steps = bench(monkeypatch, tmp_path, "slow", fail="characterise")
    assert model.main([]) == 1
    figures = printed(capsys)
    assert steps == ["characterise"]
    assert "char_cpu_s" in figures and "cpu_s" in figures and "locked" not in figures


# ------------------------------------------------------------------------------
# Training that does not lock
# ------------------------------------------------------------------------------

def training_stand_in(monkeypatch, steps, result=None, error=None):
    """The real train step over a stand-in harness that returns result or raises error."""
    def trained(params, folder, offsets, seed):
        steps.append("harness")
        if error:
            raise error
        return result

    monkeypatch.setattr(model, "train", TRAIN)
    monkeypatch.setattr(model, "module", lambda name: SimpleNamespace(
        build=lambda folder, **options: steps.append(f"build {name}"), train=trained))


def test_unlocked_training_prints_every_figure_and_exits_0(monkeypatch, tmp_path, capsys):
    steps = bench(monkeypatch, tmp_path, "slow")
    seen = []
    training_stand_in(monkeypatch, steps, {"locked": False, "training_us": None, "hf": 5, "lf": 2,
                                           "thr": [3, 0, 31, -4, 1, 31], "error_state": "TIMEOUT_SEARCH",
                                           "error_slicer": 2})
    monkeypatch.setattr(model, "model_figures", lambda params, codes, folder, offsets: (
        seen.append(codes) or {"com_db": -2.0, "raw_ber": 3e-2}, None))
    assert model.main([]) == 0
    figures = printed(capsys)
    assert figures["locked"] == 0 and "training_us" not in figures
    assert (figures["trained_hf"], figures["trained_lf"], figures["trained_ctle"]) == (5, 2, 22)
    assert [figures[f"trained_thr{index}"] for index in range(6)] == [3, 0, 31, -4, 1, 31]
    assert seen == [{"hf": 5, "lf": 2, "thr": [3, 0, 31, -4, 1, 31], "ped": True}]
    assert figures["raw_ber"] == 3e-2 and figures["worst_codeword_symbol_errors"] == 0
    assert steps[-1] == "codeword"


def test_training_without_codes_runs_at_the_nominal_code(monkeypatch, tmp_path, capsys):
    steps = bench(monkeypatch, tmp_path, "tt")
    seen = []
    training_stand_in(monkeypatch, steps, {"locked": False, "hf": None, "lf": None, "thr": None,
                                           "error_state": "TIMEOUT_TRIM", "error_slicer": 0})
    monkeypatch.setattr(model, "model_figures", lambda params, codes, folder, offsets: (
        seen.append(codes) or {"raw_ber": 1e-1}, None))
    assert model.main([]) == 0
    figures = printed(capsys)
    assert figures["locked"] == 0 and figures["trained_ctle"] == 4 * model.NOMINAL["hf"] + model.NOMINAL["lf"]
    assert seen[0]["thr"] == [0] * 6


def test_failed_training_run_exits_1(monkeypatch, tmp_path, capsys):
    steps = bench(monkeypatch, tmp_path, "slow")
    training_stand_in(monkeypatch, steps, error=RuntimeError("harness run failed (134)"))
    assert model.main([]) == 1
    figures = printed(capsys)
    assert "harness" in steps and "model" not in steps and "codeword" not in steps
    assert "locked" not in figures and "raw_ber" not in figures
    assert "training_cpu_s" in figures and "cpu_s" in figures


def test_unknown_argument_fails():
    with pytest.raises(SystemExit):
        model.main(["codeword"])


def test_centred_codes_take_the_nearest_code_of_each_slicer():
    records = characterise.read_parameters(CASES / "char_params.txt")
    wanted = [5, -2, -7]
    placed = budget.thresholds(records, wanted + [0, 0, 0], "lane")[0]
    codes = model.centred_codes(records, placed, "lane")
    assert codes[:3] == wanted
    table = [budget.thresholds(records, [code] * 6, "lane")[1] for code in range(-32, 32)]
    for level in range(3):
        distances = [abs(row[level] - placed[level]) for row in table]
        assert codes[3 + level] == distances.index(min(distances)) - 32

    # the same centres in the other order, and centres beyond the range
    swapped = model.centred_codes(records, placed[::-1], "lane")
    assert swapped[0] > codes[0] and swapped[2] < codes[2]
    beyond = model.centred_codes(records, [-1.0, 0.0, 1.0], "lane")
    assert (beyond[0], beyond[2], beyond[3], beyond[5]) == (-32, 31, -32, 31)
    with pytest.raises(model.BenchError):
        model.centred_codes(records, placed[:2], "lane")


def test_lane_bench_runs_the_other_code_at_slow_alone(monkeypatch, tmp_path, capsys):
    for corner, expected in (("tt", False), ("slow", True)):
        steps = bench(monkeypatch, tmp_path, corner)
        monkeypatch.setattr(model, "lane_figures", lambda env, params, codes, folder, model_pulse: (
            steps.append("lane") or {"errors": 0, "eye_width_ui": 0.29}))
        monkeypatch.setattr(model, "other_code_figures", lambda env, params, hf, lf, folder, offsets: (
            steps.append(f"other {hf} {lf}") or {f"hf{hf}lf{lf}_errors": 3, f"hf{hf}lf{lf}_eye_width_ui": 0.19}))
        assert model.main(["lane"]) == 0
        figures = printed(capsys)
        assert ("other 5 2" in steps) == expected and "codeword" not in steps
        assert ("hf5lf2_eye_width_ui" in figures) == expected and ("lane_other_cpu_s" in figures) == expected
        assert figures["eye_width_ui"] == 0.29


def test_kept_poles_take_the_kept_code_lower_pole_first():
    records = {"ctle": [[16, 1.0, -6.0, 3e9, 28.5e9, 16.1e9, 0.0, 0.3e9],
                        [29, 1.0, -6.0, 4e9, 13e9, 14e9, 0.0, 0.3e9]]}
    assert model.kept_poles(records, 16) == {"kept_fz_ghz": 3.0, "kept_fp1_ghz": 16.1, "kept_fp2_ghz": 28.5}
    assert model.kept_poles(records, 29)["kept_fp2_ghz"] == 14.0
    with pytest.raises(model.BenchError):
        model.kept_poles(records, 3)
    with pytest.raises(model.BenchError):
        model.kept_poles({"ctle": records["ctle"] * 2}, 16)


def test_dac_reach_measures_past_each_outer_edge():
    records = characterise.read_parameters(CASES / "char_params.txt")
    highest = budget.thresholds(records, [31] * 6, "lane")
    lowest = budget.thresholds(records, [-32] * 6, "lane")
    reach = model.dac_reach(records, "lane", (0.10, -0.05))
    assert reach["dac_reach_top_mv"] == pytest.approx(1e3 * (min(highest[0][2], highest[1][2]) - 0.10))
    assert reach["dac_reach_bottom_mv"] == pytest.approx(1e3 * (-0.05 - max(lowest[0][0], lowest[1][0])))
    assert reach["dac_reach_top_mv"] > 0 and reach["dac_reach_bottom_mv"] > 0
    closer = model.dac_reach(records, "lane", (0.12, -0.05))
    assert closer["dac_reach_top_mv"] == pytest.approx(reach["dac_reach_top_mv"] - 20)
    assert closer["dac_reach_bottom_mv"] == pytest.approx(reach["dac_reach_bottom_mv"])
