#!/usr/bin/env python3
"""Writes doc/layout_CELL.png for each drawn block from its build/mag/CELL.mag (run by `make layout-png`)."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("bgr_core", "ota", "fvf_mirror")
WIDTH = 900

# metal and device layers only, so the picture shows placement and straps
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20),
         (89, 44), (64, 16), (67, 16), (68, 16), (69, 16), (70, 16), (71, 16)}


def write_gds(cell, folder):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    script = folder / f"{cell}_gds.tcl"
    gds = folder / f"{cell}.gds"
    script.write_text(f"load {cell}\ngds write {gds}\nquit -noprompt\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit), str(script)],
                          cwd=ROOT / "build" / "mag", stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if done.returncode != 0 or not gds.is_file():
        raise RuntimeError(f"magic wrote no {gds}: {done.stdout[-400:]}{done.stderr[-400:]}")
    return gds


def render(gds, png):
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, height)


def main():
    folder = ROOT / "build" / "render"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        if not (ROOT / "build" / "mag" / f"{cell}.mag").is_file():
            print(f"render: build/mag/{cell}.mag is missing; run make layout first", file=sys.stderr)
            return 1
        png = ROOT / "doc" / f"layout_{cell}.png"
        render(write_gds(cell, folder), png)
        print(f"wrote {png.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
