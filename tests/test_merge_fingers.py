"""Merged MOSFET fingers of an extracted netlist (scripts/merge_fingers.py)."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import merge_fingers

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/merge_fingers"
SCRIPT = ROOT / "scripts/merge_fingers.py"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def instances(text):
    """Instance name -> (nodes and model, numeric parameters)."""
    table = {}
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] not in "XCR":
            continue
        fixed = [t for t in tokens if "=" not in t]
        params = {}
        for pair in (t for t in tokens if "=" in t):
            key, _, text_value = pair.partition("=")
            params[key] = merge_fingers.value(text_value, key)
        table[tokens[0]] = (fixed[1:], params)
    return table


def test_known_merge(tmp_path):
    out = tmp_path / "merged.spice"
    assert run(CASES / "fingers.spice", out).returncode == 0
    got = instances(out.read_text())
    want = instances((CASES / "merged.spice").read_text())
    assert list(got) == list(want)
    for name in want:
        assert got[name][0] == want[name][0], name
        assert got[name][1].keys() == want[name][1].keys(), name
        for key, number in want[name][1].items():
            assert got[name][1][key] == pytest.approx(number, rel=1e-5), (name, key)


def test_orientation_sums_each_net(tmp_path):
    # X1 is extracted with drain and source exchanged: its as and ps belong to A
    out = tmp_path / "merged.spice"
    assert run(CASES / "fingers.spice", out).returncode == 0
    nodes, params = instances(out.read_text())["X0"]
    assert nodes[:4] == ["A", "G", "B", "VSS"]
    assert params["m"] == 3
    assert params["ad"] == pytest.approx(1.0e-12)
    assert params["as"] == pytest.approx(8.0e-12 / 3)
    assert params["pd"] == pytest.approx(6.0e-6)
    assert params["ps"] == pytest.approx(44.0e-6 / 3)


def test_unmergeable_fingers_kept_apart(tmp_path):
    out = tmp_path / "merged.spice"
    assert run(CASES / "fingers.spice", out).returncode == 0
    got = instances(out.read_text())
    assert got["X4"][1]["l"] == pytest.approx(0.9e-6) and got["X4"][1]["m"] == 1
    assert got["X5"][0][1] == "VSS" and got["X5"][1]["m"] == 1
    assert sum(p.get("m", 0) for _, p in got.values()) == 7


def test_other_elements_unchanged(tmp_path):
    out = tmp_path / "merged.spice"
    assert run(CASES / "fingers.spice", out).returncode == 0
    source = (CASES / "fingers.spice").read_text().splitlines()
    kept = [line for line in source if "sg13_hv" not in line and not line.startswith("*")]
    merged = out.read_text().splitlines()
    assert [line for line in merged if line in kept] == kept


def test_missing_input_fails(tmp_path):
    out = tmp_path / "merged.spice"
    result = run(tmp_path / "none.spice", out)
    assert result.returncode != 0 and "none.spice" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("bad", [
    "X9 A G B VSS sg13_hv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=",
    "X9 A G B VSS sg13_hv_nmos ad=1p pd=6u as=2p ps=11u w=5x l=0.45u",
    "X9 A G B VSS sg13_hv_nmos ad=1p pd=6u as=2p w=5u l=0.45u",
    "X9 A G B VSS sg13_hv_nmos ad=1p pd=6u as=2p ps=11u w=10u l=0.45u ng=2",
    "X9 A G B sg13_hv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.45u",
    "Cw9 A 1e-15",
    "M9 A G B VSS nmos w=5u l=0.45u",
    "+ w=5u",
])
def test_garbled_line_fails(tmp_path, bad):
    text = (CASES / "fingers.spice").read_text().replace("Cw1 A B 1.2e-16", bad)
    source = tmp_path / "garbled.spice"
    source.write_text(text)
    out = tmp_path / "merged.spice"
    out.write_text("old\n")
    result = run(source, out)
    assert result.returncode != 0 and result.stderr
    assert out.read_text() == "old\n"


def test_truncated_netlist_fails(tmp_path):
    text = (CASES / "fingers.spice").read_text().replace(".ends demo\n", "")
    source = tmp_path / "truncated.spice"
    source.write_text(text)
    result = run(source, tmp_path / "merged.spice")
    assert result.returncode != 0 and not (tmp_path / "merged.spice").exists()


def admittance(folder, netlist, frequencies):
    """Y(IO) of a section at tt, IO at 0.9 V, in ngspice with the kit's models."""
    models = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice"
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {models}/osdi/psp103.osdi\nosdi {models}/osdi/psp103_nqs.osdi\n")
    lines = [f"* admittance of {netlist.name}",
             f".lib {models}/models/cornerMOShv.lib mos_tt",
             f".include {netlist}",
             "vdd vdd 0 2.5",
             "vio io 0 dc 0.9 ac 1",
             "xdut io vdd 0 section",
             ".control", "op"]
    for i, f in enumerate(frequencies):
        lines += [f"ac lin 1 {f:g} {f:g}",
                  f"let re{i} = real(-vio#branch)",
                  f"let im{i} = imag(-vio#branch)",
                  f"echo y{i} $&re{i} $&im{i}"]
    lines += [".endc", ".end"]
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    values = {}
    for line in result.stdout.splitlines():
        tokens = line.replace(",", " ").split()
        if len(tokens) == 3 and tokens[0].startswith("y"):
            values[int(tokens[0][1:])] = complex(float(tokens[1]), float(tokens[2]))
    assert len(values) == len(frequencies), result.stdout + result.stderr
    return np.array([values[i] for i in range(len(frequencies))])


def test_merged_section_matches_its_fingers(tmp_path):
    # the gate-off section carries the signal in its junctions and overlaps,
    # where a summed width or ng changes the response above 1 GHz
    assert shutil.which("ngspice"), "ngspice is needed"
    assert (PDK_ROOT / "ihp-sg13g2").is_dir(), f"no kit under {PDK_ROOT}"
    merged = tmp_path / "merged.spice"
    assert run(CASES / "section.spice", merged).returncode == 0
    frequencies = [1e8, 1e9, 1e10, 3e10]
    fingers = admittance(tmp_path, CASES / "section.spice", frequencies)
    one = admittance(tmp_path, merged, frequencies)
    capacitance = fingers.imag / (2 * np.pi * np.array(frequencies))
    assert 20e-15 < capacitance[0] < 80e-15
    assert np.allclose(one, fingers, rtol=1e-4, atol=0)
