"""The drawn sections side by side, from their GDS files, into one picture for the docs

    python3 layout/view.py OUT.png build/gds/pole1.gds build/gds/pole2.gds build/gds/pole3.gds
"""
import sys

import gdstk

from section import plot


def main(out, paths):
    cells = [gdstk.read_gds(path).top_level()[0] for path in paths]
    plot(cells, out)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: python3 layout/view.py OUT.png GDS ...")
    main(sys.argv[1], sys.argv[2:])
