# ==============================================================================
# test_ci_time.py    CPU total and 2-core estimate
# ==============================================================================

import pytest

from hurdlerx import ci_time


def test_runs_are_read_from_their_logs(tmp_path):
    for name, text in (("lane/tt", "errors = 0\ncpu_s = 1200.5\n"), ("lane/slow", "cpu_s = 900\n"),
                       ("ctle/slow", "peaking_top_db = 12\n")):
        (tmp_path / name).mkdir(parents=True)
        (tmp_path / name / "command.log").write_text(text)
    assert ci_time.run_seconds(tmp_path) == {"lane/tt": 1200.5, "lane/slow": 900.0}


def test_garbled_cpu_fails(tmp_path):
    (tmp_path / "command.log").write_text("cpu_s = nan\n")
    with pytest.raises(ValueError):
        ci_time.run_seconds(tmp_path)


def test_longest_first_schedule():
    assert ci_time.makespan([3, 3, 2, 2, 2], 2) == 7
    assert ci_time.makespan([2, 2, 2, 3, 3], 2) == 7
    assert ci_time.makespan([10, 1, 1], 2) == 10
    assert ci_time.makespan([10, 1, 1], 1) == 12


def test_estimate_takes_the_longer_bound():
    assert ci_time.estimate(100, [10, 10], 2) == 50
    assert ci_time.estimate(40, [30, 5], 2) == 30


def test_total_below_the_runs_fails():
    with pytest.raises(ValueError):
        ci_time.estimate(10, [30, 5], 2)


def test_main_prints_the_estimate(tmp_path, capsys):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "command.log").write_text("cpu_s = 600\n")
    assert ci_time.main([str(tmp_path), "--cpu", "1800", "--wall", "700"]) == 0
    assert "30 CPU minutes, about 15 minutes on 2 cores" in capsys.readouterr().out


def test_main_without_runs_fails(tmp_path):
    with pytest.raises(SystemExit):
        ci_time.main([str(tmp_path), "--cpu", "10", "--wall", "5"])
