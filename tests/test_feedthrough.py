import pytest

from measure import feedthrough
from measure.waveform import MeasureError
from synthetic import VDD, feedthrough_record, parse_figures


def test_feedthrough_with_drift(tmp_path, capsys):
    path = feedthrough_record(tmp_path / "held.txt", feedthrough=10 ** (-52 / 20), drift=2e4)
    assert feedthrough.main([str(path), "--vdd", "1.8"]) == 0
    figures = parse_figures(capsys.readouterr().out)

    assert list(figures) == ["feedthrough_db", "tracked_mv"]
    assert figures["feedthrough_db"] == pytest.approx(-52, abs=0.1)
    assert figures["tracked_mv"] < 1


def test_larger_feedthrough(tmp_path):
    path = feedthrough_record(tmp_path / "held.txt", feedthrough=10 ** (-40 / 20), drift=-5e4)
    assert feedthrough.measure(str(path), VDD)["feedthrough_db"] == pytest.approx(-40, abs=0.1)


def test_untracked_pair_fails(tmp_path, capsys):
    path = feedthrough_record(tmp_path / "untracked.txt", tracked=False)
    assert feedthrough.main([str(path), "--vdd", "1.8"]) == 1
    assert "did not track" in capsys.readouterr().err


def test_hold_before_ready_fails(tmp_path):
    path = feedthrough_record(tmp_path / "early.txt", ready_at=600e-9)
    with pytest.raises(MeasureError, match="READY"):
        feedthrough.measure(str(path), VDD)


def test_too_few_cycles_fail(tmp_path):
    path = feedthrough_record(tmp_path / "short.txt", cycles=15.5)
    with pytest.raises(MeasureError, match="cycles"):
        feedthrough.measure(str(path), VDD)


def test_missing_column_fails(tmp_path, capsys):
    path = feedthrough_record(tmp_path / "renamed.txt")
    path.write_text(path.read_text().replace("v(xdut.han)", "v(hbn)", 1))
    assert feedthrough.main([str(path), "--vdd", "1.8"]) == 1
    assert "v(xdut.han)" in capsys.readouterr().err
