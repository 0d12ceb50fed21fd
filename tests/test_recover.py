import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from malgap import measure
from malgap.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

STEP = 60e-6
LOAD = ("i(vload)", 0.0, 20e-6)


@pytest.fixture(autouse=True)
def no_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


def write(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<16}" for name in names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value: .10e}" for value in row) + " \n")
    return str(path)


def options(**changes):
    values = dict(start=STEP, stop=None, band=0.01, column=None, stimulus=None, levels=None, prefix="")
    values.update(changes)
    return SimpleNamespace(**values)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "malgap.measure", "recover", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# CURVES

def response(jump, tau, before=1.2, final=1.2, start=STEP, stop=150e-6, step=10e-9):
    """Flat at before up to the step, then a jump to final + jump that decays with tau."""
    time = np.arange(0.0, stop + step / 2, step)
    vref = np.where(time <= start, before, final + jump * np.exp(-(time - start) / tau))
    return time, vref


def first(jump, tau, step=10e-9):
    """The response's first sample after the step, one time step into the decay."""
    return jump * math.exp(-step / tau)


def load(time, start=STEP, low=0.0, high=20e-6, edge=100e-9):
    return np.interp(time, [start, start + edge], [low, high])


def glitch(time, depth, start=61e-6, held=62e-6, back=62.3e-6):
    return np.interp(time, [start, start + 0.1e-6, held, back], [0.0, depth, depth, 0.0])


# RECOVERY TIME AND EXCURSION

def test_dip():
    # 60 mV below, tau 2 us: 60 exp(-t / tau) meets the 12 mV band at tau ln 5
    time, vref = response(-0.06, 2e-6)
    figures = measure.recover(time, vref, STEP)
    assert 2 * math.log(5) == pytest.approx(3.2189, abs=1e-4)
    assert figures["settle_us"] == pytest.approx(2 * math.log(5), abs=2e-3)
    assert figures["low_v"] == pytest.approx(1.2 + first(-0.06, 2e-6), abs=1e-9)
    assert figures["low_v"] == pytest.approx(1.14, abs=5e-4)
    assert figures["high_v"] == pytest.approx(1.2, abs=1e-9)
    assert figures["deviation_mv"] == pytest.approx(first(-60.0, 2e-6), abs=1e-6)


def test_bump():
    time, vref = response(0.06, 3e-6)
    figures = measure.recover(time, vref, STEP)
    assert figures["settle_us"] == pytest.approx(3 * math.log(5), abs=2e-3)
    assert figures["low_v"] == pytest.approx(1.2, abs=1e-9)
    assert figures["high_v"] == pytest.approx(1.2 + first(0.06, 3e-6), abs=1e-9)
    assert figures["deviation_mv"] == pytest.approx(first(60.0, 3e-6), abs=1e-6)
    assert figures["deviation_mv"] == pytest.approx(60.0, abs=0.5)


def test_band_is_around_final_value_and_excursion_from_value_before():
    # 1.20 V before, 1.19 V after: the bump is 40 mV above the final value but 30 mV above the
    # value before; the band is 11.9 mV about 1.19 V
    time, vref = response(0.04, 2e-6, before=1.2, final=1.19)
    figures = measure.recover(time, vref, STEP)
    assert figures["settle_us"] == pytest.approx(2 * math.log(40 / 11.9), abs=2e-3)
    assert figures["deviation_mv"] == pytest.approx(first(40.0, 2e-6) - 10.0, abs=1e-6)
    assert figures["high_v"] == pytest.approx(1.19 + first(0.04, 2e-6), abs=1e-9)


def test_in_band_at_step_then_late_glitch():
    # inside the band at the step, a 30 mV dip from 61 us back by 62.3 us leaves the band at 62.18 us
    time, vref = response(0.0, 1e-6)
    figures = measure.recover(time, vref + glitch(time, -0.03), STEP)
    assert figures["settle_us"] == pytest.approx(62.18 - 60, abs=1e-4)
    assert figures["low_v"] == pytest.approx(1.17, abs=1e-6)
    assert figures["deviation_mv"] == pytest.approx(-30.0, abs=1e-3)


def test_band_option():
    time, vref = response(-0.06, 2e-6)
    figures = measure.recover(time, vref, STEP, band=0.001)
    assert figures["settle_us"] == pytest.approx(2 * math.log(50), abs=2e-3)


def test_stop_ends_the_window():
    # a second step at 100 us lies after the window, so neither figure sees it
    time, vref = response(-0.06, 2e-6)
    vref = vref + np.where(time > 100e-6, 0.05, 0.0)
    figures = measure.recover(time, vref, STEP, stop=100e-6)
    assert figures["settle_us"] == pytest.approx(2 * math.log(5), abs=2e-3)
    assert figures["high_v"] == pytest.approx(1.2, abs=1e-9)


# NEVER OUT OF THE BAND

def test_never_leaves_band_with_stimulus_is_zero():
    time, vref = response(-0.005, 2e-6)
    figures = measure.recover(time, vref, STEP, stimulus=load(time), levels=(0.0, 20e-6))
    assert figures["settle_us"] == 0.0
    assert figures["deviation_mv"] == pytest.approx(first(-5.0, 2e-6), abs=1e-6)
    assert figures["low_v"] == pytest.approx(1.2 + first(-0.005, 2e-6), abs=1e-9)


def test_never_leaves_band_without_stimulus_fails():
    time, vref = response(-0.005, 2e-6)
    with pytest.raises(MeasureError, match="never leaves the band"):
        measure.recover(time, vref, STEP)


def test_stimulus_checked_when_vref_leaves_band():
    time, vref = response(-0.06, 2e-6)
    figures = measure.recover(time, vref, STEP, stimulus=load(time), levels=(0.0, 20e-6))
    assert figures["settle_us"] == pytest.approx(2 * math.log(5), abs=2e-3)
    with pytest.raises(MeasureError, match="did not happen as stated"):
        measure.recover(time, vref, STEP, stimulus=np.zeros(len(time)), levels=(0.0, 20e-6))


@pytest.mark.parametrize("stimulus, levels", [
    ("flat", (0.0, 20e-6)),
    ("up", (20e-6, 0.0)),
    ("down", (0.0, 20e-6)),
    ("late", (0.0, 20e-6)),
    ("early", (0.0, 20e-6)),
    ("delayed", (0.0, 20e-6)),
    ("half", (0.0, 20e-6)),
])
def test_stimulus_that_contradicts_levels_fails(stimulus, levels):
    time, vref = response(-0.005, 2e-6)
    made = {
        "flat": np.zeros(len(time)),
        "up": load(time),
        "down": load(time, low=20e-6, high=0.0),
        "late": load(time, start=145e-6),
        "early": load(time, start=56e-6),
        "delayed": load(time, start=61.2e-6),
        "half": load(time, high=10e-6),
    }[stimulus]
    with pytest.raises(MeasureError, match="did not happen as stated"):
        measure.recover(time, vref, STEP, stimulus=made, levels=levels)


def test_supply_edge_of_one_microsecond_passes():
    # 2.7 to 3.6 V at 1 V/us is halfway through at 0.45 us
    time, vref = response(-0.005, 2e-6)
    supply = load(time, low=2.7, high=3.6, edge=0.9e-6)
    figures = measure.recover(time, vref, STEP, stimulus=supply, levels=(2.7, 3.6))
    assert figures["settle_us"] == 0.0


def test_equal_levels_fail():
    time, vref = response(-0.005, 2e-6)
    with pytest.raises(MeasureError, match="levels are equal"):
        measure.recover(time, vref, STEP, stimulus=np.zeros(len(time)), levels=(0.0, 0.0))


# WINDOWS AND RUN

def test_short_run_fails():
    time, vref = response(-0.06, 2e-6, stop=85e-6)
    with pytest.raises(MeasureError, match="need 30 us"):
        measure.recover(time, vref, STEP)


def test_short_window_before_next_step_fails():
    time, vref = response(-0.06, 2e-6)
    with pytest.raises(MeasureError, match="need 30 us"):
        measure.recover(time, vref, STEP, stop=80e-6)


@pytest.mark.parametrize("start", [-1e-6, 151e-6, 1e-3])
def test_step_outside_run_fails(start):
    time, vref = response(-0.06, 2e-6)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.recover(time, vref, start)


def test_step_without_window_before_it_fails():
    time, vref = response(-0.06, 2e-6)
    with pytest.raises(MeasureError, match="no 5 us before it"):
        measure.recover(time, vref, 3e-6)


@pytest.mark.parametrize("stop", [200e-6, 50e-6])
def test_stop_outside_run_fails(stop):
    time, vref = response(-0.06, 2e-6)
    with pytest.raises(MeasureError, match="stop"):
        measure.recover(time, vref, STEP, stop=stop)


def test_unflat_final_window_fails():
    # a slow tail, tau 15 us, still moves 3.9 mV in the last 10 us
    time, vref = response(-0.06, 15e-6, stop=100e-6)
    with pytest.raises(MeasureError, match="final 10 us, not settled"):
        measure.recover(time, vref, STEP)


def test_final_value_out_of_range_fails():
    time, vref = response(-0.06, 2e-6, final=1.1)
    with pytest.raises(MeasureError, match="final 10 us is outside"):
        measure.recover(time, vref, STEP)


def test_unflat_window_before_step_fails():
    # the start-up's tail, 5 mV at 57 us, is still moving when the step comes
    time, vref = response(-0.06, 2e-6)
    vref = vref - np.where(time <= STEP, 0.005 * np.exp(-(time - 57e-6) / 2e-6), 0.0)
    with pytest.raises(MeasureError, match="before the step, not settled"):
        measure.recover(time, vref, STEP)


def test_value_before_step_out_of_range_fails():
    time, vref = response(-0.06, 2e-6, before=0.0)
    with pytest.raises(MeasureError, match="before the step is outside"):
        measure.recover(time, vref, STEP)


def test_time_not_increasing_fails():
    time, vref = response(-0.06, 2e-6)
    time[500], time[501] = time[501], time[500]
    with pytest.raises(MeasureError, match="not increasing"):
        measure.recover(time, vref, STEP)


# WORST CASE OVER TRACES

def test_worst_pick_over_columns_both_orders(tmp_path):
    # the dip is deeper, the bump recovers later: 40 exp(-t / 4 us) meets 12 mV at 4 ln(10 / 3)
    time, dip = response(-0.06, 2e-6)
    _, bump = response(0.04, 4e-6)
    for order in ([dip, bump], [bump, dip]):
        path = write(tmp_path / "step.dat", ["time", "a", "b"], [time, *order])
        figures = measure.measure("recover", [path], options())
        assert figures["settle_us"] == pytest.approx(4 * math.log(10 / 3), abs=2e-3)
        assert figures["low_v"] == pytest.approx(1.2 + first(-0.06, 2e-6), abs=1e-9)
        assert figures["high_v"] == pytest.approx(1.2 + first(0.04, 4e-6), abs=1e-9)
        assert figures["deviation_mv"] == pytest.approx(first(-60.0, 2e-6), abs=1e-6)


def test_worst_pick_over_files_both_orders(tmp_path):
    time, dip = response(-0.03, 2e-6)
    _, bump = response(0.05, 3e-6)
    dip_file = write(tmp_path / "dip.dat", ["time", "v(vref)"], [time, dip])
    bump_file = write(tmp_path / "bump.dat", ["time", "v(vref)"], [time, bump])
    for paths in ([dip_file, bump_file], [bump_file, dip_file]):
        figures = measure.measure("recover", paths, options())
        assert figures["settle_us"] == pytest.approx(3 * math.log(5 / 1.2), abs=2e-3)
        assert figures["deviation_mv"] == pytest.approx(first(50.0, 3e-6), abs=1e-6)
        assert figures["low_v"] == pytest.approx(1.2 + first(-0.03, 2e-6), abs=1e-9)


def test_equal_magnitudes_pick_the_same_in_both_orders():
    low, high = {"deviation_mv": -50.0}, {"deviation_mv": 50.0}
    for results in ([low, high], [high, low]):
        assert measure.worst(results, {"deviation_mv": 0}) == {"deviation_mv": 50.0}


def test_stimulus_column_is_not_a_trace(tmp_path):
    time, vref = response(-0.005, 2e-6)
    path = write(tmp_path / "step.dat", ["time", "v(vref)", "i(vload)"], [time, vref, load(time)])
    figures = measure.measure("recover", [path], options(stimulus="i(vload)", levels=(0.0, 20e-6), prefix="up"))
    assert sorted(figures) == ["up_deviation_mv", "up_high_v", "up_low_v", "up_settle_us"]
    assert figures["up_settle_us"] == 0.0
    assert figures["up_low_v"] == pytest.approx(1.2 + first(-0.005, 2e-6), abs=1e-9)
    assert figures["up_high_v"] == pytest.approx(1.2, abs=1e-9)
    assert figures["up_deviation_mv"] == pytest.approx(first(-5.0, 2e-6), abs=1e-6)


# COMMAND LINE

def test_command_line_two_steps(tmp_path):
    # up at 60 us, 40 mV down with tau 1 us; down at 100 us, 30 mV up with tau 2 us
    time = np.arange(0.0, 150e-6 + 5e-9, 10e-9)
    later = np.clip(time - 100e-6, 0.0, None)
    vref = np.where(time <= 60e-6, 1.2, 1.2 - 0.04 * np.exp(-np.clip(time - 60e-6, 0.0, None) / 1e-6))
    vref = np.where(time <= 100e-6, vref, 1.2 + 0.03 * np.exp(-later / 2e-6))
    current = np.interp(time, [60e-6, 60.1e-6, 100e-6, 100.1e-6], [0.0, 20e-6, 20e-6, 0.0])
    path = write(tmp_path / "load_step.dat", ["time", "v(vref)", "i(vload)"], [time, vref, current])
    up = figures_of(run(path, "--stimulus", "i(vload)", "--levels", "0", "20e-6",
                        "--start", "60e-6", "--stop", "100e-6", "--prefix", "up"))
    down = figures_of(run(path, "--stimulus", "i(vload)", "--levels", "20e-6", "0", "--start", "100e-6", "--prefix", "down"))
    assert sorted(up) == ["up_deviation_mv", "up_high_v", "up_low_v", "up_settle_us"]
    assert up["up_settle_us"] == pytest.approx(math.log(40 / 12), abs=2e-3)
    assert up["up_deviation_mv"] == pytest.approx(first(-40.0, 1e-6), abs=1e-3)
    assert up["up_high_v"] == pytest.approx(1.2, abs=1e-5)
    assert down["down_settle_us"] == pytest.approx(2 * math.log(30 / 12), abs=2e-3)
    assert down["down_deviation_mv"] == pytest.approx(first(30.0, 2e-6), abs=1e-3)
    assert down["down_low_v"] == pytest.approx(1.2, abs=1e-5)
    swapped = run(path, "--stimulus", "i(vload)", "--levels", "20e-6", "0", "--start", "60e-6", "--stop", "100e-6")
    assert swapped.returncode != 0
    assert "did not happen as stated" in swapped.stderr


# BROKEN INPUT

def failure(*arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stderr.startswith("error:")
    assert result.stdout == ""
    return result.stderr


def good_text():
    time, vref = response(-0.06, 2e-6, step=100e-9)
    rows = "".join(f" {t:.10e}  {v:.10e} \n" for t, v in zip(time, vref))
    return " time              v(vref)          \n" + rows


BROKEN = {
    "empty": "",
    "header only": " time              v(vref)          \n",
    "garbled number": good_text().replace(" 1.2000000000e+00", " 1.20x0000000e+00", 3),
    "nan": good_text().replace(" 1.2000000000e+00", " nan", 1),
    "missing field": good_text().replace(" 1.2000000000e+00", "", 1),
    "cut short": good_text()[:-20],
    "cut at a line": "".join(good_text().splitlines(keepends=True)[:851]),
    "no vref column": "".join(line.split()[0] + "\n" for line in good_text().splitlines()),
    "wrong scale": good_text().replace("time", "frequency"),
    "binary": "\x00\xff\xfe garbage",
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_input_fails(tmp_path, case):
    path = tmp_path / "step.dat"
    path.write_text(BROKEN[case], encoding="latin-1")
    with pytest.raises(MeasureError):
        measure.measure("recover", [str(path)], options())
    failure(str(path), "--start", "60e-6")


def test_good_text_passes(tmp_path):
    path = tmp_path / "step.dat"
    path.write_text(good_text())
    figures = figures_of(run(str(path), "--start", "60e-6"))
    assert figures["settle_us"] == pytest.approx(2 * math.log(5), abs=2e-3)


def test_missing_file_fails(tmp_path):
    assert "absent.dat" in failure(str(tmp_path / "absent.dat"), "--start", "60e-6")


def test_truncated_ngspice_output_fails():
    message = failure(str(CASES / "recover_truncated.dat"), "--stimulus", "i(vload)", "--levels", "0", "20e-6",
                      "--start", "60e-6")
    assert "cut short" in message


def test_missing_stimulus_column_fails(tmp_path):
    time, vref = response(-0.06, 2e-6)
    path = write(tmp_path / "step.dat", ["time", "v(vref)"], [time, vref])
    assert "no stimulus column" in failure(path, "--stimulus", "i(vload)", "--levels", "0", "20e-6", "--start", "60e-6")


def test_stimulus_without_levels_fails(tmp_path):
    time, vref = response(-0.06, 2e-6)
    path = write(tmp_path / "step.dat", ["time", "v(vref)", "i(vload)"], [time, vref, load(time)])
    assert "--levels" in failure(path, "--stimulus", "i(vload)", "--start", "60e-6")
    assert "--stimulus" in failure(path, "--levels", "0", "20e-6", "--start", "60e-6")


def test_one_bad_file_fails_the_pick(tmp_path):
    time, vref = response(-0.06, 2e-6)
    good = write(tmp_path / "good.dat", ["time", "v(vref)"], [time, vref])
    _, late = response(-0.06, 15e-6, stop=100e-6)
    bad = write(tmp_path / "bad.dat", ["time", "v(vref)"], [time[time <= 100e-6 + 5e-9], late])
    for paths in ([good, bad], [bad, good]):
        failure(*paths, "--start", "60e-6")
