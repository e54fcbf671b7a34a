"""Build every layout and netlist of one kit."""

import argparse
import sys
from pathlib import Path

from surpa import design, kit as kits
from surpa.blocks import attenuator, strongarm
from surpa.mirror import flat_copy
from surpa.primitives import reference

# cells whose flat copy and mirror image are extracted with wire resistance for the RC offset check
RC_CHECKED = ("strongarm",)


def build(kit_name, out, design_dir=Path("designs")):
    """Write the GDS and SPICE of every cell in the kit's design file under OUT."""
    path = design_dir / f"strongarm_{kit_name}.toml"
    kit_declared, cells = design.load(path)
    if kit_declared != kit_name:
        raise design.DesignError(f"{path} names kit {kit_declared}, not {kit_name}")
    kit = kits.load(kit_name)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    # the attenuator, where the design file sizes one
    sizes = cells.pop(design.ATTENUATOR, None)
    if sizes is not None:
        _write_netlist(out, design.ATTENUATOR, attenuator.netlist(kit, sizes, design_file=str(path)))
        _write_layout(out, design.ATTENUATOR, attenuator.layout(kit, sizes).owner)
    for name, devices in cells.items():
        _write_netlist(out, name, strongarm.netlist(kit, devices, name, design_file=str(path)))
        component = strongarm.layout(kit, devices, name)
        _write_layout(out, name, component.owner)

        # flat copy and mirror image for the RC offset check, each with its own schematic
        if name in RC_CHECKED:
            for copy, mirror in ((f"{name}_rc", False), (f"{name}_mirror", True)):
                _write_netlist(out, copy, strongarm.netlist(kit, devices, copy, design_file=str(path)))
                _write_layout(out, copy, flat_copy(component.cell, copy, mirror))


def build_primitives(kit_name, out, design_dir=Path("designs")):
    """Write the GDS and SPICE of every reference instance in the kit's primitives design file."""
    path = design_dir / f"primitives_{kit_name}.toml"
    kit_declared, cells = design.load_primitives(path)
    if kit_declared != kit_name:
        raise design.DesignError(f"{path} names kit {kit_declared}, not {kit_name}")
    kit = kits.load(kit_name)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    for name, params in cells.items():
        component = reference.build(kit, name, params)
        _write_netlist(out, name, component.spice)
        _write_layout(out, name, component.owner)


def _write_netlist(out, name, text):
    path = out / "spice" / f"{name}.spice"
    path.write_text(text)
    print(f"wrote {path}")


def _write_layout(out, name, layout):
    path = out / "gds" / f"{name}.gds"
    layout.write(str(path))
    box = layout.cell(name).dbbox()
    print(f"wrote {path} ({box.width() * box.height():.1f} um2)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kit")
    parser.add_argument("--out", type=Path, default=None)
    args = parser.parse_args(argv)
    try:
        out = args.out or Path("build") / args.kit
        build(args.kit, out)
        build_primitives(args.kit, out)
    except (design.DesignError, kits.UnknownKit, reference.ReferenceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
