"""Test setup"""
import sys
from pathlib import Path

# Put the root (model) and benches/ (support) on the path for plain `pytest`
ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))
