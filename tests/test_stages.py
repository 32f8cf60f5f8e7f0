import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from measure import stages
from synthetic import parse_figures

ROOT = Path(__file__).resolve().parent.parent
COUNT = 20


def exact_samples(means, covariance, count=COUNT, seed=3):
    # whitened draws, so that the sample mean and covariance are exactly the ones asked for
    rng = np.random.default_rng(seed)
    draws = rng.standard_normal((count, len(means)))
    draws -= draws.mean(axis=0)
    draws = draws @ np.linalg.inv(np.linalg.cholesky(np.cov(draws, rowvar=False))).T
    return draws @ np.linalg.cholesky(covariance).T + np.asarray(means)


def log_text(values, skew):
    lines = [
        "",
        "Circuit: edge driver stage timing: each node of both sampling paths at its own mid-swing, one edge of each kind",
        "",
        "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000",
        "",
        "No. of Data Rows : 41327",
        "",
        "  Measurements for Transient Analysis",
        "",
        "ta_clk              =   2.50000e-07",
        "tb_clk              =   2.75000e-07",
    ]
    lines += [f"{'stage_' + stage + '_ps':<20}=  {value:.9e}" for stage, value in zip(stages.STAGES, values)]
    lines += [f"{'skew_ps':<20}=  {skew:.9e}", ""]
    return "\n".join(lines)


def write_run(folder, samples, skews=None, corner="ss_cold"):
    logs = []
    for seed, values in enumerate(samples, start=1):
        run = folder / "spec" / "driver_stages" / f"{corner}_sample_{seed}"
        run.mkdir(parents=True)
        skew = values.sum() if skews is None else skews[seed - 1]
        (run / "run.log").write_text(log_text(values, skew))
        logs.append(run / "run.log")
    return logs


def split_of(paths, capsys):
    assert stages.main([str(path) for path in paths]) == 0, capsys.readouterr().err
    return parse_figures(capsys.readouterr().out)


def failure(paths, capsys):
    assert stages.main([str(path) for path in paths]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    return captured.err


def independent(sigmas):
    return np.diag(np.square(sigmas))


def correlate(covariance, first, second, correlation):
    i, j = stages.STAGES.index(first), stages.STAGES.index(second)
    covariance[i, j] = covariance[j, i] = correlation * math.sqrt(covariance[i, i] * covariance[j, j])
    return covariance


def test_known_split_with_correlated_stages(tmp_path, capsys):
    means = [1.5, -2.0, 8.0, 0.5, -0.5, 0.5, -0.5, 0.5, -0.5, 3.0, -1.0]
    sigmas = [2.0, 3.0, 10.0, 3.0, 1.0, 1.0, 1.0, 1.0, 1.0, 2.5, 1.5]
    covariance = correlate(independent(sigmas), "coupling", "receiver", 0.6)
    covariance = correlate(covariance, "split", "chain1", -0.8)
    write_run(tmp_path, exact_samples(means, covariance))
    figures = split_of([tmp_path], capsys)

    variance = covariance.sum()
    assert figures["samples"] == COUNT
    assert figures["skew_mean_ps"] == pytest.approx(sum(means), rel=1e-5)
    assert figures["skew_sigma_ps"] == pytest.approx(math.sqrt(variance), rel=1e-5)
    for i, stage in enumerate(stages.STAGES):
        assert figures[f"stage_{stage}_mean_ps"] == pytest.approx(means[i], rel=1e-5, abs=1e-9)
        assert figures[f"stage_{stage}_sigma_ps"] == pytest.approx(sigmas[i], rel=1e-5)
        assert figures[f"stage_{stage}_share"] == pytest.approx(covariance[i].sum() / variance, rel=1e-5)

    # the chain stage against the split takes a share below zero
    assert figures["stage_chain1_share"] == pytest.approx((9 - 24) / variance, rel=1e-5)
    assert figures["stage_chain1_share"] < 0
    assert sum(figures[f"stage_{stage}_share"] for stage in stages.STAGES) == pytest.approx(1, abs=1e-5)

    # budget groups
    for group, (members, budget) in stages.GROUPS.items():
        chosen = [stages.STAGES.index(stage) for stage in members]
        assert figures[f"group_{group}_mean_ps"] == pytest.approx(sum(means[i] for i in chosen), rel=1e-5)
        assert figures[f"group_{group}_sigma_ps"] == pytest.approx(
            math.sqrt(covariance[np.ix_(chosen, chosen)].sum()), rel=1e-5)
        assert figures[f"group_{group}_share"] == pytest.approx(covariance[chosen].sum() / variance, rel=1e-5)
        assert figures[f"group_{group}_budget_ps"] == budget
    assert figures["group_receiver_sigma_ps"] == pytest.approx(math.sqrt(4 + 9 + 2 * 0.6 * 6), rel=1e-5)
    assert sum(figures[f"group_{group}_share"] for group in stages.GROUPS) == pytest.approx(1, abs=1e-5)
    assert figures["skew_budget_ps"] == 10


@pytest.mark.parametrize("worst, group", [("coupling", "receiver"), ("output", "chains")])
def test_worst_stage_at_either_end(tmp_path, capsys, worst, group):
    sigmas = np.full(len(stages.STAGES), 2.0)
    sigmas[stages.STAGES.index(worst)] = 12.0
    means = np.zeros(len(stages.STAGES))
    means[stages.STAGES.index(worst)] = -6.0
    write_run(tmp_path, exact_samples(means, independent(sigmas)))
    figures = split_of([tmp_path], capsys)

    shares = {stage: figures[f"stage_{stage}_share"] for stage in stages.STAGES}
    assert max(shares, key=shares.get) == worst
    assert shares[worst] == pytest.approx(144 / 184, rel=1e-5)
    assert figures[f"stage_{worst}_mean_ps"] == pytest.approx(-6, rel=1e-5)
    assert figures["skew_mean_ps"] == pytest.approx(-6, rel=1e-5)
    assert figures["skew_sigma_ps"] == pytest.approx(math.sqrt(184), rel=1e-5)
    others = len(stages.GROUPS[group][0]) - 1
    assert figures[f"group_{group}_sigma_ps"] == pytest.approx(math.sqrt(144 + 4 * others), rel=1e-5)
    assert figures[f"group_{group}_share"] == pytest.approx((144 + 4 * others) / 184, rel=1e-5)


def test_logs_given_one_by_one(tmp_path, capsys):
    samples = exact_samples(np.arange(11.0), independent(np.linspace(1, 3, 11)))
    logs = write_run(tmp_path, samples)
    assert split_of(logs, capsys) == split_of([tmp_path], capsys)


def test_rounding_of_the_printed_skew_is_kept(tmp_path, capsys):
    samples = exact_samples(np.zeros(11), independent(np.full(11, 2.0)))
    skews = samples.sum(axis=1) + 0.4
    write_run(tmp_path, samples, skews)
    figures = split_of([tmp_path], capsys)
    assert figures["skew_mean_ps"] == pytest.approx(0.4, rel=1e-5)


def test_missing_folder_fails(tmp_path, capsys):
    assert "no such folder or log" in failure([tmp_path / "stages"], capsys)


def test_folder_without_samples_fails(tmp_path, capsys):
    assert "no runs of driver_stages" in failure([tmp_path], capsys)
    (tmp_path / "spec" / "driver_stages" / "ss_cold").mkdir(parents=True)
    assert "no samples" in failure([tmp_path], capsys)


def garble(log, old, new):
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))


@pytest.fixture
def run_folder(tmp_path):
    means = np.linspace(-2, 2, 11)
    logs = write_run(tmp_path, exact_samples(means, independent(np.full(11, 2.0))))
    return tmp_path, logs


@pytest.mark.parametrize("old, new, message", [
    ("stage_chain3_ps", "stage_chain3_delay", "unparsed figure line"),
    ("skew_ps ", "skew_a_ps ", "no skew_ps"),
    ("stage_split_ps      =  ", "stage_split_ps      =  1.2.", "unparsed figure line"),
    ("stage_gate_ps       =  ", "stage_gate_ps       =  nan ", "unparsed figure line"),
    ("stage_output_ps     =  ", "stage_output_ps", "unparsed figure line"),
    ("stage_chain6_ps", "stage_chain7_ps", "stage_chain7_ps is no stage"),
    ("ta_clk              =   2.50000e-07", "Error: measure  ta_coupling  when(WHEN) : out of interval",
     "the measure ta_coupling failed"),
    ("ta_clk              =   2.50000e-07", " .meas tran ta_gate when v(xdut.xdriver.pha_n)=0.81 rise=1 td=247n failed!",
     "the measure ta_gate failed"),
    ("skew_ps             =  ", "skew_ps             =   failed\n", "the measure skew_ps failed"),
    ("No. of Data Rows : 41327", "doAnalyses: TRAN:  Timestep too small; time = 2.51e-07", "ngspice: doAnalyses"),
])
def test_garbled_sample_fails(run_folder, capsys, old, new, message):
    folder, logs = run_folder
    garble(logs[6], old, new)
    error = failure([folder], capsys)
    assert message in error
    assert "ss_cold_sample_7" in error


def test_sample_missing_a_stage_fails(run_folder, capsys):
    folder, logs = run_folder
    lines = logs[11].read_text().splitlines()
    logs[11].write_text("\n".join(line for line in lines if not line.startswith("stage_chain3_ps")))
    error = failure([folder], capsys)
    assert "ss_cold_sample_12/run.log: no stage_chain3_ps" in error


def test_figure_printed_twice_fails(run_folder, capsys):
    folder, logs = run_folder
    logs[0].write_text(logs[0].read_text() + logs[1].read_text())
    assert "printed twice" in failure([folder], capsys)


def test_sample_without_log_fails(run_folder, capsys):
    folder, logs = run_folder
    logs[19].unlink()
    assert "ss_cold_sample_20: no run.log" in failure([folder], capsys)


def test_empty_log_fails(run_folder, capsys):
    folder, logs = run_folder
    logs[3].write_text("")
    assert "no stage_coupling_ps" in failure([folder], capsys)


def test_stages_that_miss_the_skew_fail(tmp_path, capsys):
    samples = exact_samples(np.zeros(11), independent(np.full(11, 2.0)))
    skews = samples.sum(axis=1)
    skews[12] -= 0.6
    write_run(tmp_path, samples, skews)
    error = failure([tmp_path], capsys)
    assert "ss_cold_sample_13" in error and "add up to" in error


def test_samples_of_two_corners_fail(tmp_path, capsys):
    samples = exact_samples(np.zeros(11), independent(np.full(11, 2.0)))
    write_run(tmp_path, samples)
    write_run(tmp_path, samples, corner="tt")
    assert "more than one corner" in failure([tmp_path], capsys)


def test_one_sample_fails(tmp_path, capsys):
    write_run(tmp_path, np.ones((1, 11)))
    assert "2 or more" in failure([tmp_path], capsys)


def test_samples_without_mismatch_fail(tmp_path, capsys):
    write_run(tmp_path, np.ones((5, 11)))
    assert "no mismatch" in failure([tmp_path], capsys)


def test_bench_and_corner_of_the_run():
    crossings = tomllib.loads((ROOT / "crossings/crossings.toml").read_text())
    entry = next(bench for bench in crossings["bench"] if bench["name"] == stages.BENCH)
    assert (ROOT / entry["deck"]).is_file()

    # the corner of the stages configuration is the specification's
    own = tomllib.loads((ROOT / "crossings/stages.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff/trackhold.limits.toml").read_text())
    assert own["include"] == "crossings/crossings.toml"
    corner = next(corner for corner in limits["corner"] if corner["name"] == "ss_cold")
    assert own["corner"] == [corner]
    assert "ss_cold" not in [corner["name"] for corner in crossings["corner"]]

    # every stage of the tool is printed by the deck
    deck = (ROOT / entry["deck"]).read_text()
    printed = [name for name in deck.lower().split() if name.startswith("stage_") or name == "skew_ps"]
    assert printed == [f"stage_{stage}_ps" for stage in stages.STAGES] + ["skew_ps"]
