"""Capacitance symmetry of mirror nets."""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

DEFAULT_PAIRS = [("p", "q"), ("xp", "xq")]
SCALE_EXPONENTS = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)


class SymmetryError(Exception):
    """A netlist or net that gives no usable capacitance."""


@dataclass
class PairResult:
    first: str
    second: str
    first_af: Decimal
    second_af: Decimal

    @property
    def difference_af(self):
        return abs(self.first_af - self.second_af)


def parse_capacitance_af(text):
    """Value of a SPICE capacitance such as 0.35f, 1.2e-15 or 1a, in aF."""
    match = VALUE.fullmatch(text)
    if match is None:
        raise SymmetryError(f"cannot read capacitance {text!r}")
    number, scale = match.groups()
    exponent = SCALE_EXPONENTS[scale.lower()] if scale else 0
    return Decimal(number).scaleb(exponent + 18)


def logical_lines(text):
    """Yield (line number, line) with continuation lines joined and comments dropped."""
    current = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is None:
                raise SymmetryError(f"line {number}: continuation with nothing to continue")
            current = (current[0], current[1] + " " + line[1:])
            continue
        if current is not None:
            yield current
        current = (number, line)
    if current is not None:
        yield current


def net_totals_af(netlist):
    """Total capacitance in aF on each net, keyed by lower-case net name."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SymmetryError(f"cannot read netlist {path}: {error}") from error

    totals = defaultdict(Decimal)
    scopes = set()
    scope = None
    in_control = False
    for number, line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()

        # Skip ngspice control blocks
        if keyword == ".control":
            in_control = True
        if in_control:
            in_control = keyword != ".endc"
            continue

        # Track the subcircuit that holds each capacitor
        if keyword == ".subckt":
            scope = fields[1].lower() if len(fields) > 1 else ""
            continue
        if keyword == ".ends":
            scope = None
            continue
        if not keyword.startswith("c"):
            continue

        if len(fields) != 4:
            raise SymmetryError(f"{path}:{number}: expected 'Cname net net value', got {line!r}")
        _, first, second, value = fields
        try:
            value_af = parse_capacitance_af(value)
        except SymmetryError as error:
            raise SymmetryError(f"{path}:{number}: {error}") from error
        scopes.add(scope)

        # Fold the pieces of a net with wire resistance (NET__piece) into the net, and skip a
        # capacitor shorted on one net, because it loads nothing
        first, second = _net(first), _net(second)
        if first == second:
            continue
        totals[first] += value_af
        totals[second] += value_af

    if not scopes:
        raise SymmetryError(f"netlist {path} holds no capacitors")
    if len(scopes) > 1:
        names = ", ".join(sorted(name or "top level" for name in scopes))
        raise SymmetryError(f"netlist {path} is not flat: capacitors in {names}")
    totals.default_factory = None
    return totals, text


def _net(node):
    return node.lower().split("__")[0]


def _missing_net(netlist, text, totals, name):
    words = {word.lower() for word in text.split()}
    where = "appears on no capacitor" if name.lower() in words else "never appears"
    message = f"net {name} {where} in {netlist}"
    similar = sorted(net for net in totals if net.endswith("_" + name.lower()))
    if similar:
        message += f" (nets with a prefix: {', '.join(similar)})"
    return SymmetryError(message)


def measure(netlist, pairs=DEFAULT_PAIRS):
    """Return a PairResult for each pair of net names."""
    totals, text = net_totals_af(netlist)
    results = []
    for first, second in pairs:
        for name in (first, second):
            if name.lower() not in totals:
                raise _missing_net(netlist, text, totals, name)
        results.append(PairResult(first, second, totals[first.lower()], totals[second.lower()]))
    return results


def parse_pair(text):
    names = text.split(":")
    if len(names) != 2 or not all(names) or names[0].lower() == names[1].lower():
        raise argparse.ArgumentTypeError(f"expected two different nets as A:B, got {text!r}")
    return tuple(names)


def parse_limit_af(text):
    try:
        limit = Decimal(text)
    except InvalidOperation:
        limit = None
    if limit is None or not limit.is_finite() or limit < 0:
        raise argparse.ArgumentTypeError(f"expected a limit of zero or more aF, got {text!r}")
    return limit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.measure.symmetry", description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--pair", type=parse_pair, action="append", default=None, metavar="A:B")
    parser.add_argument("--limit-af", type=parse_limit_af, default=Decimal(5))
    args = parser.parse_args(argv)

    try:
        results = measure(args.netlist, args.pair or DEFAULT_PAIRS)
    except SymmetryError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failed = False
    for result in results:
        passed = result.difference_af <= args.limit_af
        failed = failed or not passed
        print(
            f"{result.first} {result.first_af:.2f} aF, {result.second} {result.second_af:.2f} aF, "
            f"difference {result.difference_af:.2f} aF, limit {args.limit_af} aF, {'pass' if passed else 'FAIL'}"
        )
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
