"""Runs a small-signal deck at the operating point that a power-up transient reaches.

The small-signal runs' operating point is found by ngspice's transient operating point alone: the
deck's circuit with its sources at their DC values, run for 30 us from the power-up's end (its block
nodes held at t = 0 by .ic lines). Direct Newton, gmin stepping and source stepping are skipped, since none converges on this macro: the kit's npn13G2 at
zero or reverse bias (the core's 26 dummies and 86 balance units) flips between two iterates from its
junction initialisation, whatever the nodesets (notes/small-signal-rail-nodesets.md).

The same circuit is first powered up in a transient, its supply source Vsup ramped from zero as in
the wake-up benches, and its VREF and the detector's STARVED written over the run. The power-up must
end settled: VREF inside the corner's settled band and flat within FLAT over its last FLAT_WINDOW,
STARVED low. Every small-signal analysis then writes the operating point it ran at (the deck writes
op_<name>.dat from the plot that option keepopinfo keeps, or from an op), and each must hold VREF
within MATCH of the power-up's final VREF, with STARVED low; a point that does not fails the run, and
no figure is printed.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from malgap.measure import settled_band

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "ip" / "malgap.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# POWER-UP: the supply ramped over 10 us as in wake_ramp; at ss_hot with 20 pF and 20 uA VREF is
# within 3 uV of its final value 35 us in, which leaves FLAT_WINDOW of flat end
RAMP = "PWL(0 0 10u {vdd})"
POWER_UP_STOP = 50e-6
POWER_UP = "tran 200n 50u"
FLAT_WINDOW = 10e-6   # s: the power-up's last part, over which VREF must stay flat
FLAT = 10e-6          # V: VREF's largest move over FLAT_WINDOW
STARVED_LOW = 0.1     # V: STARVED at most this over the flat window and at every operating point

# SMALL-SIGNAL RUNS: ngspice's transient operating point only (no direct Newton, gmin or source
# stepping), every source at its DC value, 30 us at steps of at most 100 ns (at 500 ns and 1 us it
# stopped at ff_cold with no load, timestep too small); its nodes start from the power-up's end, held by
# .ic lines, which takes 40% off its time against a start from zero; keepopinfo keeps each ac or noise
# analysis's operating point as a plot, for the check
OPERATING_POINT = "optran 0 0 0 100n 30u 0\noption keepopinfo"
MATCH = 20e-6         # V: an operating point's VREF from the power-up's final VREF


class SettleError(Exception):
    pass


RAIL_BAND = 0.05  # V: a node this close to VSS or to the supply is left to its devices


def held_nodes(text):
    """The .ic lines of a wrnodev file for the bench's and the blocks' own nodes that sit away from the rails.

    Held at t = 0, a kit device's inner nodes (three or more instance levels down) and the nodes that their
    devices pin to a rail made direct Newton fail and cost each temperature step of malgap.temperature a
    gmin stepping of several seconds.
    """
    voltages = {}
    for line in text.split("\n"):
        match = re.match(r"\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", line)
        if line.startswith(".ic") and not match:
            raise SettleError(f"unreadable line '{line.strip()}' in a state file")
        if match:
            try:
                voltages[match[1]] = float(match[2])
            except ValueError:
                raise SettleError(f"unreadable line '{line.strip()}' in a state file") from None
    if "vdd" not in voltages:
        raise SettleError("the state file holds no supply node vdd")
    held = [f".ic v({node}) = {volts:.9g}" for node, volts in voltages.items()
            if node.count(".") <= 2 and min(abs(volts), abs(volts - voltages["vdd"])) >= RAIL_BAND]
    if len(held) < 10:
        raise SettleError(f"the state file holds {len(held)} nodes away from the rails")
    return "\n".join(held) + "\n"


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


def with_supply(circuit, waveform):
    """The circuit with its supply source Vsup given the waveform (a PWL ramp, or DC {vdd})."""
    circuit, found = re.subn(r"(?im)^(Vsup\s+\S+\s+\S+)\s.*$", lambda match: f"{match[1]} {waveform}", circuit)
    if found != 1:
        raise SettleError("the deck has no single supply source Vsup")
    return circuit


def power_up(circuit):
    circuit = with_supply(circuit, RAMP)
    return (f"{circuit}\n.control\n{POWER_UP}\nwrnodev power_up.ic\nset wr_singlescale\nset wr_vecnames\n"
            "wrdata power_up.dat v(vref) v(xdut.starved)\n.endc\n.end\n")


def small_signal(circuit, control, state=None):
    """The deck's analyses after a transient operating point, which starts from the nodes of state
    (held .ic lines) where one is given."""
    control, found = re.subn(r"(?i)^\.control\s*\n", lambda match: match[0] + OPERATING_POINT + "\n", control, count=1)
    if found != 1:
        raise SettleError("the deck's control section does not start with .control")
    held = f".include {state}\n" if state else ""
    return f"{circuit}\n{held}{control}\n.end\n"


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


# CHECKS

def read_table(path, names, rows=None):
    """The named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SettleError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise SettleError(f"{path.name} holds no data")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise SettleError(f"{path.name} has no column {missing[0]}")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise SettleError(f"{path.name}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise SettleError(f"{path.name} is garbled")
    if rows is not None and data.shape[0] != rows:
        raise SettleError(f"{path.name} holds {data.shape[0]} rows, not {rows}")
    return {name: data[:, header.index(name)] for name in header}


def check_power_up(path):
    """The power-up's final VREF, after its end is found settled: VREF in the corner's settled band and
    flat over the last FLAT_WINDOW, STARVED low there."""
    table = read_table(path, ("time", "v(vref)", "v(xdut.starved)"))
    time, vref, starved = table["time"], table["v(vref)"], table["v(xdut.starved)"]
    if time[-1] < POWER_UP_STOP * (1 - 1e-6) or time[0] > POWER_UP_STOP - FLAT_WINDOW:
        raise SettleError(f"the power-up ran from {time[0]:.3g} to {time[-1]:.3g} s, not to {POWER_UP_STOP:.3g} s")
    window = time >= time[-1] - FLAT_WINDOW
    final = vref[-1]
    low, high = settled_band()
    if not low < final < high:
        raise SettleError(f"the power-up ends at VREF {final:.6f} V, outside the settled band, {low:.4f} to {high:.4f} V")
    move = np.max(np.abs(vref[window] - final))
    if move > FLAT:
        raise SettleError(f"the power-up has not settled: VREF moves {move * 1e6:.1f} uV over its last "
                          f"{FLAT_WINDOW * 1e6:.0f} us (at most {FLAT * 1e6:.0f} uV)")
    if np.max(starved[window]) > STARVED_LOW:
        raise SettleError(f"the power-up ends with STARVED at {np.max(starved[window]):.3f} V (at most {STARVED_LOW} V)")
    return final


def check_operating_point(path, reference):
    """The VREF of one small-signal analysis's operating point, which must lie within MATCH of the
    power-up's final VREF, with STARVED low."""
    table = read_table(path, ("v(vref)", "v(xdut.starved)"), rows=1)
    vref, starved = table["v(vref)"][0], table["v(xdut.starved)"][0]
    if abs(vref - reference) > MATCH:
        raise SettleError(f"{Path(path).name}: the operating point's VREF is {vref:.6f} V, "
                          f"{(vref - reference) * 1e6:+.1f} uV from the power-up's {reference:.6f} V (at most {MATCH * 1e6:.0f} uV)")
    if starved > STARVED_LOW:
        raise SettleError(f"{Path(path).name}: the operating point has STARVED at {starved:.3f} V (at most {STARVED_LOW} V)")
    return vref


def run(folder, circuit, control, operating_points):
    """The small-signal run's log and the VREF of its first operating point, after the power-up and
    each named operating point (op_NAME.dat) have been checked."""
    folder = Path(folder)
    for name in ["power_up.dat", "power_up.ic"] + [f"op_{point}.dat" for point in operating_points]:
        (folder / name).unlink(missing_ok=True)
    ngspice(folder, "power_up", power_up(circuit))
    reference = check_power_up(folder / "power_up.dat")
    if not (folder / "power_up.ic").exists():
        raise SettleError("the power-up wrote no node voltages (power_up.ic)")
    (folder / "held.inc").write_text(held_nodes((folder / "power_up.ic").read_text()))
    log = ngspice(folder, "small_signal", small_signal(circuit, control, "held.inc"))
    vrefs = [check_operating_point(folder / f"op_{point}.dat", reference) for point in operating_points]
    return log, vrefs[0]


def environment_parameters():
    """The row's conditions that signoff passes as SIGNOFF_<NAME>, for the deck's own parameters."""
    return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("cload", "iload") if f"SIGNOFF_{name.upper()}" in os.environ}


def deck_operating_points(control):
    """The names of the operating points that a deck's control section writes (wrdata op_NAME.dat)."""
    names = re.findall(r"(?im)^\s*wrdata\s+op_(\w+)\.dat\b", control)
    if not names:
        raise SettleError("the deck writes no operating point (wrdata op_NAME.dat)")
    return names


def main(arguments):
    if len(arguments) != 1:
        raise SettleError("usage: python3 -m malgap.settled DECK")
    folder = Path(os.environ["SIGNOFF_DIR"])
    circuit, control = compose(Path(arguments[0]).read_text(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                               environment_parameters())
    log, vref = run(folder, circuit, control, deck_operating_points(control))
    print(f"vref_op = {vref:.10g}")
    for line in log.split("\n"):
        if FIGURE.match(line):
            print(line.strip())


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SettleError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
