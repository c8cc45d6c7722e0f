#!/usr/bin/env python3
"""FFE operating point"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from support import ffe, kit, spice  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"build/ffe_op/{kit.corner()}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"ffe_op: operating point at {kit.corner()}", flush=True)
    for name, value in ffe.op_figures(folder).items():
        if isinstance(value, str):
            print(f"ffe_op: {name} {value}", flush=True)
        else:
            print(f"{name} = {value:.6g}", flush=True)
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}", flush=True)


if __name__ == "__main__":
    main()
