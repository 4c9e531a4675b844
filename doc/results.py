"""Results table of the datasheet, from the run folders of one signoff run."""

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.bench import read_figures  # noqa: E402

sys.path.insert(0, str(ROOT / "doc"))
import crossing_table  # noqa: E402

TYPICAL = "tt_27C_1v20"

# What each bench simulates: the stage benches run the core, the sampler,
# clkgen and bias as their extractions and ctrl as its routed kit cells
STAGE = "extracted stage"
SOURCE = {
    "function": STAGE, "settle": STAGE, "settle20": STAGE, "gain": STAGE, "sfdr": STAGE, "power": STAGE,
    "startup": STAGE, "startup20": STAGE, "gaplow": STAGE, "gaphigh": STAGE, "stress": STAGE,
    "noise": "extracted stage, estimate", "stability": "extracted core", "openloop": "extracted core",
    "switches": "schematic switch cells", "clkgen": "extracted clkgen and bias", "model": "model",
    "modelgain": "model", "logic": "RTL in Icarus", "flow": "routed netlist", "rules": "drawn layout",
    "lock": "configuration", "symmetry": "extracted core",
}


# Figures of a bench that runs parts on different netlists
FIGURE_SOURCE = {"stability.cm_pm_deg": "schematic op-amp and CMFB"}


def entries(configuration, key):
    """Entries under KEY of a configuration and the files it includes, in order."""
    data = tomllib.loads((ROOT / configuration).read_text())
    found = entries(data["include"], key) if "include" in data else []
    return found + data.get(key, [])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "reported"


def number(value):
    return f"{value:.4g}"


def table(configuration, spec_folder, source=None):
    values = defaultdict(list)
    with open(spec_folder / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                values[record["row"]].append((record["where"], float(record["value"])))
            except ValueError:
                sys.exit(f"results: {spec_folder / 'values.csv'} has a value that is not a number: {record}")
    statuses = {}
    for line in (spec_folder / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            statuses[cells[0]] = (cells[2], cells[4], cells[7])

    lines = []
    for row in entries(configuration, "spec"):
        name, bench = row["name"], row["figure"].split(".")[0]
        label = source if source and bench != "rules" else FIGURE_SOURCE.get(row["figure"], SOURCE.get(bench, bench))
        found = values.get(name, [])
        if not found:
            lines.append((name, limit_text(row), "", "", "", "", row.get("unit", ""), "not measured", label))
            continue
        numbers = [value for _, value in found]
        typical = [value for where, value in found if where == TYPICAL]
        worst, where, status = statuses.get(row.get("about", ""), ("", "", ""))
        # signoff's kind models calls every netlist a schematic; the source column says which it is
        status = re.sub(r" on the schematic| \(stretch\)", "", status)
        if row.get("stretch"):
            status = f"stretch, {status}" if status else "stretch"
        lines.append((name, limit_text(row), number(min(numbers)), number(typical[0]) if typical else "",
                      worst, where, row.get("unit", ""), status, label))
    return lines


def crossing_figures(folders):
    """Figures of every bench run at a crossing, as {bench.name: [(crossing, value)]}."""
    values = defaultdict(list)
    for (figure, corner), value in crossing_table.figures(folders).items():
        values[figure].append((corner, value))
    if not values:
        sys.exit(f"results: no crossing figures under {', '.join(folders)}")
    return values


def crossing_worst(configuration, lines, values):
    """Each line with the worst figure of its row over the crossings, and where it sits."""
    rows = {row["name"]: row for row in entries(configuration, "spec")}
    extended = []
    for line in lines:
        row = rows[line[0]]
        found = values.get(row["figure"], [])
        if row.get("samples") or "at" in row or "corners" in row or not found or ("min" not in row and "max" not in row):
            extended.append((*line, "", ""))
            continue
        if "min" in row and "max" in row:
            middle = (row["min"] + row["max"]) / 2
            where, value = max(found, key=lambda item: abs(item[1] - middle))
        elif "min" in row:
            where, value = min(found, key=lambda item: item[1])
        else:
            where, value = max(found, key=lambda item: item[1])
        extended.append((*line, number(value), where))
    return extended


def list_table(title, heading, lines, out):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [heading, *lines]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    out.write("\n".join(text) + "\n\n")


def write_rst(lines, title, out):
    heading = ("Row", "Limit", "Least", "Typical", "Worst", "Where", "Unit", "Status", "Source",
               "Worst at a crossing", "Crossing")
    list_table(title, heading, lines, out)


# Further figures, one table a group: title, whether the bench runs at the
# typical corner alone, and (bench, log, figure, heading) of every line
FURTHER = [
    (f"Power by supply at {TYPICAL} (mW)", True, [
        ("power", "post.log", "vdda_mw", "VDDA"), ("power", "post.log", "vddd_mw", "VDDD"),
        ("power", "post.log", "total_mw", "total")]),
    ("Noise terms at gain 4, input-referred (uVrms, .noise plus kT/C estimate)", False, [
        ("noise", "post.log", "ktc_uvrms", "sampled kT/C"), ("noise", "post.log", "opamp_uvrms", "op-amp"),
        ("noise", "post.log", "ls_uvrms", "level shift"), ("noise", "post.log", "input_uvrms", "total")]),
    ("Start-up and recovery (us to within the start-up bounds)", False, [
        ("startup", "post.log", "time_us", "start-up, 10 MS/s"), ("startup20", "post.log", "time_us", "start-up, 20 MS/s"),
        ("gaplow", "post.log", "time_us", "after CLK low 5 us"), ("gaphigh", "post.log", "time_us", "after CLK high 5 us")]),
    ("Held output after the rising CLK edge, within 0.1% of full scale (ns)", False, [
        ("function", "post.log", "held_ns", "same gain next"), ("function", "post.log", "held_change_ns", "gain change next")]),
    ("Model parameters from the block simulations, and agreement", False, [
        ("model", "command.log", "charge_gain_g1", "G, gain 1"), ("model", "command.log", "charge_gain_g2", "G, gain 2"),
        ("model", "command.log", "charge_gain_g4", "G, gain 4"),
        ("model", "command.log", "beta_g1", "beta, gain 1"), ("model", "command.log", "beta_g2", "beta, gain 2"),
        ("model", "command.log", "beta_g4", "beta, gain 4"),
        ("model", "command.log", "tau_g1_ns", "tau, gain 1 (ns)"), ("model", "command.log", "tau_g2_ns", "tau, gain 2 (ns)"),
        ("model", "command.log", "tau_g4_ns", "tau, gain 4 (ns)"),
        ("model", "command.log", "slew_v_per_ns", "slew (V/ns)"),
        ("model", "command.log", "open_loop_gain_db", "open-loop gain, gates floating (dB)"),
        ("model", "command.log", "gate_share_p", "share of X at the PMOS gate"),
        ("model", "command.log", "gate_share_n", "share of X at the NMOS gate"),
        ("model", "command.log", "sample_delay_ns", "CLK to p1a fall (ns)"),
        ("model", "command.log", "hold_delay_ns", "CLK to p2 rise (ns)"),
        ("model", "command.log", "reset_delay_ns", "CLK to p1 rise (ns)"),
        ("model", "command.log", "gain_error_g1_pct", "model gain error, gain 1 (%)"),
        ("model", "command.log", "gain_error_g2_pct", "model gain error, gain 2 (%)"),
        ("model", "command.log", "gain_error_g4_pct", "model gain error, gain 4 (%)"),
        ("model", "command.log", "agreement_mv", "agreement with the stage (mV)")]),
]


def logged(path, name):
    if not path.is_file():
        return ""
    figures = read_figures(path.read_text(errors="replace"))
    return number(figures[name]) if name in figures else ""


def further_tables(configuration, spec_folder, out):
    every_corner = [corner["name"] for corner in entries(configuration, "corner")]
    for title, typical_only, figures in FURTHER:
        corners = [TYPICAL] if typical_only else every_corner
        lines = [[heading] + [logged(spec_folder / bench / corner / log, name) for corner in corners]
                 for bench, log, name, heading in figures]
        list_table(title, ["Figure", *corners], lines, out)


def write_markdown(lines):
    text = ["| Row | Limit | Worst | Where | Typical | Unit | Status | Source | Worst at a crossing | Crossing |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for name, limit, _, typical, worst, where, unit, status, source, crossing, place in lines:
        text.append(f"| {name} | {limit} | {worst} | {where} | {typical} | {unit} | {status} | {source} "
                    f"| {crossing} | {place} |")
    return "\n".join(text)


def update_readme(lines, name):
    path = ROOT / "README.md"
    text = path.read_text()
    start, end = "<!-- results: generated by doc/results.py -->", "<!-- end of results -->"
    if start not in text or end not in text:
        sys.exit("results: README.md has no results markers")
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    body = f"\nFrom {name}.\n\n{write_markdown(lines)}\n"
    path.write_text(head + start + body + end + tail)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="folder of a signoff run of signoff/pgsh.toml (build/signoff/pgsh)")
    parser.add_argument("--core-run", required=True, help="folder of a signoff run of signoff/core.toml")
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--crossings", nargs="+", default=[],
                        help="folders of make crossings runs (build/crossings); a later folder wins for the same run;"
                        " without them the crossing columns stay blank")
    parser.add_argument("--block", action="append", default=[], metavar="NAME=FOLDER",
                        help="a signoff run of signoff/NAME.toml, a drawn block or the macro, for a table of its own")
    parser.add_argument("--out", default=str(ROOT / "doc/results_table.rst"))
    parser.add_argument("--readme", action="store_true", help="also rewrite the results table of README.md")
    args = parser.parse_args()
    blocks = [item.split("=", 1) for item in args.block]
    if any(len(item) != 2 for item in blocks):
        sys.exit("results: --block takes NAME=FOLDER")
    for folder in (args.run, args.core_run, *(folder for _, folder in blocks)):
        for name in ("values.csv", "table.md"):
            if not (Path(folder) / "spec" / name).is_file():
                sys.exit(f"results: {Path(folder) / 'spec' / name} is missing")
    crossings = crossing_figures(args.crossings) if args.crossings else {}
    stage = crossing_worst("signoff/pgsh.toml", table("signoff/pgsh.toml", Path(args.run) / "spec"), crossings)
    core = crossing_worst("signoff/core.toml", table("signoff/core.toml", Path(args.core_run) / "spec"), {})
    with open(args.out, "w") as out:
        out.write(f".. Generated by doc/results.py from {args.name}. Do not edit by hand.\n\n")
        write_rst(stage, "Stage rows (signoff/pgsh.toml)", out)
        write_rst(core, "Drawn core rows (signoff/core.toml)", out)
        drawn = []
        for name, folder in blocks:
            source = "extracted macro" if name == "macro" else f"extracted {name}"
            lines = crossing_worst(f"signoff/{name}.toml", table(f"signoff/{name}.toml", Path(folder) / "spec", source), {})
            write_rst(lines, f"Rows of signoff/{name}.toml", out)
            drawn += [(f"{line[0]} ({name})", *line[1:]) for line in lines]
        further_tables("signoff/pgsh.toml", Path(args.run) / "spec", out)
    if args.readme:
        update_readme(stage + core + drawn, args.name)


if __name__ == "__main__":
    main()
