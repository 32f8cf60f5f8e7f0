import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("well_caps", ROOT / "layout" / "well_caps.py")
well_caps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(well_caps)

SCHEMATIC = """* core
.subckt core INP INN VDD VSS
+ BODY_AP BODY_BN
xswitch_ap INP HAP PHA PHAB VDD BODY_AP dbb_switch
.ends core
"""

EXTRACTED = """* core, extracted by Magic
.subckt core INP INN VDD VSS BODY_AP BODY_BN
X1 INP pha HAP BODY_AP sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Cw1 BODY_AP VDD 1.35e-14
Cw2 BODY_AP INP 3.2e-15
Cw3 VDD BODY_BN 1.36e-14
Cw4 HAP VDD 4.0e-15
.ends core
"""


def test_body_ports_from_a_continued_line(tmp_path):
    schematic = tmp_path / "core.spice"
    schematic.write_text(SCHEMATIC)
    assert well_caps.body_ports(schematic) == ["BODY_AP", "BODY_BN"]


def test_only_the_well_capacitors_go(tmp_path):
    text, removed = well_caps.remove_well_caps(EXTRACTED, ["BODY_AP", "BODY_BN"])
    assert removed == {"BODY_AP": [1.35e-14], "BODY_BN": [1.36e-14]}
    assert "Cw1 " not in text and "Cw3 " not in text
    for kept in ("Cw2 BODY_AP INP", "Cw4 HAP VDD", "X1 INP", ".ends core"):
        assert kept in text


def test_a_missing_well_capacitor_fails():
    with pytest.raises(well_caps.NetlistError, match="0 capacitors between BODY_BP"):
        well_caps.remove_well_caps(EXTRACTED, ["BODY_AP", "BODY_BP"])


def test_a_second_well_capacitor_fails():
    doubled = EXTRACTED.replace(".ends core", "Cw5 VDD BODY_AP 1e-16\n.ends core")
    with pytest.raises(well_caps.NetlistError, match="2 capacitors between BODY_AP"):
        well_caps.remove_well_caps(doubled, ["BODY_AP"])


def test_no_body_ports_leave_the_netlist_alone():
    text, removed = well_caps.remove_well_caps(EXTRACTED, [])
    assert removed == {}
    assert text == EXTRACTED


def test_command_line(tmp_path, capsys):
    (tmp_path / "core.spice").write_text(SCHEMATIC)
    (tmp_path / "extracted.spice").write_text(EXTRACTED)
    output = tmp_path / "out.spice"
    assert well_caps.main([str(tmp_path / "extracted.spice"), str(tmp_path / "core.spice"), str(output)]) == 0
    assert "BODY_AP: 13.50 fF" in capsys.readouterr().out
    assert "Cw1 " not in output.read_text()


def test_no_core_in_the_schematic_fails(tmp_path, capsys):
    (tmp_path / "core.spice").write_text("* nothing\n.subckt other A B\n.ends other\n")
    (tmp_path / "extracted.spice").write_text(EXTRACTED)
    assert well_caps.main([str(tmp_path / "extracted.spice"), str(tmp_path / "core.spice"),
                           str(tmp_path / "out.spice")]) == 1
    assert "no .subckt core" in capsys.readouterr().err


def test_missing_extraction_fails(tmp_path, capsys):
    (tmp_path / "core.spice").write_text(SCHEMATIC)
    assert well_caps.main([str(tmp_path / "none.spice"), str(tmp_path / "core.spice"),
                           str(tmp_path / "out.spice")]) == 1
    assert capsys.readouterr().err


def test_a_garbled_capacitor_fails(tmp_path, capsys):
    (tmp_path / "core.spice").write_text(SCHEMATIC)
    (tmp_path / "extracted.spice").write_text(EXTRACTED.replace("1.35e-14", "13.5f"))
    assert well_caps.main([str(tmp_path / "extracted.spice"), str(tmp_path / "core.spice"),
                           str(tmp_path / "out.spice")]) == 1
    assert capsys.readouterr().err
