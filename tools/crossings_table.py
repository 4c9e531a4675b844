"""Print the figures of every crossing run as one table."""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def main(folder):
    runs = sorted(Path(folder).glob("*/run.log"))
    if not runs:
        sys.exit(f"crossings_table: no run.log under {folder}")
    status = 0
    for log in runs:
        figures = [match.groups() for match in map(FIGURE.match, log.read_text().splitlines()) if match]
        if not figures:
            print(f"{log.parent.name}: no figure")
            status = 1
            continue
        print(f"{log.parent.name}: " + ", ".join(f"{name} {float(value):.4g}" for name, value in figures))
    sys.exit(status)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
