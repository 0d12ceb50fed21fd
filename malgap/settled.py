"""Runs a small-signal deck around the operating point that a power-up transient reaches.

A plain operating point of the whole macro can stall (gmin and source stepping fail on the
self-biased loops and the VG clamp), so the deck's circuit is first powered up in a transient,
its supply source Vsup ramped from zero, every node is written (wrnodev writes .ic lines, which
an operating point ignores, so they are turned into .nodeset lines), and the deck then runs with
those nodesets.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "ip" / "malgap.spice"
POWER_UP = "tran 50n 60u"
RAMP = "PWL(0 0 10u {vdd})"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SettleError(Exception):
    pass


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise SettleError(f"no .subckt {name}")
    return match[0]


def top_subcircuit():
    return subcircuit(TOP.read_text(), "malgap")


def compose(deck, header, netlist, parameters):
    """The deck under the run's models and cells: its title dropped, the top's leaf includes replaced by the run's cells."""
    lines = deck.split("\n")[1:]
    body = "\n".join(lines)
    body, found = re.subn(r"(?im)^\.include\s+\S*ip/malgap\.spice\s*$", top_subcircuit().replace("\\", "\\\\"), body)
    if found != 1:
        raise SettleError("the deck does not include ip/malgap.spice exactly once")
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    overrides = "".join(f".param {name}={value}\n" for name, value in parameters.items())
    control = re.search(r"(?ims)^\.control\b.*?^\.endc\b", body)
    if not control:
        raise SettleError("the deck has no .control section")
    circuit = body[:control.start()] + overrides
    return f'* settled run\n.include "{header}"\n.include "{netlist}"\n{circuit}', control[0]


def power_up(circuit):
    circuit, found = re.subn(r"(?im)^(Vsup\s+\S+\s+\S+)\s.*$", rf"\1 {RAMP}", circuit)
    if found != 1:
        raise SettleError("the deck has no single supply source Vsup")
    return f"{circuit}\n.control\n{POWER_UP}\nwrnodev nodeset.txt\n.endc\n.end\n"


# The operating point is found by gmin stepping from the nodesets. With the amplifier's detector
# latch that stepping can fail (one or two of the four psrr runs at tt); a second try finds it by
# ngspice's transient operating point instead, the supply ramped over 10 us as in the power-up.
RETRY_CONTROL = "optran 1 1 1 20n 60u 10u"


def small_signal(circuit, control, retry=False):
    if retry:
        control = re.sub(r"(?i)^\.control\s*\n", lambda match: match[0] + RETRY_CONTROL + "\n", control, count=1)
    return f"{circuit}\n.include nodeset.inc\n{control}\n.end\n"


TROUBLE = r"\s*(Error|ERROR)\b|.*Timestep too small|.*simulation\(s\) aborted"


def ngspice(folder, name, text, trouble_pattern=TROUBLE):
    """Runs name.sp in folder and returns its log; a non-zero exit or a log line that matches
    trouble_pattern fails the run."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = [line for line in log.split("\n") if re.match(trouble_pattern, line)]
    if done.returncode or trouble:
        raise SettleError(f"ngspice {name}.sp: {(trouble or [f'exit code {done.returncode}'])[0].strip()}; see {name}.log")
    return log


RAIL_BAND = 0.05  # V: a node this close to VSS or to the supply is held there by its own devices
RAIL_FREE = "xdut.xout."  # the output stage's clamp nodes, whose nodesets at a rail upset the operating point


def block_nodesets(text):
    """The power-up's node voltages as nodesets, for the bench's and the blocks' own nodes only.

    Nodes inside a kit device (an rppd's thermal node, a cmim's inner plate, three or more
    instance levels down) are left to the device: held by nodesets, they sent the operating
    point of the macro with its extracted blocks to NaN at tt. The output stage's nodes at a rail
    are left out too: its clamp nodes, one at 11 mV and one 40 uV below VDD, held by nodesets, sent
    the loop gain's operating point to NaN at tt, and the devices hold them without help. Every other
    block keeps its rail nodes: left free, the starved-stage detector's and the PD buffer's nodes let
    the operating point fall to the dead state (VREF at -0.44 V with 20 uA of load at tt).
    """
    voltages = {}
    for line in text.split("\n"):
        match = re.match(r"\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", line)
        if line.startswith(".ic") and not match:
            raise SettleError(f"nodeset.txt: unreadable line '{line.strip()}'")
        if match:
            try:
                voltages[match[1]] = float(match[2])
            except ValueError:
                raise SettleError(f"nodeset.txt: unreadable line '{line.strip()}'") from None
    rails = [0.0] + [voltages[name] for name in ("vdd",) if name in voltages]
    kept = []
    for line in text.split("\n"):
        match = re.match(r"\.ic\s+v\(([^)]+)\)", line)
        if not match:
            kept.append(line)
        elif match[1].count(".") <= 2 and not (match[1].startswith(RAIL_FREE)
                                               and min(abs(voltages[match[1]] - rail) for rail in rails) < RAIL_BAND):
            kept.append(".nodeset " + line[len(".ic "):])
    if not any(line.startswith(".nodeset") for line in kept):
        raise SettleError("nodeset.txt holds no node voltage")
    return "\n".join(kept)


def run(folder, circuit, control):
    """The small-signal run's log, after the power-up run has written its nodesets."""
    folder = Path(folder)
    (folder / "nodeset.txt").unlink(missing_ok=True)
    ngspice(folder, "power_up", power_up(circuit))
    if not (folder / "nodeset.txt").exists():
        raise SettleError("the power-up run wrote no node voltages")
    nodesets = block_nodesets((folder / "nodeset.txt").read_text())
    (folder / "nodeset.inc").write_text(nodesets)
    try:
        return ngspice(folder, "small_signal", small_signal(circuit, control))
    except SettleError as error:
        print(f"note: {error}; tried again with {RETRY_CONTROL}", file=sys.stderr)
        return ngspice(folder, "small_signal_retry", small_signal(circuit, control, retry=True))


def environment_parameters():
    """The row's conditions that signoff passes as SIGNOFF_<NAME>, for the deck's own parameters."""
    return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("cload", "iload") if f"SIGNOFF_{name.upper()}" in os.environ}


def main(arguments):
    if len(arguments) != 1:
        raise SettleError("usage: python3 -m malgap.settled DECK")
    folder = Path(os.environ["SIGNOFF_DIR"])
    circuit, control = compose(Path(arguments[0]).read_text(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                               environment_parameters())
    for line in run(folder, circuit, control).split("\n"):
        if FIGURE.match(line):
            print(line.strip())


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SettleError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
