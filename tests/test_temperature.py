import pytest

from malgap import measure, settled, temperature
from malgap.settled import SettleError
from malgap.temperature import TemperatureError

STATE = """* Intermediate Transient Solution
* Circuit: * settled run
* Recorded at simulation time: 4e-05
.ic v(vsup) = 3.3
.ic v(vdd) = 3.29996
.ic v(vref) = 1.20055
.ic v(xdut.vg) = 0.374949
.ic v(xdut.starved) = -1.7e-08
.ic v(xdut.xamp.tail) = 1.33163
.ic v(xdut.xout.relay) = 3.2999
.ic v(xdut.xcore.xq1.bi) = 0.6123
""" + "".join(f".ic v(xdut.xbias.rc_{number}) = {0.58 - 0.05 * number:.4f}\n" for number in range(1, 10))


# STATE FILES

def test_held_nodes_keep_the_blocks_nodes_away_from_the_rails():
    held = settled.held_nodes(STATE)
    assert ".ic v(vref) = 1.20055" in held and ".ic v(xdut.xamp.tail) = 1.33163" in held
    assert ".ic v(xdut.xbias.rc_9) = 0.13" in held
    # the supply, a node at VSS, a node at VDD and a kit device's inner node are left free
    for node in ("vsup", "vdd", "xdut.starved", "xdut.xout.relay", "xdut.xcore.xq1.bi"):
        assert f"v({node})" not in held


def test_held_nodes_refuse_garbled_or_thin_state_files():
    with pytest.raises(SettleError, match="unreadable"):
        settled.held_nodes(STATE + ".ic v(vref) = 1.2x\n")
    with pytest.raises(SettleError, match="unreadable"):
        settled.held_nodes(STATE + ".ic vref 1.2\n")
    with pytest.raises(SettleError, match="no supply node"):
        settled.held_nodes(STATE.replace("v(vdd)", "v(vcc)"))
    with pytest.raises(SettleError, match="away from the rails"):
        settled.held_nodes(".ic v(vdd) = 3.3\n.ic v(vref) = 1.2\n")


def test_held_supply_replaces_the_ramp():
    circuit = "Vsup vsup 0 PWL(0 0 10u {vdd})\nRsup vsup vdd 1\n"
    assert temperature.held_supply(circuit).split("\n")[0] == "Vsup vsup 0 DC {vdd}"
    with pytest.raises(TemperatureError, match="no single supply"):
        temperature.held_supply("Vdd vdd 0 3.3\n")


# TRACES

def write_trace(path, times, values):
    path.write_text("".join(f" {time:.8e}  {value:.8e} \n" for time, value in zip(times, values)))
    return path


def test_final_value_needs_a_flat_end(tmp_path):
    times = [index * 1e-6 for index in range(31)]
    flat = write_trace(tmp_path / "flat.dat", times, [1.2 + 5e-6 * (index > 15) for index in range(31)])
    assert temperature.final_value(temperature.read_trace(flat), 10e-6) == pytest.approx(1.200005)
    # 30 uV over the last 10 us is still settling, in either direction
    for sign in (+1, -1):
        moving = write_trace(tmp_path / "moving.dat", times, [1.2 + sign * 3e-6 * index for index in range(31)])
        with pytest.raises(TemperatureError, match="not settled"):
            temperature.final_value(temperature.read_trace(moving), 10e-6)
    short = write_trace(tmp_path / "short.dat", [index * 0.5e-6 for index in range(12)], [1.2] * 12)
    with pytest.raises(TemperatureError, match="not settled"):
        temperature.final_value(temperature.read_trace(short), 10e-6)


def test_read_trace_refuses_missing_garbled_and_short_files(tmp_path):
    with pytest.raises(TemperatureError, match="was not written"):
        temperature.read_trace(tmp_path / "absent.dat")
    (tmp_path / "garbled.dat").write_text(" 0.0 1.2\n 1e-6 nan?\n" * 6)
    with pytest.raises(TemperatureError, match="unreadable"):
        temperature.read_trace(tmp_path / "garbled.dat")
    write_trace(tmp_path / "few.dat", [0, 1e-6], [1.2, 1.2])
    with pytest.raises(TemperatureError, match="too few"):
        temperature.read_trace(tmp_path / "few.dat")


# THE CHAIN

def curve(celsius):
    return 1.2 - 2e-7 * (celsius - 50) ** 2


@pytest.fixture
def runs(monkeypatch):
    """power_up and step replaced by a known curve; each call is logged, and a step checks its state."""
    log = []

    def power_up(folder, circuit, celsius):
        log.append(("power_up", celsius, None))
        return curve(celsius)

    def step(folder, circuit, celsius, state):
        log.append(("step", celsius, state))
        return curve(celsius) + runs.offset.get(celsius, 0.0)

    monkeypatch.setattr(temperature, "power_up", power_up)
    monkeypatch.setattr(temperature, "step", step)
    runs.offset = {}
    runs.log = log
    return runs


def test_chain_steps_down_and_up_from_the_start_through_each_last_state(runs, tmp_path):
    found, gap = temperature.sweep(tmp_path, "circuit")
    assert sorted(found) == sorted(temperature.CELSIUS)
    assert gap == pytest.approx(0.0)
    steps = [(celsius, state) for kind, celsius, state in runs.log if kind == "step"]
    assert steps[:4] == [(20, "power_up_27.ic"), (0, "step_20.ic"), (-20, "step_0.ic"), (-40, "step_-20.ic")]
    assert steps[4:6] == [(40, "power_up_27.ic"), (60, "step_40.ic")] and steps[-1] == (150, "step_140.ic")
    assert [celsius for kind, celsius, _ in runs.log if kind == "power_up"] == [27, -40, 150]


def test_a_chain_away_from_an_anchor_falls_back_to_a_power_up_at_every_temperature(runs, tmp_path, capsys):
    # a step that lands 2 mV away, as a second DC solution would, is refused in either direction
    for offset in (+2e-3, -2e-3):
        runs.log.clear()
        runs.offset = {150: offset}
        found, gap = temperature.sweep(tmp_path, "circuit")
        assert gap is None
        assert found == {celsius: pytest.approx(curve(celsius)) for celsius in temperature.CELSIUS}
        assert sorted(celsius for kind, celsius, _ in runs.log if kind == "power_up") == sorted(temperature.CELSIUS)
        assert "powered up instead" in capsys.readouterr().err
    # within the anchors' tolerance the chain stands, and the gap is reported
    runs.offset = {-40: 30e-6}
    found, gap = temperature.sweep(tmp_path, "circuit")
    assert gap == pytest.approx(30.0) and found[-40] == pytest.approx(curve(-40))


def test_a_kink_between_neighbours_falls_back_too(runs, tmp_path, capsys):
    # a 2 mV step at 80 C, up or down, which both anchors miss; the curve's own bow stays below the limit
    for offset in (+2e-3, -2e-3):
        runs.log.clear()
        runs.offset = {80: offset}
        found, gap = temperature.sweep(tmp_path, "circuit")
        assert gap is None and found[80] == pytest.approx(curve(80))
        assert "off the line" in capsys.readouterr().err
    assert temperature.largest_kink_uv({celsius: curve(celsius) for celsius in temperature.CELSIUS}) < 100
    assert temperature.largest_kink_uv({0: 1.2, 20: 1.2015, 40: 1.2}) == pytest.approx(1500)


def test_written_table_reads_back_as_the_tc_measure_expects(tmp_path):
    found = {celsius: curve(celsius) for celsius in temperature.CELSIUS}
    temperature.write_table(tmp_path / "tc.dat", found)
    lines = (tmp_path / "tc.dat").read_text().split("\n")
    assert lines[0] == "temperature vref" and lines[1].split()[0] == "-40"
    celsius, (vref,) = measure.read_table(str(tmp_path / "tc.dat"), "temperature")
    assert list(celsius) == sorted(found) and vref[-1] == pytest.approx(curve(150))


def test_a_chain_without_anchors_powers_up_once_and_still_checks_its_kinks(runs, tmp_path):
    found, gap = temperature.sweep(tmp_path, "circuit", anchors=())
    assert gap == 0.0 and sorted(found) == sorted(temperature.CELSIUS)
    assert [celsius for kind, celsius, _ in runs.log if kind == "power_up"] == [27]
    runs.log.clear()
    runs.offset = {100: 3e-3}
    found, gap = temperature.sweep(tmp_path, "circuit", anchors=())
    assert gap is None and found[100] == pytest.approx(curve(100))
