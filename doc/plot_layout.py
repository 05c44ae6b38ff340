#!/usr/bin/env python3
"""Renders a drawn block's GDS (build/layout/CELL.gds, from make layout) to a small PNG with the kit's layer
colours: python3 doc/plot_layout.py CELL [OUT.png]. Used by make layout-plots for doc/plots/CELL_layout.png."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: plot_layout.py CELL [OUT.png]")
    cell = sys.argv[1]
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, 'doc', 'plots', f'{cell}_layout.png')
    gds = os.path.join(ROOT, 'build', 'layout', f'{cell}.gds')
    lyp = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'sky130A', 'libs.tech', 'klayout', 'tech', 'sky130A.lyp')
    for p in (gds, lyp):
        if not os.path.isfile(p):
            sys.exit(f"plot_layout.py: {p} is missing (make layout first)")
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'true')
    idx = view.load_layout(gds, True)
    view.load_layer_props(lyp)
    top = view.cellview(idx).layout().top_cell()
    view.select_cell(top.cell_index(), idx)
    view.max_hier()
    view.zoom_fit()
    bb = top.dbbox()
    w = 900
    h = max(120, int(w * bb.height() / bb.width()) + 40)
    view.save_image(out, w, h)
    print(f"{out}: {cell}, {bb.width():.2f} x {bb.height():.2f} um")


if __name__ == '__main__':
    main()
