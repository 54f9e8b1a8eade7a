# Command bench tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("script", ["fullscale.py", "ugf.py"])
def test_script_exits_non_zero_without_a_netlist(script, tmp_path):
    # a command bench run outside signoff prints no figure
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script), str(tmp_path)],
                            capture_output=True, text=True, env=environment)
    print(f"command test: {script} exited {result.returncode}")
    assert result.returncode == 1
    assert " = " not in result.stdout
