"""VREF over temperature: a DC sweep from the power-up's settled point, checked against transient starts.

A DC temperature sweep of the whole macro can jump to a false solution, so every point is held to its
neighbours, and the sweep to VREF at the end of separate power-ups at -40, 27 and 150 C.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from malgap import settled
from malgap.measure import MeasureError, read_columns

STEP = 5.0                             # C; the sweep's grid runs from -40 C and holds 115, 125 and 140 C
LOW, HIGH = -40.0, 150.0
START_TEMPERATURES = (-40.0, 27.0, 150.0)
POWER_UP = "tran 50n 40u"              # 10 us ramp and 30 us to settle, as the wake-up rows allow
JUMP_LIMIT = 1e-3                      # V between neighbouring sweep points, 5 C apart
START_LIMIT = 0.5e-3                   # V between a transient start and the sweep at its temperature


class SweepError(Exception):
    pass


# DECKS

def sweep_control(start):
    """DC sweeps up and down from the grid point nearest the power-up's temperature."""
    first = LOW + STEP * round((start - LOW) / STEP)
    return f""".control
set wr_singlescale
set wr_vecnames
dc temp {first:g} {HIGH:g} {STEP:g}
wrdata sweep_up.dat v(vref)
dc temp {first:g} {LOW:g} {-STEP:g}
wrdata sweep_down.dat v(vref)
.endc"""


def starts_deck(circuit, temperatures):
    """Power-ups at the other check temperatures, each printing VREF at its end."""
    ramped, found = re.subn(r"(?im)^(Vsup\s+\S+\s+\S+)\s.*$", rf"\1 {settled.RAMP}", circuit)
    if found != 1:
        raise SweepError("the deck has no single supply source Vsup")
    lines = [ramped, ".control"]
    for celsius in temperatures:
        tag = f"{celsius:g}".replace("-", "m")
        lines += [f"option temp={celsius:g}", POWER_UP, f"let vref_end = v(vref)[length(v(vref)) - 1]",
                  f"echo \"start_{tag} = $&vref_end\""]
    return "\n".join(lines + [".endc", ".end", ""])


# CHECKS

def read_sweep(path):
    try:
        names, data = read_columns(path, "temp", minimum=1)
    except MeasureError as error:
        raise SweepError(str(error)) from None
    if len(names) != 2:
        raise SweepError(f"{Path(path).name}: {len(names)} columns, expected the temperature and VREF")
    return data[:, 0], data[:, 1]


def join(up, down):
    """One curve from -40 to 150 C out of the two sweeps, which share their first point."""
    temperature = np.concatenate((down[0][::-1], up[0][1:]))
    vref = np.concatenate((down[1][::-1], up[1][1:]))
    if abs(up[0][0] - down[0][0]) > 1e-6 or abs(up[1][0] - down[1][0]) > 1e-6:
        raise SweepError("the two sweeps do not start from the same point")
    grid = np.arange(LOW, HIGH + STEP / 2, STEP)
    if len(temperature) != len(grid) or np.max(np.abs(temperature - grid)) > 1e-6:
        raise SweepError(f"the sweep holds {len(temperature)} points, not the {len(grid)} of {LOW:g} to {HIGH:g} C in {STEP:g} C")
    return temperature, vref


def check(temperature, vref, starts):
    """Largest jump between neighbours and largest gap to a transient start, in V; either beyond its limit fails."""
    jumps = np.abs(np.diff(vref))
    worst = int(np.argmax(jumps))
    if jumps[worst] > JUMP_LIMIT:
        raise SweepError(f"VREF jumps {jumps[worst] * 1e3:.2f} mV from {temperature[worst]:g} to {temperature[worst + 1]:g} C: "
                         "the sweep left its solution")
    if set(starts) != set(START_TEMPERATURES):
        raise SweepError(f"transient starts at {sorted(starts)} C, expected {list(START_TEMPERATURES)}")
    gaps = {celsius: value - np.interp(celsius, temperature, vref) for celsius, value in starts.items()}
    worst_start = max(gaps, key=lambda celsius: abs(gaps[celsius]))
    if abs(gaps[worst_start]) > START_LIMIT:
        raise SweepError(f"the power-up at {worst_start:g} C ends {gaps[worst_start] * 1e3:+.2f} mV from the sweep")
    return jumps[worst], abs(gaps[worst_start])


def power_up_vref(folder):
    """VREF at the end of settled's power-up, from its node voltages."""
    for line in (Path(folder) / "nodeset.txt").read_text().split("\n"):
        if line.lower().startswith(".ic v(vref)"):
            return float(line.split("=")[1])
    raise SweepError("nodeset.txt holds no VREF")


def start_values(log):
    found = {}
    for line in log.split("\n"):
        match = settled.FIGURE.match(line)
        if match and match[1].startswith("start_"):
            found[float(match[1][len("start_"):].replace("m", "-"))] = float(match[2])
    return found


def sweep(folder, circuit, start):
    """VREF from -40 to 150 C, written to tc.dat in folder, with the largest jump and start gap in V."""
    folder = Path(folder)
    if start not in START_TEMPERATURES:
        raise SweepError(f"the corner's temperature {start:g} C is not one of the transient starts {list(START_TEMPERATURES)}")
    settled.run(folder, circuit, sweep_control(start), POWER_UP)
    starts = {start: power_up_vref(folder)}
    others = [celsius for celsius in START_TEMPERATURES if celsius != start]
    starts |= start_values(settled.ngspice(folder, "starts", starts_deck(circuit, others)))

    temperature, vref = join(read_sweep(folder / "sweep_up.dat"), read_sweep(folder / "sweep_down.dat"))
    jump, gap = check(temperature, vref, starts)
    with open(folder / "tc.dat", "w") as handle:
        handle.write("temperature vref\n")
        for celsius, value in zip(temperature, vref):
            handle.write(f"{celsius:g} {value:.9g}\n")
    return temperature, vref, jump, gap


def main(arguments):
    if len(arguments) != 1:
        raise SweepError("usage: python3 -m malgap.tcsweep DECK")
    circuit, _ = settled.compose(Path(arguments[0]).read_text(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                 settled.environment_parameters())
    _, _, jump, gap = sweep(os.environ["SIGNOFF_DIR"], circuit, float(os.environ["SIGNOFF_TEMP"]))
    print(f"sweep_jump_mv = {jump * 1e3:.6g}")
    print(f"start_gap_mv = {gap * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SweepError, settled.SettleError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
