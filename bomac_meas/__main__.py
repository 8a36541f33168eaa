"""Print a testbench's figures as name = value, for signoff's post step."""

import os
import sys

from .benches import BENCHES, check_log
from .output import print_figures


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m bomac_meas {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")

    def figures():
        check_log(folder)
        return BENCHES[argv[0]](folder)

    return print_figures(argv[0], figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
