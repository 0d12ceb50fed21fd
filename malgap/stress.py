"""Largest gate-source and gate-drain voltage of every MOS in the macro, asleep and awake."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from malgap.settled import TOP, SettleError, ngspice, subcircuit

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
OTHER_KIT_DEVICES = ("rppd", "rhigh", "rsil", "npn13g2", "cap_cmim", "ptap1", "ntap1")
ASLEEP, AWAKE = 35e-6, 75e-6


class StressError(Exception):
    pass


# NETLIST

def subcircuits(text):
    """{name: (ports, instance lines)} of every .subckt in the text."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for name, ports, body in re.findall(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", text):
        lines = [re.sub(r"\s(\$|;).*", "", line).split() for line in body.split("\n")]
        found[name.lower()] = ([port.lower() for port in ports.split() if "=" not in port],
                               [line for line in lines if line and line[0][0] in "xX"])
    return found


def transistors(library, name, nets, prefix):
    """(instance, drain, gate, source) of every kit MOS under one instance, with ngspice's flat node names."""
    ports, lines = library[name]
    found = []
    for words in lines:
        words = [word for word in words if "=" not in word]
        model, nodes = words[-1].lower(), [word.lower() for word in words[1:-1]]
        flat = [nets.get(node, node if node == "0" else f"{prefix}.{node}") for node in nodes]
        instance = f"{prefix}.{words[0].lower()}"
        if model in MOS:
            found.append((instance, *flat[:3]))
        elif model in OTHER_KIT_DEVICES:
            continue
        elif model in library:
            found += transistors(library, model, dict(zip(library[model][0], flat)), instance)
        else:
            raise StressError(f"{instance} is a {model}, which is neither a kit MOS nor a subcircuit here")
    return found


def deck(header, netlist, devices, vdd):
    nodes = sorted({node for device in devices for node in device[1:]} - {"0"})
    return f"""* gate stress
.include "{header}"
.include "{netlist}"
{subcircuit(TOP.read_text(), "malgap")}

Vsup vsup 0 PWL(0 0 10u {vdd})
Rsup vsup vdd 1
Vpd pdsrc 0 PWL(0 0 10u {vdd} 40u {vdd} 40.01u 0)
Rpd pdsrc pd 1k
xdut vdd 0 pd vref malgap
Cload vref 0 20p

.control
tran 50n 80u
set wr_singlescale
set wr_vecnames
wrdata stress.dat {" ".join(f"v({node})" for node in nodes)}
.endc
.end
"""


# STRESS

def worst(devices, volts):
    """The largest |Vgs| or |Vgd|, and the device and pair that bear it."""
    found = []
    for name, drain, gate, source in devices:
        level = {node: volts.get(node, 0.0) for node in (drain, gate, source)}
        found += [(abs(level[gate] - level[source]), f"{name} gs"), (abs(level[gate] - level[drain]), f"{name} gd")]
    return max(found)


def levels(path, instant):
    lines = Path(path).read_text().split("\n")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in lines[0].split()[1:]]
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)) or data[-1, 0] < instant:
        raise StressError(f"{path} holds no complete run")
    return {name: float(np.interp(instant, data[:, 0], data[:, column + 1])) for column, name in enumerate(names)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    library = subcircuits(netlist.read_text()) | subcircuits(TOP.read_text())
    devices = transistors(library, "malgap", {"vdd": "vdd", "vss": "0", "pd": "pd", "vref": "vref"}, "xdut")
    ngspice(folder, "stress", deck(os.environ["SIGNOFF_HEADER"], netlist, devices, os.environ["SIGNOFF_VDD"]))
    if not (folder / "stress.dat").exists():
        raise StressError("ngspice wrote no data; see stress.log")
    inner = [device for device in devices if not device[0].startswith("xdut.xpdbuf.")]
    for state, instant in (("sleep", ASLEEP), ("awake", AWAKE)):
        volts = levels(folder / "stress.dat", instant)
        for label, group in (("", devices), ("_beyond_pd_input", inner)):
            highest, where = worst(group, volts)
            print(f"max_vgs_{state}{label}_v = {highest:.4g}")
            print(f"worst {state}{label}: {where}")
    print(f"devices: {len(devices)}")


if __name__ == "__main__":
    try:
        main()
    except (StressError, SettleError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
