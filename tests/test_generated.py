"""Generated netlists"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATORS = ROOT / "circuits" / "generators"

CASES = [
    ("sampler_gen.py", ["sampler.spice", "error_sampler.spice"]),
    ("demux_gen.py", ["demux.spice"]),
    ("dac_gen.py", ["threshold_dac.spice"]),
]


@pytest.mark.parametrize("generator,outputs", CASES)
def test_committed_netlist_matches_its_generator(tmp_path, generator, outputs):
    targets = [str(tmp_path / name) for name in outputs]
    subprocess.run([sys.executable, str(GENERATORS / generator), *targets], check=True, cwd=GENERATORS)
    for name in outputs:
        print(f"comparing {name} with a fresh copy from {generator}")
        assert (tmp_path / name).read_text() == (ROOT / "circuits" / name).read_text()
