# ==============================================================================
# test_crossed.py    crossed corners, their headers and the judge
# ==============================================================================

import pytest

from hurdlerx import crossed, spice

CTLE = crossed.bench("ctle")
BRANCH = crossed.bench("cmos_branch")
DEMUX = crossed.bench("clock_demux")
SLICER = crossed.bench("slicer_tran")

DECK = "vcc vcc 0 {vcc}\nvdd vdd 0 {vdd}\n"
FIXED = "vcc vcc 0 2.5\nvdd vdd 0 1.2\n* {vcc} only in a comment\n"


def corner(name="slow_cold_split"):
    return spice.crossed()[name]


def ctle_log(top, low, tail=""):
    return ("Doing analysis at TEMP = -20.000000 and TNOM = 27.000000\n"
            "cpk                 =  8.973412e-01 at=  1.412538e+10\n"
            f"peak_db = 1.2e+01\npeaking_top_db = {top}\npeaking_low_db = {low}\n{tail}")


def demux_log(values):
    lines = []
    for index, (setup, hold) in enumerate(values):
        lines += [f"ps_l1_bank{index}_setup = {setup}", f"ps_l1_bank{index}_hold = {hold}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Crossed corners and headers
# ------------------------------------------------------------------------------

def test_crossings_lie_inside_the_ranges_and_apart_from_the_locked_corners():
    table = spice.crossed()
    assert len(table) == len(spice.CROSSED) == 4
    assert not set(table) & set(spice.corners())
    for entry in table.values():
        assert 2.375 <= entry["params"]["vcc"] <= 2.625
        assert 1.14 <= entry["vdd"] <= 1.26
        assert -20 <= entry["temp"] <= 110
        assert entry["process"] in ("ss", "ff")
        assert {entry["res"], entry["cap"], entry["hbt"]} <= {"bcs", "wcs"}


def test_header_of_a_crossing(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    lines = spice.header("passives_fast").splitlines()
    assert "cornerMOSlv.lib mos_ss" in lines[0]
    assert lines[2].endswith("cornerRES.lib res_bcs")
    assert lines[3].endswith("cornerCAP.lib cap_bcs")
    assert lines[4].endswith("cornerHBT.lib hbt_wcs")
    assert lines[5].endswith("cornerDIO.lib dio_ss")
    assert lines[-3:] == [".temp 110", ".param vdd=1.14", ".param vcc=2.375"]


def test_locked_header_is_unchanged(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    lines = spice.header("fast").splitlines()
    assert "mos_ff" in lines[0] and lines[4].endswith("hbt_bcs")
    assert lines[-3:] == [".temp -20", ".param vdd=1.26", ".param vcc=2.625"]


def test_unknown_corner_raises(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    with pytest.raises(KeyError):
        spice.header("nokit_ss")


# ------------------------------------------------------------------------------
# Judge
# ------------------------------------------------------------------------------

def test_known_pass():
    shown, reasons = crossed.judge(CTLE, ctle_log(10.5, 2.19), 0, DECK, corner())
    assert reasons == []
    assert shown == {"peaking_top_db": 10.5, "peaking_low_db": 2.19}


@pytest.mark.parametrize("top, low, broken", [(8.9, 2.19, "peaking_top_db"), (10.5, 3.1, "peaking_low_db"),
                                              (4.5, 2.19, "peaking_top_db")])
def test_known_fail(top, low, broken):
    _, reasons = crossed.judge(CTLE, ctle_log(top, low), 0, DECK, corner())
    assert len(reasons) == 1 and reasons[0].startswith(broken)


def test_swapped_figures_fail():
    _, reasons = crossed.judge(CTLE, ctle_log(2.19, 10.5), 0, DECK, corner())
    assert len(reasons) == 2


def test_missing_figure_fails():
    log = "peaking_top_db = 10.5\n"
    _, reasons = crossed.judge(CTLE, log, 0, DECK, corner())
    assert reasons == ["peaking_low_db: 0 figures printed, 1 expected"]


@pytest.mark.parametrize("value", ["", "$peaking_low_db", "nan", "2.1.9"])
def test_garbled_figure_fails(value):
    _, reasons = crossed.judge(CTLE, ctle_log(10.5, value), 0, DECK, corner())
    assert reasons and "peaking_low_db" in reasons[0]


def test_empty_log_fails():
    _, reasons = crossed.judge(CTLE, "", 0, DECK, corner())
    assert len(reasons) == 2


def test_stop_in_ngspice_fails_with_its_error():
    log = ctle_log(10.5, 2.19, "doAnalyses: TRAN:  Timestep too small; time = 1.98e-09\n")
    _, reasons = crossed.judge(CTLE, log, 1, DECK, corner())
    assert reasons[0].startswith("ngspice exit 1") and "Timestep too small" in reasons[0]
    _, reasons = crossed.judge(CTLE, log, 0, DECK, corner())
    assert reasons[0].startswith("ngspice stopped")


def test_failed_measurement_fails_unless_tolerated():
    tolerated = "Error: measure  fz_hf  when(WHEN) : out of interval\n meas ac fz_hf when hf=1 rise=1 failed!\n"
    assert crossed.judge(CTLE, ctle_log(10.5, 2.19, tolerated), 0, DECK, corner())[1] == []
    other = "Error: measure  g_8g  find(AT) : out of interval\n"
    _, reasons = crossed.judge(CTLE, ctle_log(10.5, 2.19, other), 0, DECK, corner())
    assert reasons == ["meas failed: g_8g"]


def test_bench_alarm_fails():
    log = ctle_log(10.5, 2.19, "margin measurement failed: l1_bank0\n")
    assert crossed.judge(CTLE, log, 0, DECK, corner())[1] == ["margin measurement failed: l1_bank0"]


def test_other_error_line_fails():
    _, reasons = crossed.judge(CTLE, ctle_log(10.5, 2.19, "Error: &x: no such variable.\n"), 0, DECK, corner())
    assert reasons == ["Error: &x: no such variable."]


def test_fixed_supplies_fail_away_from_nominal():
    _, reasons = crossed.judge(CTLE, ctle_log(10.5, 2.19), 0, FIXED, corner("slow_cold_split"))
    assert len(reasons) == 2 and "2.625 V" in reasons[0] and "1.14 V" in reasons[1]
    nominal = spice.corners()["tt"]
    assert crossed.judge(CTLE, ctle_log(10.5, 2.19), 0, FIXED, nominal)[1] == []


def test_deck_without_a_supply_is_not_held_to_it():
    deck = "vcc vcc 0 {vcc}\nvbt vbt 0 0.95\n"
    assert crossed.judge(CTLE, ctle_log(10.5, 2.19), 0, deck, corner("slow_cold_split"))[1] == []


def test_exact_counts():
    log = "decision_errors = 1\ndecisions_checked = 140\nclk_to_decoder_max_ps = 21.5\ndecoder_settled_at_60ps_min_pct = 99\n"
    _, reasons = crossed.judge(SLICER, log, 0, DECK, corner())
    assert reasons == ["decision_errors = 1 above 0 (bench)"]
    log = "decision_errors = 0\ndecisions_checked = 70\nclk_to_decoder_max_ps = 21.5\ndecoder_settled_at_60ps_min_pct = 99\n"
    _, reasons = crossed.judge(SLICER, log, 0, DECK, corner())
    assert reasons == ["decisions_checked = 70 below 140 (bench)"]


@pytest.mark.parametrize("values", [[(40, 34), (50, 21)], [(50, 21), (40, 34)]])
def test_glob_picks_the_worst_in_either_order(values):
    entry = DEMUX._replace(rules=tuple(rule._replace(count=2) for rule in DEMUX.rules if "*" in rule.figure))
    shown, reasons = crossed.judge(entry, demux_log(values), 0, DECK, corner())
    bank = 1 if values[1][1] == 21 else 0
    assert shown["ps_l1_bank%d_hold (worst of 2)" % bank] == 21
    assert shown["ps_l1_bank%d_setup (worst of 2)" % (1 - bank)] == 40
    assert reasons == [f"ps_l1_bank{bank}_hold = 21 below 30 (data path timing)"]


def test_glob_with_too_few_figures_fails():
    _, reasons = crossed.judge(DEMUX, demux_log([(40, 34)]), 0, DECK, corner())
    assert "ps_*_setup: 1 figures printed, 28 expected" in reasons


def test_window_rule_both_ends():
    base = "bit_errors = 0\ncompared_bits = 64\nstage1_setup_ps = 250\nstage1_hold_ps = 190\ncmos_in_cm_clk_v = 0.6\n"
    for value, word in ((0.44, "below"), (0.76, "above")):
        _, reasons = crossed.judge(BRANCH, base + f"cmos_in_cm_data_v = {value}\n", 0, DECK, corner())
        assert reasons == [f"cmos_in_cm_data_v = {value} {word} {0.45 if word == 'below' else 0.75} (levels and rules)"]
    assert crossed.judge(BRANCH, base + "cmos_in_cm_data_v = 0.6\n", 0, DECK, corner())[1] == []


def test_doc_without_markers_fails(tmp_path):
    path = tmp_path / "corners.rst"
    path.write_text("no markers\n")
    with pytest.raises(SystemExit):
        crossed.write_doc(path, ["table"])


def test_doc_table_is_replaced(tmp_path):
    path = tmp_path / "corners.rst"
    path.write_text(f"head\n{crossed.BEGIN}\nold\n{crossed.END}\ntail\n")
    crossed.write_doc(path, [crossed.BEGIN, "new", crossed.END])
    assert path.read_text() == f"head\n{crossed.BEGIN}\nnew\n{crossed.END}\ntail\n"


# ------------------------------------------------------------------------------
# Runner, with a stand-in for ngspice
# ------------------------------------------------------------------------------

def fake_ngspice(folder, monkeypatch, text, status):
    program = folder / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(f"#!/bin/sh\nprintf '{text}'\nexit {status}\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}:{__import__('os').environ['PATH']}")


def test_runner_reads_a_good_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "peaking_top_db = 10.5\\npeaking_low_db = 2.19\\n", 0)
    result = crossed.simulate(CTLE, "passives_fast", tmp_path / "runs")
    assert result.passed and not result.stopped
    assert result.values == {"peaking_top_db": 10.5, "peaking_low_db": 2.19}
    assert (tmp_path / "runs" / "passives_fast" / "ctle" / "header.spice").read_text().count("res_bcs") == 1


def test_runner_fails_a_stopped_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "doAnalyses: TRAN:  Timestep too small\\n", 1)
    result = crossed.simulate(CTLE, "passives_fast", tmp_path / "runs")
    assert result.stopped and not result.passed
    assert result.reasons[0] == "ngspice exit 1: doAnalyses: TRAN:  Timestep too small"


def test_judging_again_reads_the_same_verdict(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "peaking_top_db = 8.5\\npeaking_low_db = 2.19\\n", 0)
    first = crossed.simulate(CTLE, "passives_fast", tmp_path / "runs")
    again = crossed.read(CTLE, "passives_fast", tmp_path / "runs")
    assert first == again and first.reasons == ("peaking_top_db = 8.5 below 9 (specification)",)


def test_judging_again_without_a_run_fails(tmp_path):
    result = crossed.read(CTLE, "passives_fast", tmp_path / "runs")
    assert not result.passed and result.stopped and result.reasons[0].startswith("no finished run")


def test_figures_for_a_goal(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, "peaking_top_db = 8.5\\npeaking_low_db = 2.19\\n", 0)
    arguments = ["--figures", "--bench", "ctle", "--corner", "fast_hot_low", "--dir", str(tmp_path / "runs")]
    assert crossed.main(arguments) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "fast_hot_low_peaking_top_db = 8.5" in printed
    assert "fast_hot_low_ctle_failures = 1" in printed


def test_figures_of_a_stopped_run_fail(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Timestep too small\\n", 1)
    arguments = ["--figures", "--bench", "ctle", "--corner", "fast_hot_low", "--dir", str(tmp_path / "runs")]
    assert crossed.main(arguments) == 1
