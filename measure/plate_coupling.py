"""VG-to-OUT coupling of the extracted sampler beyond what the extraction gives a Cf1 unit of its own.

Magic puts about 1 fF of fringe between the two plates of every MIM unit, on
top of the kit's model. It is the same on each unit, so it leaves the ratios
alone, but it lands between VG and OUT through Cf1. The reference tile is a
Cf1 unit wired as in the array and to nothing else, and its plate coupling
is taken off.
"""

from collections import defaultdict
from pathlib import Path

from measure.symmetry import farads
from measure.waveform import MeasureError, Parser, read_text, report, resolve, run


def couplings(argument):
    """Wiring capacitance between each pair of nets, from the Cw lines."""
    path = Path(argument)
    path, text = read_text(path.absolute() if path.exists() else resolve(path))
    pairs = defaultdict(float)
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].lower().startswith("cw"):
            continue
        value = farads(words[3]) if len(words) == 4 else None
        if value is None or words[1] == words[2]:
            raise MeasureError(f"{path} line {number}: not a wiring capacitor 'Cw<n> NET NET VALUE': {line.strip()!r}")
        pairs[frozenset(words[1:3])] += value
    if not pairs:
        raise MeasureError(f"{path} holds no wiring capacitance (no Cw lines)")
    return path, pairs


def pair_list(text):
    pairs = []
    for entry in text.split(","):
        nets = entry.split(":")
        if len(nets) != 2 or not all(nets) or nets[0] == nets[1]:
            raise MeasureError(f"not a pair of two nets: {entry!r}")
        pairs.append(tuple(nets))
    return pairs


def coupling(path, pairs, first, second):
    value = pairs.get(frozenset((first, second)))
    if value is None:
        raise MeasureError(f"{path} has no coupling between {first} and {second}")
    return value


def main(argv):
    parser = Parser(prog="python3 -m measure.plate_coupling", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="extracted sampler, relative to the working directory or to $SIGNOFF_DIR")
    parser.add_argument("--reference", default="build/extracted/sampler_unit.spice", help="extracted reference tile")
    parser.add_argument("--pairs", default="VGP:OUTP,VGN:OUTN", help="VG and OUT of each side")
    parser.add_argument("--reference-pair", default="TOP:BOTTOM", help="plates of the reference unit")
    args = parser.parse_args(argv)

    side_pairs = pair_list(args.pairs)
    (top, bottom), = pair_list(args.reference_pair)
    reference_path, reference_pairs = couplings(args.reference)
    own = coupling(reference_path, reference_pairs, top, bottom)
    path, pairs = couplings(args.netlist)
    figures = {}
    for first, second in side_pairs:
        total = coupling(path, pairs, first, second)
        figures[f"{first.lower()}_{second.lower()}_ff"] = (total - own) * 1e15
        print(f"note: {first} to {second} {total * 1e15:.4f} fF, of which {own * 1e15:.4f} fF is the unit's own")
    report({"worst_ff": max(figures.values()), **figures})


if __name__ == "__main__":
    run(main)
