"""Extracted cell of the feasibility sizing"""

from pathlib import Path

from sizer import optimise

ROOT = Path(__file__).resolve().parent.parent
FIRST_PATH = ROOT / "tests" / "cases" / "layout" / "rsp14t_first.toml"


def extract_first(folder, cell):
    # draw and extract the feasibility sizing under a cell name of its own, leaving nothing in build/extracted
    print(f"drawing and extracting {cell}")
    try:
        netlist, gds = optimise.draw_views(FIRST_PATH, cell, Path(folder))
        return optimise.extract(Path(folder), cell, netlist, gds)
    finally:
        (optimise.EXTRACTED / f"{cell}.spice").unlink(missing_ok=True)
