"""Generated netlists"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATORS = ROOT / "circuits" / "generators"

CASES = [
    (GENERATORS, "sampler_gen.py", ["sampler.spice", "error_sampler.spice"]),
    (GENERATORS, "demux_gen.py", ["demux.spice"]),
    (GENERATORS, "dac_gen.py", ["threshold_dac.spice"]),
    (ROOT / "benches" / "standins", "demux_gen.py", ["demux.spice"]),
]


@pytest.mark.parametrize("folder,generator,outputs", CASES)
def test_committed_netlist_matches_its_generator(tmp_path, folder, generator, outputs):
    targets = [str(tmp_path / name) for name in outputs]
    subprocess.run([sys.executable, str(folder / generator), *targets], check=True, cwd=folder)
    committed = ROOT / "circuits" if folder == GENERATORS else folder
    for name in outputs:
        print(f"comparing {name} with a fresh copy from {generator}")
        assert (tmp_path / name).read_text() == (committed / name).read_text()
