import math

import pytest

from measure import sfdr
from measure.waveform import MeasureError
from synthetic import VDD, parse_figures, sfdr_record

CARRIER = 0.55 * 0.3


def level(dbc):
    return CARRIER * 10 ** (dbc / 20)


@pytest.fixture(scope="module")
def distorted(tmp_path_factory):
    path = tmp_path_factory.mktemp("sfdr") / "distorted.txt"
    return str(sfdr_record(path, hd2=level(-70), hd3=level(-62.5), image=level(-66)))


def test_spectrum_and_gain(distorted):
    figures = sfdr.measure(distorted, VDD)

    assert figures["sfdr_db"] == pytest.approx(62.5, abs=0.1)
    assert figures["hd2_dbc"] == pytest.approx(-70, abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(-62.5, abs=0.1)
    assert figures["image_dbc"] == pytest.approx(-66, abs=0.1)
    assert 20 * math.log10(figures["gain"] / 0.55) == pytest.approx(0, abs=0.1)
    assert figures["aperture_ns"] == pytest.approx(0.3, abs=0.01)


def test_image_sets_sfdr_when_largest(tmp_path):
    path = sfdr_record(tmp_path / "image.txt", hd2=level(-75), hd3=level(-72), image=level(-58))
    figures = sfdr.measure(str(path), VDD)

    assert figures["sfdr_db"] == pytest.approx(58, abs=0.1)
    assert figures["image_dbc"] == pytest.approx(-58, abs=0.1)


def test_path_offset_at_half_the_sample_rate_counts(tmp_path):
    path = sfdr_record(tmp_path / "offset.txt", hd2=level(-75), hd3=level(-72), image=level(-70),
                       nyquist=level(-67))

    # an alternating offset fills the raw fs/2 bin twice as high as a tone of that amplitude
    assert sfdr.measure(str(path), VDD)["sfdr_db"] == pytest.approx(67 - 20 * math.log10(2), abs=0.1)


def test_command_line(distorted, capsys):
    assert sfdr.main([distorted, "--vdd", "1.8"]) == 0
    figures = parse_figures(capsys.readouterr().out)

    assert list(figures) == ["sfdr_db", "aperture_ns", "gain", "hd2_dbc", "hd3_dbc", "image_dbc", "held_hd3_dbc",
                             "memory_a_pct", "memory_b_pct", "memory_pct"]
    assert figures["sfdr_db"] == pytest.approx(62.5, abs=0.1)


def test_supply_from_environment(distorted, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert sfdr.main([distorted]) == 0
    monkeypatch.delenv("SIGNOFF_VDD")
    assert sfdr.main([distorted]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


@pytest.mark.parametrize("delay", [0.3e-9, -0.2e-9])
def test_aperture_sign(tmp_path, delay):
    path = sfdr_record(tmp_path / "delay.txt", delay=delay, vdd=1.62)
    figures = sfdr.measure(str(path), 1.62)

    assert figures["aperture_ns"] == pytest.approx(delay * 1e9, abs=0.01)
    assert figures["gain"] == pytest.approx(0.55, rel=0.01)


def test_tracking_output_is_a_half_period_late(tmp_path):
    path = sfdr_record(tmp_path / "tracking.txt", tracking=True)
    figures = sfdr.measure(str(path), VDD)

    assert figures["aperture_ns"] == pytest.approx(24.5, abs=0.05)


def test_swapped_output_is_half_a_tone_period_away(tmp_path):
    path = sfdr_record(tmp_path / "inverted.txt", delay=0.3e-9, inverted=True)
    figures = sfdr.measure(str(path), VDD)
    half = 0.5e9 / 19.0625e6

    assert abs(figures["aperture_ns"]) > 20
    assert abs(figures["aperture_ns"]) == pytest.approx(half - 0.3, abs=0.01)


def held_level(dbc):
    return 0.3 * 10 ** (dbc / 20)


def test_held_node_of_the_pair_being_read(tmp_path):
    # the tracking half of each node is far more distorted, so reading the wrong pair shows
    path = sfdr_record(tmp_path / "held.txt", held_hd3=(held_level(-68), held_level(-68)),
                       track_hd3=held_level(-45))
    assert sfdr.measure(str(path), VDD)["held_hd3_dbc"] == pytest.approx(-68, abs=0.1)


def test_held_node_of_one_pair_counts_half(tmp_path):
    path = sfdr_record(tmp_path / "held.txt", held_hd3=(held_level(-62), held_level(-120)))
    assert sfdr.measure(str(path), VDD)["held_hd3_dbc"] == pytest.approx(-68.02, abs=0.1)
    path = sfdr_record(tmp_path / "held.txt", held_hd3=(held_level(-120), held_level(-62)))
    assert sfdr.measure(str(path), VDD)["held_hd3_dbc"] == pytest.approx(-68.02, abs=0.1)


def test_swapped_pairs_change_the_held_figure(tmp_path):
    path = sfdr_record(tmp_path / "swapped.txt", held_hd3=(held_level(-68), held_level(-68)),
                       track_hd3=held_level(-45), swap_pairs=True)
    assert sfdr.measure(str(path), VDD)["held_hd3_dbc"] == pytest.approx(-45, abs=0.5)


def test_missing_held_node_fails(tmp_path, capsys):
    path = sfdr_record(tmp_path / "renamed.txt")
    path.write_text(path.read_text().replace("v(xdut.hbn)", "v(xdut.hb)", 1))
    assert sfdr.main([str(path), "--vdd", "1.8"]) == 1
    assert "v(xdut.hbn)" in capsys.readouterr().err


def test_record_before_ready_fails(tmp_path, capsys):
    path = sfdr_record(tmp_path / "early.txt", ready_at=500e-9)
    assert sfdr.main([str(path), "--vdd", "1.8"]) == 1
    assert "READY" in capsys.readouterr().err


def test_ready_dropping_fails(tmp_path):
    path = sfdr_record(tmp_path / "dropped.txt", edge_count=150)
    text = path.read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    for row in rows:
        if 2e-6 < float(row[0]) < 2.1e-6:
            row[6] = "0.0"
    path.write_text("\n".join([text[0]] + ["  ".join(row) for row in rows]) + "\n")

    with pytest.raises(MeasureError, match="READY fell"):
        sfdr.measure(str(path), VDD)


def test_short_record_fails(tmp_path, capsys):
    path = sfdr_record(tmp_path / "short.txt", edge_count=140)
    assert sfdr.main([str(path), "--vdd", "1.8"]) == 1
    assert "clock edges" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    path = sfdr_record(tmp_path / "renamed.txt")
    path.write_text(path.read_text().replace("v(srcp)", "v(src)", 1))
    assert sfdr.main([str(path), "--vdd", "1.8"]) == 1
    assert "v(srcp)" in capsys.readouterr().err


@pytest.mark.parametrize("shares", [(0.002, 0.0066), (0.0066, 0.002)])
def test_memory_of_each_pair(tmp_path, shares):
    figures = sfdr.measure(str(sfdr_record(tmp_path / "memory.txt", memory=shares)), VDD)
    assert figures["memory_a_pct"] == pytest.approx(shares[0] * 100, rel=0.05)
    assert figures["memory_b_pct"] == pytest.approx(shares[1] * 100, rel=0.05)
    assert figures["memory_pct"] == pytest.approx(0.66, rel=0.05)


def test_memory_keeps_its_sign(tmp_path):
    figures = sfdr.measure(str(sfdr_record(tmp_path / "memory.txt", memory=(-0.004, 0.001))), VDD)
    assert figures["memory_pct"] == pytest.approx(-0.4, rel=0.05)


def test_settled_output_has_no_memory(tmp_path):
    figures = sfdr.measure(str(sfdr_record(tmp_path / "settled.txt")), VDD)
    assert abs(figures["memory_pct"]) < 0.01
