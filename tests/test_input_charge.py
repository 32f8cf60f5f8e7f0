import math

import numpy as np
import pytest

from measure import input_charge
from measure.waveform import MeasureError
from synthetic import VDD, clock_edges, clock_points, grid, parse_figures, step_points, write_record

SAMPLING = 1.1e-12
STATIC = 0.12e-12
SETTLE = 3e-9
TOLERANCE = 1e-3
READ = 0.5e-9


def pulse(start, width, charge):
    return np.array([start, start + width / 2, start + width]), np.array([0.0, 2 * charge / width, 0.0])


def charge_record(path, kicks=(30e-15, 20e-15), differential_kick=2e-15, net=0.4e-15, glitches=(10e-3, 4e-3),
                  steps=((600e-9, 0.15), (900e-9, -0.15)), sine_at=1000e-9, edge_count=52, ready_at=330e-9,
                  columns=None):
    edges = clock_edges(edge_count)
    stop = edges[-1] + 2e-9
    clock = clock_points(edges)
    ready = step_points(ready_at, high=VDD)

    # input levels, each step 200 ps long
    level_times, levels = [0.0], [0.0]
    for when, change in steps:
        level_times += [when - 0.1e-9, when + 0.1e-9]
        levels += [levels[-1], levels[-1] + change]
    level_times.append(stop)
    levels.append(levels[-1])

    def level(instants):
        return np.interp(instants, level_times, levels)

    # pair A opens on falling edges (odd index), pair B on rising ones
    positive, negative = [], []
    for index, edge in enumerate(edges):
        kick = kicks[0] if index % 2 else kicks[1]
        for side in (positive, negative):
            side += [pulse(edge + 0.8e-9, 0.6e-9, kick), pulse(edge + 2e-9, 1e-9, -kick),
                     pulse(edge + 10e-9, 1e-9, net)]
        if abs(level(edge)) > 1e-3 and abs(level(edge + 25e-9) - level(edge)) < 1e-3:
            sign = math.copysign(1, level(edge))
            positive += [pulse(edge + 3.5e-9, 0.5e-9, sign * differential_kick),
                         pulse(edge + 5e-9, 1e-9, -sign * differential_kick)]
            negative += [pulse(edge + 3.5e-9, 0.5e-9, -sign * differential_kick),
                         pulse(edge + 5e-9, 1e-9, sign * differential_kick)]

    # a step charges the tracking pair and the static part at once, the other pair when it next opens
    for when, change in steps:
        following = edges[edges > when][0]
        for side, sign in ((positive, 1), (negative, -1)):
            side += [pulse(when + 0.2e-9, 2e-9, sign * change * (SAMPLING + STATIC)),
                     pulse(following + 4e-9, 1e-9, sign * change * SAMPLING)]

    breakpoints = np.concatenate([points[0] for points in positive + negative] + [clock[0], ready[0], level_times,
                                                                                  edges])
    time = grid(stop, breakpoints)

    def render(pulses):
        return sum(np.interp(time, *points, left=0.0, right=0.0) for points in pulses)

    # a full-scale sine after the DC part, in series with the levels
    sine = np.where(time > sine_at, 0.15 * np.sin(2 * np.pi * 19.0625e6 * (time - sine_at)), 0.0)
    srcp = 0.4 + level(time) + sine
    srcn = 0.4 - level(time) - sine

    # each edge leaves a decaying glitch on the output, larger after pair A's
    last = np.searchsorted(edges, time, side="right") - 1
    size = np.where(last % 2 == 1, glitches[0], glitches[1])
    output = np.where(last >= 0, size * np.exp(-(time - edges[np.maximum(last, 0)]) / SETTLE), 0.0)

    data = {
        "i(vsignal_p)": -render(positive), "i(vsignal_n)": -render(negative), "v(srcp)": srcp, "v(srcn)": srcn,
        "v(clk)": np.interp(time, *clock), "v(ready)": np.interp(time, *ready),
        "v(outp)": 0.35 + output / 2, "v(outn)": 0.35 - output / 2,
    }
    if columns:
        data = {columns.get(name, name): values for name, values in data.items()}
    return write_record(path, time, data)


def valid_after(glitch):
    return -SETTLE * math.log(TOLERANCE / glitch + math.exp(-(25e-9 - READ) / SETTLE))


def figures_of(path, capsys):
    assert input_charge.main([str(path), "--vdd", str(VDD)]) == 0
    return parse_figures(capsys.readouterr().out)


def test_known_charges_and_capacitances(tmp_path, capsys):
    figures = figures_of(charge_record(tmp_path / "charge.txt"), capsys)

    assert figures["cm_kick_mid_fc"] == pytest.approx(30, rel=1e-3)
    assert figures["cm_kick_full_fc"] == pytest.approx(30, rel=1e-3)
    assert figures["dm_kick_full_fc"] == pytest.approx(2, rel=1e-3)
    assert figures["net_charge_fc"] == pytest.approx(0.4, rel=1e-3)
    assert figures["sampling_cap_ff"] == pytest.approx(1100, rel=1e-3)
    assert figures["static_cap_ff"] == pytest.approx(120, rel=1e-2)
    assert figures["input_cap_ff"] == pytest.approx(2320, rel=1e-3)
    assert figures["valid_ns"] == pytest.approx(valid_after(10e-3) * 1e9, abs=0.3)


@pytest.mark.parametrize("kicks, glitches", [((30e-15, 20e-15), (10e-3, 4e-3)), ((20e-15, 30e-15), (4e-3, 10e-3))])
def test_worse_pair_in_either_order(tmp_path, capsys, kicks, glitches):
    figures = figures_of(charge_record(tmp_path / "charge.txt", kicks=kicks, glitches=glitches), capsys)
    assert figures["cm_kick_mid_fc"] == pytest.approx(30, rel=1e-3)
    assert figures["valid_ns"] == pytest.approx(valid_after(10e-3) * 1e9, abs=0.3)


def test_signs_follow_the_charge_drawn(tmp_path, capsys):
    path = charge_record(tmp_path / "charge.txt", kicks=(-30e-15, -20e-15), differential_kick=-2e-15,
                         steps=((600e-9, -0.15), (900e-9, 0.15)))
    figures = figures_of(path, capsys)
    assert figures["cm_kick_mid_fc"] == pytest.approx(-30, rel=1e-3)
    assert figures["dm_kick_full_fc"] == pytest.approx(-2, rel=1e-3)
    assert figures["sampling_cap_ff"] == pytest.approx(1100, rel=1e-3)
    assert figures["input_cap_ff"] == pytest.approx(2320, rel=1e-3)


def test_one_step_is_enough(tmp_path, capsys):
    figures = figures_of(charge_record(tmp_path / "charge.txt", steps=((600e-9, 0.15),), sine_at=2e-6), capsys)
    assert figures["sampling_cap_ff"] == pytest.approx(1100, rel=1e-3)


def test_no_differential_input_fails(tmp_path, capsys):
    path = charge_record(tmp_path / "charge.txt", steps=())
    assert input_charge.main([str(path), "--vdd", str(VDD)]) == 1
    assert "differential DC input" in capsys.readouterr().err


def test_steps_without_a_steady_input_around_them_fail(tmp_path, capsys):
    path = charge_record(tmp_path / "charge.txt", steps=((600e-9, 0.1), (625e-9, 0.05)))
    assert input_charge.main([str(path), "--vdd", str(VDD)]) == 1
    assert "no differential input step" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    path = charge_record(tmp_path / "charge.txt", columns={"i(vsignal_n)": "i(vsine_n)"})
    with pytest.raises(MeasureError, match="vsignal_n"):
        input_charge.measure(str(path), VDD)


def test_garbled_line_fails(tmp_path):
    path = charge_record(tmp_path / "charge.txt")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        input_charge.measure(str(path), VDD)


def test_ready_after_the_first_half_period_fails(tmp_path, capsys):
    path = charge_record(tmp_path / "charge.txt", ready_at=450e-9)
    assert input_charge.main([str(path), "--vdd", str(VDD)]) == 1
    assert "READY" in capsys.readouterr().err
