"""Couplings of the X and T nets in the extracted lna_core, each beside its twin on the other half."""

import argparse
import re
import sys
from pathlib import Path

DEFAULT = "build/extracted/lna_core.spice"
TWINS = {"inp": "inn", "xp": "xn", "tp": "tn", "outp": "outn", "dp": "dn"}
TWINS |= {value: key for key, value in TWINS.items()}
NODES = ("xp", "tp")
# nets that move after the settle pulse, whose couplings to X and T must match
MOVING = ("tail", "outp", "outn", "inp", "inn")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3, "meg": 1e6}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk]?)f?$", re.I)


class CouplingError(Exception):
    pass


def twin(net):
    return TWINS.get(net, net)


def farads(word, where):
    found = VALUE.fullmatch(word.strip())
    if not found:
        raise CouplingError(f"{where}: not a capacitance: {word}")
    return float(found[1]) * SCALE[found[2].lower()]


def read_couplings(path):
    """{frozenset of two nets: farads}, summed over the capacitors of the netlist."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no such file")
    couplings = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        where = f"{path}:{number}"
        if len(words) < 4 or "=" in words[3]:
            raise CouplingError(f"{where}: a capacitor needs two nets and a value: {line.strip()[:60]}")
        first, second = words[1], words[2]
        if first == second:
            continue
        pair = frozenset((first, second))
        couplings[pair] = couplings.get(pair, 0.0) + farads(words[3], where)
    if not couplings:
        raise CouplingError(f"{path}: no capacitors")
    return couplings


def neighbours(couplings, net):
    """{other net: farads} for net."""
    found = {}
    for pair, value in couplings.items():
        if net in pair:
            (other,) = pair - {net}
            found[other] = value
    return found


def twin_rows(couplings, net):
    """(other net, its coupling to net, the twin of other, its coupling to twin(net)) for every coupling of both."""
    mine, theirs = neighbours(couplings, net), neighbours(couplings, twin(net))
    if not mine:
        raise CouplingError(f"{net} has no coupling in the netlist")
    if not theirs:
        raise CouplingError(f"{twin(net)} has no coupling in the netlist")
    others = sorted(set(mine) | {twin(other) for other in theirs}, key=lambda other: (-mine.get(other, 0.0), other))
    return [(other, mine.get(other, 0.0), twin(other), theirs.get(twin(other), 0.0)) for other in others]


def report(couplings, nets=NODES):
    """The printed tables and the largest difference between twins on the moving nets, in fF."""
    lines, worst = [], 0.0
    for net in nets:
        rows = twin_rows(couplings, net)
        lines.append(f"{net} and {twin(net)}, fF")
        lines.append(f"{'net':<8}{net:>10}   {'twin':<8}{twin(net):>10}{'difference':>12}")
        for other, value, other_twin, twin_value in rows:
            difference = (value - twin_value) * 1e15
            if other in MOVING:
                worst = max(worst, abs(difference))
            lines.append(f"{other:<8}{value * 1e15:>10.3f}   {other_twin:<8}{twin_value * 1e15:>10.3f}{difference:>12.3f}")
        total, twin_total = sum(row[1] for row in rows), sum(row[3] for row in rows)
        lines.append(f"{'total':<8}{total * 1e15:>10.3f}   {'':<8}{twin_total * 1e15:>10.3f}"
                     f"{(total - twin_total) * 1e15:>12.3f}")
        lines.append("")
    lines.append(f"largest difference on the nets that move ({', '.join(MOVING)}): {worst:.3f} fF")
    return lines, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=DEFAULT, help=f"extracted netlist (default {DEFAULT})")
    parser.add_argument("--limit", type=float, help="fail when twins differ by more on a moving net, fF")
    options = parser.parse_args(argv)
    try:
        lines, worst = report(read_couplings(options.netlist))
    except CouplingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if options.limit is not None and worst > options.limit:
        print(f"error: the twins differ by {worst:.3f} fF, over {options.limit:g} fF", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
