# ==============================================================================
# test_flow.py    figures of the logic's flow script
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases"
FIGURES  = ROOT / "flow" / "figures.tcl"
RUN      = ROOT / "flow" / "run.sh"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"


# ------------------------------------------------------------------------------
# Figures on a known pair of flops
# ------------------------------------------------------------------------------

def pair_session(tmp_path, body, period=4.0, early=0.95, late=1.05, markers=None):
    """Run OpenROAD on the two-flop case and return (exit code, output)."""
    lines = [
        f"read_lef {PLATFORM}/lef/sg13g2_tech.lef",
        f"read_lef {PLATFORM}/lef/sg13g2_stdcell.lef",
        f"read_liberty {PLATFORM}/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
        f"read_verilog {CASES}/flow_pair.v",
        "link_design flow_pair",
        f"set ::pair_period {period}",
        f"set ::pair_early {{{'' if early is None else early}}}",
        f"set ::pair_late {{{'' if late is None else late}}}",
        f"read_sdc {CASES}/flow_pair.sdc",
        f"source {FIGURES}",
    ]
    if markers is not None:
        lines.append("set category [odb::dbMarkerCategory_create [ord::get_db_block] DRC]")
        lines += ["odb::dbMarker_create $category"] * markers
    lines.append(body)
    script = tmp_path / "pair.tcl"
    script.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def pair_figure(tmp_path, expression, **settings):
    code, output = pair_session(tmp_path, f'puts "figure [{expression}]"', **settings)
    found = re.findall(r"^figure (\S+)$", output, re.M)
    assert code == 0 and len(found) == 1, output[-2000:]
    return float(found[0])


@pytest.mark.parametrize("early, late, expected", [
    (0.95, 1.05, 5.0),
    (0.90, 1.05, 5.0),
    (0.95, 1.10, 5.0),
    (None, None, 0.0),
    (1.05, 0.95, -5.0),
])
def test_derate_is_the_smaller_side(tmp_path, early, late, expected):
    derate = pair_figure(tmp_path, "flow_figures::derate_pct", early=early, late=late)
    assert derate == pytest.approx(expected, abs=1e-3)


def test_setup_slack_follows_the_period(tmp_path):
    short = pair_figure(tmp_path, "flow_figures::worst_slack max", period=4.0)
    long = pair_figure(tmp_path, "flow_figures::worst_slack max", period=5.0)
    assert long - short == pytest.approx(1.0, abs=1e-4)
    assert 0.0 < short < 4.0


def test_setup_slack_goes_negative(tmp_path):
    assert pair_figure(tmp_path, "flow_figures::worst_slack max", period=0.2) < 0.0


def test_hold_slack_shrinks_in_step_with_early_derate(tmp_path):
    plain = pair_figure(tmp_path, "flow_figures::worst_slack min", early=None, late=None)
    by_5 = pair_figure(tmp_path, "flow_figures::worst_slack min", early=0.95, late=None)
    by_10 = pair_figure(tmp_path, "flow_figures::worst_slack min", early=0.90, late=None)
    assert plain > 0.0
    assert plain - by_10 == pytest.approx(2.0 * (plain - by_5), abs=2e-4)
    assert plain - by_5 > 0.005
    assert plain == pytest.approx(pair_figure(tmp_path, "flow_figures::worst_slack min",
                                              early=None, late=None, period=8.0), abs=1e-6)


@pytest.mark.parametrize("markers", [0, 2])
def test_route_violations_count_the_markers(tmp_path, markers):
    assert pair_figure(tmp_path, "flow_figures::route_violations", markers=markers) == markers


def test_route_violations_fail_without_markers(tmp_path):
    code, output = pair_session(tmp_path, "puts [flow_figures::route_violations]")
    assert code != 0 and "no detailed-route markers" in output


def test_slack_fails_without_a_clock(tmp_path):
    body = "delete_clock [all_clocks]\nputs [flow_figures::worst_slack max]"
    code, output = pair_session(tmp_path, body)
    assert code != 0 and "no constrained max path" in output


def test_size_of_the_pair(tmp_path):
    assert pair_figure(tmp_path, "flow_figures::cell_count") == 7


def test_derate_path_is_the_chain_not_the_wire(tmp_path):
    code, output = pair_session(tmp_path, "\n".join([
        "set worst [flow_figures::register_path min [all_registers -clock_pins] [all_registers -data_pins]]",
        'puts "worst [get_full_name [get_property $worst endpoint]]"',
        "set longest [flow_figures::longest_register_path min]",
        'puts "longest [get_full_name [get_property $longest endpoint]]"',
    ]))
    assert code == 0, output[-2000:]
    assert re.search(r"^worst wire_capture/D$", output, re.M), output[-2000:]
    assert re.search(r"^longest capture/D$", output, re.M), output[-2000:]


# ------------------------------------------------------------------------------
# Report session and figure lines
# ------------------------------------------------------------------------------

def test_report_fails_without_the_final_database(tmp_path):
    env = dict(os.environ, FLOW_RESULTS=str(tmp_path), FLOW_CORNER="slow",
               LOGIC_SDC=str(ROOT / "flow" / "constraint.sdc"), PLATFORM_DIR=str(PLATFORM))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "report.tcl")],
                         capture_output=True, text=True, env=env, timeout=120)
    assert run.returncode != 0 and "6_final.odb is missing" in run.stdout + run.stderr


def read_logs(folder, threads=None):
    env = dict(os.environ)
    env.pop("OMP_NUM_THREADS", None)
    if threads is not None:
        env["OMP_NUM_THREADS"] = threads
    run = subprocess.run(["bash", str(RUN), "--logs", str(folder)], capture_output=True, text=True, timeout=60,
                         env=env)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    return run.returncode, figures, run.stderr


def write_logs(folder, slow, fast):
    folder.mkdir(exist_ok=True)
    (folder / "report_slow.log").write_text(slow)
    (folder / "report_fast.log").write_text(fast)


def test_logs_give_every_figure(tmp_path):
    write_logs(tmp_path, (CASES / "flow_report_slow.log").read_text(),
               (CASES / "flow_report_fast.log").read_text())
    code, figures, errors = read_logs(tmp_path)
    assert code == 0, errors
    assert figures["route_violations"] == "0"
    assert figures["setup_slack_slow_ns"] == "0.8125"
    assert figures["hold_slack_slow_ns"] == "0.0412"
    assert figures["setup_slack_fast_ns"] == "3.1250"
    assert figures["hold_slack_fast_ns"] == "0.0207"
    assert float(figures["cpu_s"]) >= 0.0


@pytest.mark.parametrize("slow, fast, expected", [
    ("4.00", "5.00", "4.00"),
    ("5.00", "4.00", "4.00"),
])
def test_logs_take_the_smaller_derate(tmp_path, slow, fast, expected):
    slow_text = (CASES / "flow_report_slow.log").read_text().replace("derate_pct_slow = 5.00",
                                                                     f"derate_pct_slow = {slow}")
    fast_text = (CASES / "flow_report_fast.log").read_text().replace("derate_pct_fast = 5.00",
                                                                     f"derate_pct_fast = {fast}")
    write_logs(tmp_path, slow_text, fast_text)
    code, figures, errors = read_logs(tmp_path)
    assert code == 0, errors
    assert figures["derate_pct"] == expected


@pytest.mark.parametrize("change", [
    ("setup_slack_slow_ns = 0.8125", "setup_slack_slow_ns = nan"),
    ("setup_slack_slow_ns = 0.8125", "setup_slack_slow_ns = 0.8125 ns"),
    ("setup_slack_slow_ns = 0.8125", ""),
    ("route_violations = 0", "route_violations = 0\nroute_violations = 3"),
])
def test_logs_refuse_garbled_lines(tmp_path, change):
    slow_text = (CASES / "flow_report_slow.log").read_text()
    assert change[0] in slow_text
    write_logs(tmp_path, slow_text.replace(change[0], change[1]), (CASES / "flow_report_fast.log").read_text())
    code, figures, errors = read_logs(tmp_path)
    assert code != 0
    assert "route_violations" not in figures


def test_logs_refuse_a_missing_report(tmp_path):
    (tmp_path / "report_slow.log").write_text((CASES / "flow_report_slow.log").read_text())
    code, figures, errors = read_logs(tmp_path)
    assert code != 0 and "report_fast.log" in errors


# ------------------------------------------------------------------------------
# Thread count
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("threads", [None, "", "1", "4"])
def test_thread_count_from_signoff(tmp_path, threads):
    write_logs(tmp_path, (CASES / "flow_report_slow.log").read_text(),
               (CASES / "flow_report_fast.log").read_text())
    code, figures, errors = read_logs(tmp_path, threads)
    assert code == 0, errors
    assert figures["route_violations"] == "0"


@pytest.mark.parametrize("threads", ["0", "four", "2.5", "-1", "08"])
def test_thread_count_refused(tmp_path, threads):
    write_logs(tmp_path, (CASES / "flow_report_slow.log").read_text(),
               (CASES / "flow_report_fast.log").read_text())
    code, figures, errors = read_logs(tmp_path, threads)
    assert code != 0 and "OMP_NUM_THREADS" in errors
    assert "route_violations" not in figures


def test_flow_takes_no_fixed_thread_count():
    text = RUN.read_text()
    assert re.search(r"^threads=\$\{OMP_NUM_THREADS:-1\}$", text, re.M)
    assert re.search(r"NUM_CORES=\$threads make", text)
    assert "nproc" not in text
