import numpy as np
import pytest

from measure import body
from measure.waveform import MeasureError
from synthetic import COMMON, VDD, clock_edges, clock_points, grid, parse_figures, write_record

NAMES = ["ap", "an", "bp", "bn"]


# each switch gate falls this long after the clock edge that opens its hold, and rises this long after
# the edge that ends it
GATE_FALL = 0.8e-9
GATE_RISE = 2.0e-9


def gate_points(edges, opening_parity):
    times, values = [0.0], [0.0]
    for index, edge in enumerate(edges):
        if index % 2 == opening_parity:
            times += [edge + GATE_FALL - 0.1e-9, edge + GATE_FALL + 0.1e-9]
            values += [VDD, 0.0]
        else:
            times += [edge + GATE_RISE - 0.1e-9, edge + GATE_RISE + 0.1e-9]
            values += [0.0, VDD]
    return np.array(times), np.array(values)


def body_record(path, forward, tracking_spike=0.6, edge_count=40, drop=None, bump_at=12.5e-9,
                late_bump=None):
    """Each body sits 0.1 V below its input, except a bump of forward[name] V above it bump_at after the
    edge that opens the pair's third hold, and a larger bump while the pair tracks, which must not count.
    late_bump puts a bump of that height 1 ns after the edge that ends the hold, before the gate rises."""
    edges = clock_edges(edge_count)
    clock = clock_points(edges)
    gates = {"a": gate_points(edges, 1), "b": gate_points(edges, 0)}
    time = grid(edges[-1] + 10e-9, np.concatenate((clock[0], gates["a"][0], gates["b"][0], edges + bump_at,
                                                   edges + 1e-9)))
    omega = 2 * np.pi * 19.0625e6
    inputs = {"p": COMMON + 0.15 * np.sin(omega * time), "n": COMMON - 0.15 * np.sin(omega * time)}

    # pair A holds from each falling edge (odd index), pair B from each rising edge
    columns = {"v(inp)": inputs["p"], "v(inn)": inputs["n"], "v(clk)": np.interp(time, *clock),
               "v(xcore.pha)": np.interp(time, *gates["a"]), "v(xcore.phb)": np.interp(time, *gates["b"])}
    for name in NAMES:
        source = inputs[name[1]]
        holds = [edge for index, edge in enumerate(edges) if edge > 250e-9 and index % 2 == (name[0] == "a")]
        tracks = [edge for index, edge in enumerate(edges) if edge > 250e-9 and index % 2 != (name[0] == "a")]
        bump = (forward[name] + 0.1) * (np.abs(time - (holds[2] + bump_at)) < 0.3e-9)
        if late_bump is not None and name == "ap":
            bump = np.maximum(bump, (late_bump + 0.1) * (np.abs(time - (tracks[2] + 1e-9)) < 0.3e-9))
        bump += (tracking_spike + 0.1) * (np.abs(time - (tracks[2] + 12.5e-9)) < 2e-9)
        columns[f"v(h{name})"] = source + 0.05
        columns[f"v(body_{name})"] = source - 0.1 + bump
    if drop:
        del columns[drop]
    return write_record(path, time, columns)


def test_known_bump(tmp_path):
    path = body_record(tmp_path / "body.txt", {"ap": 0.25, "an": 0.0, "bp": 0.0, "bn": 0.0})
    figures = body.measure(str(path), VDD)
    assert figures["body_input_v"] == pytest.approx(0.25, abs=1e-3)
    assert figures["body_held_v"] == pytest.approx(0.2, abs=1e-3)
    assert figures["body_forward_v"] == pytest.approx(0.25, abs=1e-3)


@pytest.mark.parametrize("first, second", [("ap", "bn"), ("bn", "ap")])
def test_worst_of_the_switches(tmp_path, first, second):
    forward = dict.fromkeys(NAMES, 0.0)
    forward[first], forward[second] = 0.32, 0.12
    figures = body.measure(str(body_record(tmp_path / "body.txt", forward)), VDD)
    assert figures["body_forward_v"] == pytest.approx(0.32, abs=1e-3)


def test_end_of_hold_after_the_clock_edge(tmp_path):
    # the lift's release and the dummy's turn-off come after the edge that ends the hold, before the gate rises
    path = body_record(tmp_path / "body.txt", dict.fromkeys(NAMES, 0.0), late_bump=0.27)
    assert body.measure(str(path), VDD)["body_forward_v"] == pytest.approx(0.27, abs=1e-3)


def test_before_the_gate_falls_is_left_out(tmp_path):
    # 0.4 ns after the opening edge the gate is still high and the switch still tracks
    path = body_record(tmp_path / "body.txt", {"ap": 0.0, "an": 0.0, "bp": 0.45, "bn": 0.0}, bump_at=0.4e-9)
    assert body.measure(str(path), VDD)["body_forward_v"] == pytest.approx(-0.1, abs=1e-3)


def test_tracking_is_left_out(tmp_path):
    figures = body.measure(str(body_record(tmp_path / "body.txt", dict.fromkeys(NAMES, 0.0))), VDD)
    assert figures["body_forward_v"] == pytest.approx(0.0, abs=1e-3)


def test_command_line(tmp_path, capsys):
    path = body_record(tmp_path / "body.txt", {"ap": 0.0, "an": 0.0, "bp": 0.0, "bn": 0.18})
    assert body.main([str(path), "--vdd", "1.8"]) == 0
    figures = parse_figures(capsys.readouterr().out)
    assert list(figures) == ["body_forward_v", "body_input_v", "body_held_v"]
    assert figures["body_forward_v"] == pytest.approx(0.18, abs=1e-3)


def test_missing_body_fails(tmp_path, capsys):
    path = body_record(tmp_path / "body.txt", dict.fromkeys(NAMES, 0.0), drop="v(body_bn)")
    assert body.main([str(path), "--vdd", "1.8"]) == 1
    assert "no column" in capsys.readouterr().err


def test_too_few_holds_fail(tmp_path):
    path = body_record(tmp_path / "body.txt", dict.fromkeys(NAMES, 0.0))
    with pytest.raises(MeasureError, match="holds of switch"):
        body.measure(str(path), VDD, start=900e-9)


def test_missing_gate_fails(tmp_path, capsys):
    path = body_record(tmp_path / "body.txt", dict.fromkeys(NAMES, 0.0), drop="v(xcore.phb)")
    assert body.main([str(path), "--vdd", "1.8"]) == 1
    assert "no column" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert body.main([str(tmp_path / "none.txt"), "--vdd", "1.8"]) == 1
