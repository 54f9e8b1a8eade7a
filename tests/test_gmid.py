# gm/ID table reader tests

import importlib.util
import math
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parents[1] / "tools" / "gmid.py"
spec = importlib.util.spec_from_file_location("gmid", SOURCE)
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)


def synthetic_rows():
    # Dip from 16 to 14 by 0.05 V, rise to a peak of 25 at 0.3 V, then fall by 20 per volt
    rows = []
    for step in range(151):
        vgs = step / 100
        if vgs <= 0.05:
            gm_id = 16 - 40 * vgs
        elif vgs <= 0.3:
            gm_id = 14 + 44 * (vgs - 0.05)
        else:
            gm_id = 25 - 20 * (vgs - 0.3)
        rows.append({"vgs": vgs, "id_per_um": 2e-6 * vgs, "gm_id": gm_id, "vdsat": 0.1 + 0.2 * vgs,
                     "vt": 0.5 - 0.01 * vgs, "ft": 1e9 * vgs, "gm_gds": 100 + 40 * vgs})
    return rows


def write(path, text):
    path.write_text(text)
    return path


@pytest.fixture
def table(tmp_path):
    path = tmp_path / "synthetic.csv"
    gmid.write_table(path, synthetic_rows())
    return gmid.read_table(path)


def test_round_trip_keeps_values(table):
    assert len(table["vgs"]) == 151
    assert table["gm_id"][30] == pytest.approx(25)
    assert table["id_per_um"][100] == pytest.approx(2e-6)


def test_interpolation_takes_the_branch_above_the_peak(table):
    # gm/ID = 15 occurs in the dip, on the rising side and at 0.8 V above the peak
    point = gmid.at_gm_id(table, 15)
    assert point["vgs"] == pytest.approx(0.8, abs=1e-9)
    assert point["id_per_um"] == pytest.approx(1.6e-6, rel=1e-6)
    assert point["vdsat"] == pytest.approx(0.26, rel=1e-6)
    assert point["vt"] == pytest.approx(0.492, rel=1e-6)
    assert point["ft"] == pytest.approx(8e8, rel=1e-6)
    assert point["gm_gds"] == pytest.approx(132, rel=1e-6)


def test_interpolation_between_samples(table):
    # 14.9 lies between the samples at 0.80 V and 0.81 V
    assert gmid.at_gm_id(table, 14.9)["vgs"] == pytest.approx(0.805, abs=1e-9)
    assert gmid.at_gm_id(table, 6)["vgs"] == pytest.approx(1.25, abs=1e-9)


def test_targets_out_of_reach(table):
    assert gmid.at_gm_id(table, 26) is None
    assert gmid.at_gm_id(table, 0.5) is None


def test_sweep_conversion():
    # Convert one PMOS row, whose current and threshold come out negative
    names = ["v-sweep"] + [gmid.probe(index, "pfet_01v8", quantity)
                           for index in range(len(gmid.LENGTHS)) for quantity in gmid.QUANTITIES]
    values = [-1e-5, 2e-4, 1e-6, 0.2, 0.6, 1e-14]
    data = [[-0.9] + [-value if quantity in ("id", "vth") else value
                      for _ in gmid.LENGTHS for value, quantity in zip(values, gmid.QUANTITIES)]]
    tables = gmid.tables_from_sweep(names, data, "pfet_01v8")
    row = tables[gmid.LENGTHS[0]][0]
    assert row["vgs"] == pytest.approx(0.9)
    assert row["id_per_um"] == pytest.approx(1e-5 / gmid.WIDTH)
    assert row["gm_id"] == pytest.approx(20)
    assert row["vt"] == pytest.approx(0.6)
    assert row["ft"] == pytest.approx(2e-4 / (2 * math.pi * 1e-14))
    assert row["gm_gds"] == pytest.approx(200)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError):
        gmid.read_table(tmp_path / "absent.csv")


@pytest.mark.parametrize("text", [
    "",
    "vgs,id_per_um,gm_id,vdsat,vt,ft,gm_gds\n",
    "vgs,id,gm_id,vdsat,vt,ft,gm_gds\n0.1,1e-6,20,0.1,0.5,1e8,100\n",
    "vgs,id_per_um,gm_id,vdsat,vt,ft,gm_gds\n0.1,1e-6,20,0.1,0.5,1e8\n",
    "vgs,id_per_um,gm_id,vdsat,vt,ft,gm_gds\n0.1,1e-6,twenty,0.1,0.5,1e8,100\n",
    "vgs,id_per_um,gm_id,vdsat,vt,ft,gm_gds\n0.1,1e-6,nan,0.1,0.5,1e8,100\n",
    "vgs,id_per_um,gm_id,vdsat,vt,ft,gm_gds\n0.2,1e-6,20,0.1,0.5,1e8,100\n0.1,1e-6,19,0.1,0.5,1e8,100\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(gmid.TableError):
        gmid.read_table(write(tmp_path / "garbled.csv", text))


def test_ragged_sweep_fails(tmp_path):
    with pytest.raises(gmid.TableError):
        gmid.read_sweep(write(tmp_path / "sweep.txt", "v-sweep a b\n0 1 2\n0.1 1\n"))


def test_summary_without_tables_fails(tmp_path):
    with pytest.raises(gmid.TableError):
        gmid.summary(tmp_path)


def test_failed_run_fails_the_build(tmp_path, monkeypatch):
    def broken(out, corner, device):
        raise RuntimeError(f"ngspice failed for {device} at {corner}")
    monkeypatch.setattr(gmid, "run_ngspice", broken)
    assert gmid.main(["--out", str(tmp_path)]) == 1
