"""Writes logic/flow/amalf_ctrl_layout.png: the flow's picture of the routed controller, scaled down."""
import sys

from PIL import Image

src, dst = sys.argv[1], sys.argv[2]  # final_all.webp.png of a ctrl_flow run, the PNG to write
img = Image.open(src).convert("RGB")
img.thumbnail((480, 480), Image.LANCZOS)
img.quantize(colors=64).save(dst, optimize=True)
