from pathlib import Path

import numpy as np
import pytest

from malgap import loopgain, settled

ROOT = Path(__file__).resolve().parent.parent

DECK = """Malgap supply rejection
.include ../ip/malgap.spice
.param cload=20p iload=0
Vsup vsup 0 DC {vdd} AC 1
xdut vsup 0 0 vref malgap
.control
ac dec 20 100 10Meg
setplot previous
wrdata op_psrr.dat v(vref) v(xdut.starved)
.endc
.end
"""


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def power_up_file(path, final=1.2005525, move=0.0, starved=0.0, stop=settled.POWER_UP_STOP):
    """A power-up's wrdata file: VREF rising to final, then moving by move over the last 10 us."""
    time = np.linspace(0, stop, 501)
    vref = final * (1 - np.exp(-time / 3e-6)) + move * np.clip((time - (stop - 10e-6)) / 10e-6, 0, 1) - move
    rows = "".join(f" {t:.10e}  {v:.10e}  {starved:.10e} \n" for t, v in zip(time, vref))
    Path(path).write_text(" time              v(vref)           v(xdut.starved)  \n" + rows)


def operating_point_file(path, vref=1.2005524, starved=-3e-8):
    Path(path).write_text(" vsup              v(vref)           v(xdut.starved)  \n"
                          f" 3.3000000000e+00  {vref:.10e}  {starved:.10e} \n")


# THE DECKS

def test_compose_takes_the_top_and_the_conditions():
    circuit, control = settled.compose(DECK, "/h.spice", "/n.spice", {"cload": "2p"})
    assert circuit.startswith('* settled run\n.include "/h.spice"\n.include "/n.spice"\n')
    assert ".subckt malgap VDD VSS PD VREF" in circuit
    assert "ip/malgap.spice" not in circuit
    assert circuit.rstrip().endswith(".param cload=2p")
    assert control.startswith(".control\nac dec") and control.endswith(".endc")


def test_power_up_ramps_the_supply_and_writes_vref_and_starved():
    circuit, _ = settled.compose(DECK, "/h.spice", "/n.spice", {})
    text = settled.power_up(circuit)
    assert "Vsup vsup 0 PWL(0 0 10u {vdd})" in text
    assert "DC {vdd} AC 1" not in text
    assert f"\n{settled.POWER_UP}\n" in text
    assert "wrdata power_up.dat v(vref) v(xdut.starved)" in text


def test_small_signal_takes_the_transient_operating_point_alone():
    text = settled.small_signal("circuit", ".control\nac dec 1 1 10\n.endc")
    assert text.startswith("circuit\n.control\noptran 0 0 0 ")
    assert "option keepopinfo\nac dec 1 1 10\n.endc\n.end\n" in text
    assert ".nodeset" not in text and ".include nodeset" not in text
    with pytest.raises(settled.SettleError):
        settled.small_signal("circuit", "ac dec 1 1 10\n.endc")


@pytest.mark.parametrize("deck", [
    DECK.replace("Vsup vsup", "Vdd vsup"),
    DECK.replace(DECK[DECK.index(".control"):DECK.index(".end\n")], ""),
    DECK.replace(".include ../ip/malgap.spice\n", ""),
])
def test_a_deck_without_its_parts_fails(deck):
    with pytest.raises(settled.SettleError):
        circuit, _ = settled.compose(deck, "/h.spice", "/n.spice", {})
        settled.power_up(circuit)


def test_each_bench_writes_the_operating_point_of_each_analysis():
    """Every ac and noise run is followed by its own operating point's file."""
    for deck, names in ((ROOT / "benches" / "psrr.sp", ["psrr"]),
                        (ROOT / "benches" / "noise.sp", ["noise_10k", "noise", "noise_above_100k"])):
        _, control = settled.compose(deck.read_text(), "/h.spice", "/n.spice", {})
        assert settled.deck_operating_points(control) == names
        analyses = [line for line in control.split("\n") if line.split()[:1] in (["ac"], ["noise"])]
        assert len(analyses) == len(names)
        assert not [line for line in control.split("\n") if line.strip() == "op"]
    _, control = loopgain.deck("/h.spice", ROOT / "ip" / "malgap_out.spice", settled.TOP.read_text(), "2p", "0", "3.3")
    assert settled.deck_operating_points(control) == ["main_v", "main_i", "local_v", "local_i"]
    with pytest.raises(settled.SettleError, match="no operating point"):
        settled.deck_operating_points(".control\nac dec 1 1 10\n.endc")


# THE POWER-UP

def test_a_settled_power_up_gives_its_final_vref(tmp_path):
    power_up_file(tmp_path / "power_up.dat", move=2e-6)
    assert settled.check_power_up(tmp_path / "power_up.dat") == pytest.approx(1.2005525, abs=1e-6)


def test_a_power_up_still_moving_fails(tmp_path):
    power_up_file(tmp_path / "power_up.dat", move=30e-6)
    with pytest.raises(settled.SettleError, match="not settled"):
        settled.check_power_up(tmp_path / "power_up.dat")


def test_a_power_up_with_starved_high_fails(tmp_path):
    """The detector latched: VREF near its level, STARVED at the supply."""
    power_up_file(tmp_path / "power_up.dat", final=1.179, starved=2.7)
    with pytest.raises(settled.SettleError, match="STARVED"):
        settled.check_power_up(tmp_path / "power_up.dat")


@pytest.mark.parametrize("final", [0.95, 1.30, -0.355, 0.0])
def test_a_power_up_outside_the_settled_band_fails(tmp_path, final):
    power_up_file(tmp_path / "power_up.dat", final=final)
    with pytest.raises(settled.SettleError, match="settled band"):
        settled.check_power_up(tmp_path / "power_up.dat")


def test_a_short_power_up_fails(tmp_path):
    power_up_file(tmp_path / "power_up.dat", stop=settled.POWER_UP_STOP / 2)
    with pytest.raises(settled.SettleError, match="power-up ran"):
        settled.check_power_up(tmp_path / "power_up.dat")


@pytest.mark.parametrize("text", ["", " time v(vref) v(xdut.starved)\n",
                                  " time v(vref)\n 0 1.2\n 5e-5 1.2\n",
                                  " time v(vref) v(xdut.starved)\n 0 1.2 0\n 5e-5 high 0\n",
                                  " time v(vref) v(xdut.starved)\n 0 1.2 0\n 5e-5 nan 0\n",
                                  " time v(vref) v(xdut.starved)\n 0 1.2 0\n 5e-5 1.2\n"])
def test_a_garbled_power_up_fails(tmp_path, text):
    (tmp_path / "power_up.dat").write_text(text)
    with pytest.raises(settled.SettleError):
        settled.check_power_up(tmp_path / "power_up.dat")


def test_a_missing_power_up_fails(tmp_path):
    with pytest.raises(settled.SettleError, match="not written"):
        settled.check_power_up(tmp_path / "power_up.dat")


# THE OPERATING POINTS

def test_an_operating_point_at_the_power_ups_state_passes(tmp_path):
    operating_point_file(tmp_path / "op_psrr.dat", vref=1.2005524)
    assert settled.check_operating_point(tmp_path / "op_psrr.dat", 1.2005525) == pytest.approx(1.2005524)


@pytest.mark.parametrize("vref, starved", [
    (1.179, 2.7),       # the detector latched (ss_hot, sample 4 before)
    (1.179, 0.0),       # the same VREF with STARVED low: still 21 mV from the power-up
    (-0.355, 0.0),      # the zero-current state (ss_hot, sample 14 before)
    (1.1914533, 0.0),   # the noise bench's point at tt before, 9.1 mV low
    (1.2005525 + 2 * settled.MATCH, 0.0),
    (1.2005525, 0.5),   # STARVED half way up
])
def test_an_operating_point_away_from_the_power_up_fails(tmp_path, vref, starved):
    operating_point_file(tmp_path / "op_psrr.dat", vref=vref, starved=starved)
    with pytest.raises(settled.SettleError, match="op_psrr.dat"):
        settled.check_operating_point(tmp_path / "op_psrr.dat", 1.2005525)


@pytest.mark.parametrize("text", ["", " vsup v(vref) v(xdut.starved)\n",
                                  " vsup v(vref) v(xdut.starved)\n 3.3 1.2 0\n 3.3 1.2 0\n",
                                  " vsup v(vref)\n 3.3 1.2\n",
                                  " vsup v(vref) v(xdut.starved)\n 3.3 garbled 0\n",
                                  " frequency v(vref) v(xdut.starved)\n 1 1.2 0 0 0\n"])
def test_a_garbled_operating_point_fails(tmp_path, text):
    (tmp_path / "op_psrr.dat").write_text(text)
    with pytest.raises(settled.SettleError):
        settled.check_operating_point(tmp_path / "op_psrr.dat", 1.2005525)


def test_a_missing_operating_point_fails(tmp_path):
    with pytest.raises(settled.SettleError, match="not written"):
        settled.check_operating_point(tmp_path / "op_psrr.dat", 1.2005525)


# THE RUN

STATE = "".join(f".ic v({node}) = {volts}\n" for node, volts in
                (("vsup", 3.3), ("vdd", 3.29996), ("vref", 1.20055), ("xdut.starved", 0.0), ("xdut.xcore.xq1.bi", 0.61))
                + tuple((f"xdut.xbias.rc_{number}", 0.6 - 0.05 * number) for number in range(1, 10)))


def fake_ngspice(points, state=STATE):
    """ngspice in place: the power-up writes a settled file and its state, the small-signal run the given points."""
    def run(folder, name, text):
        if name == "power_up":
            power_up_file(folder / "power_up.dat")
            if state is not None:
                (folder / "power_up.ic").write_text(state)
        else:
            assert ".include held.inc" in text
            for point, vref in points.items():
                operating_point_file(folder / f"op_{point}.dat", vref=vref)
        return "figure = 1\n"
    return run


def test_run_returns_the_log_and_the_checked_point(tmp_path, monkeypatch):
    monkeypatch.setattr(settled, "ngspice", fake_ngspice({"main_v": 1.2005524, "main_i": 1.2005524}))
    log, vref = settled.run(tmp_path, "Vsup a 0 DC 1", ".control\n.endc", ["main_v", "main_i"])
    assert log == "figure = 1\n" and vref == pytest.approx(1.2005524)


def test_run_fails_on_one_point_that_differs(tmp_path, monkeypatch):
    monkeypatch.setattr(settled, "ngspice", fake_ngspice({"main_v": 1.2005524, "main_i": 1.179}))
    with pytest.raises(settled.SettleError, match="op_main_i.dat"):
        settled.run(tmp_path, "Vsup a 0 DC 1", ".control\n.endc", ["main_v", "main_i"])


def test_run_fails_on_a_point_not_written(tmp_path, monkeypatch):
    monkeypatch.setattr(settled, "ngspice", fake_ngspice({"main_v": 1.2005524}))
    with pytest.raises(settled.SettleError, match="op_main_i.dat was not written"):
        settled.run(tmp_path, "Vsup a 0 DC 1", ".control\n.endc", ["main_v", "main_i"])


def test_run_holds_the_power_ups_block_nodes_away_from_the_rails(tmp_path, monkeypatch):
    monkeypatch.setattr(settled, "ngspice", fake_ngspice({"main_v": 1.2005524}))
    settled.run(tmp_path, "Vsup a 0 DC 1", ".control\n.endc", ["main_v"])
    held = (tmp_path / "held.inc").read_text()
    assert ".ic v(vref) = 1.20055" in held and ".ic v(xdut.xbias.rc_9) = 0.15" in held
    assert "v(vdd)" not in held and "v(xdut.starved)" not in held and "xq1.bi" not in held


def test_run_fails_without_the_power_ups_state(tmp_path, monkeypatch):
    (tmp_path / "power_up.ic").write_text(STATE)
    monkeypatch.setattr(settled, "ngspice", fake_ngspice({"main_v": 1.2005524}, state=None))
    with pytest.raises(settled.SettleError, match="power_up.ic"):
        settled.run(tmp_path, "Vsup a 0 DC 1", ".control\n.endc", ["main_v"])


def test_run_does_not_read_an_earlier_runs_files(tmp_path, monkeypatch):
    operating_point_file(tmp_path / "op_main_v.dat")
    power_up_file(tmp_path / "power_up.dat")
    monkeypatch.setattr(settled, "ngspice", lambda folder, name, text: "")
    with pytest.raises(settled.SettleError, match="power_up.dat was not written"):
        settled.run(tmp_path, "Vsup a 0 DC 1", ".control\n.endc", ["main_v"])
