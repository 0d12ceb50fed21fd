from pathlib import Path

import matplotlib
import numpy as np
import pytest

from malgap import curves
from malgap.curves import CurveError

CORNERS = curves.CORNERS
TEMPERATURE = np.array([-40.0, -20, 0, 20, 40, 60, 80, 100, 125, 150])
STAMP = "drawn by a test"


def wrdata(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<16}" for name in names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value: .10e}" for value in row) + " \n")
    return path


def run_folder(root, drawn=("malgap_core", "malgap_amp"), schematic=("malgap_bias", "malgap_out")):
    (root / "netlists").mkdir(parents=True, exist_ok=True)
    for name in drawn:
        (root / "netlists" / f"{name}.spice").write_text("* extracted\n")
    for name in schematic:
        (root / "netlists" / f"{name}.schematic.spice").write_text("* schematic\n")
    return root


def tc_runs(root, offset=0.0):
    run_folder(root)
    for index, corner in enumerate(CORNERS):
        # ss_cold and ss_hot share one curve, as the tc bench makes them
        shift = {"ss_hot": CORNERS.index("ss_cold")}.get(corner, index)
        vref = 1.2 + offset + 1e-3 * shift - 1e-7 * (TEMPERATURE - 60) ** 2
        wrdata(root / "spec" / "tc" / corner / "tc.dat", ["temperature", "vref"], [TEMPERATURE, vref])
    return root


def lines(figure, axis=0):
    return {line.get_label(): line for line in figure.axes[axis].get_lines()}


# SOURCE AND NAMES

def test_source_names_drawn_and_schematic_blocks(tmp_path):
    assert curves.source(run_folder(tmp_path / "a")) == "core and amplifier extracted, other blocks schematic"
    assert curves.source(run_folder(tmp_path / "b", drawn=())) == "schematic"


def test_source_without_netlists_fails(tmp_path):
    with pytest.raises(CurveError, match="no netlist"):
        curves.source(tmp_path)


def test_folder_follows_signoffs_naming(tmp_path):
    assert curves.folder(tmp_path, "psrr", "ss_hot", cload="20p", iload="20u") == \
        tmp_path / "spec" / "psrr" / "ss_hot_cload_20p_iload_20u"


def test_printed_figure(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("settle_us = 12.5\npeak_v = 1.2\n")
    assert curves.printed(log, "settle_us") == 12.5
    log.write_text("peak_v = 1.2\n")
    with pytest.raises(CurveError, match="0 lines 'settle_us"):
        curves.printed(log, "settle_us")
    log.write_text("settle_us = 1\nsettle_us = 2\n")
    with pytest.raises(CurveError, match="2 lines"):
        curves.printed(log, "settle_us")


# VREF OVER TEMPERATURE

def test_vref_temperature_draws_each_corner_once(tmp_path):
    figure = curves.vref_temperature(tc_runs(tmp_path / "x"), tc_runs(tmp_path / "s", offset=2e-3), STAMP)
    drawn = lines(figure)
    # identical curves share a line and a label
    assert "ss_cold, ss_hot, extracted" in drawn and "ss_cold, ss_hot, schematic" in drawn
    assert len(drawn) == 8
    tt = drawn["tt, schematic"]
    assert np.allclose(tt.get_xdata(), TEMPERATURE)
    assert tt.get_ydata()[TEMPERATURE.tolist().index(60)] == pytest.approx(1.202)
    assert figure.get_size_inches() * figure.dpi == pytest.approx([800, 500])
    matplotlib.pyplot.close(figure)


def test_vref_temperature_fails_on_a_missing_corner(tmp_path):
    extracted = tc_runs(tmp_path / "x")
    schematic = tc_runs(tmp_path / "s")
    (schematic / "spec" / "tc" / "ff_hot" / "tc.dat").unlink()
    with pytest.raises(CurveError, match="ff_hot/tc.dat: no such file"):
        curves.vref_temperature(extracted, schematic, STAMP)


def test_vref_temperature_fails_on_a_garbled_line(tmp_path):
    extracted = tc_runs(tmp_path / "x")
    path = extracted / "spec" / "tc" / "tt" / "tc.dat"
    path.write_text(path.read_text().replace("1.2", "1.2x", 1))
    with pytest.raises(CurveError, match="not a number"):
        curves.vref_temperature(extracted, tc_runs(tmp_path / "s"), STAMP)


# SUPPLY REJECTION

def psrr_runs(tmp_path, column):
    """A run folder whose psrr benches all write a supply gain of 1e-3 under the given column name."""
    run = run_folder(tmp_path)
    frequency = 10.0 ** np.arange(2, 7.01, 0.5)
    for corner in CORNERS:
        for cload in ("2p", "20p"):
            wrdata(curves.folder(run, "psrr", corner, cload=cload, iload="20u") / "psrr.dat",
                   ["frequency", column], [frequency, np.full_like(frequency, 1e-3)])
    return run


def test_psrr_in_decibels(tmp_path):
    run = psrr_runs(tmp_path, "psrr_gain")
    figure = curves.psrr(run, STAMP)
    assert np.allclose(lines(figure)["ss_hot, 20 pF"].get_ydata(), 60.0)
    matplotlib.pyplot.close(figure)


def test_psrr_fails_on_a_missing_column(tmp_path):
    run = psrr_runs(tmp_path, "gain")
    with pytest.raises(CurveError, match="no column psrr_gain"):
        curves.psrr(run, STAMP)


# STEPS

def step_runs(run, worst):
    time = np.arange(0.0, 120e-6, 50e-9)
    for corner in CORNERS:
        for cload in ("2p", "20p"):
            size = 0.05 if (corner, cload) == worst else 0.01
            vref = 1.2 - size * np.exp(-(time - 40e-6) / 1e-6) * (time > 40e-6)
            load = 20e-6 * ((time > 40e-6) & (time < 80e-6))
            wrdata(curves.folder(run, "load_step", corner, cload=cload) / "load_step.dat",
                   ["time", "v(vref)", "i(vload)"], [time, vref, load])
    return run


def test_load_step_shows_tt_and_the_worst_corner(tmp_path):
    figure = curves.load_step(step_runs(run_folder(tmp_path), ("ff_cold", "20p")), STAMP)
    assert sorted(lines(figure)) == ["ff_cold", "tt"]
    assert "20 pF" in figure._suptitle.get_text()
    # the first sample after the step, 50 ns in, of a 50 mV drop that decays in 1 us
    assert min(lines(figure)["ff_cold"].get_ydata()) == pytest.approx(1.2 - 0.05 * np.exp(-0.05), abs=1e-4)
    assert min(lines(figure)["tt"].get_ydata()) == pytest.approx(1.2 - 0.01 * np.exp(-0.05), abs=1e-4)
    matplotlib.pyplot.close(figure)


# WAKE-UP

def wake_runs(run, bench="wake_pd"):
    time = np.arange(0.0, 90e-6, 20e-9)
    for corner in CORNERS:
        where = curves.folder(run, bench, corner, cload="20p")
        wrdata(where / "wake.dat", ["time", "v(vref)"], [time, 1.2 * (time > 25e-6)])
        wrdata(where / "startup.dat", ["time", "v(xdut.kick)", "v(xdut.xstartup.sense)"],
               [time, 0.5 * (time > 21e-6), 3.3 * (time < 24e-6)])
        (where / "post.log").write_text("settle_us = 5\npeak_v = 1.2\n")
    return run


def test_wake_pd_times_from_release(tmp_path):
    figure = curves.wake_pd(wake_runs(run_folder(tmp_path)), STAMP)
    vref = lines(figure)["tt, within 1% at 5.0 us"]
    assert vref.get_xdata()[0] == pytest.approx(-20.0)
    assert len(figure.axes[1].get_lines()) == 2 * len(CORNERS) + 2
    matplotlib.pyplot.close(figure)


def test_wake_fails_without_the_startup_file(tmp_path):
    run = wake_runs(run_folder(tmp_path), "wake_ramp")
    (curves.folder(run, "wake_ramp", "ss_cold", cload="20p") / "startup.dat").unlink()
    with pytest.raises(CurveError, match="startup.dat: no such file"):
        curves.wake_ramp(run, STAMP)


# MODEL

def model_runs(run, header="temperature vref_transistors vref_model"):
    for corner in CORNERS:
        path = curves.folder(run, "model", corner) / "model.dat"
        path.parent.mkdir(parents=True, exist_ok=True)
        rows = [f"{t:g} {1.2:.6f} {1.2 + 1e-3:.6f}" for t in TEMPERATURE]
        path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return run


def test_model_difference_in_millivolts(tmp_path):
    figure = curves.model(model_runs(run_folder(tmp_path)), STAMP)
    difference = figure.axes[1].get_lines()[0]
    assert np.allclose(difference.get_ydata(), 1.0)
    matplotlib.pyplot.close(figure)


def test_model_fails_on_another_header(tmp_path):
    with pytest.raises(CurveError, match="expected 'temperature vref_transistors vref_model'"):
        curves.model(model_runs(run_folder(tmp_path), "temperature vref vref_model"), STAMP)


def test_model_fails_on_a_short_line(tmp_path):
    run = model_runs(run_folder(tmp_path))
    path = curves.folder(run, "model", "ff_cold") / "model.dat"
    path.write_text(path.read_text().replace(" 1.201000\n", "\n", 1))
    with pytest.raises(CurveError, match="2 fields, header has 3"):
        curves.model(run, STAMP)


# COMMAND LINE

def test_command_line_writes_only_what_it_can_draw(tmp_path, capsys):
    run = model_runs(run_folder(tmp_path / "run"))
    out = tmp_path / "doc"
    out.mkdir()
    assert curves.main(["model", "noise", "--run", str(run), "--out", str(out)]) == 1
    assert sorted(path.name for path in out.iterdir()) == ["model.png"]
    error = capsys.readouterr().err
    assert "noise.png:" in error and "noise_density.dat: no such file" in error
    assert (out / "model.png").stat().st_size < 100_000
    assert (out / "model.png").read_bytes()[16:24] == (800).to_bytes(4, "big") + (500).to_bytes(4, "big")


def test_command_line_rejects_an_unknown_figure(tmp_path):
    assert curves.main(["bode", "--out", str(tmp_path)]) == 2
    assert list(Path(tmp_path).iterdir()) == []
