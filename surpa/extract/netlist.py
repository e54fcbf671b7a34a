"""SPICE netlist of an extraction."""

from pathlib import Path

from surpa.extract.reduce import MOST_CONNECTIONS


def text(extraction, segment_um, coupling_um):
    """The flat subcircuit of the extraction, headed by where its parasitics come from."""
    lines = [
        f"* {extraction.cell}: wire R and C from SURPA's own SG13G2 extractor (python -m surpa.extract)",
        f"* layer stack read from the ITF {extraction.itf}",
        f"* wires cut every {segment_um:g} um at most, lateral coupling within {coupling_um:g} um, "
        f"substrate capacitance to {extraction.substrate}",
    ]
    if extraction.unreduced:
        resistors, capacitors, nodes = extraction.unreduced
        lines.append(f"* network reduced by the star-mesh transform to the ports, the device terminals, the nodes "
                     f"with more than {MOST_CONNECTIONS} resistors and the branch points of wide regions: "
                     f"{resistors} resistors, {capacitors} capacitors and {nodes} nodes before")
    lines += [f"* note: {note}" for note in extraction.notes]
    lines.append(f".subckt {extraction.cell} {' '.join(extraction.ports)}")
    for device in extraction.devices:
        parameters = " ".join(f"{key}={value}" for key, value in device.parameters)
        lines.append(f"{device.name} {' '.join(device.nodes)} {device.model} {parameters}".rstrip())
    lines += [f"R{k} {a} {b} {ohms:.6g}" for k, (a, b, ohms) in enumerate(extraction.resistors, start=1)]
    lines += [f"C{k} {a} {b} {farads:.6g}" for k, (a, b, farads) in enumerate(extraction.capacitors, start=1)]
    lines.append(f".ends {extraction.cell}")
    return "\n".join(lines) + "\n"


def write(extraction, path, segment_um, coupling_um):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(extraction, segment_um, coupling_um))
    return path
