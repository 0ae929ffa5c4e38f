#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py  picture of the routed self-test logic
# ==============================================================================

import struct
import sys
import zlib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from plot import save_picture                       # noqa: E402

WIDTH = 700

# Wells, implants, li1 and fill are left out, so the cells and the routing stay
# readable at this scale.
LAYERS = [
    # layer      colour    fill
    ((65, 20), 0x3cb043, "solid"),     # diffusion
    ((66, 20), 0xd62728, "solid"),     # poly
    ((68, 20), 0x1f5fbf, "solid"),     # met1
    ((69, 20), 0xc040c0, "solid"),     # met2
    ((70, 20), 0xff9a1f, "sparse"),    # met3
    ((71, 20), 0x10b0c8, "sparse"),    # met4
    ((72, 20), 0x6a3d9a, "sparse"),    # met5
]


def add_comment(target, text):
    data = Path(target).read_bytes()
    body = b"Comment\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 8 + 13 + 4
    Path(target).write_bytes(data[:header_end] + chunk + data[header_end:])


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py FINAL_GDS PNG")
    source, target = sys.argv[1], sys.argv[2]
    if not Path(source).is_file():
        sys.exit(f"missing {source}")
    save_picture(source, target, LAYERS, WIDTH)
    add_comment(target, "Drawn by flow/plot_layout.py from the flow's 6_final.gds (make flow-plot)")


if __name__ == "__main__":
    main()
