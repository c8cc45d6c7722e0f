#!/usr/bin/env python3
"""Logic bench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from support import training  # noqa: E402
from support.spice import cpu_seconds  # noqa: E402

PARAMETERS = training.ROOT / "tests" / "cases" / "model_tt.json"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic").resolve()
    params = Path(os.environ.get("TAUTAP_LOGIC_PARAMS") or PARAMETERS).resolve()
    print(f"logic bench in {folder} with the model parameters of {params}", flush=True)
    if not params.exists():
        print(f"logic bench failed: no parameter file {params}", file=sys.stderr)
        return 1

    try:
        runner = training.build(folder / "build")
    except training.TrainingError as err:
        print(f"logic bench failed: {err}", file=sys.stderr)
        return 1
    result = training.run_cases(runner, folder / "run", "test_logic", params)

    # Count every case, a missing one as a failure
    records = result["records"]
    names = list(result["verdicts"]) + [n for n in records if n not in result["verdicts"]]
    failures = 0
    unknown = None
    for name in names:
        passed = result["verdicts"].get(name, False) and records.get(name, {}).get("passed", False)
        failures += not passed
        figures = records.get(name, {}).get("figures", {})
        if "unknown_outputs" in figures:
            unknown = figures["unknown_outputs"]
        detail = ", ".join(f"{k} {v}" for k, v in figures.items() if not isinstance(v, dict))
        print(f"logic: {name}: {'pass' if passed else 'FAIL'} ({detail})", flush=True)

    cpu = cpu_seconds()
    if result["crashed"]:
        print(f"logic bench failed: {result['crashed']}, see {result['log']}", file=sys.stderr)
        return 1
    if unknown is None:
        print("logic bench failed: the reset case left no count of unknown outputs",
              file=sys.stderr)
        return 1
    # Take the worst fine distance to an end over the acquisition cases
    distances = [records[n]["figures"]["fine_distance"] for n in names if n.startswith("acquire_")
                 and "fine_distance" in records.get(n, {}).get("figures", {})]
    if not distances:
        print("logic bench failed: no acquisition case reached a fine code", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"cases = {len(names)}")
    print(f"unknown_outputs = {unknown}")
    print(f"fine_distance_min = {min(distances)}")
    print(f"cpu_seconds = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
