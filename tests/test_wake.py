import numpy as np
import pytest

from measure import wake
from measure.waveform import MeasureError
from synthetic import COMMON, EDGE_TIME, VDD, parse_figures, wake_record, write_record

# reads fall at 12 ns + k 25 ns, and a 5 mV tail that decays over 50 ns enters the 1 mV band
# at the fourth read after the step
EARLY_EN = 107.5e-9
LATE_EN = 113.5e-9

# the settling records step their output where the clamp lets go, under 150 ns after EN
SHORT_START = "20e-9"


def clamped(path, release_at, common=COMMON, pulses=(), stays_high=True):
    # clamp window and pulses
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(path, skiprows=1)
    time = data[:, 0]
    columns = {name: data[:, index] for index, name in enumerate(names) if index}

    holding = time < release_at
    columns["v(outp)"] = np.where(holding, common, columns["v(outp)"])
    columns["v(outn)"] = np.where(holding, common, columns["v(outn)"])
    for start, stop, differential in pulses:
        inside = (time >= start) & (time <= stop)
        columns["v(outp)"][inside] += differential / 2
        columns["v(outn)"][inside] -= differential / 2

    high = VDD if stays_high else 0.0
    columns["v(xdut.clamp)"] = np.interp(time, [0.0, release_at - EDGE_TIME / 2, release_at + EDGE_TIME / 2],
                                         [high, high, 0.0])
    return write_record(path, time, columns)


def run(tmp_path, capsys, early, late):
    early_path = clamped(wake_record(tmp_path / "early.txt", EARLY_EN, *early), early[0])
    late_path = clamped(wake_record(tmp_path / "late.txt", LATE_EN, *late), late[0])
    assert wake.main([str(early_path), str(late_path), "--vdd", "1.8", "--clamp-start", SHORT_START]) == 0
    return parse_figures(capsys.readouterr().out)


def test_early_settles_last_late_readies_first(tmp_path, capsys):
    figures = run(tmp_path, capsys, early=(300e-9, 450e-9), late=(200e-9, 250e-9))

    assert list(figures) == ["settle_early_ns", "settle_late_ns", "margin_early_ns", "margin_late_ns",
                             "settle_ns", "ready_margin_ns", "clamp_early_mv", "clamp_late_mv",
                             "clamp_cm_early_v", "clamp_cm_late_v", "clamp_mv", "clamp_cm_v"]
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
    early = clamped(wake_record(tmp_path / "early.txt", EARLY_EN, 200e-9, 330e-9), 200e-9)
    late = clamped(wake_record(tmp_path / "late.txt", LATE_EN, 200e-9, 330e-9,
                               columns=["v(outp)", "v(outn)", "v(clk)", "v(ready)"]), 200e-9)

    assert wake.main([str(early), str(tmp_path / "absent.txt"), "--vdd", "1.8"]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert wake.main([str(early), str(late), "--vdd", "1.8"]) == 1
    assert "v(en)" in capsys.readouterr().err


# clamp windows open 150 ns after EN: 257.5 ns (early) and 263.5 ns (late)
def clamp_pair(tmp_path, early, late):
    early_path = clamped(wake_record(tmp_path / "early.txt", EARLY_EN, 300e-9, 450e-9), 300e-9, *early)
    late_path = clamped(wake_record(tmp_path / "late.txt", LATE_EN, 325e-9, 450e-9), 325e-9, *late)
    return early_path, late_path


def clamp_figures(capsys, early_path, late_path):
    assert wake.main([str(early_path), str(late_path), "--vdd", "1.8"]) == 0
    return parse_figures(capsys.readouterr().out)


# a 4 mV pulse 140 ns after EN, before the bias has settled, lies outside the window
EARLY_PULSES = [(247.5e-9, 249.5e-9, 4e-3), (270e-9, 272e-9, -0.8e-3), (290e-9, 292e-9, 0.3e-3)]
LATE_PULSES = [(280e-9, 282e-9, 0.5e-3)]


def test_clamp_early_worse(tmp_path, capsys):
    figures = clamp_figures(capsys, *clamp_pair(tmp_path, (0.38, EARLY_PULSES), (0.41, LATE_PULSES)))

    assert figures["clamp_early_mv"] == pytest.approx(0.8, abs=1e-6)
    assert figures["clamp_late_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["clamp_cm_early_v"] == pytest.approx(0.38, abs=1e-4)
    assert figures["clamp_cm_late_v"] == pytest.approx(0.41, abs=1e-4)
    assert figures["clamp_mv"] == figures["clamp_early_mv"]
    assert figures["clamp_cm_v"] == figures["clamp_cm_early_v"]


def test_clamp_late_worse(tmp_path, capsys):
    figures = clamp_figures(capsys, *clamp_pair(tmp_path, (0.41, LATE_PULSES), (0.38, EARLY_PULSES)))

    assert figures["clamp_early_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["clamp_late_mv"] == pytest.approx(0.8, abs=1e-6)
    assert figures["clamp_mv"] == figures["clamp_late_mv"]
    assert figures["clamp_cm_v"] == figures["clamp_cm_late_v"] == pytest.approx(0.38, abs=1e-4)


def test_clamp_window_closes_when_clamp_falls(tmp_path):
    path = clamped(wake_record(tmp_path / "early.txt", EARLY_EN, 300e-9, 450e-9), 300e-9)
    clamp_mv, common = wake.clamping(str(path), VDD)

    assert clamp_mv == pytest.approx(0.0, abs=1e-6)
    assert common == pytest.approx(COMMON, abs=1e-4)


def test_clamp_never_high_fails(tmp_path):
    path = clamped(wake_record(tmp_path / "open.txt", EARLY_EN, 300e-9, 450e-9), 300e-9, stays_high=False)
    with pytest.raises(MeasureError, match="CLAMP"):
        wake.clamping(str(path), VDD)


def test_clamp_released_before_the_bias_settles_fails(tmp_path):
    path = clamped(wake_record(tmp_path / "early.txt", EARLY_EN, 200e-9, 330e-9), 200e-9)
    with pytest.raises(MeasureError, match="CLAMP is not high"):
        wake.clamping(str(path), VDD)


def test_missing_clamp_column_fails(tmp_path, capsys):
    early = clamped(wake_record(tmp_path / "early.txt", EARLY_EN, 300e-9, 450e-9), 300e-9)
    late = wake_record(tmp_path / "late.txt", LATE_EN, 325e-9, 450e-9)

    assert wake.main([str(early), str(late), "--vdd", "1.8"]) == 1
    assert "v(xdut.clamp)" in capsys.readouterr().err
