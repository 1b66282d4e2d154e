"""Time of the whole tables stage, from an empty folder and again from its cache"""

import argparse
import os
import shutil
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hodgmcsizer import corners, passives, runner, tables  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default=str(ROOT / "specs" / "rxlpf.toml"))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "rxlpf.limits.toml"))
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    args = parser.parse_args()

    corner_list = corners.load(args.limits, args.spec)
    grid = tables.load_grid(args.spec)
    work = Path(tempfile.mkdtemp(prefix="bench_tables_"))
    try:
        for label in ("empty folder", "second run"):
            print(f"{label}: {len(tables.MODELS)} devices with noise, and passives, at {len(corner_list)} corners "
                  f"on {args.workers} workers", flush=True)
            start = time.monotonic()
            tables.build(corner_list, grid, work, workers=args.workers)
            runner.run_all(passives.jobs(corner_list), work, workers=args.workers)
            print(f"{label}: {time.monotonic() - start:.1f} s wall time", flush=True)
    finally:
        shutil.rmtree(work, ignore_errors=True)


if __name__ == "__main__":
    main()
