import re
from pathlib import Path

import numpy as np
import pytest

from measure import power, sleep
from measure.waveform import MeasureError
from synthetic import parse_figures, power_record, sleep_record, write_record

ROOT = Path(__file__).resolve().parent.parent
SHARES = {"core": 0.12, "mux": 0.61, "bias": 0.05, "controller": 0.19, "rest": 0.03}


def block_record(path, shares=SHARES, **options):
    power_record(path, **options)
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(path, skiprows=1)
    columns = {name: data[:, index] for index, name in enumerate(names) if name != "time"}
    supply = columns["i(vddpin)"]
    for block, share in shares.items():
        columns[f"i(v{block}_supply)"] = share * supply
    return write_record(path, data[:, 0], columns)


def test_power_includes_the_bias_pin(tmp_path, capsys):
    path = block_record(tmp_path / "power.txt")
    assert power.main([str(path), "--vdd", "1.8"]) == 0
    figures = parse_figures(capsys.readouterr().out)

    assert list(figures)[:3] == ["power_mw", "idd_ma", "ibias_ua"]
    assert figures["idd_ma"] == pytest.approx(0.7, rel=1e-5)
    assert figures["ibias_ua"] == pytest.approx(10, rel=1e-5)
    assert figures["power_mw"] == pytest.approx(1.8 * 0.71, rel=1e-5)


def test_power_of_each_block(tmp_path, capsys):
    path = block_record(tmp_path / "power.txt")
    assert power.main([str(path), "--vdd", "1.8"]) == 0
    figures = parse_figures(capsys.readouterr().out)

    for block, share in SHARES.items():
        assert figures[f"{block}_ua"] == pytest.approx(700 * share, rel=1e-5)
    assert sum(figures[f"{block}_ua"] for block in SHARES) == pytest.approx(figures["idd_ma"] * 1e3, rel=1e-5)


def test_power_with_a_block_missing_from_the_sum_fails(tmp_path, capsys):
    path = block_record(tmp_path / "power.txt", shares=dict(SHARES, rest=0.0))
    assert power.main([str(path), "--vdd", "1.8"]) == 1
    assert "branch is missing" in capsys.readouterr().err


def test_power_with_a_block_column_missing_fails(tmp_path):
    path = block_record(tmp_path / "power.txt")
    path.write_text(path.read_text().replace("i(vmux_supply)", "i(vmux)", 1))
    with pytest.raises(MeasureError, match="vmux_supply"):
        power.measure(str(path), 1.8)


def test_power_supply_from_environment(tmp_path, monkeypatch):
    path = block_record(tmp_path / "power.txt", vdd=1.62)
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert power.main([str(path)]) == 0


def test_power_window_before_ready_fails(tmp_path, capsys):
    path = block_record(tmp_path / "early.txt", ready_at=450e-9)
    assert power.main([str(path), "--vdd", "1.8"]) == 1
    assert "READY" in capsys.readouterr().err


def test_power_window_past_the_record_fails(tmp_path):
    path = block_record(tmp_path / "power.txt")
    with pytest.raises(MeasureError, match="window"):
        power.measure(str(path), 1.8, stop=2e-6)


# the power deck places trackhold's blocks itself and must not drift from the top level
def statements(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower().split() for line in lines]


def deck_parts(text):
    """The element lines before .control, without the top level's block instances."""
    words = statements(text)
    if [".control"] in words:
        words = words[:words.index([".control"])]
    return words


def top_level():
    words = statements((ROOT / "spice" / "trackhold.spice").read_text())
    begin = next(index for index, line in enumerate(words) if line[:2] == [".subckt", "trackhold"])
    end = words.index([".ends", "trackhold"])
    ports = words[begin][2:]
    return ports, [line for line in words[begin + 1:end] if line[0].startswith("x")]


def macro():
    # the whole-circuit decks place trackhold as xdut on the nets of macro.spice
    words = statements((ROOT / "benches" / "sfdr.sp").read_text())
    return next(line for line in words if line[-1] == "trackhold")


def check_blocks(deck_text):
    ports, blocks = top_level()
    nets = dict(zip(ports, macro()[1:-1]))
    supply = nets["vdd"]
    words = deck_parts(deck_text)
    assert [".include", "macro.spice"] in words, "the power deck does not include macro.spice"
    assert not any(line[-1] == "trackhold" for line in words), "the power deck places trackhold whole"

    # every block of trackhold, on the same nets but for its supply, which a 0 V branch from VDD feeds
    branches = {line[2]: line[0] for line in words if line[0].startswith("v") and line[1] == supply
                and line[3:] == ["0"]}
    placed = {line[0]: line for line in words if line[0].startswith("x")}
    assert sorted(placed) == sorted(line[0] for line in blocks)
    for block in blocks:
        expected = [nets.get(net, net) for net in block[1:]]
        found = placed[block[0]][1:]
        assert len(found) == len(expected), f"{block[0]} has {len(found) - 1} nets, trackhold gives it {len(expected) - 1}"
        for want, have in zip(expected, found):
            if want == supply:
                assert have in branches, f"{block[0]} takes {have} for VDD, which no 0 V branch from VDD feeds"
            else:
                assert have == want, f"{block[0]} has {have} where trackhold has {want}"
    return branches


def test_power_deck_places_the_blocks_of_the_top_level():
    branches = check_blocks((ROOT / "benches" / "power.sp").read_text())
    assert sorted(branches.values()) == sorted(f"v{block}_supply" for block in power.BLOCKS)


def test_block_check_catches_a_changed_net():
    text = (ROOT / "benches" / "power.sp").read_text()
    changed = re.sub(r"(?m)^(xmux hap han) hbp hbn", r"\1 hbn hbp", text)
    assert changed != text
    with pytest.raises(AssertionError, match="xmux"):
        check_blocks(changed)


def test_block_check_catches_a_missing_block():
    text = (ROOT / "benches" / "power.sp").read_text()
    changed = re.sub(r"(?m)^xclamp .*\n", "", text)
    assert changed != text
    with pytest.raises(AssertionError):
        check_blocks(changed)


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
