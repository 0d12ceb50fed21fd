"""Malgap's model: VREF(T) from block runs, its offset-driven error, its output noise and its wake-up time.

The core (malgap_core) holds VA = VB through the error amplifier. With R1 = R2 the two branches carry
the same current, the delta-VBE over R3, and the string RTOP over RBOT scales the core's top node:

    dVBE(T) = VA - E2                                  (the drop across R3)
    VTOP(T) = VBE1(T) + (R1/R3) dVBE(T)                 (VBE1 = VA, Q1 at its branch current)
    VREF(T) = K VTOP(T) + 2 (RTOP/R3) dVBE(T)          K = 1 + RTOP/RBOT
            = K VBE1(T) + G dVBE(T) + N Vos(T)          G = K R1/R3 + 2 RTOP/R3

N is the noise gain: VREF's shift per volt left between VA and VB, by the amplifier's offset Vos or by a
VBE mismatch of the npn. Each block curve is fitted on the basis 1, T, T lnT (T in kelvin), so that

    VREF(T) = a + b T + c T lnT,   (a, b, c) = K (a, b, c)_VBE1 + G (a, b, c)_dVBE + (a, b, c)_N.Vos

The blocks' runs (benches/model/*.sp and a resistor run typed from the core's schematic) are made at the
run's corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; the whole macro's VREF(T) comes from the tc
deck run in the same folder, and the figure err_mv is the largest gap between the two from -40 to 150 C.

Output noise: the amplifier's input noise and the core's own noise between VA and VB (with VREF held),
both times N inside the main loop T(f) = A(f)/N (A: the amplifier's open-loop gain), so that
S_out = N^2 (S_amp + S_core) |T/(1+T)|^2, integrated from 10 Hz to 1 MHz. The output stage's and the
bias's noise are left out.

Wake-up: the start-up's delay (the bias block's PZ current within 10% of its final value) plus the main
loop's settling to 1% from its crossover, ln(100)/(2 pi f_c). The output's slewing (MB's current into
20 pF, well under a microsecond) is left out.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from malgap import settled, temperature

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "model"
CORE_SCHEMATIC = ROOT / "ip" / "malgap_core.spice"
TC_DECK = ROOT / "benches" / "tc.sp"
KELVIN = 273.15
VREF_RANGE = (1.1, 1.3)  # a transistor point outside it is a false operating point, never a figure
STRINGS = {"RTOP": "XRTOP_", "RBOT": "XRBOT_", "R1": "XR1_", "R2": "XR2_", "R3": "XR3_"}
SAMPLES = 30  # mismatch runs of each block, seeds 1 to 30
MISMATCH_STEP_C = 15


class ModelError(Exception):
    pass


# THE EQUATIONS

def kelvin_checked(kelvin):
    """Temperatures as an array, refused unless in kelvin: a curve in Celsius fails here."""
    kelvin = np.atleast_1d(np.asarray(kelvin, dtype=float))
    if kelvin.ndim != 1 or np.any(kelvin < 150) or np.any(kelvin > 500):
        raise ModelError(f"temperatures {kelvin.min():.1f} to {kelvin.max():.1f} are not in kelvin (150 to 500 K)")
    return kelvin


def basis(kelvin):
    """Columns 1, T, T lnT."""
    kelvin = kelvin_checked(kelvin)
    return np.column_stack([np.ones_like(kelvin), kelvin, kelvin * np.log(kelvin)])


def fit(kelvin, volts):
    """(a, b, c) of a + b T + c T lnT by least squares."""
    volts = np.asarray(volts, dtype=float)
    if volts.shape != np.shape(kelvin) or not np.all(np.isfinite(volts)):
        raise ModelError("a curve's values are missing or not finite")
    if len(volts) < 3:
        raise ModelError("a curve needs at least three temperatures")
    coefficients, *_ = np.linalg.lstsq(basis(kelvin), volts, rcond=None)
    return coefficients


def curve(coefficients, kelvin):
    return basis(kelvin) @ np.asarray(coefficients, dtype=float)


def gains(ohms):
    """K and G from the resistances of the string and the core."""
    for name in ("RTOP", "RBOT", "R1", "R3"):
        if not ohms.get(name, 0) > 0:
            raise ModelError(f"no resistance for {name}")
    k = 1 + ohms["RTOP"] / ohms["RBOT"]
    g = k * ohms["R1"] / ohms["R3"] + 2 * ohms["RTOP"] / ohms["R3"]
    return k, g


def vref_coefficients(vbe1, dvbe, offset, k, g):
    """VREF's (a, b, c) from the fitted block curves: K VBE1 + G dVBE + N Vos."""
    return k * np.asarray(vbe1) + g * np.asarray(dvbe) + np.asarray(offset)


def largest_gap_mv(coefficients, kelvin, transistors):
    """The largest |model - transistors| over the transistor curve's temperatures, in mV."""
    transistors = np.asarray(transistors, dtype=float)
    if transistors.shape != np.shape(kelvin) or len(transistors) < 3:
        raise ModelError("the transistor curve is missing or short")
    return float(np.max(np.abs(curve(coefficients, kelvin) - transistors)) * 1e3)


def noise_uvrms(frequency, amplifier, core, gain, noise_gain):
    """Output noise, 10 Hz to 1 MHz, in uVrms, and its density: N^2 (S_amp + S_core) |T/(1+T)|^2, T = A/N.

    amplifier and core are densities in V/sqrt(Hz) between VA and VB (the amplifier's input noise,
    the core's own noise with VREF held), gain the amplifier's complex open-loop gain there."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(gain) / noise_gain
    closed = np.abs(loop / (1 + loop)) ** 2
    density = noise_gain ** 2 * (np.asarray(amplifier) ** 2 + np.asarray(core) ** 2) * closed
    band = (frequency >= 10 * (1 - 1e-9)) & (frequency <= 1e6 * (1 + 1e-9))
    if band.sum() < 10 or frequency[band][0] > 10 * 1.01 or frequency[band][-1] < 1e6 * 0.99:
        raise ModelError("the noise runs do not span 10 Hz to 1 MHz")
    return float(np.sqrt(trapezoid(density[band], frequency[band])) * 1e6), np.sqrt(density)


def crossover_hz(frequency, gain, noise_gain):
    """Where the main loop's gain A(f)/N falls through 1 (log interpolation)."""
    magnitude = np.abs(np.asarray(gain)) / noise_gain
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the main loop's gain does not cross 1 inside the amplifier's run")
    i = below[0]
    x = np.log10(frequency[i - 1:i + 1])
    y = np.log10(magnitude[i - 1:i + 1])
    return float(10 ** (x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0])))


def settle_us(time, current, start):
    """From start to the last time the current is outside 10% of its final value, in us."""
    time = np.asarray(time, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    final = current[-1]
    if not final > 0:
        raise ModelError("the bias block's current does not come up")
    outside = np.nonzero((time >= start) & (np.abs(current - final) > 0.1 * final))[0]
    if len(outside) == 0:
        raise ModelError("the bias block's current is settled before the step starts")
    if time[outside[-1]] >= time[-1]:
        raise ModelError("the bias block's current is still moving at the end of its run")
    return float((time[outside[-1]] - start) * 1e6)


# BLOCK RUN FILES

def read_columns(path, names, least=3):
    """A wrdata file with a header line: the scale and the named columns, each as an array."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < least + 1:
        raise ModelError(f"{path.name} holds too few lines")
    header = [word.lower() for word in lines[0]]
    columns = []
    for name in names:
        if name.lower() not in header:
            raise ModelError(f"{path.name} has no column {name}")
        columns.append(header.index(name.lower()))
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise ModelError(f"{path.name} line {number}: {len(words)} values for {len(header)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ModelError(f"{path.name} line {number}: unreadable value") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path.name} holds a value that is not finite")
    return table[:, 0], [table[:, column] for column in columns]


def read_tc(path):
    """The tc deck's 'temperature vref' lines: kelvin and volts, each point checked."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not lines or lines[0] != ["temperature", "vref"]:
        raise ModelError(f"{path.name} does not start with 'temperature vref'")
    points = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            celsius, vref = (float(word) for word in words)
        except ValueError:
            raise ModelError(f"{path.name} line {number}: unreadable") from None
        if not VREF_RANGE[0] <= vref <= VREF_RANGE[1]:
            raise ModelError(f"{path.name}: VREF {vref} V at {celsius} C is outside {VREF_RANGE}: a false operating point")
        points.append((celsius + KELVIN, vref))
    if len(points) < 3:
        raise ModelError(f"{path.name} holds fewer than three temperatures")
    kelvin, vref = np.array(points).T
    return kelvin, vref


def read_noise(path, name):
    frequency, (density,) = read_columns(path, [name])
    if np.any(density <= 0):
        raise ModelError(f"{Path(path).name}: a noise density that is not positive")
    return frequency, density


# RUNS

def deck_text(text, name, header, netlist, parameters=None):
    for word, path in (("HEADER", header), ("NETLIST", netlist)):
        text, found = re.subn(rf"(?m)^\.include {word}$", f'.include "{path}"', text)
        if found != 1:
            raise ModelError(f"{name} does not include {word} exactly once")
    if parameters:
        lines = "".join(f".param {key}={value:.9g}\n" for key, value in parameters.items())
        text = text.replace(f'.include "{netlist}"\n', f'.include "{netlist}"\n{lines}', 1)
    return text


def deck(name, header, netlist, parameters=None):
    """A block deck of benches/model with the run's models and cells in place of HEADER and NETLIST."""
    return deck_text((BENCHES / name).read_text(), name, header, netlist, parameters)


def resistors_deck(header, netlist, schematic):
    """A run of the core's resistor strings, each segment typed as the core's schematic draws it, 1 V across."""
    lines = [f"Malgap model block run: the core's resistor strings\n.include \"{header}\"\n"]
    for name, prefix in STRINGS.items():
        segments = [line.split() for line in schematic.split("\n") if line.startswith(prefix)]
        if not segments or any(len(words) < 6 or words[4].lower() != "rppd" for words in segments):
            raise ModelError(f"the core's schematic has no rppd string {prefix}*")
        for number, words in enumerate(segments):
            left = f"{name}_0" if number == 0 else f"{name}_{number}"
            right = f"{name}_{number + 1}" if number < len(segments) - 1 else "0"
            lines.append(f"X{name}_{number} {left} {right} 0 rppd {' '.join(words[5:])}")
        lines.append(f"V{name} {name}_0 0 1")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "dc temp -40 150 5",
              "wrdata resistors.dat " + " ".join(f"i(V{name})" for name in STRINGS), ".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_header(header, seed):
    """The run's header with the kit's mismatch sections of the MOS, resistor, capacitor and npn models,
    drawn with the given seed."""
    text, found = re.subn(r"(?im)^(\.lib\s+\S+\s+)((?:mos|res|cap|hbt)_[a-z]+)\s*$", r"\1\2_mismatch", Path(header).read_text())
    if found < 4:
        raise ModelError(f"the header names {found} of the MOS, resistor, capacitor and npn model sections, not 4 or more")
    text, seeded = re.subn(r"(?im)^(\.option\b.*\bseed=)\d+", rf"\g<1>{seed}", text)
    if seeded != 1:
        raise ModelError("the header has no single '.option seed=' to draw the mismatch with")
    return text


def operating_point(text, probe, sweep=None):
    """A block deck's circuit with an operating point, or a sweep, that writes its probe expression to probe.dat."""
    if text.count(".control") != 1:
        raise ModelError("a block deck without a single .control section")
    circuit = text[:text.index(".control")]
    return "\n".join([circuit, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", sweep or "op",
                      f"let probe = {probe}", "wrdata probe.dat probe", ".endc", ".end", ""])


def mismatch_values(folder, name, header, netlist, probe, at_celsius=None, count=SAMPLES):
    """A probe of a block deck in count runs, each with its own mismatch draw (seeds 1 to count): at its
    operating point, or with at_celsius, at that temperature of a sweep from -40 C."""
    sweep = None
    if at_celsius is not None:
        # steps of at most 15 C, which only carry the solution from -40 C to the run's temperature
        span = max(at_celsius + 40, 5.0)
        sweep = f"dc temp -40 {span - 40:.3f} {span / np.ceil(span / MISMATCH_STEP_C):.6f}"
    values = []
    run = name.replace(".sp", "_mismatch")
    drawn = folder / "header_mismatch.spice"
    text = deck_text(operating_point((BENCHES / name).read_text(), probe, sweep), name, drawn, netlist)
    for seed in range(1, count + 1):
        drawn.write_text(mismatch_header(header, seed))
        (folder / "probe.dat").unlink(missing_ok=True)
        ngspice(folder, run, text)
        scale, (value,) = read_columns(folder / "probe.dat", ["probe"], least=1)
        values.append(float(value[0]) if sweep is None else float(np.interp(at_celsius, scale, value)))
    return np.array(values)


# a singular matrix in a block run means a false or failed operating point, even where ngspice goes on
TROUBLE = settled.TROUBLE + r"|.*singular matrix"


def ngspice(folder, name, text):
    try:
        return settled.ngspice(folder, name, text, TROUBLE)
    except settled.SettleError as error:
        raise ModelError(str(error)) from None


def transistor_run(folder, header, netlist):
    """The whole macro's VREF(T), from the tc deck's circuit by the tc bench's temperature steps
    (malgap.temperature) without its anchors' power-ups: the tc bench checks the chain at the same corner,
    and a chain on another solution would show here as a gap to the model."""
    circuit, _ = settled.compose(TC_DECK.read_text(), header, netlist, {})
    try:
        found, _ = temperature.sweep(folder, circuit, anchors=())
    except (temperature.TemperatureError, settled.SettleError) as error:
        raise ModelError(str(error)) from None
    temperature.write_table(Path(folder) / "tc.dat", found)
    return read_tc(Path(folder) / "tc.dat")


def celsius_grid(path, names):
    scale, columns = read_columns(path, names)
    if scale[0] > -39 or scale[-1] < 149:
        raise ModelError(f"{Path(path).name} does not sweep -40 to 150 C")
    return scale + KELVIN, columns


def core_feedback(folder, header, netlist, kelvin, vref_core, corner):
    """The noise gain N = 1/beta, from the core with VREF held at the ideal loop's point at the run's
    temperature (core_open.sp, which also writes the core's own noise between VA and VB)."""
    hold = float(np.interp(corner, kelvin, vref_core))
    ngspice(folder, "core_open", deck("core_open.sp", header, netlist, {"vref_hold": hold}))
    _, (balance,) = read_columns(folder / "core_balance.dat", ["balance"], least=1)
    if abs(balance[0]) > 1e-3:
        raise ModelError(f"the core with VREF held at {hold:.6f} V leaves {balance[0] * 1e3:.3f} mV between VA and VB")
    _, (beta,) = read_columns(folder / "core_beta.dat", ["beta"], least=1)
    if not beta[0] < 0:
        raise ModelError("the core's feedback factor is not negative: VA - VB must fall as VREF rises")
    return float(1 / beta[0])


def block_runs(folder, header, netlist, corner):
    """Every block figure the model needs, at the run's corner (corner: its temperature in kelvin)."""
    ngspice(folder, "resistors", resistors_deck(header, netlist, CORE_SCHEMATIC.read_text()))
    ngspice(folder, "core", deck("core.sp", header, netlist))
    ngspice(folder, "amp", deck("amp.sp", header, netlist))
    ngspice(folder, "bias", deck("bias.sp", header, netlist))

    # the resistor strings: RTOP, RBOT, R1, R2, R3 in ohms, the mean over temperature, and how far
    # their ratio to R3 moves (the equations take the ratios as constants)
    _, currents = celsius_grid(folder / "resistors.dat", [f"i(v{name.lower()})" for name in STRINGS])
    resistances = {name: -1 / current for name, current in zip(STRINGS, currents)}
    if any(np.any(r <= 0) for r in resistances.values()):
        raise ModelError("a resistor string carries no current or the wrong way")
    ohms = {name: float(np.mean(r)) for name, r in resistances.items()}
    if abs(ohms["R1"] / ohms["R2"] - 1) > 1e-3:
        raise ModelError(f"R1/R2 = {ohms['R1'] / ohms['R2']:.5f}: the equal-branch equations need R1 = R2")
    ratio_drift = max(float(np.ptp(r / resistances["R3"]) / np.mean(r / resistances["R3"])) for r in resistances.values())

    # the core with its loop closed ideally: VBE1 and delta-VBE over temperature
    kelvin, (va, e2, vref_core) = celsius_grid(folder / "core.dat", ["v(va)", "v(xcore.e2)", "v(vref)"])
    dvbe = va - e2
    if np.any(va < 0.2) or np.any(va > 1.0) or np.any(dvbe < 0.02) or np.any(dvbe > 0.12) \
            or np.any(vref_core < VREF_RANGE[0]) or np.any(vref_core > VREF_RANGE[1]):
        raise ModelError("the core's run left its working state (VA, delta-VBE or VREF out of range)")

    noise_gain = core_feedback(folder, header, netlist, kelvin, vref_core, corner)

    kelvin_amp, (offset,) = celsius_grid(folder / "amp_offset.dat", ["offset"])
    if not np.allclose(kelvin_amp, kelvin):
        raise ModelError("the amplifier's and the core's sweeps have different temperatures")
    if np.any(np.abs(offset) > 0.05):
        raise ModelError("the amplifier's offset run left its working state")

    frequency, (magnitude, phase) = read_columns(folder / "amp_gain.dat", ["gain_mag", "gain_phase"])
    gain = magnitude * np.exp(1j * phase)
    noise_frequency, amplifier_noise = read_noise(folder / "amp_noise.dat", "inoise_spectrum")
    core_frequency, core_noise = read_noise(folder / "core_noise.dat", "onoise_spectrum")
    if not np.allclose(noise_frequency, core_frequency):
        raise ModelError("the amplifier's and the core's noise runs have different frequencies")

    # mismatch: the amplifier's offset at its operating point, the core's VREF at the run's
    # temperature through a sweep from -40 C (a sweep, as in core.sp)
    amp_offsets = mismatch_values(folder, "amp.sp", header, netlist, "v(inp) - v(inn)")
    core_vrefs = mismatch_values(folder, "core.sp", header, netlist, "v(vref)", corner - KELVIN)
    if np.any(np.abs(amp_offsets) > 0.05) or np.any(core_vrefs < VREF_RANGE[0]) or np.any(core_vrefs > VREF_RANGE[1]):
        raise ModelError("a draw of the amplifier or the core left its working state in the mismatch runs")

    time, (ipz,) = read_columns(folder / "bias_pd.dat", ["ipz"])
    startup_pd_us = settle_us(time, ipz, 20.01e-6)
    time, (ipz,) = read_columns(folder / "bias_ramp.dat", ["ipz"])
    startup_ramp_us = settle_us(time, ipz, 0.0)

    return {
        "ohms": ohms, "ratio_drift": ratio_drift,
        "kelvin": kelvin, "vbe1": va, "dvbe": dvbe, "vref_core": vref_core, "noise_gain": noise_gain,
        "offset": offset, "frequency": frequency, "gain": gain,
        "noise_frequency": noise_frequency, "amplifier_noise": amplifier_noise, "core_noise": core_noise,
        "startup_pd_us": startup_pd_us, "startup_ramp_us": startup_ramp_us,
        "amp_offset_sigma": float(np.std(amp_offsets, ddof=1)), "core_sigma": float(np.std(core_vrefs, ddof=1)),
    }


def model(blocks):
    """The model's coefficients and figures from the block runs."""
    kelvin = blocks["kelvin"]
    k, g = gains(blocks["ohms"])
    vbe1 = fit(kelvin, blocks["vbe1"])
    dvbe = fit(kelvin, blocks["dvbe"])
    offset = fit(kelvin, blocks["noise_gain"] * blocks["offset"])
    n = abs(blocks["noise_gain"])
    coefficients = vref_coefficients(vbe1, dvbe, offset, k, g)
    gain_at_f = np.interp(blocks["noise_frequency"], blocks["frequency"], blocks["gain"].real) \
        + 1j * np.interp(blocks["noise_frequency"], blocks["frequency"], blocks["gain"].imag)
    noise, density = noise_uvrms(blocks["noise_frequency"], blocks["amplifier_noise"], blocks["core_noise"], gain_at_f, n)
    crossover = crossover_hz(blocks["frequency"], blocks["gain"], n)
    loop_us = np.log(100) / (2 * np.pi * crossover) * 1e6
    return {
        "k": k, "g": g, "vbe1": vbe1, "dvbe": dvbe, "offset": offset, "coefficients": coefficients,
        "noise_gain": blocks["noise_gain"], "noise_uvrms": noise, "noise_density": density, "crossover_khz": crossover / 1e3,
        "wake_pd_us": blocks["startup_pd_us"] + loop_us, "wake_ramp_us": blocks["startup_ramp_us"] + loop_us,
        "sigma_mv": float(np.hypot(n * blocks["amp_offset_sigma"], blocks["core_sigma"]) * 1e3),
        "core_gap_mv": float(np.max(np.abs(k * blocks["vbe1"] + g * blocks["dvbe"] - blocks["vref_core"])) * 1e3),
    }


def box_tc_ppm(coefficients, kelvin):
    """The box-method temperature coefficient of a model curve over the given temperatures."""
    volts = curve(coefficients, kelvin)
    return float((volts.max() - volts.min()) / (volts.mean() * np.ptp(kelvin)) * 1e6)


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_TEMP"]) + KELVIN)
    except KeyError as missing:
        raise ModelError(f"{missing} is not set: the model runs as a signoff command bench") from None


def agreement():
    """The model bench: the model from block runs, the transistors' VREF(T) and the gap between them."""
    folder, header, netlist, corner = environment()
    blocks = block_runs(folder, header, netlist, corner)
    figures = model(blocks)
    kelvin, transistors = transistor_run(folder, header, netlist)
    err = largest_gap_mv(figures["coefficients"], kelvin, transistors)
    with open(folder / "model.dat", "w") as out:
        out.write("temperature vref_transistors vref_model\n")
        for t, v, m in zip(kelvin, transistors, curve(figures["coefficients"], kelvin)):
            out.write(f"{t - KELVIN:.2f} {v:.7f} {m:.7f}\n")
    with open(folder / "model_noise.dat", "w") as out:
        out.write("frequency density\n")
        for f, d in zip(blocks["noise_frequency"], figures["noise_density"]):
            out.write(f"{f:.6g} {d:.6g}\n")
    a, b, c = figures["coefficients"]
    printed = {
        "err_mv": err, "a_v": a, "b_mv_per_k": b * 1e3, "c_uv_per_k": c * 1e6,
        "tc_ppm": box_tc_ppm(figures["coefficients"], kelvin), "k": figures["k"], "g": figures["g"],
        "noise_gain": figures["noise_gain"], "core_gap_mv": figures["core_gap_mv"],
        "resistor_drift_pct": blocks["ratio_drift"] * 100,
        "offset_mv": float(np.interp(corner, blocks["kelvin"], blocks["offset"])) * 1e3,
        "amp_offset_sigma_mv": blocks["amp_offset_sigma"] * 1e3, "core_sigma_mv": blocks["core_sigma"] * 1e3,
        "sigma_mv": figures["sigma_mv"], "noise_uvrms": figures["noise_uvrms"],
        "noise_10k_nv": float(np.interp(1e4, blocks["noise_frequency"], figures["noise_density"])) * 1e9,
        "crossover_khz": figures["crossover_khz"], "startup_pd_us": blocks["startup_pd_us"],
        "startup_ramp_us": blocks["startup_ramp_us"], "wake_pd_us": figures["wake_pd_us"],
        "wake_ramp_us": figures["wake_ramp_us"],
    }
    for name, value in printed.items():
        print(f"{name} = {value:.7g}")


SUPPLIES = (2.7, 3.3, 3.6)


def amplifier_supply_deck(text):
    """The amplifier's block deck with its offset swept over temperature at each supply of SUPPLIES."""
    circuit = text[:text.index(".control")]
    lines = [circuit, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for vdd in SUPPLIES:
        lines += [f"alterparam vdd={vdd}", "reset", "dc temp -40 150 5", "let offset = v(inp) - v(inn)",
                  f"wrdata amp_offset_{vdd}.dat offset"]
    return "\n".join(lines + [".endc", ".end", ""])


def record():
    """One mismatch sample's VREF over temperature and supply, from the model's block runs: the core's
    VREF(T) with its loop closed ideally, plus N times the amplifier's offset at each supply."""
    folder, header, netlist, corner = environment()
    ngspice(folder, "core", deck("core.sp", header, netlist))
    kelvin, (vref_core,) = celsius_grid(folder / "core.dat", ["v(vref)"])
    if np.any(vref_core < VREF_RANGE[0]) or np.any(vref_core > VREF_RANGE[1]):
        raise ModelError("the core's run left its working state")
    noise_gain = core_feedback(folder, header, netlist, kelvin, vref_core, corner)
    text = deck("amp.sp", header, netlist)
    if text.count(".control") != 1:
        raise ModelError("amp.sp has no single .control section")
    ngspice(folder, "amp_supplies", amplifier_supply_deck(text))
    core = fit(kelvin, vref_core)
    curves = {}
    for vdd in SUPPLIES:
        kelvin_amp, (offset,) = celsius_grid(folder / f"amp_offset_{vdd}.dat", ["offset"])
        if not np.allclose(kelvin_amp, kelvin) or np.any(np.abs(offset) > 0.05):
            raise ModelError(f"the amplifier's run at {vdd} V left its working state")
        curves[vdd] = core + fit(kelvin, noise_gain * offset)
    volts = {vdd: curve(curves[vdd], kelvin) for vdd in SUPPLIES}
    with open(folder / "record.dat", "w") as out:
        out.write("temperature " + " ".join(f"vref_{vdd}" for vdd in SUPPLIES) + "\n")
        for number, t in enumerate(kelvin):
            out.write(f"{t - KELVIN:.1f} " + " ".join(f"{volts[vdd][number]:.7f}" for vdd in SUPPLIES) + "\n")
    typical = curves[3.3]
    print(f"record_vref_v = {float(curve(typical, 300.15)[0]):.7g}")
    print(f"record_tc_ppm = {box_tc_ppm(typical, kelvin):.7g}")
    line = np.abs(volts[3.6] - volts[2.7])
    print(f"record_line_mv = {float(line.max()) * 1e3:.7g}")


def main(arguments):
    if arguments == []:
        agreement()
    elif arguments == ["record"]:
        record()
    else:
        raise ModelError("usage: python3 -m malgap.model [record] (a signoff command bench: SIGNOFF_DIR, _HEADER, _NETLIST, _TEMP)")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
