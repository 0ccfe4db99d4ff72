import math

import pytest

from tutti import sizing

# The netlist was tuned in simulation from these first-cut sizes. A device that drifts further
# than this from its table size has lost its written reason.
WIDTH_TOLERANCE = 0.25


def test_widths_follow_tables():
    _, rows = sizing.plan()
    for row in rows:
        netlist = sizing.netlist_width(row.device.cell, row.device.instance)
        assert abs(row.w_um / netlist - 1) < WIDTH_TOLERANCE, row.device.name


def test_first_capacitor_counts_the_gates():
    summary, rows = sizing.plan()
    passive = (sizing.C1_UNITS * sizing.MIM_UNIT_F + sizing.PHOTODIODE_F + sizing.FEEDFORWARD_F) * 1e12
    first = next(row for row in rows if row.device.name == "MN1")
    assert summary["c1_pf"] == pytest.approx(passive + 3e12 * first.cgg, rel=0.02)
    assert first.cgg > 0.1 * passive * 1e-12


def test_bias_current_sets_gm1():
    summary, rows = sizing.plan()
    first = next(row for row in rows if row.device.name == "MN1")
    assert first.gm * 1e6 == pytest.approx(summary["gm1_us"], rel=0.05)
    assert summary["i_b1_ua"] == pytest.approx(summary["gm1_us"] / sizing.GM_ID_SIGNAL_N, rel=1e-9)


def test_series_pair_doubles_lookup(tmp_path):
    single = sizing.Device("x", "tutti_lossy", "XMN1A", "nfet_01v8", 4e-6, 4.1, 20, 0.6)
    pair = sizing.Device("x", "tutti_lossy", "XMN1A", "nfet_01v8", 4e-6, 4.1, 20, 0.6, series=2)
    assert sizing.size(pair).w_um == pytest.approx(2 * sizing.size(single).w_um)


def test_missing_tables_fail(tmp_path, capsys):
    assert sizing.main(["--tables", str(tmp_path)]) == 1
    assert "sizing:" in capsys.readouterr().err


def test_unknown_instance_fails():
    with pytest.raises(SystemExit, match="XNOPE not found"):
        sizing.netlist_width("tutti_lossy", "XNOPE")
