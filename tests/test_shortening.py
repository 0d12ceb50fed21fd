import csv
from pathlib import Path

import pytest

from malgap import shortening
from malgap.shortening import ShorteningError

CASES = Path(__file__).resolve().parent / "cases"
TABLE = CASES / "shortened_runs.csv"            # the tree of 6a216f2's circuit, every shortened bench but tc and model
TEMPERATURE_TABLE = CASES / "shortened_tc.csv"  # the tree with the mended PD buffer, tc and model at the five corners
SECOND_TABLE = CASES / "shortened_runs_2.csv"   # the circuit of eb5837d: the temperature chain, trimmed runs, coarser steps
THIRD_TABLE = CASES / "shortened_runs_3.csv"    # the circuit of 170db3a: the clean-clone run's folders against trimmed runs
THIRD_ROUND = ("model", "pd_pulse_100ns", "wake_ramp", "stress")
WHOLE_RUN = ("vref", "iq", "loadreg", "pd", "pd_open", "psrr", "stability", "noise", "stress", "wake_pd", "wake_ramp",
             "load_step", "supply_step", "dip", "pd_pulse")
SECOND_ROUND = ("tc", "model", "dips", "detector", "dip", "pd_pulse", "wake_pd", "supply_step", "load_step", "vref", "iq",
                "loadreg", "pd", "pd_open", "pd_open_high", "pd_release")
CORNERS = {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}


def read_table(path=TABLE):
    lines = [line for line in path.read_text().split("\n") if line and not line.startswith("#")]
    return list(csv.DictReader(lines))


# THE RECORDED COMPARISON

def test_every_shortened_figure_within_its_tolerance():
    rows = [row for row in read_table() + read_table(TEMPERATURE_TABLE) + read_table(SECOND_TABLE)
            + read_table(THIRD_TABLE) if row["new"]]
    assert len(rows) > 4000
    outside = [row for row in rows if abs(float(row["new"]) - float(row["old"])) > float(row["tolerance"])]
    assert not outside, "\n".join(f"{row['run']} {row['figure']}: {row['old']} -> {row['new']}" for row in outside)


def test_runs_without_a_figure_are_the_pull_down_chain_stalls():
    """On the tree before the PD buffer's pull-down chain was mended, some runs stalled in the supply ramp."""
    rows = read_table()
    stalled = {row["run"] for row in rows if not row["new"]}
    assert all("Timestep too small" in row["error"] for row in rows if not row["new"])
    assert len(stalled) < 0.1 * len({row["run"] for row in rows})


def corner_of(run):
    return run.split("/")[1].split("_cload")[0].split("_sample")[0].split("_vdd")[0].split("_temp")[0]


def test_table_spans_every_corner_and_the_shortened_benches():
    rows = [row for row in read_table() if row["new"]]
    assert CORNERS <= {corner_of(row["run"]) for row in rows}
    assert {row["run"].split("/")[0] for row in rows} == set(WHOLE_RUN)


def test_second_table_spans_every_corner_of_each_bench_and_mismatch_samples():
    rows = read_table(SECOND_TABLE)
    assert all(row["new"] and not row["error"] for row in rows)
    for bench in SECOND_ROUND:
        assert {corner_of(row["run"]) for row in rows if row["run"].startswith(bench + "/")} == CORNERS, bench
    # the temperature chain under mismatch, where a DC sweep once found another solution
    samples = {row["run"] for row in rows if row["run"].startswith("tc/tt_sample_")}
    assert len(samples) == 20


def test_temperature_table_spans_the_five_corners_with_every_figure():
    rows = read_table(TEMPERATURE_TABLE)
    assert all(row["new"] for row in rows)
    assert {row["run"] for row in rows} == {f"{bench}/{corner}" for bench in ("tc", "model")
                                            for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")}


# THE GENERATOR

def run_folder(spec, name, text):
    folder = spec / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    return folder


def test_compare_takes_the_larger_tolerance_and_the_later_folder(tmp_path):
    run_folder(tmp_path / "old", "wake_pd/tt", "settle_us = 19.0\nlowest_vref_v = -0.002\n")
    run_folder(tmp_path / "old", "tc/tt", "tc_ppm = 8.16\n")
    run_folder(tmp_path / "old", "slow_ramp/tt", "peak_v = 1.42\n")
    run_folder(tmp_path / "new", "wake_pd/tt", "settle_us = 99\nlowest_vref_v = -0.002\n")
    run_folder(tmp_path / "new", "tc/tt", "tc_ppm = 8.21\n")
    run_folder(tmp_path / "later", "wake_pd/tt", "settle_us = 19.3\nlowest_vref_v = -0.0021\n")
    lines = {(line[0], line[1]): line for line in shortening.compare(tmp_path / "old", tmp_path / "new", tmp_path / "later")}
    assert lines[("wake_pd/tt", "settle_us")][3] == 19.3 and lines[("wake_pd/tt", "settle_us")][4] == pytest.approx(0.38)
    assert lines[("wake_pd/tt", "lowest_vref_v")][4] == pytest.approx(1e-3)
    assert lines[("tc/tt", "tc_ppm")][4] == pytest.approx(0.5)
    assert ("slow_ramp/tt", "peak_v") not in lines


def test_a_stalled_run_is_recorded_with_its_error(tmp_path):
    run_folder(tmp_path / "old", "vref/tt", "vref_v = 1.2006\n")
    run_folder(tmp_path / "new", "vref/tt", "doAnalyses: TRAN:  Timestep too small; time = 3.4e-06\nvref_v = 0\n")
    (line,) = shortening.compare(tmp_path / "old", tmp_path / "new")
    assert line[3] is None and line[5].startswith("Timestep too small")


def test_missing_run_or_figure_fails(tmp_path):
    run_folder(tmp_path / "old", "vref/tt", "vref_v = 1.2006\nvg_v = 0.37\n")
    run_folder(tmp_path / "new", "vref/ss_hot", "vref_v = 1.2081\n")
    with pytest.raises(ShorteningError, match="no folder vref/tt"):
        shortening.compare(tmp_path / "old", tmp_path / "new")
    run_folder(tmp_path / "new", "vref/tt", "vref_v = 1.2006\n")
    with pytest.raises(ShorteningError, match="prints no vg_v"):
        shortening.compare(tmp_path / "old", tmp_path / "new")
    with pytest.raises(ShorteningError, match="no such folder"):
        shortening.compare(tmp_path / "old", tmp_path / "absent")


def test_third_table_spans_every_corner_of_each_bench():
    rows = read_table(THIRD_TABLE)
    assert all(row["new"] and not row["error"] for row in rows)
    for bench in THIRD_ROUND:
        assert {corner_of(row["run"]) for row in rows if row["run"].startswith(bench + "/")} == CORNERS, bench
