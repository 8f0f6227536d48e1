"""Command line of dac8ref.

    python -m dac8ref.cli inl FILE      FILE: output volts by code, the last column of each
                                        line (256 lines); prints inl_lsb and dnl_lsb
    python -m dac8ref.cli order D0 .. D14
                                        the order and ranks from the unit errors d_k
                                        (sixteenths of an LSB)
Exit status 2 for a sweep or an argument that is not valid.
"""

import argparse
import sys

import numpy as np

from .linearity import inl_dnl
from .order import greedy_order, mean_removed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dac8ref", description=__doc__.splitlines()[1])
    sub = parser.add_subparsers(dest="command", required=True)
    p_inl = sub.add_parser("inl", help="INL and DNL of a 256-code sweep")
    p_inl.add_argument("file")
    p_order = sub.add_parser("order", help="greedy order from d_k")
    p_order.add_argument("d", nargs="+", type=int)
    args = parser.parse_args(argv)
    try:
        if args.command == "inl":
            volts = np.loadtxt(args.file, ndmin=2)[:, -1]
            result = inl_dnl(volts)
            print(f"inl_lsb = {result['inl_max']:.4f}")
            print(f"dnl_lsb = {result['dnl_max']:.4f}")
        else:
            order, rank = greedy_order(args.d)
            print("D = " + " ".join(str(v) for v in mean_removed(args.d)))
            print("order = " + " ".join(str(u) for u in order))
            print("rank = " + " ".join(str(r) for r in rank))
    except (ValueError, OSError) as err:
        print(f"dac8ref: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
