"""StrongARM latch comparator."""

from surpa import templates
from surpa.component import Component

PORTS = ("inp", "inn", "clk", "outp", "outn", "vdd", "vss")


def netlist(kit, devices, name="strongarm", design_file=""):
    """SPICE subcircuit of the comparator, written from its template alone."""
    values = {device: vars(entry) for device, entry in devices.items()}
    return templates.render("strongarm", name=name, nfet=kit.NFET, pfet=kit.PFET, design_file=design_file, **values)
