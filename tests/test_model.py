"""The model's equations and readers: known answers, and missing or garbled block output that must fail."""

import numpy as np
import pytest

from malgap import model
from malgap.model import ModelError

KELVIN = np.arange(-40, 151, 5) + 273.15
# coefficients of the size that the core gives at tt: a in V, b in V/K, c in V/K
TYPICAL = np.array([1.1576, 9.21e-4, -1.364e-4])


def test_fit_recovers_known_coefficients():
    volts = TYPICAL[0] + TYPICAL[1] * KELVIN + TYPICAL[2] * KELVIN * np.log(KELVIN)
    assert model.fit(KELVIN, volts) == pytest.approx(TYPICAL, rel=1e-6)


def test_fit_refuses_celsius():
    celsius = KELVIN - 273.15
    with pytest.raises(ModelError, match="kelvin"):
        model.fit(celsius, np.ones_like(celsius))


def test_curve_in_celsius_fed_as_kelvin_is_caught():
    # a designer's slip: the transistor temperatures handed over in Celsius
    transistors = model.curve(TYPICAL, KELVIN)
    with pytest.raises(ModelError, match="kelvin"):
        model.largest_gap_mv(TYPICAL, KELVIN - 273.15, transistors)


def test_sign_flip_of_c_is_caught():
    transistors = model.curve(TYPICAL, KELVIN)
    flipped = TYPICAL * np.array([1, 1, -1])
    assert model.largest_gap_mv(TYPICAL, KELVIN, transistors) == pytest.approx(0, abs=1e-9)
    assert model.largest_gap_mv(flipped, KELVIN, transistors) > 1.5


def test_largest_gap_picks_the_worst_point_in_either_order():
    transistors = model.curve(TYPICAL, KELVIN)
    bumped = transistors.copy()
    bumped[3] += 0.4e-3
    bumped[-2] -= 0.9e-3
    assert model.largest_gap_mv(TYPICAL, KELVIN, bumped) == pytest.approx(0.9)
    assert model.largest_gap_mv(TYPICAL, KELVIN[::-1], bumped[::-1]) == pytest.approx(0.9)


def test_gains_from_resistances():
    k, g = model.gains({"RTOP": 1e3, "RBOT": 4e3, "R1": 6e3, "R3": 2e3})
    assert k == pytest.approx(1.25)
    assert g == pytest.approx(1.25 * 3 + 2 * 0.5)
    with pytest.raises(ModelError, match="RBOT"):
        model.gains({"RTOP": 1e3, "R1": 6e3, "R3": 2e3})


def test_coefficients_combine_linearly():
    vbe1, dvbe, offset = np.array([1.0, 2e-3, -3e-4]), np.array([0.0, 2e-4, 0.0]), np.array([1e-4, 0.0, 0.0])
    assert model.vref_coefficients(vbe1, dvbe, offset, 1.5, 8.0) == pytest.approx([1.5001, 4.6e-3, -4.5e-4])


def test_noise_of_a_flat_density_inside_a_fast_loop():
    frequency = np.logspace(1, 6, 501)
    density = np.full_like(frequency, 10e-9)
    gain = np.full(frequency.shape, 1e9 + 0j)
    # N = 2: 4 * (1e-16 + 0.25e-16) over 1e6 - 10 Hz
    uvrms, _ = model.noise_uvrms(frequency, density, density / 2, gain, 2.0)
    assert uvrms == pytest.approx(np.sqrt(5e-16 * (1e6 - 10)) * 1e6, rel=1e-3)


def test_noise_above_the_loop_crossover_is_cut():
    frequency = np.logspace(1, 6, 501)
    density = np.full_like(frequency, 10e-9)
    # A = 1e5 / (1 + j f / 10 Hz) with N = 10 crosses at 100 kHz: the closed loop passes about
    # pi/2 * 100 kHz of noise bandwidth, not 1 MHz
    uvrms, shaped = model.noise_uvrms(frequency, density, np.zeros_like(density), 1e5 / (1 + 1j * frequency / 10), 10.0)
    assert shaped[0] == pytest.approx(100e-9, rel=1e-3)
    assert uvrms == pytest.approx(100e-9 * np.sqrt(np.pi / 2 * 1e5) * 1e6, rel=0.05)


def test_noise_needs_the_whole_band():
    frequency = np.logspace(1, 5, 401)
    with pytest.raises(ModelError, match="10 Hz to 1 MHz"):
        model.noise_uvrms(frequency, np.ones_like(frequency), np.ones_like(frequency), np.ones_like(frequency), 1.0)


def test_crossover_of_a_single_pole_amplifier():
    frequency = np.logspace(0, 8, 801)
    gain = 1e5 / (1 + 1j * frequency / 10.0)
    # |A| = 10 near 1e5 * 10 / 10 = 100 kHz
    assert model.crossover_hz(frequency, gain, 10.0) == pytest.approx(1e5, rel=0.01)
    with pytest.raises(ModelError, match="cross"):
        model.crossover_hz(frequency, gain, 1e6)


def test_settle_time_of_a_step():
    time = np.linspace(0, 60e-6, 6001)
    current = np.where(time < 25e-6, 0.0, 2e-6)
    assert model.settle_us(time, current, 20e-6) == pytest.approx(5.0, abs=0.02)
    with pytest.raises(ModelError, match="does not come up"):
        model.settle_us(time, np.zeros_like(time), 20e-6)


def test_read_columns(tmp_path):
    path = tmp_path / "core.dat"
    path.write_text(" temp-sweep v(va) v(vref)\n-40 0.71 1.1988\n0 0.65 1.2001\n40 0.59 1.2005\n")
    scale, (vref,) = model.read_columns(path, ["v(vref)"])
    assert list(scale) == [-40, 0, 40]
    assert list(vref) == [1.1988, 1.2001, 1.2005]


@pytest.mark.parametrize("text, message", [
    (None, "was not written"),
    (" temp-sweep v(va)\n-40 0.71\n0 0.65\n40 0.59\n", "no column"),
    (" temp-sweep v(vref)\n-40 1.19\n0 1.20 7\n40 1.20\n", "values for"),
    (" temp-sweep v(vref)\n-40 1.19\n0 abc\n40 1.20\n", "unreadable"),
    (" temp-sweep v(vref)\n-40 1.19\n", "too few"),
    (" temp-sweep v(vref)\n-40 1.19\n0 nan\n40 1.20\n", "not finite"),
])
def test_read_columns_fails_on_missing_or_garbled_output(tmp_path, text, message):
    path = tmp_path / "core.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ModelError, match=message):
        model.read_columns(path, ["v(vref)"])


def test_read_tc_refuses_a_false_operating_point(tmp_path):
    path = tmp_path / "tc.dat"
    path.write_text("temperature vref\n-40 1.19877\n27 0.00128\n150 1.19899\n")
    with pytest.raises(ModelError, match="false operating point"):
        model.read_tc(path)
    path.write_text("temperature vref\n-40 1.19877\n27 1.2005\n150 1.19899\n")
    kelvin, vref = model.read_tc(path)
    assert list(kelvin) == pytest.approx([233.15, 300.15, 423.15])
    path.write_text("vref temperature\n1.19877 -40\n")
    with pytest.raises(ModelError, match="temperature vref"):
        model.read_tc(path)


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /k/cornerMOShv.lib mos_ss\n.lib /k/cornerRES.lib res_wcs\n.lib /k/cornerCAP.lib cap_wcs\n"
                      ".lib /k/cornerHBT.lib hbt_wcs\n.lib /k/cornerDIO.lib dio_ss\n.option seed=1 reltol=1e-4\n")
    text = model.mismatch_header(header, 7)
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and "hbt_wcs_mismatch" in text
    assert "dio_ss\n" in text and "seed=7 reltol" in text
    header.write_text(".lib /k/cornerMOShv.lib mos_ss\n.option reltol=1e-4\n")
    with pytest.raises(ModelError):
        model.mismatch_header(header, 7)


def test_deck_needs_its_header_and_netlist():
    assert '.include "/h.spice"' in model.deck_text("t\n.include HEADER\n.include NETLIST\n.end\n", "x.sp", "/h.spice", "/n.spice")
    with pytest.raises(ModelError, match="NETLIST"):
        model.deck_text("t\n.include HEADER\n.end\n", "x.sp", "/h.spice", "/n.spice")
