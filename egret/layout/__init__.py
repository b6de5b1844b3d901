"""Cell generators: one module per family, each with generate(cell) -> laygo2 Design."""
from pathlib import Path

from egret.cells import CELLS
from egret.layout import fill, gds, inv, tap

GENERATORS = {"inv": inv.generate, "tap": tap.generate, "fill": fill.generate}


def design(cell):
    return GENERATORS[cell.family](cell)


def build(outdir):
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        print(f"egret: {cell.name} layout", flush=True)
        gds.write(design(cell), out / f"{cell.name}.gds")
    return out
