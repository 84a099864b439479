#!/usr/bin/env python3
"""Drawn core picture"""

import sys
from pathlib import Path

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        print(f"plot_layout: no layout at {gds}", file=sys.stderr)
        return 2

    # Render every level of the hierarchy at a size that stays small in the repository
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 760)
    print(f"plot_layout: wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
