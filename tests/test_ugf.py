# Unity-gain bench tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
import netlist
import runs
import ugf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MeasureError = measure.MeasureError

FREQ = np.logspace(4, 8, 401)
GM = 89.25e-6
UNITY = 0.95e6


def integrator(unity, dc_gain=20.0, pole=400e6):
    """gm/(G + sC) with a parasitic pole, for a unity-gain frequency gm/(2 pi C)."""
    capacitance = GM / (2 * math.pi * unity)
    return GM / (GM / dc_gain + 2j * math.pi * FREQ * capacitance) / (1 + 1j * FREQ / pole)


def write_ac(path, cell_gain, ref_gain, drive=1.0):
    """An AC run of both integrators: unit drive in, each probe carrying its copy's drain current out."""
    columns = {}
    for prefix, gain in (("cell", cell_gain), ("ref", ref_gain)):
        columns[f"i(v{prefix}inp)"] = np.full(len(FREQ), drive + 0j)
        columns[f"i(v{prefix}inn)"] = np.full(len(FREQ), -drive + 0j)
        columns[f"i(v{prefix}lp)"] = -gain * drive
        columns[f"i(v{prefix}ln)"] = gain * drive
    return runs.write_wrdata(path, "frequency", FREQ, columns)


def run_report(directory):
    return runs.figures(ugf.report, directory)


# measurement

@pytest.mark.parametrize("share", [0.97, 1.03])
def test_error_of_either_sign_reads_the_same(tmp_path, share):
    print(f"netlist integrator at {share:g} of the schematic's unity-gain frequency")
    write_ac(tmp_path / ugf.DATA, integrator(UNITY * share), integrator(UNITY))
    values = run_report(tmp_path)
    assert values["err_pct"] == pytest.approx(3.0, abs=0.01)
    assert values["fu_schematic_mhz"] == pytest.approx(0.95, rel=2e-3)
    assert values["fu_extracted_mhz"] == pytest.approx(0.95 * share, rel=2e-3)


def test_a_node_nine_percent_slow_reads_nine(tmp_path):
    write_ac(tmp_path / ugf.DATA, integrator(UNITY * 0.91), integrator(UNITY))
    assert run_report(tmp_path)["err_pct"] == pytest.approx(9.0, abs=0.02)


def test_the_loss_is_kept_out(tmp_path):
    print("same gm/C, DC gains of 20 and -80")
    write_ac(tmp_path / ugf.DATA, integrator(UNITY, dc_gain=-80.0), integrator(UNITY, dc_gain=20.0))
    assert run_report(tmp_path)["err_pct"] < 0.02


def test_equal_integrators_read_zero(tmp_path):
    write_ac(tmp_path / ugf.DATA, integrator(UNITY), integrator(UNITY), drive=2.0)
    assert run_report(tmp_path)["err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_error_pct_rejects_a_missing_frequency():
    assert ugf.error_pct(1.1e6, 1e6) == pytest.approx(ugf.error_pct(0.9e6, 1e6))
    with pytest.raises(MeasureError):
        ugf.error_pct(0.0, 1e6)
    with pytest.raises(MeasureError):
        ugf.error_pct(1e6, -1e6)


@pytest.mark.parametrize("damage", ["missing", "garbled", "column", "never crosses", "inverted", "transient"])
def test_a_bad_run_fails(tmp_path, damage):
    print(f"AC run damaged: {damage}")
    path = write_ac(tmp_path / ugf.DATA, integrator(UNITY), integrator(UNITY))
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines = path.read_text().splitlines()
        lines[120] = lines[120].replace("e", "x", 2)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "column":
        text = path.read_text().replace("i(vrefln)", "i(vrefxx)")
        path.write_text(text)
    elif damage == "never crosses":
        write_ac(path, integrator(300e6), integrator(UNITY))
    elif damage == "inverted":
        write_ac(path, integrator(UNITY), -integrator(UNITY))
    else:
        names = ["time", "i(vcellinp)", "i(vcellinn)", "i(vcelllp)", "i(vcellln)",
                 "i(vrefinp)", "i(vrefinn)", "i(vreflp)", "i(vrefln)"]
        path.write_text(" ".join(names) + "\n" + " ".join(["1.0"] * 9) + "\n" + " ".join(["2.0"] * 9) + "\n")
    with pytest.raises(MeasureError):
        run_report(tmp_path)


# schematic copy and netlist

def test_renamed_schematic_holds_the_same_cell(tmp_path):
    text = (ROOT / "spice" / "integrator1.spice").read_text()
    renamed = ugf.renamed_schematic(text)
    assert ".subckt integrator1_schematic vdd vss vc xp xn" in renamed
    assert ".ends integrator1_schematic" in renamed
    assert ".subckt integrator1 " not in renamed

    path = tmp_path / "integrator1_schematic.spice"
    path.write_text(renamed)
    copy = netlist.read(path)["integrator1_schematic"]
    original = netlist.read(ROOT / "spice" / "integrator1.spice")["integrator1"]
    print(f"{len(copy.elements)} instances in the renamed copy")
    assert (copy.ports, copy.elements) == (original.ports, original.elements)


@pytest.mark.parametrize("text", ["* no cell\n", ".subckt integrator1 a b\n.ends\n.subckt integrator1 a b\n.ends\n"])
def test_renamed_schematic_needs_exactly_one_cell(text):
    with pytest.raises(MeasureError):
        ugf.renamed_schematic(text)


def test_netlist_view_tells_an_extraction_from_the_schematic():
    assert ugf.netlist_view(str(ROOT / "spice" / "integrator1.spice")) == "schematic"
    assert ugf.netlist_view(str(CASES / "integrator1_flat.spice")) == "extracted layout"
    with pytest.raises(MeasureError):
        ugf.netlist_view(str(ROOT / "spice" / "copy.spice"))


# the command

def test_script_exits_non_zero_when_the_simulation_fails(tmp_path):
    print("a header with no models, so ngspice cannot read the deck")
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((ROOT / "spice" / f"{name}.spice").read_text()
                               for name in ("integrator", "cmfb", "copy", "halfcopy", "integrator1")))
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=1.8\n")
    environment = dict(os.environ, SIGNOFF_NETLIST=str(cells), SIGNOFF_HEADER=str(header),
                       SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ugf.py")], capture_output=True, text=True,
                            env=environment, timeout=300)
    print(result.stderr)
    assert result.returncode == 1
    assert " = " not in result.stdout
