# ==============================================================================
# test_branch_timing.py    des8 flop-pin margins of the cmos_branch bench
# ==============================================================================

import re

import pytest

from hurdlerx import spice

BENCH = spice.ROOT / "benches" / "cmos_branch.sp"
RULE = "* " + "-" * 78


def timing_section():
    text = BENCH.read_text()
    start = text.index("* Timing at the flop pins\n" + RULE + "\n") + len("* Timing at the flop pins\n" + RULE + "\n")
    stop = text.index(RULE + "\n* Word timing against clk250")
    return text[start:stop]


def stub(name, lag, edges=True):
    """Flop pins of one des8 whose input changes lag seconds after each clk1g edge."""
    data = f"pulse(0 1.2 {12.49e-9 + lag:.6g} 20p 20p 480p 1n)" if edges else "0"
    return "\n".join([
        f".subckt {name}",
        f"vdd   dd   0  {data}",
        "vck1n ck1n 0  pulse(0 1.2 12.99n 20p 20p 480p 1n)",
        "vf1   f1   0  pulse(0 1.2 13.09n 20p 20p 980p 2n)",
        "vck5n ck5n 0  pulse(0 1.2 13.49n 20p 20p 980p 2n)",
        "vr1   r1   0  pulse(0 1.2 12.79n 20p 20p 980p 2n)",
        "ve1   e1   0  pulse(0 1.2 12.89n 20p 20p 980p 2n)",
        "vck25 ck25n 0 pulse(0 1.2 14.49n 20p 20p 1980p 4n)",
        *(f"vs{k}   s{k}   0  pulse(0 1.2 {13.79 + 0.1 * k:.4g}n 20p 20p 1980p 4n)" for k in range(4)),
        f".ends {name}",
    ])


def figures(log):
    return {name: float(value) for name, value in re.findall(r"(?m)^(stage1_\w+) = (\S+)", log)}


def bench(tmp_path, lag_a, lag_b, edges_b=True):
    lines = ["flop timing check", "vddd vddd 0 1.2",
             "vclk1g clk1g  0 pulse(0 1.2 12.49n 20p 20p 480p 1n)",
             "vclk5  clk500 0 pulse(0 1.2 12.49n 20p 20p 980p 2n)",
             "vclk25 clk250 0 pulse(0 1.2 12.49n 20p 20p 1980p 4n)",
             stub("stuba", lag_a), stub("stubb", lag_b, edges_b), "xdesa stuba", "xdesb stubb",
             ".control", "tran 5p 24n", "let half = v(vddd)[0]/2", "let failed = 0", timing_section(),
             *(f'echo "{name} = $&{name}"' for name in
               ("stage1_setup_ps", "stage1_hold_ps", "stage1_setup_a_ps", "stage1_hold_a_ps",
                "stage1_setup_b_ps", "stage1_hold_b_ps")),
             ".endc", ".end", ""]
    source = tmp_path / "source" / "timing_check.sp"
    source.parent.mkdir()
    source.write_text("\n".join(lines))
    return spice.run(spice.prepare(source, tmp_path / "run", "tt"), tmp_path / "run")


# ------------------------------------------------------------------------------
# Known margins, the worst taken in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lag_a, lag_b", [(200e-12, 350e-12), (350e-12, 200e-12)])
def test_stage1_margins(tmp_path, lag_a, lag_b):
    log, failed = bench(tmp_path, lag_a, lag_b)
    assert not failed, log[-3000:]
    found = figures(log)
    for branch, lag in (("a", lag_a), ("b", lag_b)):
        assert found[f"stage1_hold_{branch}_ps"] == pytest.approx(lag * 1e12, abs=3)
        assert found[f"stage1_setup_{branch}_ps"] == pytest.approx(500 - lag * 1e12, abs=3)
    assert found["stage1_hold_ps"] == pytest.approx(200, abs=3)
    assert found["stage1_setup_ps"] == pytest.approx(150, abs=3)


def test_missing_data_edges_fail(tmp_path):
    log, failed = bench(tmp_path, 200e-12, 350e-12, edges_b=False)
    assert failed
    assert "Error: no data edge" in log
