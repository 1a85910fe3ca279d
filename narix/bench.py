"""Command script behind the benches `blocks`, `loop` and `loop_full`."""

import sys

from . import blocks, loop, measure
from .spice import BenchError, Corner


def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "loop", "full"):
        print("usage: python3 -m narix.bench blocks|loop|full", file=sys.stderr)
        return 2
    try:
        corner = Corner.from_environment()
        if argv[1] == "blocks":
            blocks.blocks(corner)
        elif argv[1] == "loop":
            loop.loop(corner, blocks.settle_model)
        else:
            loop.full(corner)
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"narix.bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
