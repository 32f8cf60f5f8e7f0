import math

import numpy as np
import pytest

from measure import held, model, switch, verilated
from measure.pairs import COLUMNS
from measure.sfdr import tone_figures
from measure.waveform import MeasureError, read_record
from synthetic import VDD, held_record, image_record, write_record

RATE = 40e6
FIN = 19.0625e6

# an ideal tracking path and mux, to which each test adds the one thing it checks
IDEAL = {
    "ron_low_ohm": 40.0,
    "ron_high_ohm": 40.0,
    "feedthrough": 0.0,
    "gain_a": 0.4,
    "gain_b": 0.4,
    "delay_a_s": 0.5e-9,
    "delay_b_s": 0.5e-9,
    "offset_a_v": 0.0,
    "offset_b_v": 0.0,
    "curve_cube_a_per_v2": 0.0,
    "curve_cube_b_per_v2": 0.0,
    "held_cube_per_v2": 0.0,
    "held_lag_s_per_v2": 0.0,
}


def tone(count, cycles, spurs=()):
    index = np.arange(count)
    samples = 0.1 * np.sin(2 * np.pi * cycles * index / count + 0.3)
    for bin_number, relative in spurs:
        samples += 0.1 * relative * np.cos(2 * np.pi * bin_number * index / count)
    return samples


def model_figures(tmp_path, **changes):
    parameters = {**IDEAL, **changes}
    binary = verilated.compile_model(tmp_path, parameters)
    path = verilated.simulate(binary, tmp_path, "record", FIN, 0.6, verilated.DISCARD + verilated.KEEP)
    return verilated.record_figures(path, FIN, verilated.DISCARD, verilated.KEEP)


def write_samples(path, rows, header="time clk out"):
    lines = [header] + [" ".join(str(field) for field in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def alternating(count, start=1e-6):
    return [(f"{start + index / RATE:.9e}", index % 2, f"{math.sin(index):.9e}") for index in range(count)]


# spectrum

def test_known_spurs_through_the_spectrum():
    # 61 cycles in 128 samples is 19.0625 MHz at 40 MS/s: HD3 folds to bin 55 and the image to bin 3
    samples = tone(128, 61, [(55, 10 ** (-70 / 20)), (3, 10 ** (-60 / 20))])
    figures, carrier = tone_figures(samples, FIN, RATE)
    assert carrier == 61
    assert figures["hd3_dbc"] == pytest.approx(-70, abs=0.01)
    assert figures["image_dbc"] == pytest.approx(-60, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(60, abs=0.01)
    assert figures["hd2_dbc"] < -200


def test_largest_spur_of_two_in_both_orders():
    first = tone(128, 61, [(55, 1e-3), (3, 3e-4)])
    second = tone(128, 61, [(55, 3e-4), (3, 1e-3)])
    assert tone_figures(first, FIN, RATE)[0]["sfdr_db"] == pytest.approx(60, abs=0.01)
    assert tone_figures(second, FIN, RATE)[0]["sfdr_db"] == pytest.approx(60, abs=0.01)
    assert tone_figures(first, FIN, RATE)[0]["hd3_dbc"] == pytest.approx(-60, abs=0.01)
    assert tone_figures(second, FIN, RATE)[0]["image_dbc"] == pytest.approx(-60, abs=0.01)


def test_half_rate_tone_against_the_carrier():
    samples = tone(4096, 1951) + 0.5e-3 * (-1.0) ** np.arange(4096)
    # an alternating 0.5 mV against a 0.1 V carrier reads as the offset difference over the amplitude
    assert tone_figures(samples, verilated.long_frequency(), RATE)[0]["fs2_dbc"] == pytest.approx(
        20 * math.log10(1e-3 / 0.1), abs=0.01)


def test_no_spur_or_carrier_out_of_band_fails():
    with pytest.raises(MeasureError):
        tone_figures(np.zeros(128), FIN, RATE)
    with pytest.raises(MeasureError):
        tone_figures(tone(128, 61, [(3, 1e-3)]), 21e6 * 2, RATE)


def test_long_record_is_coherent_and_prime():
    cycles = verilated.LONG_CYCLES
    assert all(cycles % divisor for divisor in range(2, int(math.sqrt(cycles)) + 1))
    assert verilated.long_frequency() == pytest.approx(19.0527e6, abs=1e3)


# the model

def test_image_from_a_known_gain_difference(tmp_path):
    # 1 % of gain difference is an image of half that
    figures = model_figures(tmp_path, gain_a=0.402, gain_b=0.398)
    assert figures["image_dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.1)


@pytest.mark.parametrize("delays", [(0.5e-9, 0.55e-9), (0.55e-9, 0.5e-9)])
def test_image_from_a_known_skew_in_both_orders(tmp_path, delays):
    figures = model_figures(tmp_path, delay_a_s=delays[0], delay_b_s=delays[1])
    assert figures["image_dbc"] == pytest.approx(20 * math.log10(math.pi * FIN * 50e-12), abs=0.1)


def test_skew_and_gain_difference_add_in_quadrature(tmp_path):
    figures = model_figures(tmp_path, gain_a=0.4012, gain_b=0.3988, delay_b_s=0.52e-9)
    expected = math.hypot(0.003, math.pi * FIN * 20e-12)
    assert figures["image_dbc"] == pytest.approx(20 * math.log10(expected), abs=0.1)


def test_offset_difference_at_half_the_rate(tmp_path):
    figures = model_figures(tmp_path, offset_a_v=1e-3, offset_b_v=-1e-3)
    # the carrier at the output is 0.4 of 0.3 V
    assert figures["fs2_dbc"] == pytest.approx(20 * math.log10(2e-3 / 0.12), abs=0.1)


def test_cube_of_the_curve_gives_its_third_harmonic(tmp_path):
    figures = model_figures(tmp_path, curve_cube_a_per_v2=-0.04, curve_cube_b_per_v2=-0.04)
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(0.04 * 0.3 ** 2 / 4), abs=0.2)
    assert figures["image_dbc"] < -100


# a cube of 0.04 per V^2 puts -70.9 dBc on a 0.3 V sine; held terms of equal size in phase with the
# curve add or cancel, and the lag adds in quadrature
CUBE = 0.04
LAG = CUBE / (2 * math.pi * FIN)


def hd3(relative):
    return 20 * math.log10(relative * 0.3 ** 2 / 4)


@pytest.mark.parametrize("changes, expected", [
    ({"held_cube_per_v2": CUBE}, hd3(CUBE)),
    ({"held_cube_per_v2": -CUBE}, hd3(CUBE)),
    ({"held_lag_s_per_v2": LAG}, hd3(CUBE)),
    ({"held_cube_per_v2": CUBE, "curve_cube_a_per_v2": CUBE, "curve_cube_b_per_v2": CUBE}, hd3(2 * CUBE)),
    ({"held_lag_s_per_v2": -LAG, "curve_cube_a_per_v2": CUBE, "curve_cube_b_per_v2": CUBE}, hd3(math.sqrt(2) * CUBE)),
], ids=["cube", "negative cube", "lag", "cube beside the curve", "lag beside the curve"])
def test_held_terms_give_their_third_harmonic(tmp_path, changes, expected):
    figures = model_figures(tmp_path, **changes)
    assert figures["hd3_dbc"] == pytest.approx(expected, abs=0.2)
    assert figures["image_dbc"] < -100


def test_held_cube_against_the_curve_cancels(tmp_path):
    figures = model_figures(tmp_path, held_cube_per_v2=CUBE, curve_cube_a_per_v2=-CUBE, curve_cube_b_per_v2=-CUBE)
    assert figures["hd3_dbc"] < hd3(CUBE) - 30


def unit_held(tmp_path, **changes):
    parameters = {**IDEAL, "gain_a": 1.0, "gain_b": 1.0, **changes}
    binary = verilated.compile_model(tmp_path, parameters)
    path = verilated.simulate(binary, tmp_path, "held", FIN, 0.6, verilated.DISCARD + verilated.KEEP)
    time, clock, output = verilated.read_reads(path, verilated.DISCARD, verilated.KEEP)
    return held.cubic_terms(verilated.sample_instants(time), output, clock == 1, 0.3, 0.0, FIN)


def test_held_terms_read_back_from_the_model(tmp_path):
    # the fit of the switch bench's record, applied to the model's own held node, returns the terms it was given
    terms = unit_held(tmp_path, held_cube_per_v2=0.02, held_lag_s_per_v2=-1e-10)
    assert terms["cube"] == pytest.approx(0.02, abs=2e-4)
    assert terms["quadrature"] == pytest.approx(1e-10 * 2 * math.pi * FIN, abs=2e-4)
    assert terms["delay_b"] - terms["delay_a"] == pytest.approx(0, abs=0.05e-12)


def test_own_held_terms_leave_out_the_held_terms(tmp_path):
    # the model's tracking alone, with an on-resistance that rises 50 % over the range, is far below the switch's
    own = model.own_held_terms(tmp_path, {**IDEAL, "ron_low_ohm": 34.0, "ron_high_ohm": 51.0,
                                          "held_cube_per_v2": CUBE, "held_lag_s_per_v2": LAG,
                                          "curve_cube_a_per_v2": CUBE, "gain_a": 0.4})
    assert held.third_harmonic_dbc(own, 0.3) < -110
    assert own["gain_a"] == pytest.approx(1, abs=2e-3)


def test_held_parameters_subtract_the_model_own():
    switch_terms = {"cube": 2e-3, "quadrature": -4e-3}
    parameters = model.held_parameters(switch_terms, {"cube": 5e-4, "quadrature": 1e-3})
    assert parameters["held_cube_per_v2"] == pytest.approx(1.5e-3, rel=1e-9)
    # x^2 dx/dt / omega with a negative coefficient is a positive lag
    assert parameters["held_lag_s_per_v2"] == pytest.approx(5e-3 / (2 * math.pi * FIN), rel=1e-9)
    assert model.held_parameters(switch_terms, {"cube": 0.0, "quadrature": 0.0})["held_lag_s_per_v2"] > 0


def test_input_dependent_on_resistance_gives_distortion(tmp_path):
    linear = model_figures(tmp_path / "linear")
    varying = model_figures(tmp_path / "varying", ron_low_ohm=20.0, ron_high_ohm=200.0)
    assert varying["sfdr_db"] < linear["sfdr_db"] - 20
    assert varying["sfdr_db"] < 90


# block figures into model parameters

def block_figures(delays=(0.7e-9, 0.703e-9), gains=(0.381, 0.3808), offsets=(1e-4, 2e-4)):
    fits = {pair: {"gain": gains[index], "delay": delays[index], "offset": offsets[index], "carrier": 0.11}
            for index, pair in enumerate("ab")}
    curves = {pair: {"gain": 0.38, "offset": 0.0, "square": 0.0, "cube": -0.02} for pair in "ab"}
    ron = {"ron_low_ohm": 34.0, "ron_high_ohm": 44.0}
    return fits, ron, 4.5e-5, curves, 0.69, 0.31


def test_pairs_keep_their_own_parameters_in_both_orders():
    forward = model.model_parameters(*block_figures())
    swapped = model.model_parameters(*block_figures(delays=(0.703e-9, 0.7e-9), gains=(0.3808, 0.381),
                                                    offsets=(2e-4, 1e-4)))
    for name in ("delay_{}_s", "gain_{}", "offset_{}_v"):
        assert forward[name.format("a")] == pytest.approx(swapped[name.format("b")], rel=1e-12)
        assert forward[name.format("b")] == pytest.approx(swapped[name.format("a")], rel=1e-12)
    assert forward["delay_b_s"] - forward["delay_a_s"] == pytest.approx(3e-12, rel=1e-6)
    assert forward["lift_v"] == pytest.approx(0.29)


def test_tracking_lag_comes_off_the_instant():
    parameters = model.model_parameters(*block_figures())
    tau = (verilated.SOURCE_OHM + 39.0) * verilated.HOLD_F
    assert parameters["delay_a_s"] == pytest.approx(0.7e-9 - tau, abs=2e-12)


# measured files

def test_curve_fit_of_a_known_cube(tmp_path):
    difference = np.linspace(-0.35, 0.35, 141)
    output = 0.38 * (difference - 0.05 * difference ** 3) + 2e-3
    path = tmp_path / "curve.dat"
    np.savetxt(path, np.column_stack([difference, 0.3 + output / 2, 0.3 - output / 2]),
               header="v-sweep v(outp) v(outn)", comments="")
    fit = model.curve_fit(str(path))
    assert fit["gain"] == pytest.approx(0.38, rel=1e-6)
    assert fit["cube"] == pytest.approx(-0.05, rel=1e-6)
    assert fit["offset"] == pytest.approx(2e-3, rel=1e-6)
    assert abs(fit["square"]) < 1e-9


def test_curve_of_inverted_sign_fails(tmp_path):
    difference = np.linspace(-0.35, 0.35, 141)
    path = tmp_path / "curve.dat"
    np.savetxt(path, np.column_stack([difference, 0.3 - 0.19 * difference, 0.3 + 0.19 * difference]),
               header="v-sweep v(outp) v(outn)", comments="")
    with pytest.raises(MeasureError):
        model.curve_fit(str(path))


def test_feedthrough_in_phase_and_in_antiphase(tmp_path):
    time = np.linspace(0, 400e-9, 8001)
    source = 0.15 * np.sin(2 * np.pi * FIN * time)
    for sign in (1, -1):
        held = 0.69 + sign * 1e-4 * np.sin(2 * np.pi * FIN * time)
        path = tmp_path / f"feedthrough_{sign}.dat"
        np.savetxt(path, np.column_stack([time, held, 1.38 - held, 0.4 + source, 0.4 - source]),
                   header="time v(hap) v(han) v(srcp) v(srcn)", comments="")
        ratio = model.feedthrough_ratio(str(path), FIN, 100e-9, 300e-9)
        assert ratio == pytest.approx(sign * 2e-4 / 0.3, rel=1e-6)


def test_samples_read_back(tmp_path):
    path = write_samples(tmp_path / "record.txt", alternating(20))
    assert verilated.read_samples(path, 4, 16) == pytest.approx([math.sin(index) for index in range(4, 20)], abs=1e-8)


@pytest.mark.parametrize("rows, header", [
    (alternating(19), "time clk out"),
    (alternating(20), "time out"),
    (alternating(20)[:5] + [("1.2e-6", "1", "nan")] + alternating(20)[6:], "time clk out"),
    (alternating(20)[:5] + [("1.2e-6", "1")] + alternating(20)[6:], "time clk out"),
    (alternating(20)[:5] + [("1.2e-6", "x", "0.1")] + alternating(20)[6:], "time clk out"),
    ([(time, 0, value) for time, _, value in alternating(20)], "time clk out"),
    ([(f"{1e-6 + index / 20e6:.9e}", index % 2, "0.1") for index in range(20)], "time clk out"),
], ids=["short", "no clk column", "not finite", "short line", "garbled clk", "one pair", "wrong rate"])
def test_bad_records_fail(tmp_path, rows, header):
    path = write_samples(tmp_path / "record.txt", rows, header)
    with pytest.raises(MeasureError):
        verilated.read_samples(path, 4, 16)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        verilated.read_samples(str(tmp_path / "none.txt"), 4, 16)
    with pytest.raises(MeasureError):
        model.curve_fit(str(tmp_path / "none.dat"))


def test_missing_netlist_or_run_folder_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError):
        model.measure(tmp_path, str(tmp_path / "header.spice"), None, 1.8)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["--vdd", "1.8"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_verilator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError):
        verilated.compile_model(tmp_path, IDEAL)


# sweeps and the top level's kit cells

def test_sweep_frequencies_are_coherent_primes():
    from measure import sweep
    for cycles in sweep.CYCLES:
        assert all(cycles % divisor for divisor in range(2, int(math.sqrt(cycles)) + 1))
        assert cycles < verilated.LONG_KEEP / 2
    assert sweep.CYCLES == sorted(sweep.CYCLES)


def test_sweep_without_run_folder_fails(monkeypatch):
    from measure import sweep
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sweep.main(["--vdd", "1.8"]) == 1


def test_kit_cells_copies_only_what_the_netlist_lacks(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("x1 a b sky130_fd_sc_hd__inv_2\nx2 a c sky130_fd_sc_hd__inv_8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y\n.ends\n")
    text = model.kit_cells(tmp_path, netlist, top).read_text()
    assert ".subckt sky130_fd_sc_hd__inv_2 " in text
    assert "inv_8" not in text


def test_kit_cell_missing_from_the_library_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("x1 a b sky130_fd_sc_hd__nokit_1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(MeasureError):
        model.kit_cells(tmp_path, netlist, top)


# the model's path deck: each pair's figures and the common modes, read after READY

def path_record(path, gains, delays, ready_at, held_cm=(0.72, 0.70)):
    image_record(path, gains=gains, delays=delays, tone=verilated.PATH_TONE, edge_count=54)
    record = read_record(str(path), COLUMNS)
    columns = {name: record[name] for name in COLUMNS}
    columns["v(ready)"] = np.where(record.time > ready_at, VDD, 0.0)
    for pair, common in zip("ab", held_cm):
        columns[f"v(xdut.h{pair}p)"] = np.full_like(record.time, common + 0.01)
        columns[f"v(xdut.h{pair}n)"] = np.full_like(record.time, common - 0.01)
    return write_record(path, record.time, columns)


@pytest.mark.parametrize("gains, delays", [((0.381, 0.3805), (0.9e-9, 0.903e-9)), ((0.3805, 0.381), (0.903e-9, 0.9e-9))])
def test_path_figures_of_each_pair(tmp_path, gains, delays):
    path = path_record(tmp_path / "paths.txt", gains, delays, ready_at=370e-9)
    fits, held_cm, output_cm = model.path_figures(str(path), VDD, verilated.PATH_TONE, model.PATH_SAMPLES,
                                                  model.PATH_SETTLE)
    assert fits["a"]["gain"] == pytest.approx(gains[0], rel=1e-4)
    assert fits["b"]["gain"] == pytest.approx(gains[1], rel=1e-4)
    assert (fits["b"]["delay"] - fits["a"]["delay"]) * 1e12 == pytest.approx((delays[1] - delays[0]) * 1e12, abs=0.05)
    # reads alternate between the pairs, so the held common mode is the mean of the two
    assert held_cm == pytest.approx(0.71, abs=1e-6)
    assert output_cm == pytest.approx(0.4, abs=1e-3)


def test_path_figures_before_ready_fail(tmp_path):
    path = path_record(tmp_path / "paths.txt", (0.381, 0.381), (0.9e-9, 0.9e-9), ready_at=450e-9)
    with pytest.raises(MeasureError, match="READY"):
        model.path_figures(str(path), VDD, verilated.PATH_TONE, model.PATH_SAMPLES, model.PATH_SETTLE)


# on-resistance through the ron bench's deck

def ron_deck(path, low, high):
    path.write_text("* on-resistance stand-in\nvone one 0 1\nrone one 0 1k\n.control\nop\n"
                    f"let ron_ohm_025 = {low}\nlet ron_ohm_055 = {high}\nprint ron_ohm_025 ron_ohm_055\n.endc\n.end\n")
    return path


@pytest.mark.parametrize("low, high", [(34.0, 44.0), (44.0, 34.0)])
def test_on_resistance_reads_each_level(tmp_path, low, high):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    values = model.on_resistance(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice",
                                 ron_deck(tmp_path / "ron.sp", low, high))
    assert values == {"ron_low_ohm": pytest.approx(low), "ron_high_ohm": pytest.approx(high)}
    assert ".include" in (tmp_path / "model_ron.sp").read_text().splitlines()[1]


def test_on_resistance_fails_without_its_deck_or_a_sane_value(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(MeasureError, match="deck"):
        model.on_resistance(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "none.sp")
    with pytest.raises(MeasureError, match="ohm"):
        model.on_resistance(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice",
                            ron_deck(tmp_path / "ron.sp", -3.0, 44.0))


def test_on_resistance_deck_is_the_ron_bench():
    assert model.RON_DECK.name == "ron.sp" and model.RON_DECK.parent.name == "benches"
    text = model.RON_DECK.read_text()
    low, high = model.RON_LEVELS
    for level in (low, high):
        assert f"{level + 5e-4:.4f}" in text and f"{level - 5e-4:.4f}" in text


def test_switch_deck_is_the_switch_bench():
    assert model.SWITCH_DECK.name == "switch.sp" and model.SWITCH_DECK.parent.name == "benches"
    text = model.SWITCH_DECK.read_text()
    assert "wrdata switch.dat" in text
    assert text.index("option reltol=1e-5") < text.index("tran ")


def test_path_deck_at_the_tolerance_of_the_sfdr_bench():
    assert model.PATHS.index("option reltol=1e-5") < model.PATHS.index("tran ")


def test_held_distortion_fails_without_its_deck(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(MeasureError, match="deck"):
        model.held_distortion(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8,
                              tmp_path / "none.sp")


# third-order terms of the switch bench's held nodes

@pytest.mark.parametrize("cube, quadrature", [(0.01, 0.0), (-0.01, 0.0), (0.0, 0.01), (0.0, -0.01), (0.004, -0.02)])
@pytest.mark.parametrize("gains, delays", [((0.99, 0.97), (0.4e-9, 0.43e-9)), ((0.97, 0.99), (0.43e-9, 0.4e-9))])
def test_held_terms_of_a_known_record(tmp_path, cube, quadrature, gains, delays):
    path = held_record(tmp_path / "switch.txt", cube=cube, quadrature=quadrature, gains=gains, delays=delays,
                       offsets=(1e-3, -2e-3))
    terms = held.held_terms(str(path), VDD)
    assert terms["cube"] == pytest.approx(cube, abs=2e-5)
    assert terms["quadrature"] == pytest.approx(quadrature, abs=2e-5)
    assert (terms["gain_a"], terms["gain_b"]) == pytest.approx(gains, rel=1e-4)
    assert terms["delay_b"] - terms["delay_a"] == pytest.approx(delays[1] - delays[0], abs=0.05e-12)


def test_held_terms_give_the_switch_bench_third_harmonic(tmp_path):
    path = held_record(tmp_path / "switch.txt", cube=-0.002, quadrature=-0.006)
    terms = held.held_terms(str(path), VDD)
    assert held.third_harmonic_dbc(terms, 0.3) == pytest.approx(switch.measure(str(path), VDD)["held_hd3_dbc"],
                                                                abs=0.05)
    assert held.third_harmonic_dbc(terms, 0.3) == pytest.approx(hd3(math.hypot(0.002, 0.006)), abs=0.05)


def garble(path, index, old, new):
    lines = path.read_text().splitlines()
    lines[index] = lines[index].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("spoil, message", [
    (lambda path: path.write_text(path.read_text().replace("v(hbn)", "v(hb)", 1)), r"v\(hbn\)"),
    (lambda path: garble(path, 500, "e", "x"), "not a number"),
    (lambda path: path.unlink(), "cannot read"),
], ids=["missing column", "garbled line", "missing file"])
def test_bad_held_record_fails(tmp_path, spoil, message):
    path = held_record(tmp_path / "switch.txt", cube=0.01)
    spoil(path)
    with pytest.raises(MeasureError, match=message):
        held.held_terms(str(path), VDD)


def test_short_held_record_fails(tmp_path):
    path = held_record(tmp_path / "switch.txt", edge_count=140)
    with pytest.raises(MeasureError, match="clock edges"):
        held.held_terms(str(path), VDD)


@pytest.mark.parametrize("gains", [(-0.99, 0.99), (0.99, -0.99)])
def test_inverted_pair_fails(tmp_path, gains):
    path = held_record(tmp_path / "switch.txt", gains=gains)
    with pytest.raises(MeasureError, match="positive"):
        held.held_terms(str(path), VDD)


def test_too_few_held_samples_fail():
    instants = np.arange(20) * 25e-9
    with pytest.raises(MeasureError, match="pair A"):
        held.cubic_terms(instants, np.zeros(20), np.arange(20) > 4, 0.3, 0.0, FIN)
    with pytest.raises(MeasureError, match="source"):
        held.cubic_terms(instants, np.zeros(20), np.arange(20) % 2 == 1, 0.0, 0.0, FIN)
