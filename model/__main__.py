"""python3 -m model bench: the model at the corner that signoff sets, against the transistors."""

import sys

from .bench import main

if __name__ == "__main__":
    if sys.argv[1:] != ["bench"]:
        print("usage: python3 -m model bench", file=sys.stderr)
        sys.exit(2)
    sys.exit(main())
