#!/usr/bin/env python3
"""Check cells for the device code, and a scratch configuration that judges them with the comparator's
six drawn leaves: a pair of MIM capacitors (the sampler's size and the latch's), and eight col_tg tiles
side by side."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import col_tg  # noqa: E402
import devices as d  # noqa: E402
import draw_core  # noqa: E402
from devices import box  # noqa: E402

LEAVES = ["cmp_bias", "cmp_sr", "cmp_sampler", "cmp_latch", "cmp_phase", "cmp_trim"]
MIMS = [(6920, 6920), (1000, 1000)]
CORNERS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"
"""


def mim_pair(layout):
    """Each MIM's top plate on met4, its bottom plate out to met2 beside it, and a substrate tap."""
    canvas = d.Canvas(layout, "mim_pair")
    ports, y = [], 0
    for n, (width, length) in enumerate(MIMS):
        top, bottom = d.mim(canvas, 0, y, width, length)
        canvas.conductor("met3", box(bottom.right - 10, y, bottom.right + 1000, y + 800))
        d.via(canvas, bottom.right + 600, y + 400, "met2", "met3")
        canvas.label("met4", f"top{n}", top.center().x, top.center().y)
        canvas.label("met2", f"bottom{n}", bottom.right + 600, y + 400)
        ports += [f"top{n}", f"bottom{n}"]
        y += length + 3000
    d.tap(canvas, "p", box(0, -2000, 800, -1590), metal=True)
    canvas.label("met1", "vss", 400, -1795)
    lines = [f".subckt mim_pair {' '.join(ports)} vss"]
    lines += [f"xc{n} top{n} bottom{n} sky130_fd_pr__cap_mim_m3_1 w={w / 1000:g} l={l / 1000:g}" for n, (w, l) in enumerate(MIMS)]
    return canvas.finish(), lines + [".ends"]


def tile_row(layout):
    """Eight col_tg tiles at the column pitch, labelled only on the first tile's rails and global buses,
    so that LVS shows that abutment joins them."""
    tile = col_tg.draw(layout)
    canvas = d.Canvas(layout, "col_tg_row")
    top = tile.bbox().top
    for k in range(8):
        canvas.place(tile, k * col_tg.PITCH, 0)
        x = k * col_tg.PITCH
        canvas.label("met2", f"cfrc{k}", x + col_tg.GAP_PAD, 200)
        canvas.label("met2", f"csns{k}", x + col_tg.CSNS_TRACK, 200)
        for name, track in col_tg.COLUMN_TRACKS.items():
            canvas.label("met2", f"{name}{k}", x + track, top - 150)
    for layer in layout.layer_indexes():
        for shape in tile.shapes(layer).each(db.Shapes.STexts):
            if shape.text_string in ("gf", "gq", "gqb", "vdd", "vss"):
                canvas.texts.append(((layout.get_info(layer).layer, layout.get_info(layer).datatype), shape.text))
    ports = " ".join(f"cfrc{k} csns{k} fbus{k} qbus{k} qbbus{k}" for k in range(8))
    lines = [f".subckt col_tg_row {ports} gf gq gqb vdd vss"]
    lines += [f"x{k} cfrc{k} csns{k} gf fbus{k} gq qbus{k} gqb qbbus{k} vdd vss col_tg" for k in range(8)]
    return canvas.finish(), lines + [".ends"]


def main():
    root = draw_core.ROOT
    folder = root / "build/fixtures"
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    for name, make in (("mim_pair", mim_pair), ("col_tg_row", tile_row)):
        layout = db.Layout()
        layout.dbu = 0.001
        cell, lines = make(layout)
        draw_core.write(cell, folder / "gds" / f"{name}.gds")
        extra = [f".include {root / 'spice/col_tg.spice'}"] if name == "col_tg_row" else []
        (folder / f"{name}.spice").write_text("\n".join([f"* {name}, check cell of layout/fixtures.py", *lines, *extra]) + "\n")
    cells = ", ".join(f'"{name}"' for name in LEAVES + ["mim_pair", "col_tg_row"])
    entries = "".join(f'\n[[cell]]\nname = "{name}"\nlayout = "build/fixtures/gds/{name}.gds"\n'
                      f'schematic = "build/fixtures/{name}.spice"\n' for name in ("mim_pair", "col_tg_row"))
    (folder / "fixtures.toml").write_text(f'kind = "analog"\nkit = "sky130"\n{CORNERS}\n[library]\ncells = [{cells}]\n'
                                          f'layout = "build/gds/{{cell}}.gds"\nschematic = "spice/{{cell}}.spice"\n{entries}')
    print(f"wrote {folder}/fixtures.toml")


if __name__ == "__main__":
    main()
