"""Command line of the own SG13G2 extractor."""

import argparse
import sys
import time
from pathlib import Path

from surpa.extract import netlist
from surpa.extract.extractor import COUPLING_UM, SEGMENT_UM, ExtractionError, extract


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.extract",
                                     description="Extract an SG13G2 cell with wire R and C from the kit's ITF stack.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("schematic", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--itf", type=Path, help="ITF file (default: the kit's sg13g2_typ.itf below $PDK_ROOT)")
    parser.add_argument("--segment-um", type=float, default=SEGMENT_UM, help="longest piece of a wire")
    parser.add_argument("--coupling-um", type=float, default=COUPLING_UM, help="farthest coupled neighbour")
    parser.add_argument("--unreduced", action="store_true", help="write every node of the wire network")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        extraction = extract(arguments.gds, arguments.cell, arguments.schematic, arguments.itf,
                             arguments.segment_um, arguments.coupling_um, reduce=not arguments.unreduced)
    except ExtractionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    path = netlist.write(extraction, arguments.out, arguments.segment_um, arguments.coupling_um)
    for note in extraction.notes:
        print(f"note: {note}")
    counts = f"{len(extraction.resistors)} resistors, {len(extraction.capacitors)} capacitors, {len(extraction.nodes())} nodes"
    if extraction.unreduced:
        resistors, capacitors, nodes = extraction.unreduced
        counts = f"{resistors} resistors, {capacitors} capacitors and {nodes} nodes reduced to {counts}"
    print(f"wrote {path}: {len(extraction.devices)} devices, {counts}, "
          f"{extraction.total_capacitance() * 1e15:.2f} fF ({time.monotonic() - start:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
