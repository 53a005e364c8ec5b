# Layout snapshots

import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"
WIDTH = 800


def snapshot(name):
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"snapshot: {gds.relative_to(ROOT)} is missing, run make layout first")
    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's aspect, at a fixed width
    box = view.box()
    height = max(200, int(WIDTH * box.height() / box.width()))
    path = ROOT / "doc" / f"layout_{name}.png"
    view.save_image(str(path), WIDTH, height)
    print(f"snapshot: wrote {path.relative_to(ROOT)} ({WIDTH} x {height})")


for block in (globals().get("cells") or "vfc_vtoi,vfc_cdc,vfc_trim").split(","):
    snapshot(block)
