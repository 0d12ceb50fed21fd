import pytest

from malgap import noisesplit
from malgap.measure import MeasureError

# A 3-4-5 split: the amplifier's pair gives 3e-8 V/rtHz, the core's resistor 4e-8 V/rtHz.
VECTORS = [
    ("frequency", 1e4),
    ("inoise_spectrum", 1e-6),
    ("onoise_spectrum", 5e-8),
    ("onoise_n.xdut.xamp.x0.nsg13_hv_pmos", 3e-8),
    ("onoise_n.xdut.xamp.x0.nsg13_hv_pmos_flicker", 2e-8),
    ("onoise_n.xdut.xamp.x0.nsg13_hv_pmos_idid", 1e-8),
    ("onoise_n.xdut.xcore.xr3_1.nr1_body thermal noise", 4e-8),
    ("onoise_rsup", 0.0),
]


def raw(vectors=VECTORS, points=1, count=None):
    lines = ["Title: * settled run", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors) if count is None else count}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(vectors)]
    lines += ["Values:", f" 0\t{vectors[0][1]:.15e}"] + [f"\t{value:.15e}" for _, value in vectors[1:]]
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "noise_10k.raw"
    path.write_text(text)
    return str(path)


def test_split_three_four_five(tmp_path):
    figures = noisesplit.split(noisesplit.read_raw(write(tmp_path, raw())))
    assert figures["noise_amp_pct"] == pytest.approx(36.0, rel=1e-9)
    assert figures["noise_core_pct"] == pytest.approx(64.0, rel=1e-9)
    assert figures["noise_bench_pct"] == 0.0


def test_command_line(tmp_path, capsys):
    assert noisesplit.main([write(tmp_path, raw())]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["noise_amp_pct"]) == pytest.approx(36.0)


def test_parts_counted_instead_of_total_fail(tmp_path):
    vectors = [vector for vector in VECTORS if vector[0] != "onoise_n.xdut.xamp.x0.nsg13_hv_pmos"]
    with pytest.raises(MeasureError, match="add up"):
        noisesplit.split(noisesplit.read_raw(write(tmp_path, raw(vectors))))


def test_wrong_total_fails(tmp_path):
    vectors = [("onoise_spectrum", 2.5e-8) if name == "onoise_spectrum" else (name, value) for name, value in VECTORS]
    with pytest.raises(MeasureError, match="add up"):
        noisesplit.split(noisesplit.read_raw(write(tmp_path, raw(vectors))))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="No such file"):
        noisesplit.read_raw(str(tmp_path / "none.raw"))


@pytest.mark.parametrize("text", [
    "",
    raw().replace("Values:\n", ""),
    raw(count=5),
    raw(points=3),
    raw().replace("\t3\tonoise_n", "\tthree\tonoise_n"),
    raw().replace("5.000000000000000e-08", "nonsense"),
    raw()[:-40],
])
def test_garbled_raw_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        noisesplit.read_raw(write(tmp_path, text))


def test_no_device_densities_fails(tmp_path):
    vectors = VECTORS[:3]
    with pytest.raises(MeasureError, match="per-device"):
        noisesplit.split(noisesplit.read_raw(write(tmp_path, raw(vectors))))
