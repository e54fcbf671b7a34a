"""Hand sizing of the comparator."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from surpa import design
from surpa.sizing import mismatch, model, search

ROOT = Path(__file__).resolve().parents[2]
DESIGNS = ROOT / "designs"
CELL = "strongarm_hand"

# input pair length in minimum lengths, for matching and, on SG13G2, for the lv nMOS threshold,
# which rises at the shortest lengths
INPUT_LENGTH_FACTOR = 2

# each widening step, as a share of the present width
GROWTH = 0.10
MOST_STEPS = 200


class HandError(ValueError):
    """A sizing that the bounds can't satisfy, or a design file that can't take it."""


@dataclass(frozen=True)
class Figures:
    offset_mv: float
    noise_mv: float
    delay_ns: float
    delay_low_ns: float

    def misses(self):
        """The targets missed, worst first by their share over the target."""
        shares = {name: getattr(self, name) / search.TARGETS[name] for name in ("offset_mv", "noise_mv", "delay_ns",
                                                                             "delay_low_ns")}
        return sorted((name for name, share in shares.items() if share > 1), key=lambda name: -shares[name])


def wiring(kit_name):
    """The search's wiring estimate on the model's nets, one capacitance a net; coupling to the mirror
    net counts twice. The model takes the tail and the clock from the devices alone."""
    search.space(kit_name)
    table = search.WIRING_FF[kit_name]
    added = {net: value for net, value in table["ground"].items() if net in model.NETS}
    for (first, second), value in table["coupling"].items():
        added[first] += 2 * value
        added[second] += 2 * value
    return added


def figures(kit_name, devices, fit=None):
    """Model figures of one sizing: offset at tt, noise at tt, delay at ss_cold at nominal and 0.9 VDD."""
    wired = wiring(kit_name)
    typical = model.estimate(kit_name, devices, "tt", wiring_ff=wired)
    slow = model.estimate(kit_name, devices, "ss_cold", wiring_ff=wired)
    low = model.estimate(kit_name, devices, "ss_cold", vdd=slow.vdd_v * search.LOW_SUPPLY, wiring_ff=wired)
    offset = mismatch.offset_estimate_mv(kit_name, devices, typical.preamp_gain, fit)
    return Figures(offset, typical.noise_sigma_mv, slow.delay_ns, low.delay_ns)


def _grid(value_nm, grid_nm):
    return int(round(value_nm / grid_nm)) * grid_nm


def _widen(devices, name, bounds, grid_nm):
    """DEVICES with NAME one step wider, or with more fingers at its least width when its width is at the bound."""
    device = devices[name]
    width_nm = round(device.w_um * 1000)
    most_w, (least_f, most_f, step_f) = bounds.w_nm[1], bounds.fingers
    if width_nm < most_w:
        wider = min(most_w, max(width_nm + grid_nm, _grid(width_nm * (1 + GROWTH), grid_nm)))
        return dict(devices, **{name: design.Device(wider / 1000, device.l_um, device.fingers, device.dummies)})
    if device.fingers + step_f <= most_f:
        return dict(devices, **{name: design.Device(bounds.w_nm[0] / 1000, device.l_um, device.fingers + step_f,
                                                    device.dummies)})
    return None


def start(kit_name, fixed):
    """The least sizing of the search space, with the input pair at INPUT_LENGTH_FACTOR times the least length."""
    kit_space = search.space(kit_name)
    devices = {}
    for name, bounds in kit_space.devices.items():
        length_nm = bounds.l_nm[0] * (INPUT_LENGTH_FACTOR if name == "input" else 1)
        length_nm = min(length_nm, bounds.l_nm[1])
        devices[name] = design.Device(bounds.w_nm[0] / 1000, length_nm / 1000, bounds.fingers[0], fixed[name].dummies)
    for name in ("inverter_n", "inverter_p"):
        devices[name] = fixed[name]
    return devices


# each missed target and the devices that a designer widens for it, in turn
REMEDIES = {
    "offset_mv": ("input",),
    "noise_mv": ("input",),
    "delay_ns": ("tail", "input", "latch_n", "latch_p"),
    "delay_low_ns": ("tail", "input", "latch_n", "latch_p"),
}


def size(kit_name, fixed=None, fit=None, report=print):
    """Hand sizing: from the least sizing, widen the device that the worst missed target calls for
    until every target of the search is met by the model; returns (devices, figures)."""
    fixed = fixed or search.fixed_devices(kit_name)
    fit = fit or mismatch.load_fit(kit_name)
    kit_space = search.space(kit_name)
    devices = start(kit_name, fixed)
    turns = {target: 0 for target in REMEDIES}
    for step in range(MOST_STEPS):
        found = figures(kit_name, devices, fit)
        misses = found.misses()
        report(f"step {step}: offset {found.offset_mv:.2f} mV, noise {found.noise_mv:.3f} mV, delay {found.delay_ns:.3f} ns, "
               f"at 0.9 VDD {found.delay_low_ns:.3f} ns" + (f"; widening for {misses[0]}" if misses else "; all met"))
        if not misses:
            return devices, found

        # widen the next device for the worst miss, skipping any already at its bounds
        target = misses[0]
        remedies = REMEDIES[target]
        for attempt in range(len(remedies)):
            name = remedies[(turns[target] + attempt) % len(remedies)]
            wider = _widen(devices, name, kit_space.devices[name], kit_space.grid_nm)
            if wider is not None:
                turns[target] += attempt + 1
                devices = wider
                break
        else:
            raise HandError(f"{target} is missed ({getattr(found, target):.4g}) with every device for it at its bounds")
    raise HandError(f"no sizing meets the targets within {MOST_STEPS} steps")


def write(design_path, devices, header):
    """Write DEVICES as the [strongarm_hand] table of DESIGN_PATH, replacing any earlier one."""
    path = Path(design_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise HandError(f"{path}: {error}") from None
    table = search.design_table(devices).replace("[strongarm]", f"[{CELL}]", 1)
    block = "".join(f"# {line}\n" for line in header) + table

    # replace the table and its comment lines, or append it
    pattern = re.compile(rf"(?:^#[^\n]*\n)*^\[{CELL}\]\n(?:^(?!\[)[^\n]*\n?)*", re.MULTILINE)
    if len(pattern.findall(text)) > 1:
        raise HandError(f"{path} holds more than one [{CELL}] table")
    updated = pattern.sub(lambda _: block, text) if pattern.search(text) else text.rstrip("\n") + "\n\n" + block
    path.write_text(updated)

    # the file must still load, with the hand table equal to DEVICES
    _, cells = design.load(path)
    if cells.get(CELL) != devices:
        raise HandError(f"{path}: the written [{CELL}] table does not read back as the sizing")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surpa.sizing.hand", description="Hand sizing of the comparator")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--design", type=Path, help="default: designs/strongarm_<kit>.toml")
    parser.add_argument("--dry-run", action="store_true", help="print the sizing without writing it")
    arguments = parser.parse_args(argv)
    try:
        devices, found = size(arguments.kit)
        for name, device in devices.items():
            print(f"{name}: w {device.w_um:g} um, l {device.l_um:g} um, {device.fingers} fingers")
        if not arguments.dry_run:
            path = arguments.design or DESIGNS / f"strongarm_{arguments.kit}.toml"
            header = [f"Hand baseline, written by python -m surpa.sizing.hand --kit {arguments.kit} from the delay model and",
                      f"the mismatch fit: offset {found.offset_mv:.1f} mV, noise {found.noise_mv:.2f} mV, delay at ss_cold "
                      f"{found.delay_ns:.3f} ns and {found.delay_low_ns:.3f} ns at 0.9 VDD (model figures)."]
            print(f"wrote {write(path, devices, header)}")
    except (HandError, model.ModelError, mismatch.MismatchError, search.SearchError, design.DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
