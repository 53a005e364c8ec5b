# napvfc layout build

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import draw  # noqa: E402

BLOCKS = ["vfc_vtoi", "vfc_cdc", "vfc_trim"]


def main():
    # Take the blocks from -rd cells=a,b, all of them by default
    wanted = globals().get("cells") or ",".join(BLOCKS)
    for name in wanted.split(","):
        if name not in BLOCKS:
            raise ValueError(f"layout: no drawing for {name}")
        module = __import__(name)
        draw.progress(f"drawing {name}")
        module.draw_block().write()


main()
