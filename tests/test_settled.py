import pytest

from malgap import settled

DECK = """Malgap supply rejection
.include ../ip/malgap.spice
.param cload=20p iload=0
Vsup vsup 0 DC {vdd} AC 1
xdut vsup 0 0 vref malgap
.control
op
.endc
.end
"""


def test_compose_takes_the_top_and_the_conditions():
    circuit, control = settled.compose(DECK, "/h.spice", "/n.spice", {"cload": "2p"})
    assert circuit.startswith('* settled run\n.include "/h.spice"\n.include "/n.spice"\n')
    assert ".subckt malgap VDD VSS PD VREF" in circuit
    assert "ip/malgap.spice" not in circuit
    assert circuit.rstrip().endswith(".param cload=2p")
    assert control == ".control\nop\n.endc"


def test_power_up_ramps_the_supply_and_writes_node_voltages():
    circuit, _ = settled.compose(DECK, "/h.spice", "/n.spice", {})
    text = settled.power_up(circuit)
    assert "Vsup vsup 0 PWL(0 0 10u {vdd})" in text
    assert "DC {vdd} AC 1" not in text
    assert "wrnodev nodeset.txt" in text


def test_small_signal_reads_the_nodesets():
    assert ".include nodeset.inc\n.control" in settled.small_signal("circuit", ".control\n.endc")


@pytest.mark.parametrize("deck", [
    DECK.replace("Vsup vsup", "Vdd vsup"),
    DECK.replace(".control\nop\n.endc\n", ""),
    DECK.replace(".include ../ip/malgap.spice\n", ""),
])
def test_a_deck_without_its_parts_fails(deck):
    with pytest.raises(settled.SettleError):
        circuit, _ = settled.compose(deck, "/h.spice", "/n.spice", {})
        settled.power_up(circuit)


def test_run_fails_when_the_power_up_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(settled, "ngspice", lambda folder, name, text: "")
    with pytest.raises(settled.SettleError, match="no node voltages"):
        settled.run(tmp_path, "Vsup a 0 DC 1", ".control\n.endc")


def test_run_turns_initial_conditions_into_nodesets(tmp_path, monkeypatch):
    def fake(folder, name, text):
        if name == "power_up":
            (folder / "nodeset.txt").write_text("* Intermediate Transient Solution\n.ic v(vref) = 1.2\n")
        return "figure = 1\n"

    monkeypatch.setattr(settled, "ngspice", fake)
    assert settled.run(tmp_path, "Vsup a 0 DC 1", ".control\n.endc") == "figure = 1\n"
    assert (tmp_path / "nodeset.inc").read_text() == "* Intermediate Transient Solution\n.nodeset v(vref) = 1.2\n"


def test_nodesets_leave_out_the_kit_devices_inner_nodes():
    text = ("* Intermediate Transient Solution\n.ic v(vref) = 1.2\n.ic v(xdut.vg) = 0.37\n"
            ".ic v(xdut.xamp.net_15_31) = 0.4\n.ic v(xdut.xbias.xr_1.dt) = 0\n.ic v(xdut.xamp.xcmiller.1) = 0.37\n")
    assert settled.block_nodesets(text) == ("* Intermediate Transient Solution\n.nodeset v(vref) = 1.2\n"
                                            ".nodeset v(xdut.vg) = 0.37\n.nodeset v(xdut.xamp.net_15_31) = 0.4\n")


def test_nodesets_leave_out_the_output_stages_nodes_at_a_rail():
    text = (".ic v(vdd) = 3.3\n.ic v(vref) = 1.2\n.ic v(xdut.xout.trip) = 0.0109\n.ic v(xdut.xout.relay) = 3.29996\n"
            ".ic v(xdut.pdi) = -0.001\n.ic v(xdut.xout.sg) = 2.572\n.ic v(xdut.xout.m) = 0.06\n.ic v(xdut.starved) = 0.0\n")
    assert settled.block_nodesets(text) == (".nodeset v(vdd) = 3.3\n.nodeset v(vref) = 1.2\n.nodeset v(xdut.pdi) = -0.001\n"
                                            ".nodeset v(xdut.xout.sg) = 2.572\n.nodeset v(xdut.xout.m) = 0.06\n"
                                            ".nodeset v(xdut.starved) = 0.0\n")


def test_an_unreadable_voltage_fails():
    with pytest.raises(settled.SettleError, match="unreadable"):
        settled.block_nodesets(".ic v(vref) = 1.2\n.ic v(vg) = high\n")


def test_nodesets_of_inner_nodes_only_fail():
    with pytest.raises(settled.SettleError, match="no node voltage"):
        settled.block_nodesets(".ic v(xdut.xbias.xr_1.dt) = 0\n")


def test_an_unreadable_initial_condition_fails():
    with pytest.raises(settled.SettleError, match="unreadable"):
        settled.block_nodesets(".ic v(vref) = 1.2\n.ic vref 1.2\n")


def test_small_signal_retry_finds_the_operating_point_by_transient():
    text = settled.small_signal("circuit", ".control\nop\n.endc", retry=True)
    assert f".include nodeset.inc\n.control\n{settled.RETRY_CONTROL}\nop\n.endc" in text
    assert settled.RETRY_CONTROL not in settled.small_signal("circuit", ".control\nop\n.endc")
