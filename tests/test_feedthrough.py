import pytest

from measure import feedthrough
from measure.waveform import MeasureError
from synthetic import VDD, feedthrough_record, parse_figures


def test_feedthrough_with_drift(tmp_path, capsys):
    path = feedthrough_record(tmp_path / "held.txt", feedthrough=10 ** (-52 / 20), drift=2e4)
    assert feedthrough.main([str(path), "--vdd", "1.8"]) == 0
    figures = parse_figures(capsys.readouterr().out)

    assert list(figures) == ["feedthrough_db", "held_db", "out_db", "path_gain", "tracked_mv"]
    assert figures["feedthrough_db"] == pytest.approx(-52, abs=0.1)
    assert figures["held_db"] == pytest.approx(-52, abs=0.1)
    assert figures["out_db"] == pytest.approx(-55, abs=0.1)
    assert figures["path_gain"] == pytest.approx(0.55, rel=1e-3)
    assert figures["tracked_mv"] < 1


def test_larger_feedthrough(tmp_path):
    path = feedthrough_record(tmp_path / "held.txt", feedthrough=10 ** (-40 / 20), drift=-5e4)
    assert feedthrough.measure(str(path), VDD)["feedthrough_db"] == pytest.approx(-40, abs=0.1)


@pytest.mark.parametrize("held, output", [(-47, -55), (-55, -47)])
def test_worse_of_held_node_and_output(tmp_path, held, output):
    path = feedthrough_record(tmp_path / "held.txt", feedthrough=10 ** (held / 20),
                              output_feedthrough=10 ** (output / 20))
    figures = feedthrough.measure(str(path), VDD)

    assert figures["held_db"] == pytest.approx(held, abs=0.1)
    assert figures["out_db"] == pytest.approx(output, abs=0.1)
    assert figures["feedthrough_db"] == pytest.approx(max(held, output), abs=0.1)


@pytest.mark.parametrize("gain", [0.42, 0.84])
def test_output_is_referred_through_the_path_gain(tmp_path, gain):
    path = feedthrough_record(tmp_path / "held.txt", gain=gain, output_feedthrough=10 ** (-50 / 20),
                              delay=-0.2e-9)
    figures = feedthrough.measure(str(path), VDD)

    assert figures["path_gain"] == pytest.approx(gain, rel=1e-3)
    assert figures["out_db"] == pytest.approx(-50, abs=0.1)


def test_too_few_samples_for_the_gain_fail(tmp_path):
    path = feedthrough_record(tmp_path / "short.txt", edge_count=30)
    with pytest.raises(MeasureError, match="path gain"):
        feedthrough.measure(str(path), VDD)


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


@pytest.mark.parametrize("column", ["v(xdut.han)", "v(outn)"])
def test_missing_column_fails(tmp_path, capsys, column):
    path = feedthrough_record(tmp_path / "renamed.txt")
    path.write_text(path.read_text().replace(column, "v(hbn)", 1))
    assert feedthrough.main([str(path), "--vdd", "1.8"]) == 1
    assert column in capsys.readouterr().err
