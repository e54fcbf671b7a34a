# StrongARM delay model

import argparse
import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from surpa import design, kit as kits
from surpa.blocks import strongarm
from surpa.sim import ngspice
from surpa.sim.raw import RawFileError, read_raw

ROOT = Path(__file__).resolve().parents[2]
DESIGNS = ROOT / "designs"
DELAY_BENCH = ROOT / "benches" / "delay.sp"

# sign-off corners: process and temperature in Celsius, all at nominal supply
CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ss_hot": ("ss", 125),
    "ff_cold": ("ff", -40),
    "ff_hot": ("ff", 125),
    "sf": ("sf", 27),
    "fs": ("fs", 27),
}

# Lengths of the single-device fits. Every constant is fitted at each of them and interpolated
# linearly in log L in between, because the threshold and k move by a factor of 2 to 4 from the
# shortest length to 1 um; a length outside the grid is refused.
LENGTHS_UM = {
    "sky130": (0.15, 0.2, 0.3, 0.5, 1.0, 2.0),
    "sg13g2": (0.13, 0.2, 0.3, 0.5, 1.0, 2.0),
}
FIT_WIDTH_UM = 1.0

# The line I_D = k W (V_GS - V_th) is fitted over |V_GS| from 0.45 to 0.55 VDD at |V_DS| = VDD/2,
# because the devices that set the delay work there: the input pair at Vicm = VDD/2, and both latch
# pairs during regeneration, when xp and xq sit near VDD/2 and p and q near the tail. V_th is the
# line's intercept, not the kit's threshold, and k is close to g_m at VDD/2.
FIT_WINDOW = (0.45, 0.55)
SWEEP_STEP_V = 0.01
TRIODE_VDS_V = 0.05
CAPACITANCE_POINTS = 5
AC_FREQUENCY = 100e6

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# channel noise gamma of 4 k T gamma g_m per kit, as benches/noise.py holds it to the kit's .noise
GAMMA = {"sky130": 2.0, "sg13g2": 0.85}

# bench conditions of benches/delay.sp
LOAD_FF = 10.0
VICM_FRACTION = 0.5

DEVICES = ("input", "tail", "latch_n", "latch_p", "reset", "inverter_n", "inverter_p")
NETS = ("p", "q", "xp", "xq", "outp", "outn")
DEVICE_KINDS = {"input": "n", "tail": "n", "latch_n": "n", "latch_p": "p", "reset": "p", "inverter_n": "n",
                "inverter_p": "p"}
KINDS = ("n", "p")


class ModelError(ValueError):
    """Constants that are missing or unreadable, or a request the model can't answer."""


@dataclass(frozen=True)
class DevicePoint:
    """Constants of one device type at one length, per um of width."""

    kind: str
    l_um: float
    k_ua_per_v_um: float
    vth_v: float
    cgate_ff_per_um: float
    cjunction_ff_per_um: float
    coverlap_ff_per_um: float
    gon_us_per_um: float
    ghalf_us_per_um: float
    ion_ua_per_um: float


@dataclass(frozen=True)
class DeviceConstants:
    """Fitted constants of one device type at every length of the grid, in grid order.

    Each field but kind and lengths_um is a tuple over lengths_um; at() interpolates them.
    """

    kind: str
    lengths_um: tuple
    k_ua_per_v_um: tuple
    vth_v: tuple
    cgate_ff_per_um: tuple
    cjunction_ff_per_um: tuple
    coverlap_ff_per_um: tuple
    gon_us_per_um: tuple
    ghalf_us_per_um: tuple
    ion_ua_per_um: tuple

    def at(self, l_um):
        """The constants at L_UM, interpolated linearly in log L between grid lengths."""
        lengths = np.array(self.lengths_um)
        if not lengths[0] * (1 - 1e-9) <= l_um <= lengths[-1] * (1 + 1e-9):
            raise ModelError(f"L = {l_um} um is outside the fitted lengths {lengths[0]} to {lengths[-1]} um "
                             f"of the {self.kind}MOS constants")
        position = math.log(l_um)
        values = {name: float(np.interp(position, np.log(lengths), getattr(self, name))) for name in QUANTITIES}
        return DevicePoint(self.kind, l_um, **values)


QUANTITIES = ("k_ua_per_v_um", "vth_v", "cgate_ff_per_um", "cjunction_ff_per_um", "coverlap_ff_per_um",
              "gon_us_per_um", "ghalf_us_per_um", "ion_ua_per_um")


# fit decks

def fit_deck(kit_name, corner):
    """One deck that sweeps an nMOS and a pMOS of every fitted length at CORNER.

    The pMOS terminals follow the nMOS ones mirrored about VDD through E sources, so a single
    sweep of vgn (V_GS) or vdn (V_DS) drives both types. Each terminal of interest has its own
    0 V source for reading its current.
    """
    kit = _kit(kit_name)
    process, temp = _corner(corner)
    vdd = kit.VDD
    micron = kit.MICRON
    lines = [f"* single-device fits of {kit_name} at {corner}",
             ngspice.model_header(kit_name, temp, process).rstrip("\n"),
             "",
             f"Vsp sp 0 {vdd:.6g}",
             "Vgn gn 0 dc 0 ac 0",
             f"Vdn dn 0 dc {vdd / 2:.6g} ac 0",
             "Egp gp sp gn 0 -1",
             "Edp dp sp dn 0 -1"]
    for index, l_um in enumerate(LENGTHS_UM[kit_name]):
        size = f"w={FIT_WIDTH_UM:g}{micron} l={l_um:g}{micron}"
        lines += [f"Vgn{index} gn gn{index} 0",
                  f"Vdn{index} dn dn{index} 0",
                  f"Xn{index} dn{index} gn{index} 0 0 {kit.NFET} {size}",
                  f"Vgp{index} gp gp{index} 0",
                  f"Vdp{index} dp dp{index} 0",
                  f"Xp{index} dp{index} gp{index} sp sp {kit.PFET} {size}"]

    # saturation and triode sweeps
    control = [".control", "set num_threads=1", "set filetype=binary",
               f"dc vgn 0 {vdd:.6g} {SWEEP_STEP_V:g}", "write saturation.raw",
               f"alter vgn dc = {vdd:.6g}",
               f"dc vdn 0 {2 * TRIODE_VDS_V:.6g} {TRIODE_VDS_V / 5:.6g}", "write triode_on.raw",
               f"alter vgn dc = {vdd / 2:.6g}",
               f"dc vdn 0 {2 * TRIODE_VDS_V:.6g} {TRIODE_VDS_V / 5:.6g}", "write triode_half.raw"]

    # gate capacitance with the drain on the source, then with the gate off the drain's own
    # capacitance and its overlap to the gate, each read at CAPACITANCE_POINTS levels from 0 to VDD
    levels = np.linspace(0, vdd, CAPACITANCE_POINTS)
    for name, swept, fixed, terminals in (("g", "vgn", "vdn", ("g",)), ("d", "vdn", "vgn", ("d", "g"))):
        control += [f"alter {fixed} dc = 0", f"alter {fixed} acmag = 0", f"alter {swept} acmag = 1"]
        for point, level in enumerate(levels):
            control += [f"alter {swept} dc = {level:.6g}", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
            for index in range(len(LENGTHS_UM[kit_name])):
                for kind in KINDS:
                    for terminal in terminals:
                        vector = f"c{name}{terminal}_{kind}{index}_{point}"
                        current = f"i(v{terminal}{kind}{index})"
                        control += [f"let {vector} = abs(imag({current})) / (2 * pi * {AC_FREQUENCY:g})", f"print {vector}"]
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def read_fit(kit_name, corner, output, folder):
    """{kind: DeviceConstants} from a fit deck's output and raw files; raise on anything unreadable."""
    try:
        return _read_fit(kit_name, corner, output, Path(folder))
    except (RawFileError, ngspice.SimulationError) as error:
        raise ModelError(f"fit of {kit_name} at {corner}: {error}") from None


def _read_fit(kit_name, corner, output, folder):
    vdd = _kit(kit_name).VDD
    saturation = read_raw(folder / "saturation.raw")
    triode = {"gon_us_per_um": read_raw(folder / "triode_on.raw"),
              "ghalf_us_per_um": read_raw(folder / "triode_half.raw")}
    vgs = next(iter(saturation.vectors.values()))
    window = (vgs >= FIT_WINDOW[0] * vdd - 1e-9) & (vgs <= FIT_WINDOW[1] * vdd + 1e-9)
    if np.count_nonzero(window) < 3:
        raise ModelError(f"the sweep holds {np.count_nonzero(window)} points from {FIT_WINDOW[0]:g} "
                         f"to {FIT_WINDOW[1]:g} VDD")
    weights = np.full(CAPACITANCE_POINTS, 1.0)
    weights[[0, -1]] = 0.5
    weights /= weights.sum()

    constants = {}
    for kind in KINDS:
        values = {name: [] for name in QUANTITIES}
        for index in range(len(LENGTHS_UM[kit_name])):
            # line through the saturation sweep, and the on-current at VDD
            current = np.abs(saturation.vector(f"i(vd{kind}{index})")) / FIT_WIDTH_UM
            slope, intercept = np.polyfit(vgs[window], current[window], 1)
            values["k_ua_per_v_um"].append(slope * 1e6)
            values["vth_v"].append(-intercept / slope if slope > 0 else math.nan)
            values["ion_ua_per_um"].append(float(np.interp(vdd, vgs, current)) * 1e6)

            # conductance at TRIODE_VDS_V from each triode sweep
            for name, plot in triode.items():
                vds = next(iter(plot.vectors.values()))
                triode_current = np.abs(plot.vector(f"i(vd{kind}{index})")) / FIT_WIDTH_UM
                values[name].append(float(np.interp(TRIODE_VDS_V, vds, triode_current)) / TRIODE_VDS_V * 1e6)

            # charge-averaged capacitances over a swing from 0 to VDD
            for prefix, name in (("cgg", "cgate_ff_per_um"), ("cdd", "cjunction_ff_per_um"),
                                 ("cdg", "coverlap_ff_per_um")):
                samples = [ngspice.figure(output, f"{prefix}_{kind}{index}_{point}")
                           for point in range(CAPACITANCE_POINTS)]
                values[name].append(float(np.dot(weights, samples)) * 1e15 / FIT_WIDTH_UM)

        # refuse a fit that gives no usable constant
        for name, column in values.items():
            if not all(math.isfinite(value) and (value > 0 or name == "vth_v") for value in column):
                raise ModelError(f"{kind}MOS {name} is not a positive finite number at every length: "
                                 f"{' '.join(f'{value:.4g}' for value in column)}")
        constants[kind] = DeviceConstants(kind, tuple(LENGTHS_UM[kit_name]),
                                          **{name: tuple(column) for name, column in values.items()})
    return constants


def _kit(kit_name):
    try:
        return kits.load(kit_name)
    except kits.UnknownKit as error:
        raise ModelError(str(error)) from None


def _corner(corner):
    if corner not in CORNERS:
        raise ModelError(f"unknown corner '{corner}'; known: {' '.join(CORNERS)}")
    return CORNERS[corner]


# constants file

def constants_path(kit_name):
    return DESIGNS / f"model_{kit_name}.toml"


def load_constants(kit_name, corner, path=None):
    """{"n": DeviceConstants, "p": DeviceConstants} of KIT_NAME at CORNER from designs/model_<kit>.toml or PATH."""
    kit = _kit(kit_name)
    _corner(corner)
    path = Path(path) if path else constants_path(kit_name)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"no model constants for {kit_name}: {path}: {error.strerror}; "
                         f"run python -m surpa.sizing.model --kit {kit_name} --fit") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: unreadable model constants: {error}") from None
    if data.get("kit") != kit.NAME:
        raise ModelError(f"{path}: holds constants of kit {data.get('kit')!r}, not {kit_name!r}")
    table = data.get(corner)
    if not isinstance(table, dict):
        raise ModelError(f"{path}: no constants at corner {corner}")

    constants = {}
    for kind in KINDS:
        entry = table.get(kind)
        if not isinstance(entry, dict):
            raise ModelError(f"{path}: no {kind}MOS constants at corner {corner}")
        values = {}
        for name in ("lengths_um",) + QUANTITIES:
            column = entry.get(name)
            if (not isinstance(column, list) or not column
                    or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in column)):
                raise ModelError(f"{path}: [{corner}.{kind}] {name} must be a list of numbers")
            if not all(math.isfinite(value) for value in column):
                raise ModelError(f"{path}: [{corner}.{kind}] {name} holds a value that is no finite number")
            values[name] = tuple(float(value) for value in column)
        count = len(values["lengths_um"])
        if any(len(column) != count for column in values.values()):
            raise ModelError(f"{path}: [{corner}.{kind}] lists of unequal length")
        lengths = values["lengths_um"]
        if lengths[0] <= 0 or any(later <= earlier for earlier, later in zip(lengths, lengths[1:])):
            raise ModelError(f"{path}: [{corner}.{kind}] lengths_um must be positive and rise")
        for name in QUANTITIES:
            if name != "vth_v" and not all(value > 0 for value in values[name]):
                raise ModelError(f"{path}: [{corner}.{kind}] {name} must be positive")
        constants[kind] = DeviceConstants(kind, **values)
    return constants


def write_constants(kit_name, fitted, path, run):
    """Write {corner: {kind: DeviceConstants}} to PATH, headed by the command and commit of RUN."""
    kit = _kit(kit_name)
    lines = [f"# Generated by {run}; do not edit.",
             f"# Single-device fits of {kit.NFET} and {kit.PFET}, W = {FIT_WIDTH_UM:g} um in one finger,",
             f"# VDD = {kit.VDD:g} V, source on bulk. Values are per um of width at each of lengths_um and are",
             "# interpolated linearly in log L.",
             f"# k_ua_per_v_um, vth_v: least-squares line of I_D over |V_GS| from {FIT_WINDOW[0]:g} to {FIT_WINDOW[1]:g} VDD",
             "# at |V_DS| = VDD/2. cgate_ff_per_um: gate capacitance with the drain on the source. cjunction_ff_per_um",
             "# and coverlap_ff_per_um: drain capacitance and drain-to-gate capacitance with the gate off. Each",
             "# capacitance is averaged over 0 to VDD.",
             f"# gon_us_per_um, ghalf_us_per_um: I_D / V_DS at |V_DS| = {TRIODE_VDS_V * 1e3:g} mV with |V_GS| at VDD and VDD/2.",
             "# ion_ua_per_um: I_D at |V_GS| = VDD and |V_DS| = VDD/2.",
             "",
             f'kit = "{kit_name}"']
    for corner, constants in fitted.items():
        process, temp = _corner(corner)
        for kind in KINDS:
            entry = constants[kind]
            lines += ["", f"# process {process}, {temp} C", f"[{corner}.{kind}]"]
            for name in ("lengths_um",) + QUANTITIES:
                lines.append(f"{name} = [{', '.join(f'{value:.6g}' for value in getattr(entry, name))}]")
    Path(path).write_text("\n".join(lines) + "\n")


# estimate

@dataclass(frozen=True)
class Estimate:
    """Figures of one estimate; capacitances are for one side."""

    vdd_v: float
    tail_v: float
    overdrive_v: float
    current_ua: float
    input_gm_us: float
    latch_gm_us: float
    cp_ff: float
    cx_ff: float
    cregeneration_ff: float
    cout_ff: float
    latch_threshold_v: float
    preamp_ps: float
    preamp_gain: float
    regeneration_ps: float
    inverter_ps: float
    delay_ns: float
    noise_density_nv: float
    noise_sigma_mv: float


def estimate(kit_name, devices, corner="tt", vid_v=1e-3, vdd=None, wiring_ff=None, path=None):
    """Hand estimate of the comparator's delay, pre-amplification gain and input-referred noise.

    DEVICES maps each of DEVICES to a surpa.design.Device. WIRING_FF adds capacitance on any of
    NETS; both sides take the larger of each pair. PATH overrides designs/model_<kit>.toml.
    """
    kit = _kit(kit_name)
    _, temp = _corner(corner)
    vdd = kit.VDD if vdd is None else float(vdd)
    if not vdd > 0:
        raise ModelError(f"supply {vdd} V is not positive")
    if not vid_v > 0:
        raise ModelError(f"input difference {vid_v} V is not positive")
    missing = [name for name in DEVICES if name not in devices]
    if missing:
        raise ModelError(f"no sizes for {' '.join(missing)}")
    wiring = dict(wiring_ff or {})
    unknown = [name for name in wiring if name not in NETS]
    if unknown:
        raise ModelError(f"wiring on unknown nets {' '.join(unknown)}; known: {' '.join(NETS)}")
    constants = load_constants(kit_name, corner, path)

    # total width and constants of every device at its own length
    width = {name: devices[name].w_um * devices[name].fingers for name in DEVICES}
    point = {name: constants[DEVICE_KINDS[name]].at(devices[name].l_um) for name in DEVICES}

    def transconductance(name):
        return point[name].k_ua_per_v_um * width[name] * 1e-6

    def per_width(name, quantity):
        return getattr(point[name], quantity) * width[name]

    def side(first, second):
        return max(wiring.get(first, 0.0), wiring.get(second, 0.0))

    # node capacitances of one side in fF
    cp = per_width("input", "cjunction_ff_per_um") + per_width("latch_n", "cjunction_ff_per_um") \
        + per_width("reset", "cjunction_ff_per_um") + side("p", "q")
    cx = sum(per_width(name, "cjunction_ff_per_um") for name in ("latch_n", "latch_p", "reset")) \
        + sum(per_width(name, "cgate_ff_per_um") for name in ("latch_n", "latch_p", "inverter_n", "inverter_p")) \
        + side("xp", "xq")
    cout = per_width("inverter_n", "cjunction_ff_per_um") + per_width("inverter_p", "cjunction_ff_per_um") \
        + LOAD_FF + side("outp", "outn")

    # Each latch device's gate-drain overlap joins xp to xq. It is counted once in cx but sees twice
    # the voltage when xp and xq part, so regeneration counts it again.
    cregeneration = cx + 2 * (per_width("latch_n", "coverlap_ff_per_um") + per_width("latch_p", "coverlap_ff_per_um"))

    # tail voltage where the pair's current meets the clocked tail's, in triode or saturated
    vicm = VICM_FRACTION * vdd
    pair_gm = transconductance("input")
    tail_g = per_width("tail", "gon_us_per_um") * 1e-6
    tail_limit = transconductance("tail") * (vdd - point["tail"].vth_v)
    drive = vicm - point["input"].vth_v
    if drive <= 0:
        raise ModelError(f"the input pair is off in the model at {corner}: Vicm {vicm:.3f} V is under its "
                         f"threshold {point['input'].vth_v:.3f} V")
    tail_v = 2 * pair_gm * drive / (tail_g + 2 * pair_gm)
    if not tail_limit > 0:
        raise ModelError(f"the tail is off in the model at {vdd:.3f} V: its threshold is {point['tail'].vth_v:.3f} V")
    if tail_g * tail_v > tail_limit:
        tail_v = drive - tail_limit / (2 * pair_gm)
    overdrive = drive - tail_v
    current = pair_gm * overdrive

    # Pre-amplification (equations 4.1 to 4.3) ends when xp and xq have fallen by the pMOS latch
    # threshold. p and q fall first and then follow xp and xq one nMOS latch V_GS below, down to
    # the tail at most, so their charge is counted as well. The gain is g_m V_t / I_cm, because
    # the difference current divides between p and xp as the common-mode current does.
    latch_threshold = abs(point["latch_p"].vth_v)
    latch_n_gm = transconductance("latch_n")
    p_swing = min(vdd - tail_v, latch_threshold + point["latch_n"].vth_v + current / latch_n_gm)
    preamp = (cx * latch_threshold + cp * p_swing) * 1e-15 / current
    gain = pair_gm * latch_threshold / current

    # Regeneration runs with p and q near the tail, where the input pair is in triode; its
    # conductance at the pair's V_GS degenerates the nMOS latch.
    pair_g = _triode_conductance(point["input"], vicm - tail_v, kit.VDD) * width["input"]
    latch_gm = latch_n_gm * pair_g / (pair_g + latch_n_gm) + transconductance("latch_p")
    # no regeneration is left where pre-amplification alone parts xp and xq by VDD/2
    regeneration = cregeneration * 1e-15 / latch_gm * math.log(max(vdd / (2 * gain * vid_v), 1.0))

    # The output inverter's delay is added, because the bench times the buffered output: its pMOS
    # charges the output to VDD/2 with the on-current scaled to the supply.
    inverter_p = point["inverter_p"]
    on_current = per_width("inverter_p", "ion_ua_per_um") * 1e-6 * max(vdd - abs(inverter_p.vth_v), 0.0) \
        / (kit.VDD - abs(inverter_p.vth_v))
    if not on_current > 0:
        raise ModelError(f"the output inverter's pMOS is off in the model at {vdd:.3f} V")
    inverter = cout * 1e-15 * vdd / 2 / on_current

    # input-referred noise of the pair, 4 k T gamma / g_m from each side, over the pre-amplification
    kt = BOLTZMANN * (temp + KELVIN)
    density = 2 * 4 * kt * GAMMA[kit_name] / pair_gm
    sigma = math.sqrt(density / (2 * preamp))

    return Estimate(vdd, tail_v, overdrive, current * 1e6, pair_gm * 1e6, latch_gm * 1e6, cp, cx, cregeneration,
                    cout, latch_threshold, preamp * 1e12, gain, regeneration * 1e12, inverter * 1e12,
                    (preamp + regeneration + inverter) * 1e9, math.sqrt(density) * 1e9, sigma * 1e3)


def _triode_conductance(constants, vgs, fit_vdd):
    """Conductance per um in S at small V_DS, linear in V_GS through the fits at VDD/2 and VDD."""
    half, on = constants.ghalf_us_per_um, constants.gon_us_per_um
    return max(half + (on - half) * (vgs - fit_vdd / 2) / (fit_vdd / 2), 0.0) * 1e-6


# fit command

def describe_run(kit_name):
    """The command and the commit of this run, with a note where tracked files differ from it."""
    command = f"python -m surpa.sizing.model --kit {kit_name} --fit"
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise ModelError(f"can't name the commit of this run: {error}") from None
    return f"`{command}` at commit {commit}" + (" with local changes" if status.strip() else "")


def fit(kit_name, corners=tuple(CORNERS), work=None, workers=2):
    """{corner: {kind: DeviceConstants}} from one fit deck a corner, WORKERS at a time."""
    work = Path(work or ROOT / "build" / "model" / kit_name)
    jobs = {corner: (fit_deck(kit_name, corner), work / corner) for corner in corners}
    outputs = ngspice.run_all(jobs, workers)
    fitted, errors = {}, []
    for corner in corners:
        try:
            if isinstance(outputs[corner], Exception):
                raise ModelError(str(outputs[corner]))
            fitted[corner] = read_fit(kit_name, corner, outputs[corner], jobs[corner][1])
        except (ModelError, ngspice.SimulationError) as error:
            errors.append(f"{corner}: {error}")
            continue
        summary = ", ".join(f"{kind} k {entry.k_ua_per_v_um[0]:.1f} uA/V/um vth {entry.vth_v[0]:.3f} V"
                            for kind, entry in fitted[corner].items())
        print(f"{kit_name} {corner}: at L = {LENGTHS_UM[kit_name][0]} um {summary}", flush=True)
    if errors:
        raise ModelError("; ".join(errors))
    return fitted


# comparison with the delay bench

def simulate_delays(kit_name, devices, cases, work, workers=2):
    """{(corner, vdd): td_ns} of benches/delay.sp at vid = 1 mV on the schematic of DEVICES, for each
    (corner, vdd) of CASES, WORKERS runs at a time; raise where any run fails."""
    kit = _kit(kit_name)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / "strongarm.spice"
    netlist.write_text(strongarm.netlist(kit, devices))
    jobs = {}
    for corner, vdd in cases:
        process, temp = _corner(corner)
        deck = ngspice.bench_deck(DELAY_BENCH, "strongarm", netlist, kit_name, {"vdd": f"{vdd:.6g}", "vid": 1e-3},
                                  temp, process)
        jobs[(corner, vdd)] = (deck, work / f"{corner}_{vdd:.4g}")
    outputs = ngspice.run_all(jobs, workers)
    delays, errors = {}, []
    for key, output in outputs.items():
        try:
            if isinstance(output, Exception):
                raise output
            delays[key] = ngspice.figure(output, "td_ns")
        except ngspice.SimulationError as error:
            errors.append(f"{key[0]} at {key[1]:g} V: {error}")
    if errors:
        raise ModelError("delay bench: " + "; ".join(errors))
    return delays


def delay_ratio(estimated_ns, simulated_ns, tolerance):
    """The model's delay over the simulated one; raise where they differ by more than TOLERANCE of the simulation."""
    if not (estimated_ns > 0 and simulated_ns > 0):
        raise ModelError(f"no delay to compare: model {estimated_ns} ns, simulation {simulated_ns} ns")
    ratio = estimated_ns / simulated_ns
    if abs(ratio - 1) > tolerance:
        raise ModelError(f"the model's delay {estimated_ns:.4g} ns is {ratio:.3f} times the simulated "
                         f"{simulated_ns:.4g} ns, outside 1 +- {tolerance:g}")
    return ratio


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the StrongARM delay model's constants, "
                                                 "or estimate a design with them.")
    parser.add_argument("--kit", required=True, help="sky130 or sg13g2")
    parser.add_argument("--fit", action="store_true",
                        help="run the single-device fits at every corner and write designs/model_<kit>.toml")
    parser.add_argument("--compare", action="store_true", help="run benches/delay.sp beside each estimate")
    parser.add_argument("--corner", action="append", help="corner to estimate (repeatable; default tt and ss_cold)")
    parser.add_argument("--vdd-scale", type=float, action="append",
                        help="supply as a share of nominal (repeatable; default 1)")
    parser.add_argument("--design", help="design file to estimate (default designs/strongarm_<kit>.toml)")
    parser.add_argument("--workers", type=int, default=2, help="parallel ngspice runs")
    arguments = parser.parse_args(argv)
    try:
        kit = _kit(arguments.kit)
        if arguments.fit:
            run = describe_run(arguments.kit)
            fitted = fit(arguments.kit, tuple(CORNERS), workers=arguments.workers)
            write_constants(arguments.kit, fitted, constants_path(arguments.kit), run)
            print(f"wrote {constants_path(arguments.kit)}")
            return 0

        # estimate the design file's comparator, and simulate it where asked
        design_file = Path(arguments.design or DESIGNS / f"strongarm_{arguments.kit}.toml")
        _, cells = design.load(design_file)
        devices = cells["strongarm"]
        cases = [(corner, kit.VDD * scale) for corner in arguments.corner or ["tt", "ss_cold"]
                 for scale in arguments.vdd_scale or [1.0]]
        estimates = {(corner, vdd): estimate(arguments.kit, devices, corner, vdd=vdd) for corner, vdd in cases}
        simulated = {}
        if arguments.compare:
            work = ROOT / "build" / "model" / f"compare_{arguments.kit}"
            simulated = simulate_delays(arguments.kit, devices, cases, work, arguments.workers)
        for (corner, vdd), found in estimates.items():
            print(f"{arguments.kit} {corner} at {vdd:.4g} V: " + ", ".join(
                f"{field.name} {getattr(found, field.name):.4g}" for field in fields(found) if field.name != "vdd_v"))
            if (corner, vdd) in simulated:
                print(f"  delay: model {found.delay_ns:.4f} ns, benches/delay.sp {simulated[(corner, vdd)]:.4f} ns, "
                      f"ratio {found.delay_ns / simulated[(corner, vdd)]:.3f}")
    except (ModelError, ngspice.SimulationError, design.DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
