# Netlist reader tests

from pathlib import Path

import pytest

import measure
import netlist

ROOT = Path(__file__).resolve().parents[1]


def test_reads_continuations_includes_and_first_definitions(tmp_path):
    (tmp_path / "inner.spice").write_text(".subckt pair a b\nXm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    (tmp_path / "top.spice").write_text(
        "* title\n.include inner.spice\n"
        ".subckt Top x y\nx1 x\n+ y pair\nr1 x y 1k\n.ends top\n"
        ".subckt pair a b\nxother a b 0 0 sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n"
        ".control\n.subckt ignored a\n.endc\n")
    found = netlist.read(tmp_path / "top.spice")
    print(f"subcircuits read: {sorted(found)}")
    assert sorted(found) == ["pair", "top"]
    assert found["top"].ports == ["x", "y"]
    assert found["top"].elements[0] == netlist.Element("x1", ["x", "y"], "pair")
    assert found["pair"].elements[0].model == "sky130_fd_pr__nfet_01v8"


def test_flatten_names_nets_as_an_extraction_does():
    files = [ROOT / "spice" / f"{name}.spice" for name in ("integrator1", "integrator", "cmfb", "copy", "halfcopy")]
    devices = {device.path: device for device in netlist.flatten(netlist.read(files), "integrator1")}
    print(f"{len(devices)} MOS devices under integrator1")
    assert devices["xcore.xm1p"].nodes[:3] == ["xp", "gp", "xcore_s1p"]
    assert devices["xcore.xm5p"].nodes[:3] == ["xp", "cmi", "vss"]
    assert devices["xloss.xm5"].nodes[:3] == ["lp", "cp", "vdd"]
    assert devices["xcm.xm8"].nodes[:3] == ["cmo", "xcm_sr", "xcm_st"]
    assert {device.block for device in devices.values()} == {"integrator", "cmfb", "copy", "halfcopy"}


@pytest.mark.parametrize("text", [".subckt a x\nr1 x 0 1\n", ".ends\n", "+ x\n", ".subckt a x\n.subckt b y\n.ends\n"])
def test_broken_netlists_fail(tmp_path, text):
    path = tmp_path / "broken.spice"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        netlist.read(path)


def test_missing_file_and_cell_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        netlist.read(tmp_path / "none.spice")
    with pytest.raises(measure.MeasureError):
        netlist.subcircuit(netlist.read(ROOT / "spice" / "copy.spice"), "integrator1")


def test_a_subcircuit_called_with_too_few_nodes_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(".subckt pair a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8\n.ends\n.subckt top x\nx1 x pair\n.ends\n")
    with pytest.raises(measure.MeasureError):
        netlist.flatten(netlist.read(path), "top")
