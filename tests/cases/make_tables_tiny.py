"""Writes tests/cases/tables_tiny: ngspice output of the tables decks on a tiny grid at tt"""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hodgmcsizer import corners, kit, tables  # noqa: E402

GRID = tables.Grid(vgs=(0.0, 0.1, 0.2), vgs_step=0.1, vds=(0.05, 0.1, 0.15), vds_step=0.05, vsb=(0.0, 0.2),
                   widths={"nfet": (1.0,), "pfet": (1.0,)}, lengths={"nfet": (1.0,), "pfet": (1.0,)},
                   noise_vgs=(0.1, 0.2), noise_vds=(0.05, 0.15))


def main():
    tt = corners.Corner("tt", "tt", 1.2, 27.0)
    out = ROOT / "tests" / "cases" / "tables_tiny"
    for job in (tables.job("nfet", tt, GRID, "nfet"), tables.noise_job("nfet", tt, GRID, "nfet_noise")):
        folder = out / job.folder
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(kit.SPICEINIT)
        (folder / "run.sp").write_text(job.deck.replace(str(kit.pdk_root()), "$PDK_ROOT/sky130A"))
        print(f"running ngspice in {folder}", flush=True)
        deck = folder / "deck.sp"
        deck.write_text(job.deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        deck.unlink()
        (folder / "ngspice.out").write_text(result.stdout + result.stderr)
        if result.returncode:
            raise SystemExit(f"ngspice exited {result.returncode} in {folder}")


if __name__ == "__main__":
    main()
