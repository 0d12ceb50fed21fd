import csv
from pathlib import Path

import pytest

from malgap import settledruns
from malgap.shortening import ShorteningError

TABLE = Path(__file__).resolve().parent / "cases" / "settled_runs.csv"  # eb5837d against the tree with settled's checks
CORNERS = {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
# tt, 20 pF, no load: the old point's VREF was 1.19145 V, 9.1 mV below the power-up's; PSRR 73.90 dB there, 68.52 now
MOVED = {("psrr/tt_cload_20p_iload_0", "psrr_db")}
# ss_hot, 20 pF, 20 uA: sample 4 latched the detector (VREF 1.179 V), sample 14 fell to the zero-current state
# the old runs whose point's VREF lay more than 1 mV from the power-up's (sample 4's lay at its own
# 1.17927 V, with the loop gain 7e-7 at 0.1 Hz: another node was elsewhere)
AWAY = {"psrr/tt_cload_20p_iload_0", "noise/tt", "stability/tt_cload_20p_iload_0", "stability/tt_cload_2p_iload_0",
        "stability/ss_hot_cload_20p_iload_20u_sample_14"}
NO_FIGURE_BEFORE = {"stability/ss_hot_cload_20p_iload_20u_sample_4", "stability/ss_hot_cload_20p_iload_20u_sample_14"}


def read_table(path=TABLE):
    lines = [line for line in path.read_text().split("\n") if line and not line.startswith("#")]
    return list(csv.DictReader(lines))


def moved(row):
    return abs(float(row["new"]) - float(row["old"])) > float(row["tolerance"])


def elsewhere(row):
    """The old run's operating point lay in another state than the power-up's."""
    return (not row["old_vref_op"]
            or abs(float(row["old_vref_op"]) - float(row["new_vref_op"])) > settledruns.ELSEWHERE)


# THE RECORDED COMPARISON

def test_every_figure_within_its_tolerance_where_the_old_point_was_the_power_ups():
    rows = [row for row in read_table() if row["old"]]
    assert len(rows) > 250
    outside = [row for row in rows if moved(row) and not elsewhere(row)]
    assert not outside, "\n".join(f"{row['run']} {row['figure']}: {row['old']} -> {row['new']}" for row in outside)


def test_the_figures_that_moved_beyond_tolerance():
    """Only where the old run's operating point's VREF lay away from the power-up's: held to the list."""
    rows = [row for row in read_table() if row["old"] and moved(row)]
    assert all(elsewhere(row) for row in rows)
    assert {(row["run"], row["figure"]) for row in rows} <= MOVED


def test_runs_that_gave_no_figure_before_give_one_now():
    """Samples 4 and 14 of the mismatch rows at ss_hot, 20 pF, 20 uA: the latched and the zero-current state."""
    rows = [row for row in read_table() if not row["old"]]
    assert {row["run"] for row in rows} == NO_FIGURE_BEFORE
    assert all(row["old_error"] and row["new"] for row in rows)
    margins = [float(row["new"]) for row in rows if row["figure"].startswith("pm_")]
    assert margins and min(margins) > 50


def test_every_new_point_is_the_power_ups():
    """Without mismatch, every load at a corner ran at one VREF (0 and 20 uA differ by 2 uV at most), and
    each old point that lay elsewhere lay at least 1 mV away."""
    rows = read_table()
    assert all(row["new_vref_op"] for row in rows)
    by_corner = {}
    for row in rows:
        if "_sample" not in row["run"]:
            by_corner.setdefault(row["run"].split("/")[1].split("_cload")[0], set()).add(float(row["new_vref_op"]))
    assert set(by_corner) == CORNERS
    assert all(max(levels) - min(levels) < 20e-6 for levels in by_corner.values())
    away = {row["run"] for row in rows if row["old_vref_op"] and elsewhere(row)}
    assert away == AWAY


def test_table_spans_every_corner_and_load():
    runs = {row["run"] for row in read_table()}
    stability = {run for run in runs if run.startswith("stability/") and "_sample" not in run}
    assert len(stability) == 30
    assert {run.split("/")[1].split("_cload")[0] for run in stability} == CORNERS
    assert len({run for run in runs if run.startswith("stability/") and "_sample" in run}) == 20
    assert len({run for run in runs if run.startswith("psrr/")}) == 20
    assert {run for run in runs if run.startswith("noise/")} == {f"noise/{corner}" for corner in CORNERS}


# THE GENERATOR

def run_folder(spec, name, text, op=None):
    folder = spec / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    if op is not None:
        (folder / "op.dat").write_text(op)
    return folder


def test_compare_holds_each_figure_to_its_tolerance(tmp_path):
    run_folder(tmp_path / "old", "stability/tt", "pm_main_deg = 73.9\nf_main_hz = 89634\n", op="1.2005527\n")
    run_folder(tmp_path / "old", "psrr/tt", "vref_op = 1.2005527\npsrr_db = 68.59\n")
    run_folder(tmp_path / "old", "noise/tt", "vref_op = 1.1914533\nnoise_uvrms = 302.0\nnoise_amp_pct = 86.5\n")
    run_folder(tmp_path / "old", "vref/tt", "vref_v = 1.2006\n")
    run_folder(tmp_path / "new", "stability/tt", "vref_op = 1.2005524\npm_main_deg = 73.6\nf_main_hz = 90784\n")
    run_folder(tmp_path / "new", "psrr/tt", "vref_op = 1.2005524\npsrr_db = 68.56\n")
    run_folder(tmp_path / "new", "noise/tt", "vref_op = 1.2005524\nnoise_uvrms = 301.0\nnoise_amp_pct = 86.3\n")
    lines = {(line[0], line[1]): line for line in settledruns.compare(tmp_path / "old", tmp_path / "new")}
    assert set(lines) == {("stability/tt", "pm_main_deg"), ("stability/tt", "f_main_hz"), ("psrr/tt", "psrr_db"),
                          ("noise/tt", "noise_uvrms"), ("noise/tt", "noise_amp_pct")}
    assert lines[("stability/tt", "f_main_hz")][4] == pytest.approx(0.02 * 89634)
    assert lines[("stability/tt", "pm_main_deg")][5:7] == (1.2005527, 1.2005524)
    assert lines[("noise/tt", "noise_uvrms")][4] == pytest.approx(3.02)
    assert lines[("noise/tt", "noise_amp_pct")][4] == 1.0


def test_an_old_run_without_a_figure_is_recorded_with_its_error(tmp_path):
    run_folder(tmp_path / "old", "stability/ss_hot_sample_4", "error: the operating point's VREF is ['1.179']\n")
    run_folder(tmp_path / "new", "stability/ss_hot_sample_4", "vref_op = 1.2027\npm_main_deg = 76.9\n")
    (line,) = settledruns.compare(tmp_path / "old", tmp_path / "new")
    assert line[2] is None and line[3] == 76.9 and line[7].startswith("error: the operating point")


def test_a_new_run_without_a_figure_or_a_folder_fails(tmp_path):
    run_folder(tmp_path / "old", "psrr/tt", "vref_op = 1.2\npsrr_db = 68.6\n")
    run_folder(tmp_path / "new", "psrr/ss_hot", "vref_op = 1.2\npsrr_db = 62.1\n")
    with pytest.raises(ShorteningError, match="no folder psrr/tt"):
        settledruns.compare(tmp_path / "old", tmp_path / "new")
    run_folder(tmp_path / "new", "psrr/tt", "error: the power-up has not settled\n")
    with pytest.raises(ShorteningError, match="gives no figure"):
        settledruns.compare(tmp_path / "old", tmp_path / "new")


def test_a_figure_without_a_tolerance_fails():
    with pytest.raises(ShorteningError, match="no tolerance"):
        settledruns.tolerance("vref_v", 1.2)


# THE POWER-UP'S STATE AS THE START OF THE TRANSIENT OPERATING POINT

# the tree with settled's checks, the transient operating point from zero against the one started from
# the power-up's end
SEEDED_TABLE = Path(__file__).resolve().parent / "cases" / "settled_seeded_runs.csv"
# at ss_hot the two starts settle in two states with the same VREF (within 3 uV) that differ in nodes set
# by leakage (the PD buffer's pull-down chain, the amplifier's PARK, the core's substrate nets); each held
# over 150 to 200 us of the transient operating point in sample 4 (notes/small-signal-transient-op.md)
TWO_STATES = {("noise/ss_hot", "noise_uvrms"), ("noise/ss_hot", "noise_amp_pct"), ("noise/ss_hot", "noise_core_pct"),
              ("stability/ss_hot_cload_20p_iload_20u_sample_4", "pm_main_deg"),
              ("stability/ss_hot_cload_20p_iload_20u_sample_4", "f_main_hz"),
              ("stability/ss_hot_cload_6p_iload_20u", "f_main_hz")}


def test_the_power_ups_start_moves_no_figure_but_at_the_two_states():
    rows = read_table(SEEDED_TABLE)
    assert len(rows) > 250 and all(row["old"] and row["new"] for row in rows)
    assert max(abs(float(row["old_vref_op"]) - float(row["new_vref_op"])) for row in rows) < 10e-6
    assert {(row["run"], row["figure"]) for row in rows if moved(row)} == TWO_STATES


def test_the_seeded_table_spans_every_corner_of_each_bench_and_the_samples():
    rows = read_table(SEEDED_TABLE)
    for bench in ("psrr", "stability", "noise"):
        runs = {row["run"].split("/")[1] for row in rows if row["run"].startswith(bench + "/")}
        assert {run.split("_cload")[0].split("_sample")[0] for run in runs} == CORNERS, bench
    samples = {row["run"] for row in rows if "_sample_" in row["run"]}
    assert len(samples) == 20
