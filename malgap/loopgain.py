"""Return ratio of Malgap's two loops by a series voltage probe and a shunt current probe at each break point."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from malgap import settled
from malgap.settled import TOP, subcircuit

# every gate that X drives: the shunt, the class AB servo's replica and the VG clamp's comparator,
# so each path of the local loop runs through the break
X_GATES = ("XMS", "XMREP", "XMCOMPARE")


class LoopError(Exception):
    pass


# NETLIST EDITS

def cut(block, instances, net, name):
    """The block renamed to name, with net cut at the named instances (one name or several): the net and the
    instances' new side become ports."""
    lines = block.split("\n")
    header = lines[0].split()
    for instance in [instances] if isinstance(instances, str) else instances:
        hits = [number for number, line in enumerate(lines)
                if line.split() and line.split()[0].lower() == instance.lower()]
        if len(hits) != 1:
            raise LoopError(f"{instance} is found {len(hits)} times in {header[1]}")
        words = lines[hits[0]].split()
        if net.lower() not in [word.lower() for word in words[1:]]:
            raise LoopError(f"{instance} has no node {net}")
        lines[hits[0]] = " ".join(words[:1] + [f"{net}_b" if word.lower() == net.lower() else word for word in words[1:]])
    lines[0] = " ".join(header[:1] + [name] + header[2:] + [net, f"{net}_b"])
    return "\n".join(lines)


def deck(header, netlist, top, cload, iload, vdd):
    out = cut(subcircuit(Path(netlist).read_text(), "malgap_out"), X_GATES, "X", "malgap_out_probed")
    top = cut(subcircuit(top, "malgap"), "xout", "VG", "malgap_probed")
    top, found = re.subn(r"(?im)^(xout\s.*\s)malgap_out\s*$", r"\1x x_b malgap_out_probed", top)
    if found != 1:
        raise LoopError("the top has no output stage xout")
    top = top.replace("\n", " x x_b\n", 1)
    circuit = f"""* loop gain
.include "{header}"
.include "{netlist}"
{out}
{top}

Vsup vsup 0 DC {vdd}
Rsup vsup vdd 1
Rpd pd 0 1k
xdut vdd 0 pd vref vg vg_b x x_b malgap_probed
Cload vref 0 {cload}
Iload vref 0 DC {iload}

* PROBES
Vprobe_main vg_b vg DC 0 AC 0
Iprobe_main 0 vg_b DC 0 AC 0
Vprobe_local x_b x DC 0 AC 0
Iprobe_local 0 x_b DC 0 AC 0
"""
    # malgap.settled puts the transient operating point and option keepopinfo first; after each
    # ac run the plot before it holds that run's operating point, which settled checks
    control = """.control
set wr_singlescale
set wr_vecnames
alter @vprobe_main[acmag] = 1
ac dec 10 0.1 1G
wrdata main_v.dat v(vg) v(vg_b) i(vprobe_main)
setplot previous
wrdata op_main_v.dat v(vref) v(xdut.starved)
alter @vprobe_main[acmag] = 0
alter @iprobe_main[acmag] = 1
ac dec 10 0.1 1G
wrdata main_i.dat v(vg) v(vg_b) i(vprobe_main)
setplot previous
wrdata op_main_i.dat v(vref) v(xdut.starved)
alter @iprobe_main[acmag] = 0
alter @vprobe_local[acmag] = 1
ac dec 10 0.1 1G
wrdata local_v.dat v(x) v(x_b) i(vprobe_local)
setplot previous
wrdata op_local_v.dat v(vref) v(xdut.starved)
alter @vprobe_local[acmag] = 0
alter @iprobe_local[acmag] = 1
ac dec 10 0.1 1G
wrdata local_i.dat v(x) v(x_b) i(vprobe_local)
setplot previous
wrdata op_local_i.dat v(vref) v(xdut.starved)
.endc"""
    return circuit, control


# RETURN RATIO

def read_run(path):
    """Frequency and the complex driver-side voltage, load-side voltage and probe current of one AC run."""
    path = Path(path)
    if not path.exists():
        raise LoopError(f"{path.name} was not written")
    first = path.read_text().split("\n", 1)[0].split()
    header = 1 if first and first[0] == "frequency" else 0  # the names that wr_vecnames writes
    try:
        data = np.loadtxt(path, ndmin=2, skiprows=header)
    except ValueError as error:
        raise LoopError(f"{path.name}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 7 or not np.all(np.isfinite(data)):
        raise LoopError(f"{path.name} holds no complete AC run")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4], data[:, 5] + 1j * data[:, 6]


def return_ratio(voltage_run, current_run):
    """T = (Tv Ti - 1) / (Tv + Ti + 2): Tv from the voltage probe, Ti from the current probe (injected into the load side)."""
    driver, load, _ = voltage_run
    tv = -driver / load
    _, _, probe = current_run
    forward = -probe  # the probe's current runs from the load side to the driver side
    ti = -forward / (forward + 1)
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, ratio):
    """The first unity crossing of |T| and the phase margin there; a loop that never crosses, or crosses at positive feedback, fails."""
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if magnitude[0] <= 1:
        raise LoopError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below 1")
    if abs(phase[0]) > 45:
        raise LoopError(f"the loop gain's phase is {phase[0]:.0f} deg at {frequency[0]:.3g} Hz: the feedback is not negative")
    below = np.nonzero(magnitude <= 1)[0]
    if not below.size:
        raise LoopError("the loop gain never falls below 1")
    k = below[0]
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossover = np.exp(np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    phase_there = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return crossover, 180 + phase_there


def figures(folder):
    found = {}
    for loop in ("main", "local"):
        voltage = read_run(Path(folder) / f"{loop}_v.dat")
        current = read_run(Path(folder) / f"{loop}_i.dat")
        if not np.allclose(voltage[0], current[0]):
            raise LoopError(f"the two {loop} runs have different frequencies")
        crossover, phase_margin = margin(voltage[0], return_ratio(voltage[1:], current[1:]))
        found |= {f"pm_{loop}_deg": phase_margin, f"f_{loop}_hz": crossover}
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cload, iload = os.environ.get("SIGNOFF_CLOAD", "20p"), os.environ.get("SIGNOFF_ILOAD", "0")
    circuit, control = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], TOP.read_text(),
                            cload, iload, os.environ["SIGNOFF_VDD"])
    settled.run(folder, circuit, control, settled.deck_operating_points(control))
    for name, value in figures(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, settled.SettleError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
