# Test set-up

import sys
from pathlib import Path

# The post scripts import measure by name, as they do when signoff runs them beside it.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

# The layout script imports its shapes by name, as it does when run from layout/.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
