import numpy as np
import pytest

from malgap import tcsweep
from malgap.tcsweep import SweepError

GRID = np.arange(-40.0, 150.1, 5.0)


def parabola(celsius):
    return 1.2 - 2e-7 * (celsius - 55.0) ** 2


def write_sweep(path, temperatures, values):
    with open(path, "w") as handle:
        handle.write(" temp-sweep        v(vref)\n")
        for celsius, value in zip(temperatures, values):
            handle.write(f" {celsius: .10e} {value: .10e}\n")
    return path


def halves(start):
    up = GRID[GRID >= start]
    down = GRID[GRID <= start][::-1]
    return (up, parabola(up)), (down, parabola(down))


def starts(offset=0.0, at=None):
    found = {celsius: parabola(celsius) for celsius in tcsweep.START_TEMPERATURES}
    if at is not None:
        found[at] += offset
    return found


# DECKS

@pytest.mark.parametrize("start, first", [(27.0, 25.0), (-40.0, -40.0), (150.0, 150.0)])
def test_sweeps_start_on_the_grid_nearest_the_power_up(start, first):
    control = tcsweep.sweep_control(start)
    assert f"dc temp {first:g} 150 5" in control and f"dc temp {first:g} -40 -5" in control


def test_starts_deck_ramps_the_supply():
    deck = tcsweep.starts_deck("Vsup vsup 0 DC {vdd}\nRsup vsup vdd 1", [-40.0, 150.0])
    assert "Vsup vsup 0 PWL(0 0 10u {vdd})" in deck
    assert "option temp=-40" in deck and 'echo "start_m40 = $&vref_end"' in deck and "option temp=150" in deck
    with pytest.raises(SweepError, match="Vsup"):
        tcsweep.starts_deck("Rsup vsup vdd 1", [150.0])


def test_start_values_read_back_negative_temperatures():
    log = "start_m40 = 1.19877\nnoise\nstart_150 = 1.2001\n"
    assert tcsweep.start_values(log) == {-40.0: 1.19877, 150.0: 1.2001}


# JOINING AND CHECKING

@pytest.mark.parametrize("start", [25.0, -40.0, 150.0])
def test_join_gives_the_grid_in_order(start):
    temperature, vref = tcsweep.join(*halves(start))
    assert np.allclose(temperature, GRID) and np.allclose(vref, parabola(GRID))


def test_join_refuses_a_short_or_split_sweep():
    up, down = halves(25.0)
    with pytest.raises(SweepError, match="holds"):
        tcsweep.join((up[0][:-1], up[1][:-1]), down)
    with pytest.raises(SweepError, match="same point"):
        tcsweep.join((up[0], up[1] + 1e-3), down)


def test_smooth_sweep_passes_with_its_largest_step():
    jump, gap = tcsweep.check(GRID, parabola(GRID), starts())
    assert jump == pytest.approx(np.max(np.abs(np.diff(parabola(GRID)))))
    assert gap == pytest.approx(0.0, abs=5e-6)  # 27 C lies between grid points: the chord of the parabola


@pytest.mark.parametrize("where", [3, 30])
def test_jump_to_a_false_solution_fails(where):
    vref = parabola(GRID)
    vref[where:] -= 5e-3
    with pytest.raises(SweepError, match="jumps"):
        tcsweep.check(GRID, vref, starts())


@pytest.mark.parametrize("at", tcsweep.START_TEMPERATURES)
@pytest.mark.parametrize("offset", [0.8e-3, -0.8e-3])
def test_power_up_away_from_the_sweep_fails(at, offset):
    with pytest.raises(SweepError, match=f"power-up at {at:g} C"):
        tcsweep.check(GRID, parabola(GRID), starts(offset, at))


def test_worst_start_gap_found_in_both_orders():
    found = starts()
    found[-40.0] += 0.1e-3
    found[150.0] -= 0.3e-3
    _, gap = tcsweep.check(GRID, parabola(GRID), found)
    _, gap_reversed = tcsweep.check(GRID, parabola(GRID), dict(reversed(list(found.items()))))
    assert gap == gap_reversed == pytest.approx(0.3e-3)


def test_missing_start_fails():
    found = starts()
    del found[27.0]
    with pytest.raises(SweepError, match="transient starts"):
        tcsweep.check(GRID, parabola(GRID), found)


# FILES

def test_sweep_file_read(tmp_path):
    temperature, vref = tcsweep.read_sweep(write_sweep(tmp_path / "up.dat", GRID[:3], parabola(GRID[:3])))
    assert np.allclose(temperature, GRID[:3]) and np.allclose(vref, parabola(GRID[:3]))


def test_single_point_sweep_read(tmp_path):
    temperature, _ = tcsweep.read_sweep(write_sweep(tmp_path / "up.dat", [150.0], [1.2]))
    assert list(temperature) == [150.0]


@pytest.mark.parametrize("text", ["", " temp-sweep v(vref)\n 25 nan\n", " temp-sweep v(vref)\n 25 1.2 1.3\n",
                                  " time v(vref)\n 0 1.2\n", " temp-sweep v(vref)\n 25 one\n"])
def test_garbled_sweep_fails(tmp_path, text):
    (tmp_path / "up.dat").write_text(text)
    with pytest.raises(SweepError):
        tcsweep.read_sweep(tmp_path / "up.dat")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SweepError):
        tcsweep.read_sweep(tmp_path / "up.dat")


def test_power_up_vref_read_from_the_node_voltages(tmp_path):
    (tmp_path / "nodeset.txt").write_text(".ic v(vdd) = 3.3\n.ic v(vref) = 1.20055\n")
    assert tcsweep.power_up_vref(tmp_path) == pytest.approx(1.20055)
    (tmp_path / "nodeset.txt").write_text(".ic v(vdd) = 3.3\n")
    with pytest.raises(SweepError, match="no VREF"):
        tcsweep.power_up_vref(tmp_path)
