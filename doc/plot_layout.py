"""Layout pictures."""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 800  # px


def draw(cell):
    gds = f"build/gds/{cell}.gds"
    if not os.path.exists(gds):
        raise SystemExit(f"Error: {gds} is missing: run make build first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-3)))
    out = f"doc/{cell}.png"
    view.save_image(out, WIDTH, min(height, 1200))
    print(f"{out}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    for name in sys.argv[1:] or ["ota", "caparray"]:
        draw(name)
