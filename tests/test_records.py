"""The model records' summary: a known spread, and missing or garbled records that must fail."""

import numpy as np
import pytest

from malgap import records
from malgap.records import RecordError

CELSIUS = np.arange(-40, 151, 5)


def write(folder, vref_at_supply):
    folder.mkdir(parents=True)
    lines = ["temperature vref_2.7 vref_3.3 vref_3.6"]
    for number, celsius in enumerate(CELSIUS):
        lines.append(f"{celsius} " + " ".join(f"{vref_at_supply[vdd][number]:.7f}" for vdd in records.SUPPLIES))
    (folder / "record.dat").write_text("\n".join(lines) + "\n")


def test_summary_of_two_known_samples(tmp_path):
    # sample 1: flat 1.2 V; sample 2: a straight 1.19 to 1.21 V over -40 to 150 C, 1 mV higher at 3.6 V
    ramp = 1.19 + 0.02 * (CELSIUS + 40) / 190
    write(tmp_path / "tt_sample_1", {vdd: np.full(len(CELSIUS), 1.2) for vdd in records.SUPPLIES})
    write(tmp_path / "tt_sample_2", {"2.7": ramp, "3.3": ramp, "3.6": ramp + 1e-3})
    (tmp_path / "tt").mkdir()  # the nominal run's folder is not a sample
    summary = records.summarise(tmp_path)
    assert summary["tc"] == pytest.approx([0, 0.02 / (1.2 * 190) * 1e6], abs=1e-3)
    assert summary["line"] == pytest.approx([0, 1.0], abs=1e-6)  # mV
    assert summary["vref_27"][1] == pytest.approx(1.19 + 0.02 * 67 / 190, abs=1e-7)
    assert "2 mismatch samples" in records.report(summary, "here")


def test_samples_are_ordered_by_number(tmp_path):
    for number in (10, 2, 1):
        (tmp_path / f"tt_sample_{number}").mkdir()
    assert [path.name for path in records.sample_folders(tmp_path)] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]


@pytest.mark.parametrize("text, message", [
    (None, "was not written"),
    ("temperature vref_3.3\n-40 1.2\n", "header"),
    ("temperature vref_2.7 vref_3.3 vref_3.6\n-40 1.2 1.2 1.2\n0 1.2 x 1.2\n150 1.2 1.2 1.2\n", "unreadable"),
    ("temperature vref_2.7 vref_3.3 vref_3.6\n-40 1.2 1.2 1.2\n0 1.2 1.2 1.2\n100 1.2 1.2 1.2\n", "span"),
])
def test_missing_or_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "record.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RecordError, match=message):
        records.read_record(path)


def test_no_samples_fails(tmp_path):
    with pytest.raises(RecordError, match="no tt_sample"):
        records.summarise(tmp_path)
