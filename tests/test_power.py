import pytest

from measure import power, sleep
from measure.waveform import MeasureError
from synthetic import parse_figures, power_record, sleep_record


def test_power_includes_the_bias_pin(tmp_path, capsys):
    path = power_record(tmp_path / "power.txt")
    assert power.main([str(path), "--vdd", "1.8"]) == 0
    figures = parse_figures(capsys.readouterr().out)

    assert list(figures) == ["power_mw", "idd_ma", "ibias_ua"]
    assert figures["idd_ma"] == pytest.approx(0.7, rel=1e-5)
    assert figures["ibias_ua"] == pytest.approx(10, rel=1e-5)
    assert figures["power_mw"] == pytest.approx(1.8 * 0.71, rel=1e-5)


def test_power_supply_from_environment(tmp_path, monkeypatch):
    path = power_record(tmp_path / "power.txt", vdd=1.62)
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert power.main([str(path)]) == 0


def test_power_window_before_ready_fails(tmp_path, capsys):
    path = power_record(tmp_path / "early.txt", ready_at=450e-9)
    assert power.main([str(path), "--vdd", "1.8"]) == 1
    assert "READY" in capsys.readouterr().err


def test_power_window_past_the_record_fails(tmp_path):
    path = power_record(tmp_path / "power.txt")
    with pytest.raises(MeasureError, match="window"):
        power.measure(str(path), 1.8, stop=2e-6)


def test_sleep_pins(tmp_path, capsys):
    path = sleep_record(tmp_path / "sleep.txt")
    assert sleep.main([str(path)]) == 0
    figures = parse_figures(capsys.readouterr().out)

    assert list(figures) == ["idd_ua", "vdd_pin_ua", "ibias_pin_ua"]
    assert figures["idd_ua"] == pytest.approx(1.7, rel=1e-5)
    assert figures["vdd_pin_ua"] == pytest.approx(1.5, rel=1e-5)
    assert figures["ibias_pin_ua"] == pytest.approx(0.2, rel=1e-5)


def test_sleep_record_too_short_fails(tmp_path, capsys):
    path = sleep_record(tmp_path / "sleep.txt", stop=0.4e-6)
    assert sleep.main([str(path)]) == 1
    assert "window" in capsys.readouterr().err


def test_sleep_missing_column_fails(tmp_path):
    path = sleep_record(tmp_path / "sleep.txt")
    path.write_text(path.read_text().replace("i(vibiaspin)", "i(ibias)", 1))
    with pytest.raises(MeasureError, match="ibiaspin"):
        sleep.measure(str(path))
