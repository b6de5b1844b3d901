"""Cell layouts: a row-generator description per logic cell family (desc(cell, split)), a
generator of its own for the tap and the fills; each gives a laygo2 Design."""
from pathlib import Path

from egret.cells import CELLS
from egret.layout import acff, einvp, fill, gds, inv, mux2, rowgen, tap, tgff

DESCS = {"inv": inv.desc, "mux2": mux2.desc, "einvp": einvp.desc, "tgff": tgff.desc,
         "acff": acff.desc}
GENERATORS = {"tap": tap.generate, "fill": fill.generate}
GENERATORS.update({f: (lambda d: lambda cell, split=rowgen.row.SPLIT:
                       rowgen.draw(d(cell, split), split))(d) for f, d in DESCS.items()})


def design(cell):
    return GENERATORS[cell.family](cell)


def build(outdir, cells=CELLS):
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        print(f"egret: {cell.name} layout", flush=True)
        gds.write(design(cell), out / f"{cell.name}.gds")
    return out
