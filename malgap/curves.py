"""The datasheet's typical curves, drawn from the data files that the benches write in a run.

A run folder is signoff's output folder (build/signoff/malgap for `signoff run`, or the --out of a
`signoff sim`): each bench's runs are in spec/BENCH/CORNER[_NAME_VALUE...]/. Every figure names the
run that made it and the netlists it simulated. A missing file or an unreadable line stops that
figure with an error; no figure is drawn from part of its data.
"""

import argparse
import datetime
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from malgap.measure import TEMPERATURE_RANGE, MeasureError, read_columns

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402  (the back end is chosen first)

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green", "ff_hot": "tab:orange"}
SIZE = (8, 5)  # inches, at 100 dpi: 800 x 500 pixels
DPI = 100
MODEL_RANGE = 125.0  # C, the top of the npn13G2 model's stated range
MODEL_HEADER = ["temperature", "vref_transistors", "vref_model"]
MODEL_LIMIT_MV = 1.5  # the specification's model_agreement row
PSRR_LIMIT_DB = 45.0  # the specification's psrr_10k row, at 10 kHz
PD_RELEASE = 20e-6  # s, benches/wake_pd.sp
WAKE_LIMIT_US = 20.0  # the specification's wakeup_pd and wakeup_ramp rows
RAMP_END = 10e-6  # s, benches/wake_ramp.sp
LOAD_STEPS = (40e-6, 80e-6)  # s, benches/load_step.sp
SUPPLY_STEPS = (40e-6, 80e-6)  # s, benches/supply_step.sp
STEP_WINDOW = (-2e-6, 8e-6)  # s around each step
BEFORE_STEP = 5e-6  # s of flat VREF before a step, the reference of its excursion
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class CurveError(Exception):
    pass


# INPUT

def folder(run, bench, corner, **conditions):
    """One run's folder: signoff names it after the corner and the row's conditions, in the row's order."""
    name = corner + "".join(f"_{key}_{value}" for key, value in conditions.items())
    return Path(run) / "spec" / bench / name


def table(path, scale, names=None):
    """Columns of a wrdata or echo file by name, after its scale; names, when given, must be exactly its header."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    try:
        header, data = read_columns(str(path.resolve()), scale)
    except MeasureError as error:
        raise CurveError(str(error))
    if names is not None and header != names:
        raise CurveError(f"{path}: header is '{' '.join(header)}', expected '{' '.join(names)}'")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(columns, name, path):
    if name not in columns:
        raise CurveError(f"{path}: no column {name}")
    return columns[name]


def printed(path, name):
    """A figure that a post script printed as 'name = value' in its log."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    values = [match[2] for match in map(FIGURE.match, path.read_text().splitlines()) if match and match[1] == name]
    if len(values) != 1:
        raise CurveError(f"{path}: {len(values)} lines '{name} = ...', expected one")
    try:
        return float(values[0])
    except ValueError:
        raise CurveError(f"{path}: {name} = {values[0]} is not a number")


def netlists(run):
    """What the run simulated: the blocks signoff took from a layout, and those from a schematic."""
    found = sorted(Path(run, "netlists").glob("*.spice"))
    if not found:
        raise CurveError(f"{Path(run, 'netlists')}: no netlist, so the figure cannot say what was simulated")
    schematic = [path.name[:-len(".schematic.spice")] for path in found if path.name.endswith(".schematic.spice")]
    drawn = [path.stem for path in found if not path.name.endswith(".schematic.spice")]
    return drawn, schematic


BLOCK_NAMES = {"malgap_core": "core", "malgap_amp": "amplifier"}


def source(run):
    drawn, schematic = netlists(run)
    if not drawn:
        return "schematic"
    names = " and ".join(BLOCK_NAMES.get(name, name) for name in sorted(drawn, key=lambda name: name != "malgap_core"))
    return f"{names} extracted, other blocks schematic" if schematic else f"{names} extracted"


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise CurveError(f"git rev-parse: {done.stderr.strip() or 'failed'}")
    return done.stdout.strip()


def credit(figure, *lines):
    figure.text(0.01, 0.005, "\n".join(lines), fontsize=7, color="dimgray", va="bottom", ha="left")


def run_name(run):
    """The run as a figure names it: a `signoff run` by its report, a `signoff sim` by its folder."""
    report = Path(run) / "report.json"
    if report.is_file():
        try:
            data = json.loads(report.read_text())
            name, version, verdict = data["name"], data["version"], data["verdict"]
        except (OSError, ValueError, KeyError, TypeError):
            raise CurveError(f"{report}: not a report of signoff")
        written = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
        return f"signoff run of {name} (signoff {version}, {verdict}, report of {written:%Y-%m-%d %H:%M} UTC)"
    folder = Path(run).resolve()
    return f"signoff sim in {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}"


def describe(key, value):
    if key == "cload":
        return value.replace("p", " pF")
    if key == "iload":
        return "no load" if value == "0" else value.replace("u", " uA sourced")
    return f"{key} = {value}"


# DRAWING

def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, squeeze=False, **options)
    return figure, axes


def finish(figure, axes, credits):
    for axis in np.ravel(axes):
        axis.grid(True, which="both", linewidth=0.4, alpha=0.5)
    figure.tight_layout(rect=(0, 0.02 + 0.025 * len(credits), 1, 1))
    credit(figure, *credits)
    return figure


def headroom(axis, share=0.4):
    """Room above the curves for the legend."""
    low, high = axis.get_ylim()
    axis.set_ylim(low, high + share * (high - low))


def same_curves(curves):
    """Corners whose curves are the same data, as one line: a bench that sets the temperature itself
    makes ss_cold and ss_hot (and ff_cold and ff_hot) the same run."""
    groups = []
    for corner, (x, y) in curves.items():
        for group in groups:
            gx, gy = curves[group[0]]
            if len(gx) == len(x) and np.array_equal(gx, x) and np.array_equal(gy, y):
                group.append(corner)
                break
        else:
            groups.append([corner])
    return groups


def sweep(path, columns):
    """A temperature sweep must span the specification's range, or it was cut short."""
    temperature = columns["temperature"]
    if np.any(np.diff(temperature) <= 0):
        raise CurveError(f"{path}: temperature is not increasing")
    if temperature[0] > TEMPERATURE_RANGE[0] or temperature[-1] < TEMPERATURE_RANGE[1]:
        raise CurveError(f"{path}: sweep {temperature[0]:g} to {temperature[-1]:g} C does not span "
                         f"{TEMPERATURE_RANGE[0]:g} to {TEMPERATURE_RANGE[1]:g} C")
    return temperature


def tc_curves(run):
    curves = {}
    for corner in CORNERS:
        path = folder(run, "tc", corner) / "tc.dat"
        columns = table(path, "temp")
        curves[corner] = (sweep(path, columns), column(columns, "vref", path))
    return curves


def vref_temperature(run, schematic, stamp):
    """VREF(T) of the run (extracted) and of the schematic runs, and their difference below."""
    figure, axes = new_figure(2, 1, sharex=True, height_ratios=(3, 1))
    top, bottom = axes[0, 0], axes[1, 0]
    extracted, drawn = tc_curves(run), tc_curves(schematic)
    for style, curves, label in (("-", extracted, "extracted"), ("--", drawn, "schematic")):
        for group in same_curves(curves):
            x, y = curves[group[0]]
            top.plot(x, y, style, marker="o" if style == "-" else None, markersize=3, color=COLOURS[group[0]],
                     label=f"{', '.join(group)}, {label}")
    for group in same_curves(extracted):
        (x, y), (xs, ys) = extracted[group[0]], drawn[group[0]]
        if not np.array_equal(x, xs):
            raise CurveError(f"the {group[0]} sweeps of {run} and {schematic} are at other temperatures")
        bottom.plot(x, (y - ys) * 1e6, marker="o", markersize=3, color=COLOURS[group[0]])
    for axis in (top, bottom):
        axis.axvspan(MODEL_RANGE, TEMPERATURE_RANGE[1], color="0.9", zorder=0)
    top.set_ylabel("VREF (V)")
    top.set_title("VREF over temperature, no load, 20 pF")
    top.set_xlim(*TEMPERATURE_RANGE)
    top.fill_between([], [], color="0.9", label="above 125 C: beyond the npn13G2 model's stated range")
    headroom(top)
    top.legend(fontsize=7, ncol=2, loc="upper left")
    bottom.set_ylabel("Extracted -\nschematic (uV)")
    bottom.set_xlabel("Temperature (C)")
    return finish(figure, axes, ("tc bench: VREF after a power-up at 27 C and after a 30 us step from each last settled temperature",
                                 f"solid: {run_name(run)}, {source(run)}",
                                 f"dashed: {run_name(schematic)}, {source(schematic)}; {stamp}"))


def psrr(run, stamp):
    figure, axes = new_figure()
    axis = axes[0, 0]
    for corner in CORNERS:
        for cload, style in (("20p", "-"), ("2p", "--")):
            path = folder(run, "psrr", corner, cload=cload, iload="20u") / "psrr.dat"
            columns = table(path, "freq")
            gain = column(columns, "psrr_gain", path)
            if np.any(gain <= 0):
                raise CurveError(f"{path}: psrr_gain is not positive")
            axis.semilogx(columns["frequency"], -20 * np.log10(gain), style, color=COLOURS[corner],
                          label=f"{corner}, {cload.replace('p', ' pF')}")
    axis.plot([10e3], [PSRR_LIMIT_DB], "kv", markersize=7, label="specification: at least 45 dB at 10 kHz")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("Supply rejection, 20 uA sourced")
    axis.legend(fontsize=7, ncol=2)
    return finish(figure, axes, (f"psrr bench, small-signal about the settled operating point; {run_name(run)}, {source(run)}",
                                 stamp))


def noise(run, stamp):
    figure, axes = new_figure()
    axis = axes[0, 0]
    for corner in CORNERS:
        path = folder(run, "noise", corner) / "noise_density.dat"
        columns = table(path, "freq")
        density = column(columns, "onoise_spectrum", path)
        if np.any(density <= 0):
            raise CurveError(f"{path}: a density is not positive")
        total = printed(path.parent / "command.log", "noise_uvrms")
        axis.loglog(columns["frequency"], density * 1e9, color=COLOURS[corner],
                    label=f"{corner}, {total:.0f} uVrms from 10 Hz to 1 MHz")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel(r"Output noise density (nV/$\sqrt{\mathrm{Hz}}$)")
    axis.set_title("Output noise density at VREF, 20 pF, no load (.noise)")
    axis.legend(fontsize=8)
    return finish(figure, axes, (f"noise bench; {run_name(run)}, {source(run)}", stamp))


def wake(run, stamp, bench, start, title, xlabel, span, shade=None):
    figure, axes = new_figure(2, 1, sharex=True, height_ratios=(3, 2))
    top, bottom = axes[0, 0], axes[1, 0]
    for corner in CORNERS:
        where = folder(run, bench, corner, cload="20p")
        columns = table(where / "wake.dat", "time")
        vref = column(columns, "v(vref)", where / "wake.dat")
        settle = printed(where / "post.log", "settle_us")
        top.plot((columns["time"] - start) * 1e6, vref, color=COLOURS[corner], label=f"{corner}, within 1% at {settle:.1f} us")
        startup = table(where / "startup.dat", "time")
        time = (startup["time"] - start) * 1e6
        bottom.plot(time, column(startup, "v(xdut.kick)", where / "startup.dat"), color=COLOURS[corner])
        bottom.plot(time, column(startup, "v(xdut.xstartup.sense)", where / "startup.dat"), ":", color=COLOURS[corner])
    if shade:
        for axis in (top, bottom):
            axis.axvspan(*shade, color="0.9", zorder=0)
    top.axvline(WAKE_LIMIT_US, color="gray", linestyle="--", linewidth=0.8, label="specification: 20 us")
    top.set_xlim(*span)
    top.set_ylabel("VREF (V)")
    top.set_title(title)
    top.legend(fontsize=7)
    bottom.set_ylabel("Start-up (V)")
    bottom.set_xlabel(xlabel)
    bottom.plot([], [], "k-", label="KICK, the bias loop's node")
    bottom.plot([], [], "k:", label="SENSE, the kick's gate")
    bottom.legend(fontsize=7, loc="upper right")
    return finish(figure, axes, (f"{bench} bench, 20 pF; {run_name(run)}, {source(run)}", stamp))


def wake_pd(run, stamp):
    return wake(run, stamp, "wake_pd", PD_RELEASE, "Wake-up from PD release, 20 pF", "Time from PD release (us)", (-5, 40))


def wake_ramp(run, stamp):
    return wake(run, stamp, "wake_ramp", 0.0, "Wake-up from a 10 us supply ramp, 20 pF (ramp shaded)",
                "Time from the start of the supply ramp (us)", (0, 40), shade=(0, RAMP_END * 1e6))


def excursion(time, vref, steps):
    """Largest distance of VREF from its mean over the 5 us before each step, within the step's window."""
    worst = 0.0
    for step in steps:
        before = (time >= step - BEFORE_STEP) & (time <= step)
        after = (time > step) & (time <= step + STEP_WINDOW[1])
        if np.count_nonzero(before) < 2 or not np.any(after):
            raise CurveError(f"no samples around the step at {step * 1e6:g} us")
        worst = max(worst, np.abs(vref[after] - vref[before].mean()).max())
    return worst


def step(run, stamp, bench, steps, stimulus, stimulus_label, scale, conditions, title):
    """VREF around each step at tt and at the corner of the largest excursion, with the stimulus below.
    conditions: the row's condition sets; the worst set is drawn, and tt under the same."""
    runs = {}
    for corner in CORNERS:
        for condition in conditions:
            path = folder(run, bench, corner, **condition) / f"{bench}.dat"
            columns = table(path, "time")
            runs[corner, tuple(condition.items())] = (columns["time"], column(columns, "v(vref)", path),
                                                      column(columns, stimulus, path), path)
    worst = max(runs, key=lambda key: excursion(runs[key][0], runs[key][1], steps))
    corners = ["tt"] if worst[0] == "tt" else ["tt", worst[0]]
    shown = [(corner, worst[1]) for corner in corners]
    figure, axes = new_figure(2, len(steps), sharex="col", height_ratios=(3, 1))
    for index, instant in enumerate(steps):
        top, bottom = axes[0, index], axes[1, index]
        for key in shown:
            time, vref, drive, path = runs[key]
            inside = (time >= instant + STEP_WINDOW[0]) & (time <= instant + STEP_WINDOW[1])
            if np.count_nonzero(inside) < 2:
                raise CurveError(f"{path}: no samples around the step at {instant * 1e6:g} us")
            x = (time[inside] - instant) * 1e6
            top.plot(x, vref[inside], color=COLOURS[key[0]], label=key[0])
            bottom.plot(x, drive[inside] * scale, color=COLOURS[key[0]])
        top.set_title(f"step at {instant * 1e6:g} us")
        bottom.set_xlabel("Time from the step (us)")
    axes[0, 0].set_ylabel("VREF (V)")
    axes[1, 0].set_ylabel(stimulus_label)
    axes[0, 0].legend(fontsize=8)
    where = ", ".join(describe(key, value) for key, value in worst[1])
    figure.suptitle(f"{title}, {where}: tt and the corner of the largest excursion", fontsize=10)
    return finish(figure, axes, (f"{bench} bench; {run_name(run)}, {source(run)}", stamp))


def load_step(run, stamp):
    return step(run, stamp, "load_step", LOAD_STEPS, "i(vload)", "Load (uA)", 1e6,
                [{"cload": "2p"}, {"cload": "20p"}], "Load step 0 to 20 uA and back in 100 ns")


def supply_step(run, stamp):
    return step(run, stamp, "supply_step", SUPPLY_STEPS, "v(vdd)", "VDD (V)", 1.0,
                [{"cload": cload, "iload": iload} for cload in ("2p", "20p") for iload in ("0", "20u")],
                "Supply step 2.7 to 3.6 V and back at 1 V/us")


def model(run, stamp):
    figure, axes = new_figure(2, 1, sharex=True, height_ratios=(3, 2))
    top, bottom = axes[0, 0], axes[1, 0]
    for corner in CORNERS:
        path = folder(run, "model", corner) / "model.dat"
        columns = table(path, "temp", MODEL_HEADER)
        temperature = sweep(path, columns)
        transistors, fitted = columns["vref_transistors"], columns["vref_model"]
        top.plot(temperature, transistors, "-", color=COLOURS[corner], label=corner)
        top.plot(temperature, fitted, "--", color=COLOURS[corner])
        bottom.plot(temperature, (fitted - transistors) * 1e3, color=COLOURS[corner])
    for limit in (-MODEL_LIMIT_MV, MODEL_LIMIT_MV):
        bottom.axhline(limit, color="gray", linestyle="--", linewidth=0.8)
    top.plot([], [], "k-", label="transistors")
    top.plot([], [], "k--", label="model")
    headroom(top)
    top.set_ylabel("VREF (V)")
    top.set_title("VREF over temperature: the model against the transistors")
    top.legend(fontsize=7, ncol=4, loc="upper left")
    bottom.set_ylabel("Model - transistors (mV)")
    bottom.set_xlabel("Temperature (C)")
    return finish(figure, axes, (f"model bench; {run_name(run)}; transistors: {source(run)}",
                                 f"grey dashes: the specification's +-{MODEL_LIMIT_MV:g} mV; {stamp}"))


# COMMAND LINE

def figures(options):
    return {
        "vref_temperature": lambda stamp: vref_temperature(options.run, options.schematic, stamp),
        "psrr": lambda stamp: psrr(options.run, stamp),
        "noise": lambda stamp: noise(options.run, stamp),
        "wake_pd": lambda stamp: wake_pd(options.run, stamp),
        "wake_ramp": lambda stamp: wake_ramp(options.run, stamp),
        "load_step": lambda stamp: load_step(options.run, stamp),
        "supply_step": lambda stamp: supply_step(options.run, stamp),
        "model": lambda stamp: model(options.run, stamp),
    }


def save(figure, path):
    """Written whole or not at all: a figure that fails leaves no half-written file."""
    partial = path.with_name(path.stem + ".partial.png")
    try:
        figure.savefig(partial, dpi=DPI, metadata={"Software": None})
        os.replace(partial, path)
    finally:
        plt.close(figure)
        partial.unlink(missing_ok=True)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"error: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv=None):
    parser = Parser(prog="python3 -m malgap.curves", description="Draw the datasheet's curves from a run's data files.")
    parser.add_argument("names", nargs="*", help="figures to draw, default all")
    parser.add_argument("--run", default="build/signoff/malgap", help="the run folder of `signoff run` (extracted)")
    parser.add_argument("--schematic", default="build/curves/schematic", help="the run folder of the schematic tc runs")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    options = parser.parse_args(argv)
    known = figures(options)
    unknown = [name for name in options.names if name not in known]
    if unknown:
        print(f"error: no figure {', '.join(unknown)}; there are {', '.join(known)}", file=sys.stderr)
        return 2
    try:
        stamp = f"drawn by malgap.curves (make curves) at commit {commit()}"
    except CurveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    failed = 0
    for name in options.names or known:
        try:
            figure = known[name](stamp)
        except CurveError as error:
            plt.close("all")
            print(f"error: {name}.png: {error}", file=sys.stderr)
            failed += 1
            continue
        path = Path(options.out) / f"{name}.png"
        save(figure, path)
        print(f"{path}: {path.stat().st_size // 1024} kB")
    if failed:
        print(f"error: {failed} figure(s) not drawn", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
