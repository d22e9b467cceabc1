# ==============================================================================
# test_headroom.py    terminal stress of the lane's MOS devices
# ==============================================================================

import numpy as np
import pytest

from hurdlerx import headroom

TIME = np.array([0.0, 1e-9, 2e-9, 3e-9])


def nmos(instance, drain, gate, source, bulk, model="sg13_lv_nmos"):
    return instance, model, {"d": drain, "g": gate, "s": source, "b": bulk}


def run(**nodes):
    data = {"time": TIME.copy()}
    data.update({f"v({node})": np.asarray(values, dtype=float) for node, values in nodes.items()})
    return data


# ------------------------------------------------------------------------------
# Largest terminal voltage of one device
# ------------------------------------------------------------------------------

def test_peak_is_the_widest_pair_at_its_time():
    # at 2 ns the source stands 1.45 V above the drain, the widest pair of the run
    data = run(plate=[0.0, 0.3, -0.25, 0.1], gate=[1.2, 1.2, 0.0, 0.0], tail=[0.0, 0.9, 1.2, 0.4])
    devices = [nmos("xlf.xm00p", "plate", "gate", "tail", "0")]
    [(volts, instance, kind, limit, when)] = headroom.terminal_peaks(data, devices)
    assert volts == pytest.approx(1.45, abs=1e-12)
    assert when == 2e-9
    assert (instance, kind, limit) == ("xlf.xm00p", "MOS", headroom.MOS_MAX)


def test_peak_against_ground_and_with_either_sign():
    rising = run(plate=[0.0, 0.7, 1.5, 1.1])
    falling = run(plate=[0.0, -0.7, -1.5, -1.1])
    for data in (rising, falling):
        [(volts, *_, when)] = headroom.terminal_peaks(data, [nmos("xlf.xm00p", "plate", "0", "0", "0")])
        assert volts == pytest.approx(1.5, abs=1e-12)
        assert when == 2e-9


def test_hv_devices_take_the_hv_rule():
    data = run(pad=[0.0, 2.0, 2.6, 2.6])
    devices = [nmos("xshort.xmsw", "pad", "0", "0", "0", "sg13_hv_pmos")]
    [(volts, _, kind, limit, _)] = headroom.terminal_peaks(data, devices)
    assert (volts, kind, limit) == (pytest.approx(2.6), "MOSHV", headroom.MOS_HV_MAX)


def test_npn_left_out():
    devices = [("xlf.xq0p", "npn13g2", {"c": "out", "b": "in", "e": "e", "bn": "0"}),
               nmos("xlf.xm00p", "plate", "0", "0", "0")]
    peaks = headroom.terminal_peaks(run(plate=[0.0, 0.1, 0.2, 0.3]), devices)
    assert [instance for _, instance, *_ in peaks] == ["xlf.xm00p"]
    assert headroom.stress_saves(devices) == ["v(plate)"]


def test_saves_hold_each_terminal_once_without_ground():
    devices = [nmos("xa.m1", "b1", "g", "vss", "vss"), nmos("xa.m2", "b2", "g", "0", "vss")]
    assert headroom.stress_saves(devices) == ["v(b1)", "v(b2)", "v(g)", "v(vss)"]


@pytest.mark.parametrize("change", ["missing node", "empty wave", "short wave", "nan", "no time", "empty time"])
def test_garbled_run_refused(change):
    data = run(plate=[0.0, 0.3, 1.0, 0.1], gate=[0.0, 1.2, 1.2, 0.0])
    devices = [nmos("xlf.xm00p", "plate", "gate", "0", "0")]
    if change == "missing node":
        del data["v(gate)"]
    elif change == "empty wave":
        data["v(plate)"] = np.array([])
    elif change == "short wave":
        data["v(plate)"] = data["v(plate)"][:-1]
    elif change == "nan":
        data["v(gate)"][2] = np.nan
    elif change == "no time":
        del data["time"]
    elif change == "empty time":
        data = {**data, "time": np.array([])}
    with pytest.raises(ValueError):
        headroom.terminal_peaks(data, devices)


def test_no_mos_device_refused():
    with pytest.raises(ValueError):
        headroom.terminal_peaks(run(), [])


def test_unknown_model_refused():
    with pytest.raises(ValueError):
        headroom.terminal_peaks(run(plate=[0.0] * 4), [nmos("xa.m1", "plate", "0", "0", "0", "nmos_generic")])


# ------------------------------------------------------------------------------
# Worst device of each block
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_each_block_and_kind(order):
    data = run(low=[0.0, 0.8, 0.2, 0.0], high=[0.0, 0.3, 1.4, 0.0], other=[0.0, 0.5, 0.0, 0.0],
               pad=[0.0, 2.2, 0.0, 0.0])
    devices = [nmos("xa.m1", "low", "0", "0", "0"), nmos("xa.m2", "high", "0", "0", "0"),
               nmos("xb.m1", "other", "0", "0", "0"), nmos("xa.m3", "pad", "0", "0", "0", "sg13_hv_nmos")]
    blocks = headroom.worst_by_block(headroom.terminal_peaks(data, devices[::order]))
    assert set(blocks) == {("xa", "MOS"), ("xb", "MOS"), ("xa", "MOSHV")}
    assert blocks["xa", "MOS"][:2] == (pytest.approx(1.4), "xa.m2")
    assert blocks["xa", "MOS"][4] == 2e-9
    assert blocks["xb", "MOS"][:2] == (pytest.approx(0.5), "xb.m1")
    assert blocks["xa", "MOSHV"][:2] == (pytest.approx(2.2), "xa.m3")


def test_table_marks_only_devices_over_their_limits(capsys):
    stress = [(1.45, "xlf.xm00p", "MOS", 1.32, 2e-9), (1.10, "xs00.xmn1", "MOS", 1.32, 1e-9),
              (2.60, "xshort.xmsw", "MOSHV", 3.0, 3e-9)]
    broken = headroom.stress_table(headroom.worst_by_block(stress))
    assert broken == ["xlf.xm00p MOS 1.450 V at 2.000 ns of the transient, rule 1.32 V"]
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["block", "kind", "worst_v", "limit_v", "at_ns", "device"]
    assert [line.endswith("BROKEN") for line in lines[1:]] == [True, False, False]


def test_operating_point_table_has_no_time_column(capsys):
    stress = [(1.6, "xs00.xq1", "Vce", 1.6), (1.7, "xs01.xq1", "Vce", 1.6)]
    broken = headroom.stress_table(headroom.worst_by_block(stress))
    assert broken == ["xs01.xq1 Vce 1.700 V, rule 1.6 V"]
    assert capsys.readouterr().out.splitlines()[0].split() == ["block", "kind", "worst_v", "limit_v", "device"]
