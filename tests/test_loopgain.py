from pathlib import Path

import numpy as np
import pytest

from malgap import loopgain


def two_pole_runs(frequency, gain, poles, load_ohms=1e6, source_ohms=1e3):
    """Both probe runs of a loop whose driver is -gain/((1+s/p1)(1+s/p2)) times the load side, behind source_ohms."""
    s = 2j * np.pi * frequency
    a = gain / ((1 + s / (2 * np.pi * poles[0])) * (1 + s / (2 * np.pi * poles[1])))
    # voltage probe: v_load = v_driver + 1, v_driver = -a v_load - source_ohms i, i = v_load / load_ohms
    load = 1 / (1 + a + source_ohms / load_ohms)
    voltage_run = (-a * load - source_ohms * load / load_ohms, load, -load / load_ohms)
    # current probe of 1 A into the load side: both sides at v, i the driver's current into the load side
    v = load_ohms / (1 + (1 + a) * load_ohms / source_ohms)
    forward = -(1 + a) * v / source_ohms
    current_run = (v, v, -forward)
    return voltage_run, current_run, a * load_ohms / (load_ohms + source_ohms)


def test_return_ratio_matches_the_loop():
    frequency = np.logspace(0, 8, 400)
    voltage_run, current_run, expected = two_pole_runs(frequency, 1000, (1e3, 1e6))
    assert np.allclose(loopgain.return_ratio(voltage_run, current_run), expected, rtol=1e-9)


def test_margin_of_a_known_two_pole_loop():
    # T = 1000/((1+s/1k)(1+s/1M)): |T| = 1 near 786 kHz, phase there -90 - atan(0.786) = -128.2 deg
    frequency = np.logspace(0, 8, 4001)
    voltage_run, current_run, _ = two_pole_runs(frequency, 1000, (1e3, 1e6), load_ohms=1e12, source_ohms=1e-3)
    crossover, phase_margin = loopgain.margin(frequency, loopgain.return_ratio(voltage_run, current_run))
    s = 2j * np.pi * crossover
    assert abs(1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))) == pytest.approx(1, abs=2e-3)
    assert crossover == pytest.approx(786e3, rel=0.01)
    assert phase_margin == pytest.approx(51.8, abs=0.3)


def test_margin_fails_on_positive_feedback():
    frequency = np.logspace(0, 8, 400)
    ratio = -1000 / (1 + 1j * frequency / 1e3)
    with pytest.raises(loopgain.LoopError, match="not negative"):
        loopgain.margin(frequency, ratio)


def test_margin_fails_without_a_crossing():
    frequency = np.logspace(0, 8, 400)
    with pytest.raises(loopgain.LoopError, match="below 1"):
        loopgain.margin(frequency, 0.5 / (1 + 1j * frequency / 1e3))
    with pytest.raises(loopgain.LoopError, match="never falls"):
        loopgain.margin(frequency[:50], 1000 / (1 + 1j * frequency[:50] / 1e6))


def test_cut_moves_one_instance_to_a_new_port():
    block = ".subckt malgap_out VG VREF VSS\nXMF X VG VREF VREF sg13_hv_pmos w=1u\nXMS VREF X VSS VSS sg13_hv_nmos w=1u\n.ends malgap_out"
    cut = loopgain.cut(block, "XMS", "X", "probed")
    assert cut.split("\n")[0] == ".subckt probed VG VREF VSS X X_b"
    assert "XMS VREF X_b VSS VSS" in cut
    assert "XMF X VG VREF VREF" in cut
    with pytest.raises(loopgain.LoopError):
        loopgain.cut(block, "XMD", "X", "probed")


def test_cut_moves_every_named_instance_to_the_new_port():
    block = (".subckt malgap_out VG VREF VSS\nXMF X VG VREF VREF sg13_hv_pmos w=1u\nXMS VREF X VSS VSS sg13_hv_nmos w=1u\n"
             "XMREP M X VSS VSS sg13_hv_nmos w=1u\n.ends malgap_out")
    cut = loopgain.cut(block, ("XMS", "XMREP"), "X", "probed")
    assert cut.split("\n")[0] == ".subckt probed VG VREF VSS X X_b"
    assert "XMS VREF X_b VSS VSS" in cut
    assert "XMREP M X_b VSS VSS" in cut
    assert "XMF X VG VREF VREF" in cut
    with pytest.raises(loopgain.LoopError):
        loopgain.cut(block, ("XMS", "XMD"), "X", "probed")


def test_the_local_break_cuts_every_gate_on_x():
    block = Path(loopgain.settled.ROOT, "ip", "malgap_out.spice").read_text()
    mos = [line.split() for line in block.split("\n") if "_nmos" in line or "_pmos" in line]
    gates = sorted(words[0] for words in mos if words[2] == "X")
    assert sorted(loopgain.X_GATES) == gates


@pytest.mark.parametrize("text", ["", "1 2 3\n", "0 nan 1 2 3 4 5\n" * 20, "garbled line\n"])
def test_read_run_fails_on_bad_data(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(loopgain.LoopError):
        loopgain.read_run(path)


def test_read_run_fails_on_a_missing_file(tmp_path):
    with pytest.raises(loopgain.LoopError, match="not written"):
        loopgain.read_run(tmp_path / "absent.dat")


def test_read_run_takes_the_names_line_of_wr_vecnames(tmp_path):
    path = tmp_path / "run.dat"
    rows = "".join(f" {f:.4e} 1 0 2 0 3 0\n" for f in np.logspace(0, 3, 12))
    path.write_text(" frequency v(vg) v(vg_b) i(vprobe_main)\n" + rows)
    frequency, driver, load, probe = loopgain.read_run(path)
    assert len(frequency) == 12 and np.all(driver == 1) and np.all(load == 2) and np.all(probe == 3)


def test_each_ac_run_writes_its_own_operating_point():
    """Every ac run's data file is followed by its operating point's, from the plot before it."""
    _, control = loopgain.deck("/h.spice", Path(loopgain.settled.ROOT, "ip", "malgap_out.spice"),
                               loopgain.settled.TOP.read_text(), "2p", "0", "3.3")
    lines = control.split("\n")
    runs = [number for number, line in enumerate(lines) if line.startswith("ac ")]
    assert len(runs) == 4
    for number, name in zip(runs, ("main_v", "main_i", "local_v", "local_i")):
        assert lines[number + 1].startswith(f"wrdata {name}.dat ")
        assert lines[number + 2:number + 4] == ["setplot previous", f"wrdata op_{name}.dat v(vref) v(xdut.starved)"]
    assert "op" not in lines and "optran" not in control


def test_a_loop_gain_run_whose_point_differs_gives_no_figure(tmp_path, monkeypatch):
    """The run stops at settled's check, before any figure is read."""
    def fake(folder, name, text):
        if name == "power_up":
            time = np.linspace(0, loopgain.settled.POWER_UP_STOP, 101)
            (folder / "power_up.dat").write_text(" time v(vref) v(xdut.starved)\n"
                                                 + "".join(f" {t:.6e} 1.2005525 0\n" for t in time))
            (folder / "power_up.ic").write_text(".ic v(vdd) = 2.7\n" + "".join(
                f".ic v(xdut.xbias.rc_{number}) = {0.6 - 0.05 * number:.2f}\n" for number in range(1, 11)))
        else:
            for point in ("main_v", "main_i", "local_v", "local_i"):
                (folder / f"op_{point}.dat").write_text(" vsup v(vref) v(xdut.starved)\n 3.3 1.179 2.7\n")
        return ""

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(Path(loopgain.settled.ROOT, "ip", "malgap_out.spice")))
    monkeypatch.setenv("SIGNOFF_VDD", "2.7")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setattr(loopgain.settled, "ngspice", fake)
    with pytest.raises(loopgain.settled.SettleError, match="op_main_v.dat"):
        loopgain.main()
