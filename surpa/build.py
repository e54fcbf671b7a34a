"""Build every layout and netlist of one kit."""

import argparse
import sys
from pathlib import Path

from surpa import design, kit as kits
from surpa.blocks import strongarm


def build(kit_name, out, design_dir=Path("designs")):
    """Write the GDS and SPICE of every cell in the kit's design file under OUT."""
    path = design_dir / f"strongarm_{kit_name}.toml"
    kit_declared, cells = design.load(path)
    if kit_declared != kit_name:
        raise design.DesignError(f"{path} names kit {kit_declared}, not {kit_name}")
    kit = kits.load(kit_name)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    for name, devices in cells.items():
        text = strongarm.netlist(kit, devices, name, design_file=str(path))
        (out / "spice" / f"{name}.spice").write_text(text)
        print(f"wrote {out / 'spice' / (name + '.spice')}")
        if hasattr(strongarm, "layout"):
            component = strongarm.layout(kit, devices, name)
            component.cell.layout().write(str(out / "gds" / f"{name}.gds"))
            print(f"wrote {out / 'gds' / (name + '.gds')} ({component.area_um2:.1f} um2)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kit")
    parser.add_argument("--out", type=Path, default=None)
    args = parser.parse_args(argv)
    try:
        build(args.kit, args.out or Path("build") / args.kit)
    except (design.DesignError, kits.UnknownKit) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
