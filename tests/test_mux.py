import numpy as np
import pytest

from measure import mux
from measure.spice import printed_values
from measure.waveform import MeasureError
from synthetic import VDD, clock_edges, clock_points, grid, write_record


def held_record(path, common=(0.70, 0.76), tracking=0.40, difference=0.3, edge_count=24, drop=None):
    """Pair A holds at common[0] from each falling edge, pair B at common[1] from each rising edge,
    and each tracks at the tracking common mode."""
    edges = clock_edges(edge_count)
    clock = clock_points(edges, VDD)
    time = grid(edges[-1] + 10e-9, np.concatenate((clock[0], edges + 1e-9)))
    last = np.searchsorted(edges, time - 1e-9, side="right") - 1
    columns = {}
    for pair, parity, level in (("a", 1, common[0]), ("b", 0, common[1])):
        holding = (last >= 0) & (last % 2 == parity)
        middle = np.where(holding, level, tracking)
        columns[f"v(h{pair}p)"] = middle + difference / 2
        columns[f"v(h{pair}n)"] = middle - difference / 2
    columns["v(clk)"] = np.interp(time, *clock)
    if drop:
        del columns[drop]
    return write_record(path, time, columns)


@pytest.mark.parametrize("common", [(0.70, 0.76), (0.76, 0.70)])
def test_held_common_mode_of_the_pair_being_read(tmp_path, common):
    path = held_record(tmp_path / "held.txt", common=common)
    assert mux.held_common_mode(str(path), VDD, start=100e-9) == pytest.approx(0.73, abs=1e-3)


def test_one_pair_lifted(tmp_path):
    path = held_record(tmp_path / "held.txt", common=(0.40, 0.80))
    assert mux.held_common_mode(str(path), VDD, start=100e-9) == pytest.approx(0.60, abs=1e-3)


def test_short_record_fails(tmp_path):
    path = held_record(tmp_path / "held.txt", edge_count=12)
    with pytest.raises(MeasureError, match="reads after"):
        mux.held_common_mode(str(path), VDD, start=300e-9)


def test_missing_held_node_fails(tmp_path):
    path = held_record(tmp_path / "held.txt", drop="v(hbn)")
    with pytest.raises(MeasureError, match="no column"):
        mux.held_common_mode(str(path), VDD, start=100e-9)


def run_values(hd3, over, gain=0.41):
    return {"gain_a": gain, "gain_b": gain + 0.001, "hd3_a": hd3 - 1, "hd3_b": hd3, "hd3_dbc": hd3,
            "hd3_over_dbc": over, "outcm_v": 0.4, "vbp_error_mv": 0.2, "off_na": 0.01, "idd_ua": 700.0}


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_of_the_three_levels(order):
    runs = {"mid": run_values(-76.0, -74.0, gain=0.42)}
    runs[order[0]] = run_values(-70.5, -73.0)
    runs[order[1]] = run_values(-78.0, -69.0)
    figures = mux.combine(0.71, runs)
    assert figures["hd3_dbc"] == -70.5
    assert figures["hd3_over_dbc"] == -69.0
    assert figures[f"hd3_{order[0]}_dbc"] == -70.5
    assert figures["gain_a"] == 0.42
    assert figures["held_cm_v"] == 0.71


def test_printed_values():
    output = "\nNo. of Data Rows : 10\ngain_a = 4.123e-01\nhd3_dbc = -7.51e+01\nignored = 1\n"
    assert printed_values(output, ["gain_a", "hd3_dbc"]) == {"gain_a": 0.4123, "hd3_dbc": -75.1}


def test_missing_value_fails():
    with pytest.raises(MeasureError, match="printed no hd3_dbc"):
        printed_values("gain_a = 4.123e-01\n", ["gain_a", "hd3_dbc"])


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="not a number"):
        printed_values("gain_a = nope\n", ["gain_a"])


def test_value_printed_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        printed_values("gain_a = 1\ngain_a = 2\n", ["gain_a"])


def test_command_without_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert mux.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
