import csv
from pathlib import Path

import pytest

from malgap import shortening
from malgap.shortening import ShorteningError

CASES = Path(__file__).resolve().parent / "cases"
TABLE = CASES / "shortened_runs.csv"


def read_table():
    lines = [line for line in TABLE.read_text().split("\n") if line and not line.startswith("#")]
    return list(csv.DictReader(lines))


def test_every_shortened_figure_within_its_tolerance():
    rows = read_table()
    assert len(rows) > 100
    outside = [row for row in rows if abs(float(row["new"]) - float(row["old"])) > float(row["tolerance"])]
    assert not outside, "\n".join(f"{row['row']} {row['where']}: {row['old']} -> {row['new']} {row['unit']}" for row in outside)


def test_table_spans_every_corner_and_the_binding_rows():
    rows = read_table()
    where = {row["where"].split()[0] for row in rows}
    assert {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"} <= where
    names = {row["row"] for row in rows}
    assert {"tc", "vref_corners", "wakeup_pd", "wakeup_ramp", "pm_main", "pm_local", "psrr_10k", "load_regulation", "iq"} <= names


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_compare_takes_the_larger_tolerance(tmp_path):
    old = write(tmp_path / "old.csv", ["wakeup_pd,tt cload=20p,19.0,us,schematic", "tc,tt,8.16,ppm/C,schematic"])
    new = write(tmp_path / "new.csv", ["wakeup_pd,tt cload=20p,19.3,us,schematic", "tc,tt,8.21,ppm/C,schematic"])
    lines = {line[0]: line for line in shortening.compare(shortening.read_values(old), shortening.read_values(new))}
    assert lines["wakeup_pd"][5] == pytest.approx(0.38)
    assert lines["tc"][5] == pytest.approx(0.3)


def test_missing_figure_fails(tmp_path):
    old = write(tmp_path / "old.csv", ["tc,tt,8.16,ppm/C,schematic", "tc,ss_hot,12.0,ppm/C,schematic"])
    new = write(tmp_path / "new.csv", ["tc,tt,8.21,ppm/C,schematic"])
    with pytest.raises(ShorteningError, match="lacks 1"):
        shortening.compare(shortening.read_values(old), shortening.read_values(new))


def test_garbled_value_and_unknown_unit_fail(tmp_path):
    with pytest.raises(ShorteningError, match="not a number"):
        shortening.read_values(write(tmp_path / "bad.csv", ["tc,tt,eight,ppm/C,schematic"]))
    old = write(tmp_path / "old.csv", ["tc,tt,8.16,furlongs,schematic"])
    with pytest.raises(ShorteningError, match="no tolerance"):
        shortening.compare(shortening.read_values(old), shortening.read_values(old))
    with pytest.raises(ShorteningError, match="not a signoff"):
        shortening.read_values(write(tmp_path / "empty.csv", []))
