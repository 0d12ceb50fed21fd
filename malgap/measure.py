import argparse
import os
import sys

import numpy as np

TEMPERATURE_RANGE = (-40.0, 150.0)
VREF_WORKING_RANGE = (1.0, 1.4)
VREF_FINAL_RANGE = (1.164, 1.236)
MINIMUM_POINTS = 5
RUN_MINIMUM = 60e-6
FINAL_WINDOW = 10e-6
FLAT_LIMIT = 2e-3

# SETTLED BAND
# A settled VREF must lie within SETTLED_SIGMAS of its corner's mismatch sigma around the corner's nominal
# VREF. A real part with its own mismatch settles there; the starved-stage detector's hold near 0.95 V, a
# plateau at 1.30 V and a dead circuit do not. Nominal VREF (no mismatch) and sigma per corner, in V, from
# the CI run of the tree at 6a216f2; the specification's own band, VREF_FINAL_RANGE, stands where no corner
# is named.
SETTLED_SIGMAS = 6
CORNER_VREF = {
    "tt": (1.2006, 0.0096),       # sigma of 50 samples at tt: 1.143 to 1.258 V
    "ss_cold": (1.2036, 0.0126),  # no mismatch run at this corner: ss_hot's sigma, the widest run
    "ss_hot": (1.2081, 0.0126),   # sigma of 50 samples at ss_hot: 1.132 to 1.284 V
    "ff_cold": (1.1959, 0.0126),  # as ss_cold
    "ff_hot": (1.1933, 0.0126),   # as ss_cold
}


class MeasureError(Exception):
    pass


def settled_band(corner=None):
    """Where a settled VREF may lie at the run's corner (SIGNOFF_CORNER when none is given).

    A corner of another name (a crossing's scratch corner) gets the union of the five corners' bands.
    """
    corner = os.environ.get("SIGNOFF_CORNER", "") if corner is None else corner
    if not corner:
        return VREF_FINAL_RANGE
    bands = {name: (nominal - SETTLED_SIGMAS * sigma, nominal + SETTLED_SIGMAS * sigma)
             for name, (nominal, sigma) in CORNER_VREF.items()}
    if corner in bands:
        return bands[corner]
    return min(low for low, _ in bands.values()), max(high for _, high in bands.values())


# INPUT

def resolve(path):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def read_text(path, kind="a text file"):
    try:
        with open(resolve(path)) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not {kind}")


def read_columns(path, scale):
    """Column names and the data of a wrdata file whose first column is the scale."""
    text = read_text(path)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is cut short")

    names = lines[0]
    if scale not in names[0].lower():
        raise MeasureError(f"{path}: first column is '{names[0]}', expected {scale}")

    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
    data = np.array(rows, dtype=float).reshape(-1, len(names))
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    if len(data) < MINIMUM_POINTS:
        raise MeasureError(f"{path}: {len(data)} points, need {MINIMUM_POINTS}")
    return names, data


def read_table(path, scale, column=None):
    """Scale vector and one array per trace from a wrdata file."""
    names, data = read_columns(path, scale)
    traces = [i for i, name in enumerate(names[1:], 1) if column is None or name == column]
    if not traces:
        raise MeasureError(f"{path}: no column {column or 'after the scale'}")
    return data[:, 0], [data[:, i] for i in traces]


# WORST CASE

def worst(results, sense):
    """Worst of each figure over traces; sense +1 when larger is worse, -1 when smaller is,
    0 when the larger magnitude is worse whatever its sign."""
    return {name: PICK[direction](result[name] for result in results) for name, direction in sense.items()}


def largest_magnitude(values):
    # on a tie of magnitudes the positive value is taken, so the pick does not depend on the order
    return max(values, key=lambda value: (abs(value), value))


PICK = {+1: max, -1: min, 0: largest_magnitude}


# TEMPERATURE COEFFICIENT

TC_SENSE = {"tc_ppm": +1, "vref_min_v": -1, "vref_max_v": +1}


def tc(temperature, vref, high=TEMPERATURE_RANGE[1]):
    low = TEMPERATURE_RANGE[0]
    if not low < high <= TEMPERATURE_RANGE[1]:
        raise MeasureError(f"upper temperature {high:g} C is outside {low:g} to {TEMPERATURE_RANGE[1]:g} C")
    if temperature.min() > low + 1e-6 or temperature.max() < high - 1e-6:
        raise MeasureError(f"sweep {temperature.min():g} to {temperature.max():g} C does not span {low:g} to {high:g} C")
    outside = (vref < VREF_WORKING_RANGE[0]) | (vref > VREF_WORKING_RANGE[1])
    if outside.any():
        point = np.argmax(outside)
        raise MeasureError(f"VREF {vref[point]:.4f} V at {temperature[point]:g} C is outside the working range")

    inside = (temperature >= low - 1e-6) & (temperature <= high + 1e-6)
    temperature, vref = temperature[inside], vref[inside]
    if len(vref) < MINIMUM_POINTS:
        raise MeasureError(f"{len(vref)} points in range, need {MINIMUM_POINTS}")
    vmax, vmin = vref.max(), vref.min()
    vmid = (vmax + vmin) / 2
    ppm = (vmax - vmin) / (vmid * (temperature.max() - temperature.min())) * 1e6
    return {"tc_ppm": ppm, "vref_min_v": vmin, "vref_max_v": vmax}


# SETTLING

SETTLE_SENSE = {"settle_us": +1, "peak_v": +1}


def settle(time, vref, start, band=0.01):
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    if time[-1] - time[0] < RUN_MINIMUM * (1 - 1e-9):
        raise MeasureError(f"run lasts {(time[-1] - time[0]) * 1e6:g} us, need {RUN_MINIMUM * 1e6:g} us")
    if not time[0] <= start < time[-1] - FINAL_WINDOW:
        raise MeasureError(f"start {start:g} s lies outside the run or inside its final window")

    window = time >= time[-1] - FINAL_WINDOW
    if np.count_nonzero(window) < 2:
        raise MeasureError("fewer than two samples in the final window")
    final = np.trapezoid(vref[window], time[window]) / np.ptp(time[window])
    ripple = np.ptp(vref[window])
    low, high = settled_band()
    if not low <= final <= high:
        raise MeasureError(f"final value {final:.4f} V is outside the settled band, {low:.4f} to {high:.4f} V")
    if ripple > FLAT_LIMIT:
        raise MeasureError(f"VREF moves {ripple * 1e3:.2f} mV over the last 10 us, not settled")

    after = time > start
    t = np.concatenate(([start], time[after]))
    deviation = np.concatenate(([np.interp(start, time, vref)], vref[after])) - final
    limit = band * final
    if abs(deviation[0]) <= limit:
        raise MeasureError("VREF is already within the band at the start instant")

    last = np.nonzero(np.abs(deviation) > limit)[0][-1]
    if last == len(t) - 1:
        raise MeasureError("VREF ends outside the band")
    edge = np.sign(deviation[last]) * limit
    fraction = (edge - deviation[last]) / (deviation[last + 1] - deviation[last])
    crossing = t[last] + fraction * (t[last + 1] - t[last])
    return {"settle_us": (crossing - start) * 1e6, "peak_v": final + deviation.max()}


# RECOVERY FROM A STEP

RECOVER_SENSE = {"settle_us": +1, "low_v": -1, "high_v": +1, "deviation_mv": 0}
BEFORE_WINDOW = 5e-6
RECOVER_MINIMUM = 30e-6
STIMULUS_TOLERANCE = 0.05
STIMULUS_DELAY = 1e-6
EDGE = 1e-12


def window_mean(time, values, low, high, what):
    inside = (time >= low - EDGE) & (time <= high + EDGE)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples in {what}")
    return np.trapezoid(values[inside], time[inside]) / np.ptp(time[inside]), np.ptp(values[inside])


def flat_reference(time, vref, low, high, what):
    value, ripple = window_mean(time, vref, low, high, what)
    low, high = settled_band()
    if not low <= value <= high:
        raise MeasureError(f"VREF {value:.4f} V in {what} is outside the settled band, {low:.4f} to {high:.4f} V")
    if ripple > FLAT_LIMIT:
        raise MeasureError(f"VREF moves {ripple * 1e3:.2f} mV in {what}, not settled")
    return value


def check_stimulus(time, stimulus, start, stop, levels):
    """The deck's own record of its stimulus must hold each stated level on its side of the step."""
    before, after = levels
    tolerance = STIMULUS_TOLERANCE * abs(after - before)
    if tolerance == 0:
        raise MeasureError("the stimulus levels are equal, so they show no step")
    windows = ((start - BEFORE_WINDOW, start, before, "before the step"),
               (stop - FINAL_WINDOW, stop, after, "in the final window"))
    for low, high, level, where in windows:
        inside = (time >= low - EDGE) & (time <= high + EDGE)
        if not np.any(inside):
            raise MeasureError(f"no stimulus samples {where}")
        gaps = np.abs(stimulus[inside] - level)
        if gaps.max() > tolerance:
            raise MeasureError(f"the stimulus reaches {stimulus[inside][np.argmax(gaps)]:.4g} {where}, "
                               f"expected {level:g}: the step did not happen as stated")
    # the stated instant must be the edge's start, not a point well before it
    past = np.nonzero((time >= start) & ((stimulus - before) / (after - before) >= 0.5))[0]
    if len(past) == 0 or time[past[0]] - start > STIMULUS_DELAY:
        raise MeasureError(f"the stimulus is not halfway through its step within {STIMULUS_DELAY * 1e6:g} us "
                           f"of {start:g} s: the step did not happen as stated")


def recover(time, vref, start, stop=None, band=0.01, stimulus=None, levels=None):
    """Excursion from the value before a step at start, and the time back within the band of the
    final value, taken from the last 10 us before stop (the end of the run, or the next step)."""
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    stop = time[-1] if stop is None else stop
    if not time[0] <= start <= time[-1]:
        raise MeasureError(f"step at {start:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    if start - BEFORE_WINDOW < time[0] - EDGE:
        raise MeasureError(f"step at {start:g} s leaves no {BEFORE_WINDOW * 1e6:g} us before it in the run")
    if not start < stop <= time[-1] + EDGE:
        raise MeasureError(f"stop {stop:g} s lies outside the run or before the step")
    if stop - start < RECOVER_MINIMUM * (1 - 1e-9):
        raise MeasureError(f"run lasts {(stop - start) * 1e6:g} us after the step, need {RECOVER_MINIMUM * 1e6:g} us")

    reference = flat_reference(time, vref, start - BEFORE_WINDOW, start, "the 5 us before the step")
    final = flat_reference(time, vref, stop - FINAL_WINDOW, stop, "the final 10 us")
    if stimulus is not None:
        check_stimulus(time, stimulus, start, stop, levels)

    after = (time > start) & (time <= stop + EDGE)
    t = np.concatenate(([start], time[after]))
    v = np.concatenate(([np.interp(start, time, vref)], vref[after]))
    swing = v - reference
    worst_point = np.argmax(np.abs(swing))

    deviation = v - final
    limit = band * final
    outside = np.nonzero(np.abs(deviation) > limit)[0]
    if len(outside) == 0:
        if stimulus is None:
            raise MeasureError("VREF never leaves the band after the step, and no stimulus column shows that the step happened")
        settle_us = 0.0
    else:
        last = outside[-1]
        if last == len(t) - 1:
            raise MeasureError("VREF ends outside the band")
        edge = np.sign(deviation[last]) * limit
        fraction = (edge - deviation[last]) / (deviation[last + 1] - deviation[last])
        settle_us = (t[last] + fraction * (t[last + 1] - t[last]) - start) * 1e6
    return {"settle_us": settle_us, "low_v": v.min(), "high_v": v.max(), "deviation_mv": swing[worst_point] * 1e3}


def measure_recover(paths, options):
    results = []
    for path in paths:
        names, data = read_columns(path, "time")
        stimulus = None
        if options.stimulus is not None:
            if options.levels is None:
                raise MeasureError("a stimulus column needs its --levels before and after the step")
            if options.stimulus not in names[1:]:
                raise MeasureError(f"{path}: no stimulus column {options.stimulus}")
            stimulus = data[:, names.index(options.stimulus)]
        elif options.levels is not None:
            raise MeasureError("--levels needs a --stimulus column")
        traces = [i for i, name in enumerate(names[1:], 1)
                  if name != options.stimulus and (options.column is None or name == options.column)]
        if not traces:
            raise MeasureError(f"{path}: no column {options.column or 'of VREF after the scale'}")
        results += [recover(data[:, 0], data[:, i], options.start, options.stop, options.band, stimulus, options.levels)
                    for i in traces]
    return worst(results, RECOVER_SENSE)


# SUPPLY REJECTION

PSRR_SENSE = {"psrr_db": -1}


def psrr(frequency, magnitude, at=10e3):
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency is not positive and increasing")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(magnitude <= 0):
        raise MeasureError("magnitude not positive")
    gain_db = np.interp(np.log10(at), np.log10(frequency), 20 * np.log10(magnitude))
    return {"psrr_db": -gain_db}


# COMMAND LINE

KINDS = {
    "tc": ("temp", TC_SENSE, lambda scale, trace, options: tc(scale, trace, options.upto)),
    "settle": ("time", SETTLE_SENSE, lambda scale, trace, options: settle(scale, trace, options.start, options.band)),
    "psrr": ("freq", PSRR_SENSE, lambda scale, trace, options: psrr(scale, trace, options.freq)),
}


def measure(kind, paths, options):
    if kind == "recover":
        figures = measure_recover(paths, options)
    else:
        scale_name, sense, figure = KINDS[kind]
        results = []
        for path in paths:
            scale, traces = read_table(path, scale_name, options.column)
            results += [figure(scale, trace, options) for trace in traces]
        figures = worst(results, sense)
    return {"_".join(filter(None, (options.prefix, name))): value for name, value in figures.items()}


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"error: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv=None):
    parser = Parser(prog="python3 -m malgap.measure")
    parser.add_argument("kind", choices=sorted([*KINDS, "recover"]))
    parser.add_argument("files", nargs="+")
    parser.add_argument("--start", type=float, default=0.0, help="reference instant in s")
    parser.add_argument("--band", type=float, default=0.01)
    parser.add_argument("--freq", type=float, default=10e3)
    parser.add_argument("--column", help="trace column name, default every column after the scale")
    parser.add_argument("--stop", type=float, help="recover: end of the step's window in s, default the end of the run")
    parser.add_argument("--stimulus", help="recover: column that records the step, left out of the traces")
    parser.add_argument("--levels", type=float, nargs=2, metavar=("BEFORE", "AFTER"),
                        help="recover: the stimulus's levels before and after the step")
    parser.add_argument("--prefix", default="", help="a name put before each figure's name")
    parser.add_argument("--upto", type=float, default=TEMPERATURE_RANGE[1], help="tc: upper end of the range in C")
    options = parser.parse_args(argv)
    return emit(lambda: measure(options.kind, options.files, options))


def emit(compute, digits=6):
    """Print each figure as 'name = value', or the error; the exit code for the command line."""
    try:
        figures = compute()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
