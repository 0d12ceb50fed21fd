from pathlib import Path

import numpy as np
import pytest

from malgap import measure, settled
from malgap.measure import MeasureError

CORNERS = sorted(measure.CORNER_VREF)


def power_up(final, time_constant=2e-6, stop=70e-6):
    time = np.linspace(0, stop, 3501)
    return time, final * (1 - np.exp(-time / time_constant))


def flat(level, stop=70e-6):
    time = np.linspace(0, stop, 3501)
    return time, np.full_like(time, level)


def step(level_before, level_after, at=60.1e-6, stop=100e-6):
    time = np.linspace(0, stop, 5001)
    return time, np.where(time < at, level_before, level_after)


@pytest.fixture
def corner(monkeypatch):
    def set_corner(name):
        if name is None:
            monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
        else:
            monkeypatch.setenv("SIGNOFF_CORNER", name)
    return set_corner


# BANDS

def test_bands_hold_their_nominal_and_refuse_the_false_states():
    for name in CORNERS:
        low, high = measure.settled_band(name)
        nominal, sigma = measure.CORNER_VREF[name]
        assert low == pytest.approx(nominal - 6 * sigma) and high == pytest.approx(nominal + 6 * sigma)
        assert 0.95 < low < 1.164 and 1.236 < high < 1.30


def test_ss_hot_band_is_about_1p13_to_1p29():
    low, high = measure.settled_band("ss_hot")
    assert low == pytest.approx(1.132, abs=2e-3) and high == pytest.approx(1.284, abs=2e-3)


def test_no_corner_keeps_the_specification_band(corner):
    corner(None)
    assert measure.settled_band() == measure.VREF_FINAL_RANGE


def test_unknown_corner_takes_the_union():
    low, high = measure.settled_band("nokit_corner")
    assert low == min(measure.settled_band(name)[0] for name in CORNERS)
    assert high == max(measure.settled_band(name)[1] for name in CORNERS)
    assert high < 1.30


# SETTLING

def test_sample_at_1p2398_settles_at_ss_hot(corner):
    corner("ss_hot")
    result = measure.settle(*power_up(1.2398), start=0.0)
    assert result["settle_us"] == pytest.approx(2e-6 * np.log(100) * 1e6, rel=0.02)


def test_sample_at_1p2398_refused_without_a_corner(corner):
    corner(None)
    with pytest.raises(MeasureError, match="settled band"):
        measure.settle(*power_up(1.2398), start=0.0)


@pytest.mark.parametrize("name", CORNERS)
@pytest.mark.parametrize("level", [0.95, 1.30, 0.0])
def test_false_states_fail_to_settle(corner, name, level):
    """The detector's hold (0.95 V), a 1.30 V plateau and a dead circuit (0 V), reached by a real rise."""
    corner(name)
    time, vref = power_up(level) if level else flat(0.0)
    with pytest.raises(MeasureError):
        measure.settle(time, vref, start=0.0)


@pytest.mark.parametrize("name", CORNERS)
@pytest.mark.parametrize("level", [0.95, 1.30, 0.0])
def test_false_states_fail_in_recovery(corner, name, level):
    corner(name)
    nominal = measure.CORNER_VREF[name][0]
    with pytest.raises(MeasureError, match="settled band"):
        measure.recover(*step(level, nominal), start=60e-6)
    with pytest.raises(MeasureError, match="settled band"):
        measure.recover(*step(nominal, level), start=60e-6)


def test_recovery_inside_the_corner_band(corner):
    corner("ss_hot")
    result = measure.recover(*step(1.2398, 1.2000), start=60e-6)
    assert result["deviation_mv"] == pytest.approx(-39.8, abs=1e-6)


# THE SMALL-SIGNAL RUNS' POWER-UP

def settled_power_up(path, final, starved=0.0):
    time = np.linspace(0, settled.POWER_UP_STOP, 501)
    vref = final * (1 - np.exp(-time / 2e-6))
    Path(path).write_text(" time v(vref) v(xdut.starved)\n"
                          + "".join(f" {t:.10e} {v:.10e} {starved:.3e}\n" for t, v in zip(time, vref)))


@pytest.mark.parametrize("name", CORNERS)
@pytest.mark.parametrize("level", [0.95, 1.30, 0.0, -0.355])
def test_false_states_fail_the_power_up(tmp_path, corner, name, level):
    """The detector's hold (0.95 V), a 1.30 V plateau, a dead circuit and the zero-current state."""
    corner(name)
    settled_power_up(tmp_path / "power_up.dat", level)
    with pytest.raises(settled.SettleError, match="settled band"):
        settled.check_power_up(tmp_path / "power_up.dat")


def test_power_up_at_1p2398_accepted_at_ss_hot_only(tmp_path, corner):
    settled_power_up(tmp_path / "power_up.dat", 1.2398)
    corner("ss_hot")
    assert settled.check_power_up(tmp_path / "power_up.dat") == pytest.approx(1.2398, abs=1e-6)
    corner("tt")
    assert settled.check_power_up(tmp_path / "power_up.dat") == pytest.approx(1.2398, abs=1e-6)
    corner(None)
    with pytest.raises(settled.SettleError, match="settled band"):
        settled.check_power_up(tmp_path / "power_up.dat")


def test_the_latched_detectors_level_inside_the_band_fails_by_starved(tmp_path, corner):
    """1.179 V lies in ss_hot's band: STARVED high is what refuses it."""
    corner("ss_hot")
    settled_power_up(tmp_path / "power_up.dat", 1.179, starved=2.7)
    with pytest.raises(settled.SettleError, match="STARVED"):
        settled.check_power_up(tmp_path / "power_up.dat")
