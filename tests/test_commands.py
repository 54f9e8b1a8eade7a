# Command bench tests

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("script", ["fullscale.py", "ugf.py", "tuner_model.py"])
def test_script_exits_non_zero_without_a_netlist(script, tmp_path):
    # a command bench run outside signoff prints no figure
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script), str(tmp_path)],
                            capture_output=True, text=True, env=environment)
    print(f"command test: {script} exited {result.returncode}")
    assert result.returncode == 1
    assert " = " not in result.stdout


def test_make_sim_on_a_fresh_clone(tmp_path):
    # clone the committed head, with nothing built
    clone = tmp_path / "clone"
    home = tmp_path / "home"
    home.mkdir()
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["HOME"] = str(home)
    print(f"command test: cloning {ROOT} into {clone}", flush=True)
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], check=True, env=environment)
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    cloned = subprocess.run(["git", "rev-parse", "HEAD"], cwd=clone, capture_output=True, text=True, check=True)
    assert cloned.stdout == head.stdout
    assert not (clone / "build").exists()

    # run make sim there with an empty home
    print("command test: make sim in the clone", flush=True)
    result = subprocess.run(["make", "sim"], cwd=clone, capture_output=True, text=True, env=environment,
                            timeout=900)
    print(result.stdout + result.stderr)
    print(f"command test: make sim exited {result.returncode}", flush=True)
    assert result.returncode == 0
    assert "layout: wrote build/gds/integrator1.gds" in result.stdout
    tuned = re.search(r"^tune tt: vc_v=([-+0-9.eE]+), f3db_mhz=([-+0-9.eE]+), ripple_db=([-+0-9.eE]+), "
                      r"atten_10m_db=([-+0-9.eE]+), dc_transimpedance_kohm=([-+0-9.eE]+)$", result.stdout, re.M)
    assert tuned is not None
    assert 0.5 <= float(tuned.group(1)) <= 1.4
    assert float(tuned.group(2)) == pytest.approx(2.1, abs=0.01)
    assert 4 < float(tuned.group(5)) < 8
    assert "plot_response: wrote doc/response.png" in result.stdout
