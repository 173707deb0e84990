"""Tests of the wire-load summary of the drawn core."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import wires  # noqa: E402


def extraction(tmp_path, lines):
    path = tmp_path / "tia_core.spice"
    path.write_text("* tia_core, extracted\n.subckt tia_core vdd vss\n" + "\n".join(lines) + "\n.ends\n")
    return path


def every_net(value="1e-15"):
    return [f"C{index} {net} vss {value}" for index, net in enumerate(wires.NETS)]


def test_coupling_counts_on_both_nets(tmp_path):
    path = extraction(tmp_path, every_net() + ["Cx n2p outp 3e-15", "Cy n2p vss 2e-15"])
    total = wires.totals(path)
    print(f"n2p {total['n2p'] * 1e15:.1f} fF, outp {total['outp'] * 1e15:.1f} fF")
    assert total["n2p"] == pytest.approx(6e-15)
    assert total["outp"] == pytest.approx(4e-15)
    assert total["n1p"] == pytest.approx(1e-15)


def test_written_loads_are_in_femtofarads(tmp_path):
    path = extraction(tmp_path, every_net("2.4e-14"))
    output = tmp_path / "wires.spice"
    subprocess.run([sys.executable, os.path.join(ROOT, "layout", "wires.py"), str(path), str(output)], check=True)
    text = output.read_text()
    assert "Cw_tail tail vss 24f" in text
    assert text.count("Cw_") == len(wires.NETS)


def test_missing_net_fails(tmp_path):
    lines = [line for line in every_net() if " inn " not in line]
    path = extraction(tmp_path, lines)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "wires.py"), str(path), str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "inn" in result.stderr
    assert not (tmp_path / "out").exists()


def test_garbled_value_fails(tmp_path):
    path = extraction(tmp_path, every_net() + ["Cz n1p vss one-femto"])
    with pytest.raises(ValueError):
        wires.totals(path)
