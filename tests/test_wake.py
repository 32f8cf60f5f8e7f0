import pytest

from measure import wake
from measure.waveform import MeasureError
from synthetic import VDD, parse_figures, wake_record

# reads fall at 12 ns + k 25 ns, and a 5 mV tail that decays over 50 ns enters the 1 mV band
# at the fourth read after the step
EARLY_EN = 107.5e-9
LATE_EN = 113.5e-9


def run(tmp_path, capsys, early, late):
    early_path = wake_record(tmp_path / "early.txt", EARLY_EN, *early)
    late_path = wake_record(tmp_path / "late.txt", LATE_EN, *late)
    assert wake.main([str(early_path), str(late_path), "--vdd", "1.8"]) == 0
    return parse_figures(capsys.readouterr().out)


def test_early_settles_last_late_readies_first(tmp_path, capsys):
    figures = run(tmp_path, capsys, early=(300e-9, 450e-9), late=(200e-9, 250e-9))

    assert list(figures) == ["settle_early_ns", "settle_late_ns", "margin_early_ns", "margin_late_ns",
                             "settle_ns", "ready_margin_ns"]
    assert figures["settle_early_ns"] == pytest.approx(387 - 107.5, abs=1e-3)
    assert figures["settle_late_ns"] == pytest.approx(287 - 113.5, abs=1e-3)
    assert figures["margin_early_ns"] == pytest.approx(450 - 387, abs=1e-3)
    assert figures["margin_late_ns"] == pytest.approx(250 - 287, abs=1e-3)
    assert figures["settle_ns"] == figures["settle_early_ns"]
    assert figures["ready_margin_ns"] == figures["margin_late_ns"]


def test_late_settles_last_early_readies_first(tmp_path, capsys):
    figures = run(tmp_path, capsys, early=(200e-9, 250e-9), late=(300e-9, 450e-9))

    assert figures["settle_early_ns"] == pytest.approx(287 - 107.5, abs=1e-3)
    assert figures["settle_late_ns"] == pytest.approx(387 - 113.5, abs=1e-3)
    assert figures["margin_early_ns"] == pytest.approx(250 - 287, abs=1e-3)
    assert figures["margin_late_ns"] == pytest.approx(450 - 387, abs=1e-3)
    assert figures["settle_ns"] == figures["settle_late_ns"]
    assert figures["ready_margin_ns"] == figures["margin_early_ns"]


def test_ready_after_settling_in_both(tmp_path, capsys):
    figures = run(tmp_path, capsys, early=(150e-9, 330e-9), late=(175e-9, 345e-9))

    assert figures["settle_early_ns"] == pytest.approx(237 - 107.5, abs=1e-3)
    assert figures["settle_late_ns"] == pytest.approx(262 - 113.5, abs=1e-3)
    assert figures["margin_early_ns"] == pytest.approx(330 - 237, abs=1e-3)
    assert figures["ready_margin_ns"] == pytest.approx(345 - 262, abs=1e-3)


def test_output_that_never_settles_takes_the_last_read(tmp_path):
    path = wake_record(tmp_path / "ringing.txt", EARLY_EN, 200e-9, 330e-9, ringing=3e-3)
    settle, margin = wake.settling(str(path), VDD)
    last_read = 1487e-9

    assert settle == pytest.approx((last_read - EARLY_EN) * 1e9, abs=1e-3)
    assert margin == pytest.approx((330e-9 - last_read) * 1e9, abs=1e-3)


def test_no_ready_fails(tmp_path):
    path = wake_record(tmp_path / "asleep.txt", EARLY_EN, 200e-9, 2e-6)
    with pytest.raises(MeasureError, match="READY"):
        wake.settling(str(path), VDD)


def test_no_enable_fails(tmp_path):
    path = wake_record(tmp_path / "off.txt", 2e-6, 200e-9, 330e-9)
    with pytest.raises(MeasureError, match="EN"):
        wake.settling(str(path), VDD)


def test_missing_file_or_column_fails(tmp_path, capsys):
    early = wake_record(tmp_path / "early.txt", EARLY_EN, 200e-9, 330e-9)
    late = wake_record(tmp_path / "late.txt", LATE_EN, 200e-9, 330e-9,
                       columns=["v(outp)", "v(outn)", "v(clk)", "v(ready)"])

    assert wake.main([str(early), str(tmp_path / "absent.txt"), "--vdd", "1.8"]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert wake.main([str(early), str(late), "--vdd", "1.8"]) == 1
    assert "v(en)" in capsys.readouterr().err
