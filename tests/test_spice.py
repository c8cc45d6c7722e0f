"""ngspice runs: each run's own CPU time and time points, with a stand-in ngspice on PATH"""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from support import spice  # noqa: E402

# A stand-in for ngspice that burns a known CPU time, prints a row count and exits with a code
FAKE = """#!{python}
import sys, time
burn, rows, code = {burn}, {rows}, {code}
start = time.process_time()
while time.process_time() - start < burn:
    pass
time.sleep({sleep})
print("No. of Data Rows : " + str(rows))
sys.exit(code)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    def make(burn=0.0, rows=10, code=0, sleep=0.0):
        bin_dir = tmp_path / "bin"
        bin_dir.mkdir(exist_ok=True)
        path = bin_dir / "ngspice"
        path.write_text(FAKE.format(python=sys.executable, burn=burn, rows=rows, code=code, sleep=sleep))
        path.chmod(0o755)
        return tmp_path / "runs"
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(spice, "RUNS", [])
    return make


def test_run_counts_its_own_cpu_and_points(fake_ngspice):
    runs = fake_ngspice(burn=0.4, rows=1234, sleep=0.3)
    spice.run("* deck\n", runs / "a", "one")
    cpu = spice.run_cpu(runs / "a" / "one")
    # CPU of the child alone: the burn, not the sleep, and not half or twice it
    assert 0.4 <= cpu < 0.6
    assert spice.RUNS[0][2] == 1234


def test_costliest_orders_by_cpu_either_way(fake_ngspice):
    runs = fake_ngspice()
    for order in ((("x", 0.2), ("y", 0.05)), (("y", 0.05), ("x", 0.2))):
        spice.RUNS.clear()
        for name, burn in order:
            fake_ngspice(burn=burn, rows=7)
            spice.run("* deck\n", runs / name, "run")
        lines = spice.costliest(root=runs)
        assert lines[0].startswith("x/run:") and lines[1].startswith("y/run:")
        assert "7 time points" in lines[0]


def test_run_cpu_of_a_missing_or_repeated_run_fails(fake_ngspice):
    runs = fake_ngspice()
    with pytest.raises(KeyError):
        spice.run_cpu(runs / "never" / "run")
    spice.run("* deck\n", runs / "twice", "run")
    spice.run("* deck\n", runs / "twice", "run")
    with pytest.raises(KeyError):
        spice.run_cpu(runs / "twice" / "run")


def test_failed_and_timed_out_runs_raise(fake_ngspice):
    runs = fake_ngspice(code=1)
    with pytest.raises(spice.SimulationError):
        spice.run("* deck\n", runs / "bad", "run")
    fake_ngspice(sleep=5.0)
    with pytest.raises(spice.SimulationError, match="ran past"):
        spice.run("* deck\n", runs / "slow", "run", timeout=0.5)


def test_write_runs_lists_every_run_costliest_first(fake_ngspice, tmp_path):
    import json

    runs = fake_ngspice(burn=0.05, rows=3)
    spice.run("* deck\n", runs / "cheap", "run")
    fake_ngspice(burn=0.2, rows=5)
    spice.run("* deck\n", runs / "dear", "run")
    spice.write_runs(tmp_path / "runs.json", root=runs)
    rows = json.loads((tmp_path / "runs.json").read_text())
    assert [r["run"] for r in rows] == ["dear/run", "cheap/run"]
    assert [r["points"] for r in rows] == [5, 3]


def test_close_bench_prints_runs_and_cpu_seconds(fake_ngspice, capsys):
    import json

    runs = fake_ngspice(burn=0.05, rows=3)
    spice.run("* deck\n", runs / "only", "run")
    spice.close_bench(runs, "bench")
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("bench: costliest run: only/run:")
    # The CPU seconds are the one figure, on the last line, and at least the run's own
    name, value = lines[-1].split(" = ")
    assert name == "cpu_seconds" and float(value) >= spice.run_cpu(runs / "only" / "run") - 0.05
    assert [r["run"] for r in json.loads((runs / "runs.json").read_text())] == ["only/run"]
