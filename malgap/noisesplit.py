import argparse
import re
import sys
from collections import defaultdict

from malgap.measure import MeasureError, emit, read_text

BLOCK = re.compile(r"^\w\.xdut\.(x\w+)\.")
SUM_TOLERANCE = 0.01


# INPUT

def read_raw(path):
    """Name and value of each vector at the one point of an ascii raw file."""
    text = read_text(path, "an ascii raw file")
    if "Variables:\n" not in text or "Values:\n" not in text:
        raise MeasureError(f"{path}: no Variables or Values section")
    head, values = text.split("Values:\n", 1)
    count = re.search(r"(?m)^No\. Variables: (\d+)$", head)
    points = re.search(r"(?m)^No\. Points: (\d+)$", head)
    if not count or not points:
        raise MeasureError(f"{path}: no variable or point count")
    if int(points[1]) != 1:
        raise MeasureError(f"{path}: {points[1]} points, need exactly 1")

    names = []
    for line in head.split("Variables:\n", 1)[1].splitlines():
        fields = line.split("\t")
        if len(fields) < 4 or not fields[1].isdigit():
            raise MeasureError(f"{path}: garbled variable line '{line.strip()}'")
        names.append(fields[2])
    numbers = values.split()
    if len(names) != int(count[1]) or len(numbers) != len(names) + 1:
        raise MeasureError(f"{path}: {len(names)} variables and {len(numbers) - 1} values, header says {count[1]}")
    try:
        return dict(zip(names, (float(number) for number in numbers[1:])))
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number")


# SPLIT

def split(densities):
    """Each block's share of the output noise power, in percent, from ngspice's per-generator densities.

    ngspice writes a device's total beside its parts (NAME and NAME_part); resistors have parts only.
    A name counts unless it extends another name by an underscore.
    """
    if "onoise_spectrum" not in densities:
        raise MeasureError("no onoise_spectrum")
    total = densities["onoise_spectrum"] ** 2
    if not total > 0:
        raise MeasureError("output noise density is not positive")
    sources = {name[len("onoise_"):]: value for name, value in densities.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    if not sources:
        raise MeasureError("no per-device noise densities (run noise with a summary point)")

    def part(name):
        cut = name.rfind("_")
        while cut > 0:
            if name[:cut] in sources:
                return True
            cut = name.rfind("_", 0, cut)
        return False

    shares = defaultdict(float)
    for name, value in sources.items():
        if not part(name):
            match = BLOCK.match(name)
            shares[match[1][1:] if match else "bench"] += value ** 2
    summed = sum(shares.values())
    if abs(summed / total - 1) > SUM_TOLERANCE:
        raise MeasureError(f"the devices' densities add up to {summed / total:.3f} of the output's")
    return {f"noise_{block}_pct": 100 * power / total for block, power in sorted(shares.items())}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m malgap.noisesplit")
    parser.add_argument("raw", help="ascii raw file of a noise run at one frequency")
    options = parser.parse_args(argv)
    return emit(lambda: split(read_raw(options.raw)), digits=4)


if __name__ == "__main__":
    sys.exit(main())
