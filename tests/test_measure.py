import math
import os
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


def write(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<16}" for name in names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value: .8e}" for value in row) + " \n")
    return str(path)


def options(**changes):
    values = dict(start=0.0, band=0.01, freq=10e3, column=None, upto=150.0, prefix="")
    values.update(changes)
    return SimpleNamespace(**values)


def run(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "malgap.measure", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=env)


@pytest.fixture(autouse=True)
def no_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


# CURVES

TEMPERATURE = np.arange(-40.0, 151.0, 5.0)


def parabola(curvature, vertex=20.0):
    return 1.2 - curvature * (TEMPERATURE - vertex) ** 2


def exponential(tau, start=5e-6, stop=80e-6, initial=0.0, final=1.2, step=10e-9):
    time = np.arange(0.0, stop + step / 2, step)
    vref = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, vref


FREQUENCY = 10.0 ** np.arange(1.0, 7.01, 0.05)


def zero_response(gain, zero):
    return gain * np.sqrt(1 + (FREQUENCY / zero) ** 2)


# TEMPERATURE COEFFICIENT

def test_tc_parabola():
    # vertex at 20 C: maximum 1.2 V there, minimum at 150 C, 1.2 - 1e-6 * 130^2 = 1.1831 V
    figures = measure.tc(TEMPERATURE, parabola(1e-6))
    expected = (1.2 - 1.1831) / ((1.2 + 1.1831) / 2 * 190) * 1e6
    assert figures["tc_ppm"] == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(74.648, abs=1e-3)
    assert figures["vref_min_v"] == pytest.approx(1.1831, abs=1e-12)
    assert figures["vref_max_v"] == pytest.approx(1.2, abs=1e-12)


def test_tc_command_line(tmp_path):
    path = write(tmp_path / "tc.dat", ["temp-sweep", "v(vref)"], [TEMPERATURE, parabola(1e-6)])
    result = run("tc", path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["tc_ppm"]) == pytest.approx(74.648, abs=1e-3)


def test_tc_run_folder(tmp_path, monkeypatch):
    write(tmp_path / "tc.dat", ["temp-sweep", "v(vref)"], [TEMPERATURE, parabola(1e-6)])
    result = run("tc", "tc.dat", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert "tc_ppm = 74.648" in result.stdout


def test_tc_up_to_125():
    # same parabola, range cut at 125 C: minimum 1.2 - 1e-6 * 105^2 = 1.188975 V at 125 C
    figures = measure.tc(TEMPERATURE, parabola(1e-6), high=125.0)
    expected = (1.2 - 1.188975) / ((1.2 + 1.188975) / 2 * 165) * 1e6
    assert figures["tc_ppm"] == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(55.939, abs=1e-3)
    assert figures["vref_min_v"] == pytest.approx(1.188975, abs=1e-12)


def test_tc_up_to_command_line(tmp_path):
    path = write(tmp_path / "tc.dat", ["temp-sweep", "v(vref)"], [TEMPERATURE, parabola(1e-6)])
    result = run("tc", path, "--upto", "125", "--prefix", "to125")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(lines) == {"to125_tc_ppm", "to125_vref_min_v", "to125_vref_max_v"}
    assert float(lines["to125_tc_ppm"]) == pytest.approx(55.939, abs=1e-3)


@pytest.mark.parametrize("high", [-40.0, -60.0, 175.0])
def test_tc_upper_end_outside_range_fails(high):
    with pytest.raises(MeasureError, match="upper temperature"):
        measure.tc(TEMPERATURE, parabola(1e-6), high=high)


def test_tc_sweep_short_of_upper_end_fails():
    temperature = np.arange(-40.0, 121.0, 5.0)
    with pytest.raises(MeasureError, match="span"):
        measure.tc(temperature, np.full(len(temperature), 1.2), high=125.0)


@pytest.mark.parametrize("temperature", [np.arange(-40.0, 126.0, 5.0), np.arange(-25.0, 151.0, 5.0)])
def test_tc_short_sweep_fails(temperature):
    with pytest.raises(MeasureError, match="span"):
        measure.tc(temperature, np.full(len(temperature), 1.2))


@pytest.mark.parametrize("value", [0.0, 1.45, 0.98])
def test_tc_point_out_of_range_fails(value):
    vref = parabola(1e-6)
    vref[7] = value
    with pytest.raises(MeasureError, match="working range"):
        measure.tc(TEMPERATURE, vref)


def test_tc_too_few_points_fails():
    with pytest.raises(MeasureError, match="points"):
        measure.tc(np.array([-40.0, 55.0, 100.0, 150.0]), np.array([1.2, 1.201, 1.2, 1.199]))


# SETTLING

def test_settle_exponential():
    time, vref = exponential(2e-6)
    figures = measure.settle(time, vref, 5e-6)
    assert figures["settle_us"] == pytest.approx(2 * math.log(100), abs=2e-3)
    assert figures["peak_v"] == pytest.approx(1.2, abs=1e-9)


def test_settle_from_above():
    # starts 10% high: 0.12 * exp(-t / tau) meets the 12 mV band at tau * ln(10)
    time, vref = exponential(3e-6, initial=1.32)
    figures = measure.settle(time, vref, 5e-6)
    assert figures["settle_us"] == pytest.approx(3 * math.log(10), abs=2e-3)
    assert figures["peak_v"] == pytest.approx(1.32, abs=1e-9)


def test_settle_takes_last_excursion():
    # a 30 mV glitch held to 31 us, back to 1.2 V by 31.3 us: it leaves the 12 mV band at 31.18 us
    time, vref = exponential(2e-6)
    glitch = np.interp(time, [30e-6, 30.01e-6, 31e-6, 31.3e-6], [0.0, 0.03, 0.03, 0.0])
    figures = measure.settle(time, vref + glitch, 5e-6)
    assert figures["settle_us"] == pytest.approx(31.18 - 5, abs=1e-4)
    assert figures["peak_v"] == pytest.approx(1.23, abs=1e-5)


def test_settle_band_option():
    time, vref = exponential(2e-6)
    figures = measure.settle(time, vref, 5e-6, band=0.001)
    assert figures["settle_us"] == pytest.approx(2 * math.log(1000), abs=2e-3)


def test_settle_command_line(tmp_path):
    time, vref = exponential(2e-6)
    path = write(tmp_path / "wake.dat", ["time", "v(vref)"], [time, vref])
    result = run("settle", path, "--start", "5e-6", "--band", "0.01")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["settle_us"]) == pytest.approx(9.2103, abs=2e-3)


def test_settle_never_started_fails():
    time = np.arange(0.0, 80e-6, 10e-9)
    with pytest.raises(MeasureError, match="final value"):
        measure.settle(time, np.zeros(len(time)), 5e-6)


def test_settle_late_step_fails():
    # the window mean lands in range, but VREF still moves 22 mV inside the last 10 us
    time, vref = exponential(0.5e-6, start=68e-6)
    assert 1.164 < np.mean(vref[time >= 70e-6]) < 1.236
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle(time, vref, 5e-6)


def test_settle_step_in_final_window_fails():
    time, vref = exponential(0.5e-6, start=74e-6)
    with pytest.raises(MeasureError):
        measure.settle(time, vref, 5e-6)


def test_settle_short_run_fails():
    time, vref = exponential(2e-6, stop=50e-6)
    with pytest.raises(MeasureError, match="60 us"):
        measure.settle(time, vref, 5e-6)


def test_settle_in_band_at_start_fails():
    time, vref = exponential(2e-6, initial=1.2)
    with pytest.raises(MeasureError, match="already within the band"):
        measure.settle(time, vref, 5e-6)


def test_settle_start_outside_run_fails():
    time, vref = exponential(2e-6)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.settle(time, vref, 75e-6)


# SUPPLY REJECTION

def test_psrr_single_zero():
    # 1e-4 * sqrt(1 + 10^2) at 10 kHz: 80 - 10 log10(101) dB
    figures = measure.psrr(FREQUENCY, zero_response(1e-4, 1e3))
    assert figures["psrr_db"] == pytest.approx(80 - 10 * math.log10(101), abs=1e-6)
    assert figures["psrr_db"] == pytest.approx(59.957, abs=1e-3)


def test_psrr_interpolates_in_log_frequency():
    # 20 dB a decade is a straight line in log frequency, so 4 kHz between grid points is exact
    frequency = 10.0 ** np.arange(1.0, 7.01, 1.0)
    figures = measure.psrr(frequency, 1e-3 * frequency / 1e3, at=4e3)
    assert figures["psrr_db"] == pytest.approx(60 - 20 * math.log10(4), abs=1e-9)


def test_psrr_command_line(tmp_path):
    path = write(tmp_path / "psrr.dat", ["frequency", "h"], [FREQUENCY, zero_response(1e-4, 1e3)])
    result = run("psrr", path, "--freq", "10e3")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "psrr_db = 59.9568"


def test_psrr_frequency_outside_sweep_fails():
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.psrr(FREQUENCY[FREQUENCY < 5e3], zero_response(1e-4, 1e3)[FREQUENCY < 5e3])


@pytest.mark.parametrize("value", [0.0, -1e-3])
def test_psrr_non_positive_magnitude_fails(value):
    magnitude = zero_response(1e-4, 1e3)
    magnitude[40] = value
    with pytest.raises(MeasureError, match="not positive"):
        measure.psrr(FREQUENCY, magnitude)


# WORST CASE

def test_worst_both_orders():
    sense = {"settle_us": +1, "psrr_db": -1}
    first = {"settle_us": 9.0, "psrr_db": 52.0}
    second = {"settle_us": 14.0, "psrr_db": 47.0}
    for results in ([first, second], [second, first]):
        assert measure.worst(results, sense) == {"settle_us": 14.0, "psrr_db": 47.0}


def test_tc_worst_over_files(tmp_path):
    gentle = write(tmp_path / "gentle.dat", ["temp-sweep", "v(vref)"], [TEMPERATURE, parabola(1e-6)])
    steep = write(tmp_path / "steep.dat", ["temp-sweep", "v(vref)"], [TEMPERATURE, parabola(2e-6)])
    expected = measure.tc(TEMPERATURE, parabola(2e-6))["tc_ppm"]
    assert expected > 140
    for paths in ([gentle, steep], [steep, gentle]):
        figures = measure.measure("tc", paths, options())
        assert figures["tc_ppm"] == pytest.approx(expected, rel=1e-9)
        assert figures["vref_min_v"] == pytest.approx(1.2 - 2e-6 * 130**2, abs=1e-12)


def test_settle_worst_over_columns(tmp_path):
    time, fast = exponential(2e-6)
    _, slow = exponential(3e-6)
    for order in ([fast, slow], [slow, fast]):
        path = write(tmp_path / "wake.dat", ["time", "a", "b"], [time, *order])
        figures = measure.measure("settle", [path], options(start=5e-6))
        assert figures["settle_us"] == pytest.approx(3 * math.log(100), abs=2e-3)


def test_settle_column_option(tmp_path):
    time, fast = exponential(2e-6)
    _, slow = exponential(3e-6)
    path = write(tmp_path / "wake.dat", ["time", "v(vref)", "v(other)"], [time, fast, slow])
    figures = measure.measure("settle", [path], options(start=5e-6, column="v(vref)"))
    assert figures["settle_us"] == pytest.approx(2 * math.log(100), abs=2e-3)


def test_psrr_worst_over_columns(tmp_path):
    good, poor = zero_response(1e-5, 1e3), zero_response(1e-4, 1e3)
    for order in ([good, poor], [poor, good]):
        path = write(tmp_path / "psrr.dat", ["frequency", "a", "b"], [FREQUENCY, *order])
        figures = measure.measure("psrr", [path], options())
        assert figures["psrr_db"] == pytest.approx(80 - 10 * math.log10(101), abs=1e-6)


# BROKEN INPUT

def good_tc_text():
    rows = "".join(f" {t: .8e}  {v: .8e} \n" for t, v in zip(TEMPERATURE, parabola(1e-6)))
    return " temp-sweep       v(vref)         \n" + rows


BROKEN = {
    "empty": "",
    "header only": " temp-sweep       v(vref)         \n",
    "garbled line": good_tc_text().replace(" 5.00000000e+00", " 5.0000x000e+00"),
    "nan": good_tc_text().replace(" 1.18310000e+00", " nan"),
    "missing field": good_tc_text().replace(" 1.18310000e+00", ""),
    "extra field": good_tc_text().replace(" 1.18310000e+00", " 1.18310000e+00 1.2"),
    "cut short": good_tc_text()[:-20],
    "no vref column": "".join(line.split()[0] + "\n" for line in good_tc_text().splitlines()),
    "wrong scale": good_tc_text().replace("temp-sweep", "time"),
    "no header": good_tc_text().split("\n", 1)[1],
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_input_fails(tmp_path, case):
    assert " 1.18310000e+00" in good_tc_text()
    path = tmp_path / "tc.dat"
    path.write_text(BROKEN[case])
    with pytest.raises(MeasureError):
        measure.measure("tc", [str(path)], options())
    result = run("tc", str(path))
    assert result.returncode != 0
    assert result.stderr.startswith("error:")
    assert result.stdout == ""


def test_good_text_passes(tmp_path):
    path = tmp_path / "tc.dat"
    path.write_text(good_tc_text())
    assert measure.measure("tc", [str(path)], options())["tc_ppm"] == pytest.approx(74.648, abs=1e-3)


def test_missing_file_fails(tmp_path):
    result = run("tc", str(tmp_path / "absent.dat"))
    assert result.returncode != 0
    assert result.stderr.startswith("error:")


def test_truncated_ngspice_output_fails():
    result = run("psrr", str(CASES / "psrr_truncated.dat"), "--freq", "3e3")
    assert result.returncode != 0
    assert "cut short" in result.stderr


def test_one_bad_file_fails_the_pick(tmp_path):
    good = write(tmp_path / "good.dat", ["temp-sweep", "v(vref)"], [TEMPERATURE, parabola(1e-6)])
    stalled = parabola(1e-6)
    stalled[3] = 0.0
    bad = write(tmp_path / "bad.dat", ["temp-sweep", "v(vref)"], [TEMPERATURE, stalled])
    for paths in ([good, bad], [bad, good]):
        result = run("tc", *paths)
        assert result.returncode != 0
        assert result.stdout == ""


def test_unknown_kind_fails(tmp_path):
    result = run("noise", str(tmp_path / "x.dat"))
    assert result.returncode != 0
    assert result.stderr.startswith("error:")
