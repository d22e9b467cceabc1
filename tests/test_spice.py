# ==============================================================================
# test_spice.py    batch ngspice runs and their CPU
# ==============================================================================

from hurdlerx import spice

# A 1 kohm divider from 2 V, long enough in transient to use measurable CPU
DECK = """* divider
v1 a 0 2
r1 a b 1k
r2 b 0 1k
c1 b 0 1p
.control
op
print v(b)
tran 1p 20n
.endc
.end
"""


def test_batch_returns_the_log_and_keeps_the_cpu(tmp_path):
    (tmp_path / "divider.sp").write_text(DECK)
    spice.CPU.pop("divider", None)
    log, code, seconds = spice.batch(["divider.sp"], tmp_path, "divider")
    assert code == 0
    assert "v(b) = 1.000000e+00" in log
    assert seconds > 0
    assert spice.CPU["divider"] == seconds
    spice.batch(["divider.sp"], tmp_path, "divider")
    assert spice.CPU["divider"] > seconds
    assert sorted(path.name for path in tmp_path.iterdir()) == ["divider.sp"]


def test_batch_of_a_missing_deck_fails(tmp_path):
    log, code, _ = spice.batch(["absent.sp"], tmp_path, "absent")
    assert code == 1
    assert "No such file" in log
