import pytest

from measure import headroom
from measure.waveform import MeasureError
from synthetic import VDD, headroom_record, parse_figures

CONDITIONS = {
    ("a", 1): ((0.31, 0.33), (0.24, 0.21), 0.46),
    ("a", -1): ((0.33, 0.30), (0.22, 0.25), 0.47),
    ("b", 1): ((0.32, 0.34), (0.26, 0.23), 0.45),
    ("b", -1): ((0.34, 0.32), (0.20, 0.27), 0.48),
}


def test_worst_of_both_pairs_and_polarities(tmp_path, capsys):
    path = headroom_record(tmp_path / "headroom.txt", CONDITIONS)
    assert headroom.main([str(path), "--vdd", "1.8"]) == 0
    figures = parse_figures(capsys.readouterr().out)

    assert list(figures) == ["tail_vsd_v", "held_cm_min_v", "held_cm_max_v", "margin_v"]
    assert figures["tail_vsd_v"] == pytest.approx(0.30, abs=1e-6)
    assert figures["held_cm_min_v"] == pytest.approx(0.45, abs=1e-6)
    assert figures["held_cm_max_v"] == pytest.approx(0.48, abs=1e-6)
    assert figures["margin_v"] == pytest.approx(0.20, abs=1e-6)


@pytest.mark.parametrize("pair", ["a", "b"])
def test_worst_in_either_pair(tmp_path, pair):
    conditions = dict(CONDITIONS)
    tails, margins, common = conditions[(pair, -1)]
    conditions[(pair, -1)] = ((tails[0], 0.12), (0.11, margins[1]), common)
    figures = headroom.measure(str(headroom_record(tmp_path / "headroom.txt", conditions)), VDD)

    assert figures["tail_vsd_v"] == pytest.approx(0.12, abs=1e-6)
    assert figures["margin_v"] == pytest.approx(0.11, abs=1e-6)


def test_swapped_pairs_fail(tmp_path):
    path = headroom_record(tmp_path / "headroom.txt", CONDITIONS)
    lines = path.read_text().splitlines()
    swap = {"hap": "hbp", "han": "hbn", "sap": "sbp", "san": "sbn", "dap": "dbp", "dan": "dbn",
            "_ap": "_bp", "_an": "_bn"}
    swap.update({value: key for key, value in swap.items()})
    names = [next((name.replace(old, new) for old, new in swap.items() if old in name), name)
             for name in lines[0].split()]
    path.write_text(" ".join(names) + "\n" + "\n".join(lines[1:]) + "\n")

    with pytest.raises(MeasureError, match="not a positive saturation voltage"):
        headroom.measure(str(path), VDD)


def test_one_polarity_fails(tmp_path):
    path = headroom_record(tmp_path / "headroom.txt", CONDITIONS, polarities=(1, 1))
    with pytest.raises(MeasureError, match="polarity -1"):
        headroom.measure(str(path), VDD)


def test_read_before_ready_fails(tmp_path):
    path = headroom_record(tmp_path / "headroom.txt", CONDITIONS, ready_at=500e-9)
    with pytest.raises(MeasureError, match="READY"):
        headroom.measure(str(path), VDD)


def test_missing_column_fails(tmp_path, capsys):
    path = headroom_record(tmp_path / "headroom.txt", CONDITIONS)
    path.write_text(path.read_text().replace("vdsat_bn", "vdsat_b", 1))
    assert headroom.main([str(path), "--vdd", "1.8"]) == 1
    assert "vdsat_bn" in capsys.readouterr().err
