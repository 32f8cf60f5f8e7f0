import math

import pytest

from measure import switch
from measure.waveform import MeasureError
from synthetic import VDD, parse_figures, switch_record

CARRIER = 1.04 * 0.3


@pytest.fixture(scope="module")
def distorted(tmp_path_factory):
    path = tmp_path_factory.mktemp("switch") / "held.txt"
    return str(switch_record(path, hd3=CARRIER * 10 ** (-74 / 20)))


def test_known_tone(distorted):
    figures = switch.measure(distorted, VDD)

    assert figures["held_hd3_dbc"] == pytest.approx(-74, abs=0.1)
    assert figures["held_gain"] == pytest.approx(1.04, rel=1e-3)
    assert figures["lift_mv"] == pytest.approx(90, abs=0.05)
    assert figures["held_image_dbc"] < -100


def test_command_line(distorted, capsys):
    assert switch.main([distorted, "--vdd", "1.8"]) == 0
    figures = parse_figures(capsys.readouterr().out)

    assert list(figures) == ["held_hd3_dbc", "held_hd2_dbc", "held_image_dbc", "held_gain",
                             "lift_mv", "lift_a_mv", "lift_b_mv"]


@pytest.mark.parametrize("lift_a, lift_b", [(0.06, 0.12), (0.12, 0.06)])
def test_each_pair_keeps_its_own_lift(tmp_path, lift_a, lift_b):
    path = switch_record(tmp_path / "lift.txt", lift_a=lift_a, lift_b=lift_b)
    figures = switch.measure(str(path), VDD)

    assert figures["lift_a_mv"] == pytest.approx(lift_a * 1e3, abs=0.05)
    assert figures["lift_b_mv"] == pytest.approx(lift_b * 1e3, abs=0.05)
    assert figures["lift_mv"] == pytest.approx(90, abs=0.05)


def test_larger_third_harmonic(tmp_path):
    path = switch_record(tmp_path / "hd3.txt", hd3=0.98 * 0.3 * 10 ** (-60 / 20), gain=0.98)
    figures = switch.measure(str(path), VDD)

    assert figures["held_hd3_dbc"] == pytest.approx(-60, abs=0.1)
    assert figures["held_gain"] == pytest.approx(0.98, rel=1e-3)


def test_swapped_pairs_give_negative_gain(tmp_path):
    path = switch_record(tmp_path / "swapped.txt", swap_a=True, swap_b=True)
    assert switch.measure(str(path), VDD)["held_gain"] == pytest.approx(-1.04, rel=1e-3)


def test_one_swapped_pair_moves_the_carrier_to_the_image(tmp_path):
    path = switch_record(tmp_path / "one.txt", swap_b=True)
    figures = switch.measure(str(path), VDD)

    assert abs(figures["held_gain"]) < 0.01
    assert figures["held_image_dbc"] > 40


def test_short_record_fails(tmp_path, capsys):
    path = switch_record(tmp_path / "short.txt", edge_count=140)
    assert switch.main([str(path), "--vdd", "1.8"]) == 1
    assert "clock edges" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert switch.main([str(tmp_path / "absent.txt"), "--vdd", "1.8"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    path = switch_record(tmp_path / "renamed.txt")
    path.write_text(path.read_text().replace("v(hbn)", "v(hb)", 1))
    with pytest.raises(MeasureError, match=r"v\(hbn\)"):
        switch.measure(str(path), VDD)


def test_garbled_line_fails(tmp_path):
    path = switch_record(tmp_path / "garbled.txt")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        switch.measure(str(path), VDD)


def test_stopped_clock_fails(tmp_path):
    path = switch_record(tmp_path / "stopped.txt")
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if 1.0e-6 < float(row[0]) < 1.06e-6:
            row[7] = f"{VDD:.9e}"
    path.write_text("\n".join([lines[0]] + ["  ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasureError, match="alternate|evenly"):
        switch.measure(str(path), VDD)
