"""Print the crossing figures of signoff sim folders as an RST table for the design notes.

Each run folder (spec/BENCH/CORNER) holds the deck's log and the post script's
log, whose "name = number" lines are the bench's figures. A row of the
configuration takes the figure it names, so the table has a line for each row
and a column for each crossing.
"""

import re
import sys
import tomllib
from pathlib import Path

CROSSINGS = ["ff_125C_1v08", "ff_125C_1v32", "sf_m40C_1v08", "fs_m40C_1v08", "ss_m40C_1v32",
             "sf_m40C_1v32", "ss_m40C_1v08_bcs", "ss_125C_1v08_bcs", "ff_m40C_1v32_wcs"]
CONFIGS = ["signoff/pgsh.limits.toml", "signoff/pgsh.toml"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def rows():
    found = []
    for config in CONFIGS:
        for row in tomllib.loads(Path(config).read_text()).get("spec", []):
            if not row.get("samples") and "at" not in row and "corners" not in row:
                found.append((row["name"], row["figure"], row.get("min"), row.get("max")))
    return found


def figures(folders):
    """{(bench.name, crossing): value}; a later folder wins for the same run."""
    values = {}
    for folder in folders:
        for run in sorted(Path(folder, "spec").glob("*/*")):
            bench, corner = run.parent.name, run.name
            if corner not in CROSSINGS:
                continue
            for log in ("run.log", "post.log"):
                path = run / log
                if path.exists():
                    for line in path.read_text(errors="replace").splitlines():
                        if match := FIGURE.match(line):
                            values[(f"{bench}.{match.group(1)}", corner)] = float(match.group(2))
    return values


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def main(folders):
    values = figures(folders)
    if not values:
        sys.exit(f"crossing_table: no crossing figures under {', '.join(folders)}")

    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Row\n     - Limit")
    for crossing in CROSSINGS:
        print(f"     - {crossing}")
    for name, figure, low, high in rows():
        if not any((figure, crossing) in values for crossing in CROSSINGS):
            continue
        print(f"   * - {name}\n     - {limit_text(low, high)}")
        for crossing in CROSSINGS:
            value = values.get((figure, crossing))
            if value is None:
                print("     - not run")
                continue
            missed = (low is not None and value < low) or (high is not None and value > high)
            print(f"     - {value:.4g}{' (missed)' if missed else ''}")


if __name__ == "__main__":
    main(sys.argv[1:] or ["build/crossings"])
