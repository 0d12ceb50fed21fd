"""VREF over temperature from power-ups and from temperature steps that start at the last settled state.

    python3 -m malgap.temperature DECK      (in a signoff command bench: writes tc.dat in $SIGNOFF_DIR)

A power-up at START (the deck's supply ramp) settles the macro. Each next temperature of the chain starts
from the node voltages that the last one settled at, with the supply at its full level, and runs until it
is flat again, the way the part follows a slow change of temperature. Power-ups at the ends of the range,
ANCHORS, must find the same VREF as the chain there, and no point may stand off the line through its
neighbours by more than KINK_UV; where either fails, the chain may have followed another solution of the
DC equations, and every temperature gets a power-up of its own instead.
"""

import os
import sys
from pathlib import Path

from malgap import settled

START = 27
ANCHORS = (-40, 150)
CELSIUS = (-40, -20, 0, 20, 27, 40, 60, 80, 100, 115, 125, 140, 150)

POWER_UP = "tran 100n 40u"            # 10 us ramp, then 30 us to settle, as each power-up before
STEP = "tran 100n 30u 0 500n"         # from a settled state: the loop is back within 10 uV by 20 us
FLAT_WINDOW = 10e-6                   # s before the end of a step over which VREF must not move
FLAT_UV = 10.0                        # uV
ANCHOR_UV = 50.0                      # uV between an anchor's power-up and the chain
KINK_UV = 1000.0                      # uV of a point from the line through its neighbours


class TemperatureError(Exception):
    pass


# DECKS

def held_supply(circuit):
    """The circuit with its supply source Vsup at its full level from the first instant."""
    try:
        return settled.with_supply(circuit, "DC {vdd}")
    except settled.SettleError as error:
        raise TemperatureError(str(error)) from None


def control(celsius, analysis, name):
    """A run at one temperature that writes every node's final voltage and VREF's trace."""
    return f""".control
option temp={celsius}
{analysis}
wrnodev {name}.ic
set wr_singlescale
wrdata {name}.dat v(vref)
.endc
.end
"""


def power_up_deck(circuit, celsius, name):
    return f"{circuit}\n{control(celsius, POWER_UP, name)}"


def step_deck(circuit, celsius, name, state):
    """A run that starts with the nodes of state (.ic lines) held at their voltages."""
    return f"{held_supply(circuit)}\n.include {state}\n{control(celsius, STEP, name)}"


# TRACES

def read_trace(path):
    """Time and VREF from a wrdata file of one trace."""
    path = Path(path)
    if not path.exists():
        raise TemperatureError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        try:
            time, vref = (float(word) for word in line.split())
        except ValueError:
            raise TemperatureError(f"{path.name} line {number}: unreadable") from None
        rows.append((time, vref))
    if len(rows) < 10:
        raise TemperatureError(f"{path.name} holds {len(rows)} points, too few for a run")
    return rows


def final_value(rows, flat_window=None):
    """VREF at the end of a run; with flat_window, VREF must have moved less than FLAT_UV over it."""
    end_time, end_value = rows[-1]
    if flat_window is not None:
        window = [vref for time, vref in rows if time >= end_time - flat_window]
        if end_time < flat_window or max(window) - min(window) > FLAT_UV * 1e-6:
            raise TemperatureError(f"VREF moves {1e6 * (max(window) - min(window)):.1f} uV over the last "
                                   f"{1e6 * flat_window:g} us: not settled")
    return end_value


# RUNS

def power_up(folder, circuit, celsius):
    name = f"power_up_{celsius}"
    settled.ngspice(folder, name, power_up_deck(circuit, celsius, name))
    return final_value(read_trace(folder / f"{name}.dat"))


def step(folder, circuit, celsius, state):
    name = f"step_{celsius}"
    (folder / f"{name}.hold").write_text(settled.held_nodes((folder / state).read_text()))
    settled.ngspice(folder, name, step_deck(circuit, celsius, name, f"{name}.hold"))
    return final_value(read_trace(folder / f"{name}.dat"), FLAT_WINDOW)


def chain(folder, circuit, start=START, celsius=CELSIUS):
    """VREF at each temperature: a power-up at start, then steps down and up from it."""
    found = {start: power_up(folder, circuit, start)}
    for direction in (sorted((t for t in celsius if t < start), reverse=True), sorted(t for t in celsius if t > start)):
        state = f"power_up_{start}.ic"
        for temperature in direction:
            found[temperature] = step(folder, circuit, temperature, state)
            state = f"step_{temperature}.ic"
    return found


def largest_kink_uv(found):
    """The largest distance of a point from the line through its two neighbours, in uV: a step that
    landed on another solution shows as a kink, where the curve's own bow over two steps is 0.2 mV."""
    celsius = sorted(found)
    kinks = [abs(found[middle] - found[low] - (found[high] - found[low]) * (middle - low) / (high - low))
             for low, middle, high in zip(celsius, celsius[1:], celsius[2:])]
    return max(kinks) * 1e6


def gap_uv(chained, anchors):
    """The largest gap between the chain and the anchors' power-ups, in uV."""
    return max(abs(chained[celsius] - vref) for celsius, vref in anchors.items()) * 1e6


def sweep(folder, circuit, celsius=CELSIUS, anchors=ANCHORS):
    """VREF at each temperature and the chain's gap to the anchors' power-ups (None where every point was
    powered up; 0 where no anchor was asked for, and only the kink check stands)."""
    folder = Path(folder)
    chained = chain(folder, circuit, START, celsius)
    anchors = {temperature: power_up(folder, circuit, temperature) for temperature in anchors}
    gap = gap_uv(chained, anchors) if anchors else 0.0
    kink = largest_kink_uv(chained | anchors)
    if gap <= ANCHOR_UV and kink <= KINK_UV:
        return chained | anchors, gap
    print(f"note: the chain is {gap:.1f} uV from an anchor's power-up and {kink:.0f} uV off the line through "
          "a point's neighbours; every temperature is powered up instead", file=sys.stderr)
    powered = anchors | {START: chained[START]}
    return {temperature: powered[temperature] if temperature in powered else power_up(folder, circuit, temperature)
            for temperature in celsius}, None


def write_table(path, found):
    lines = ["temperature vref"] + [f"{celsius:g} {found[celsius]:.9g}" for celsius in sorted(found)]
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments):
    if len(arguments) != 1:
        raise TemperatureError("usage: python3 -m malgap.temperature DECK")
    folder = Path(os.environ["SIGNOFF_DIR"])
    circuit, _ = settled.compose(Path(arguments[0]).read_text(), os.environ["SIGNOFF_HEADER"],
                                 os.environ["SIGNOFF_NETLIST"], settled.environment_parameters())
    found, gap = sweep(folder, circuit)
    write_table(folder / "tc.dat", found)
    if gap is not None:
        print(f"chain_gap_uv = {gap:.3g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TemperatureError, settled.SettleError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
