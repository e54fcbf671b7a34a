# StrongARM input-referred noise by transient noise and an erf fit

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from surpa.measure import erf_fit  # noqa: E402
from surpa.measure.rc_offset import RcOffsetError, trip_point  # noqa: E402
from surpa.sim import ngspice  # noqa: E402
from surpa.sim.raw import RawFileError, read_raw  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# bench conditions, as in benches/delay.sp
PERIOD = 4e-9
EDGE = 50e-12
VICM_FRACTION = 0.5
LOAD = "10f"

# Noise sample interval, which is also the largest time step of the sweep. At 20 ps the held
# samples lower sigma by about 1.1% on SKY130 and 2.1% on SG13G2, from their sinc^2 band over a
# boxcar of the pre-amplification time (311 and 157 ps), under the fit's standard error of about
# 4%; at 50 ps the loss is 2.7% and 5.5%.
NOISE_STEP = 20e-12
BIAS_STEP = 2e-12

# sweep: points, decisions a point after one discarded cycle, half span in estimated sigmas
POINTS = 9
DECISIONS = 200
SPAN_SIGMAS = 3.0
FIRST_SEED = 101

# .noise cross-check band, around the inverse of the pre-amplification time, and the bound on the
# ratio of the two densities and on the sampled reset noise against kT/C
CHECK_BAND = (0.3e9, 3e9)
CHECK_TOLERANCE = 0.20
KTC_TOLERANCE = 0.20
KTC_FREQUENCY = 100e6

# Transistor subcircuits of the kits: type, the letter of the model device inside the subcircuit,
# and the gamma of its channel noise 4 k T gamma gm, chosen per kit from the kit's own model at the
# pre-amplification bias. The SKY130 BSIM4 model (tnoimod = 1) gives the input pair 1.86 times
# 4 k T gm at L = 0.3 um and the latch nMOS 1.14, and with gamma 2 the input-referred density lies
# within 3% of the kit's .noise; the SG13G2 PSP model gives 0.81 and 0.84. One value for both kits,
# such as the long-channel 2/3, would miss SKY130 by a factor of 3 in density. The .noise cross-check
# holds each value to its kit within CHECK_TOLERANCE on every run.
TRANSISTORS = {
    "sky130_fd_pr__nfet_01v8": ("n", "m", 2.0),
    "sky130_fd_pr__pfet_01v8": ("p", "m", 2.0),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", "m", 2.0),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", "m", 2.0),
    "sg13_lv_nmos": ("n", "n", 0.85),
    "sg13_lv_pmos": ("p", "n", 0.85),
}
PORTS = ("inp", "inn", "clk", "outp", "outn", "vdd", "vss")
RESET_NETS = ("p", "q", "xp", "xq")
TRIP_BENCH = ROOT / "benches" / "offset.sp"


class NoiseBenchError(RuntimeError):
    """A step of the bench that failed or gave nothing to read."""


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str

    @property
    def kind(self):
        return TRANSISTORS[self.model][0]

    @property
    def gamma(self):
        return TRANSISTORS[self.model][2]

    @property
    def element(self):
        """The ngspice name of the model device inside this instance of the kit's subcircuit."""
        letter = TRANSISTORS[self.model][1]
        return f"{letter}.xdut.{self.name}.{letter}{self.model}".lower()


def net(node):
    """The net of a node; an extracted piece NET__SUFFIX belongs to NET."""
    return node.split("__")[0].lower()


# netlist

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NoiseBenchError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cell(text, cell):
    """The ports and transistors of subcircuit CELL; raise where it is missing or holds other instances."""
    ports, transistors, closed = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                ports = [word.lower() for word in words[2:] if "=" not in word]
            continue
        if keyword.startswith(".ends"):
            closed = True
            break
        if keyword.startswith(".subckt"):
            raise NoiseBenchError(f"subcircuit {words[1]} is defined inside {cell}")
        if keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if len(names) != 5 or names[-1] not in TRANSISTORS:
                raise NoiseBenchError(f"instance {words[0]} of {cell} is no transistor of a known kit: {line!r}")
            transistors.append(Transistor(words[0].lower(), *(node.lower() for node in names[:4]), names[-1]))
    if ports is None:
        raise NoiseBenchError(f"the netlist has no subcircuit {cell}")
    if not closed:
        raise NoiseBenchError(f"subcircuit {cell} has no .ends")
    if not transistors:
        raise NoiseBenchError(f"subcircuit {cell} holds no transistors")
    missing = [port for port in PORTS if port not in ports]
    if missing:
        raise NoiseBenchError(f"subcircuit {cell} lacks the ports {' '.join(missing)}")
    return ports, transistors


def reset_switches(transistors):
    """S1 to S4: {device name: the latch node it resets} for the pMOS devices with the clock on their gate."""
    switches = {}
    for device in transistors:
        if device.kind != "p" or net(device.gate) != "clk":
            continue
        ends = {net(device.drain), net(device.source)}
        if len(ends) != 2 or "vdd" not in ends or not ends - {"vdd"} <= set(RESET_NETS):
            raise NoiseBenchError(f"clocked pMOS {device.name} runs from {net(device.drain)} to {net(device.source)}, "
                                  "not from vdd to a latch node")
        switches[device.name] = (ends - {"vdd"}).pop()
    if sorted(set(switches.values())) != sorted(RESET_NETS):
        reached = " ".join(sorted(set(switches.values()))) or "no node"
        raise NoiseBenchError(f"the reset switches reach {reached}, not {' '.join(RESET_NETS)}")
    return switches


def latch_pmos(transistors):
    """M5 and M6: pMOS devices between vdd and xp or xq, with the other on their gate."""
    devices = [device for device in transistors if device.kind == "p" and net(device.gate) in ("xp", "xq")
               and {net(device.drain), net(device.source)} in ({"vdd", "xp"}, {"vdd", "xq"})]
    if not devices:
        raise NoiseBenchError("no pMOS latch device between vdd and xp or xq")
    return devices


def top_node(node, ports):
    """The top-level name of a node of the device under test: a port's net, or xdut.NODE."""
    return node if node in ports else f"xdut.{node}"


# decks

def deck(title, header, netlist, cell, body, control):
    """A deck that includes signoff's header and netlist, with the device under test and a control block."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}", "",
             f"Xdut {' '.join(PORTS)} {cell}", *body, "",
             ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_clock(vdd, delay=0.0):
    return f"Vclk clk 0 pulse(0 {vdd:.6g} {PERIOD / 2 + delay:.6g} {EDGE:.6g} {EDGE:.6g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})"


def circuit(vdd, clock, vid=0.0):
    """Supply, clock, inputs at Vicm with vid split about it, and the loads."""
    vicm = vdd * VICM_FRACTION
    return [
        f"Vdd vdd 0 {vdd:.6g}",
        "Vss vss 0 0",
        clock,
        f"Vinp inp 0 dc {vicm + vid / 2:.9g}",
        f"Vinn inn 0 dc {vicm - vid / 2:.9g}",
        f"Cloadp outp 0 {LOAD}",
        f"Cloadn outn 0 {LOAD}",
    ]


def bias_deck(header, netlist, cell, vdd, transistors):
    """Reset bias (clock low): conductance and capacitance of each latch node, and the pMOS latch
    threshold; then one pre-amplification at vid = 0 with noise off.

    The conductance of a node is its reset switch's whole drain-to-source conductance, series
    resistances included, which an .ac probe reads where the op's gds gives the channel alone.
    """
    prints = [f"print @{device.element}[vth]" for device in latch_pmos(transistors)]
    body = circuit(vdd, pulse_clock(vdd)) + [f"Iprobe{node} 0 xdut.{node} dc 0 ac 0" for node in RESET_NETS]
    control = ["op", *prints]
    for node in RESET_NETS:
        control += [*(f"alter Iprobe{other} acmag = {1 if other == node else 0}" for other in RESET_NETS),
                    f"ac lin 1 {KTC_FREQUENCY:.6g} {KTC_FREQUENCY:.6g}",
                    f"let reset_g_{node} = real(1 / v(xdut.{node}))",
                    f"let reset_c_{node} = imag(1 / v(xdut.{node})) / (2 * pi * real(frequency))",
                    f"print reset_g_{node} reset_c_{node}"]
    control += [f"tran {BIAS_STEP:.6g} {PERIOD:.6g} 0 {BIAS_STEP:.6g}",
                "set filetype=binary",
                "write bias.raw v(clk) v(xdut.xp) v(xdut.xq)",
                "quit"]
    return deck("StrongARM noise bench: reset bias and one pre-amplification", header, netlist, cell, body, control)


def hold_deck(header, netlist, cell, vdd, transistors, ports, hold_v):
    """Clock high, inputs at Vicm, xp and xq held: operating point, then .noise with a unit source on every device.

    Each unit source is a 1 Ohm resistor shorted by a 0 V source, whose current a current-controlled
    source injects across drain and source, so .noise gives each device's transfer to the output
    beside the kit's own noise. The unit sources carry no current at the operating point.
    """
    vicm = vdd * VICM_FRACTION
    body = [
        f"Vdd vdd 0 {vdd:.6g}",
        "Vss vss 0 0",
        f"Vclk clk 0 {vdd:.6g}",
        f"Vcm cm 0 {vicm:.6g}",
        "Vid vid 0 dc 0 ac 1",
        "Einp inp cm vid 0 0.5",
        "Einn inn cm vid 0 -0.5",
        f"Cloadp outp 0 {LOAD}",
        f"Cloadn outn 0 {LOAD}",
        "",
        "* xp and xq held; the output is the difference of the currents into the holding sources",
        f"Vholdp xdut.xp 0 {hold_v:.6g}",
        f"Vholdn xdut.xq 0 {hold_v:.6g}",
        "Hsensep sensep 0 Vholdp 1",
        "Hsensen sensen 0 Vholdn 1",
        "",
    ]
    for index, device in enumerate(transistors):
        body += [f"Vunit{index} unit{index} 0 0", f"Runit{index} unit{index} 0 1",
                 f"Funit{index} {top_node(device.drain, ports)} {top_node(device.source, ports)} Vunit{index} 1"]

    # OSDI devices name several noise generators alike, so only the vectors read are written
    units = " ".join(f"onoise_runit{index}" for index in range(len(transistors)))
    prints = [f"print @{device.element}[gm]" for device in transistors]
    control = ["op", "print v(xdut.p) v(xdut.tail)", *prints,
               "noise v(sensep, sensen) vid dec 10 1e6 1e11 1",
               "setplot noise1",
               "set filetype=binary",
               f"write noise.raw onoise_spectrum inoise_spectrum {units}",
               "quit"]
    return deck("StrongARM noise bench: pre-amplification bias and .noise", header, netlist, cell, body, control)


def noise_amplitude(density, step):
    """The rms of noise samples held for STEP each that give a one-sided DENSITY in A^2/Hz at low
    frequencies: 2 rms^2 step = density."""
    if density < 0 or step <= 0:
        raise NoiseBenchError(f"no noise amplitude for a density of {density:.4g} A^2/Hz every {step:.4g} s")
    return math.sqrt(density / (2 * step))


def sampling_factor(step, time_constant):
    """The share of kT/C left on an RC node of TIME_CONSTANT by noise samples held for STEP each, read
    where one sample gives way to the next: (2 tau / step) tanh(step / (2 tau)).

    Between such reads the node relaxes by a = exp(-step / tau) and takes (1 - a) R i of a fresh
    sample of variance 2 k T / (R step), so its variance settles at (2 k T R / step) (1 - a) / (1 + a).
    """
    if step <= 0 or time_constant <= 0:
        raise NoiseBenchError(f"no sampling factor for a step of {step:.4g} s and a time constant of {time_constant:.4g} s")
    half = step / (2 * time_constant)
    return math.tanh(half) / half


def noise_source(index, device, ports, amplitude, phase, step, vdd):
    """A noise current across the device, on while the clock is high or, for PHASE 'low', while it is low.

    The samples come from trrandom (gaussian, held for STEP), because ngspice seeds trnoise's white
    noise from its process id, which no setseed reaches, while trrandom follows setseed.
    """
    gate = f"v(clk) / {vdd:.6g}" if phase == "high" else f"(1 - v(clk) / {vdd:.6g})"
    return [f"Vnoise{index} noise{index} 0 dc 0 trrandom(2 {step:.6g} 0 {amplitude:.6g} 0)",
            f"Bnoise{index} {top_node(device.drain, ports)} {top_node(device.source, ports)} i = v(noise{index}) * {gate}"]


def sweep_deck(header, netlist, cell, vdd, transistors, ports, vid, seed, sources, step=NOISE_STEP, decisions=DECISIONS):
    """DECISIONS + 1 cycles at one vid with a gated noise current across every transistor.

    SOURCES maps each device name to (rms in A, phase). The clock is late by a quarter step, so that
    no clock corner falls on a noise sample, where ngspice can stop with a time step too small.
    """
    body = circuit(vdd, pulse_clock(vdd, step / 4), vid) + [""]
    for index, device in enumerate(transistors):
        body += noise_source(index, device, ports, *sources[device.name], step, vdd)

    # KLU runs a netlist with wire resistors faster than the default solver; .noise refuses it, so
    # only the sweep takes it
    body += ["", ".options klu"]
    control = [f"setseed {seed}",
               f"tran {step:.6g} {(decisions + 1) * PERIOD + step / 4:.6g} 0 {step:.6g}",
               "set filetype=binary",
               "write point.raw v(outp) v(outn) v(xdut.p)",
               "quit"]
    return deck(f"StrongARM noise bench: decisions at vid = {vid * 1e3:.4f} mV", header, netlist, cell, body, control)


def trip_deck(header, netlist, cell, vdd):
    """The project's bisection deck with signoff's header and netlist, at the bench's supply and Vicm."""
    bench = TRIP_BENCH
    if not bench.is_file():
        raise NoiseBenchError(f"no bisection deck: {bench} does not exist")
    lines = bench.read_text().splitlines()
    instance = [index for index, line in enumerate(lines) if line.lower().startswith("xdut ")]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(instance) != 1 or not ends:
        raise NoiseBenchError(f"{bench} needs one Xdut line and an .end")
    lines[instance[0]] = " ".join(lines[instance[0]].split()[:-1] + [cell])
    lines.insert(ends[-1], f".param vdd={vdd:.6g} vicm_frac={VICM_FRACTION:g}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n", bench


# runs and readers

def check_output(output, folder):
    """Raise where ngspice's output says that it stopped an analysis, which it does with exit status 0."""
    for sign in ("simulation(s) aborted", "timestep too small", "singular matrix"):
        if sign in output.lower():
            raise NoiseBenchError(f"ngspice in {folder}: {sign}; see run.log")
    return output


def simulate(deck_text, folder):
    """Run a deck; raise where ngspice fails or stops an analysis."""
    return check_output(ngspice.run(deck_text, folder), folder)


def operating_value(output, device, quantity):
    """An operating-point quantity that a print of @DEVICE[QUANTITY] gave."""
    return ngspice.figure(output, f"@{device.element}[{quantity}]")


def first_crossing(time, values, level, rising):
    """The first time VALUES cross LEVEL in the given sense, interpolated."""
    above = values >= level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    if edges.size == 0:
        raise NoiseBenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V")
    index = edges[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def pre_amplification(time, clock, xp, xq, vdd, vth_p):
    """Start, end and middle of the pre-amplification, and the latch nodes' mean voltage in the middle.

    Pre-amplification runs from the clock's rising 50% crossing until the mean of xp and xq has
    fallen to VDD - |Vth| of the pMOS latch, where that pair begins to conduct.
    """
    start = first_crossing(time, clock, vdd / 2, rising=True)
    mean = (xp + xq) / 2
    after = time >= start
    end = first_crossing(time[after], mean[after], vdd - abs(vth_p), rising=False)
    middle = (start + end) / 2
    return start, end, middle, float(np.interp(middle, time, mean))


def read_point(path, vdd, step=NOISE_STEP, decisions=DECISIONS):
    """The count of DECISIONS cycles after the first that end with outp high, and v(p) at the last noise
    sample boundary before each of their clocks rises; raise on a short or unreadable run or an
    undecided cycle."""
    try:
        plot = read_raw(path)
        time, outp, outn, p = plot.time, plot.vector("v(outp)"), plot.vector("v(outn)"), plot.vector("v(xdut.p)")
    except RawFileError as error:
        raise NoiseBenchError(str(error)) from None
    cycles = np.arange(1, decisions + 1)
    reads = (cycles + 1) * PERIOD + step / 4 - EDGE
    rises = (cycles + 0.5) * PERIOD
    if time.size < 2 or time[-1] < reads[-1]:
        raise NoiseBenchError(f"{path} ends at {time[-1] if time.size else 0:.4g} s, before the last decision at {reads[-1]:.4g} s")
    difference = np.interp(reads, time, outp) - np.interp(reads, time, outn)
    if not np.all(np.isfinite(difference)):
        raise NoiseBenchError(f"{path} holds outputs that are no numbers")
    undecided = np.count_nonzero(np.abs(difference) < vdd / 2)
    if undecided:
        raise NoiseBenchError(f"{path}: {undecided} decisions leave outp and outn within VDD/2 of each other")
    return int(np.count_nonzero(difference > 0)), np.interp(rises, time, p)


def noise_densities(path, transistors, gm):
    """Input-referred densities in V^2/Hz, averaged over the check band: the kit's models and 4 k T gamma gm."""
    try:
        plot = read_raw(path)
    except RawFileError as error:
        raise NoiseBenchError(str(error)) from None
    vectors = {name.lower(): values for name, values in plot.vectors.items()}
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise NoiseBenchError(f"{path} has no {name}")
    frequency = vectors["frequency"]
    output = vectors["onoise_spectrum"] ** 2
    gain = output / vectors["inoise_spectrum"] ** 2

    # the unit sources' share of the output, and each device's model density over its unit density 4 k T
    units = np.zeros_like(output)
    model = np.zeros_like(output)
    for index, device in enumerate(transistors):
        name = f"onoise_runit{index}"
        if name not in vectors:
            raise NoiseBenchError(f"{path} has no {name}")
        unit = vectors[name] ** 2
        units += unit
        model += unit * device.gamma * max(gm[device.name], 0.0)
    kit = output - units
    band = (frequency >= CHECK_BAND[0]) & (frequency <= CHECK_BAND[1])
    if np.count_nonzero(band) < 2:
        raise NoiseBenchError(f"{path} has fewer than two frequencies from {CHECK_BAND[0]:.3g} to {CHECK_BAND[1]:.3g} Hz")
    kit_density, model_density = float(np.mean(kit[band] / gain[band])), float(np.mean(model[band] / gain[band]))
    if not (kit_density > 0 and model_density > 0):
        raise NoiseBenchError(f"{path} gives no positive input-referred density")
    return kit_density, model_density


def density_ratio(kit_density, model_density):
    """The model's input-referred density over the kit's; raise where it lies outside 1 +- CHECK_TOLERANCE."""
    ratio = model_density / kit_density
    if abs(ratio - 1) > CHECK_TOLERANCE:
        raise NoiseBenchError(f"the 4 k T gamma gm model's input-referred density is {ratio:.3f} times the kit's .noise, "
                              f"outside 1 +- {CHECK_TOLERANCE:g}")
    return ratio


def ktc_ratio(samples, kt, capacitance, band_factor):
    """The variance of the reset SAMPLES of p over kT/C less the held samples' band; raise where it lies outside
    1 +- KTC_TOLERANCE."""
    ratio = float(np.var(samples, ddof=1)) / (kt / capacitance * band_factor)
    if abs(ratio - 1) > KTC_TOLERANCE:
        raise NoiseBenchError(f"the sampled reset noise on p is {ratio:.3f} times kT/C, outside 1 +- {KTC_TOLERANCE:g}")
    return ratio


def environment():
    """signoff's settings for a command bench."""
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise NoiseBenchError(f"${name} is not set; the bench runs under signoff")
        values[name] = os.environ[name]
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise NoiseBenchError(f"${name} names {values[name]}, which does not exist")
    try:
        vdd, temp = float(values["SIGNOFF_VDD"]), float(values["SIGNOFF_TEMP"])
    except ValueError:
        raise NoiseBenchError(f"unreadable supply {values['SIGNOFF_VDD']!r} or temperature {values['SIGNOFF_TEMP']!r}") from None
    return Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"]), Path(values["SIGNOFF_DIR"]), vdd, temp


# bench

def measure(header, netlist, work, vdd, temp, cell="strongarm", step=NOISE_STEP, decisions=DECISIONS, points=POINTS,
            workers=None):
    """Run the whole bench and return its figures; raise where any step fails."""
    if points < POINTS or decisions < DECISIONS:
        raise NoiseBenchError(f"{points} points of {decisions} decisions; the bench needs at least {POINTS} of {DECISIONS}")
    kt = BOLTZMANN * (temp + KELVIN)
    ports, transistors = read_cell(netlist.read_text(), cell)
    switches = reset_switches(transistors)
    print(f"{len(transistors)} transistors in {cell}; reset switches "
          f"{', '.join(f'{name} on {node}' for name, node in switches.items())}", flush=True)

    # trip point with noise off, beside the bias runs
    trip_text, trip_bench = trip_deck(header, netlist, cell, vdd)
    with ThreadPoolExecutor(max_workers=1) as pool:
        trip_run = pool.submit(simulate, trip_text, work / "trip")

        # reset bias and the middle of the pre-amplification
        bias = simulate(bias_deck(header, netlist, cell, vdd, transistors), work / "bias")
        conductance = {node: ngspice.figure(bias, f"reset_g_{node}") for node in RESET_NETS}
        capacitance = {node: ngspice.figure(bias, f"reset_c_{node}") for node in RESET_NETS}
        vth_p = float(np.mean([abs(operating_value(bias, device, "vth")) for device in latch_pmos(transistors)]))
        try:
            plot = read_raw(work / "bias" / "bias.raw")
            start, end, middle, hold_v = pre_amplification(plot.time, plot.vector("v(clk)"), plot.vector("v(xdut.xp)"),
                                                           plot.vector("v(xdut.xq)"), vdd, vth_p)
        except RawFileError as error:
            raise NoiseBenchError(str(error)) from None
        print(f"pre-amplification from {start * 1e9:.4f} to {end * 1e9:.4f} ns (pMOS latch |Vth| {vth_p:.4f} V); "
              f"xp and xq held at {hold_v:.4f} V", flush=True)

        # gm at the held bias and the .noise cross-check
        hold = simulate(hold_deck(header, netlist, cell, vdd, transistors, ports, hold_v), work / "hold")
        gm = {device.name: operating_value(hold, device, "gm") for device in transistors}
        kit_density, model_density = noise_densities(work / "hold" / "noise.raw", transistors, gm)
        print(f"input-referred noise from {CHECK_BAND[0] / 1e9:g} to {CHECK_BAND[1] / 1e9:g} GHz: kit models "
              f"{math.sqrt(kit_density) * 1e9:.4f} nV/rtHz, 4 k T gamma gm {math.sqrt(model_density) * 1e9:.4f} nV/rtHz", flush=True)

        try:
            trip_mv = trip_point(trip_run.result())
        except (RcOffsetError, ngspice.SimulationError) as error:
            raise NoiseBenchError(f"trip point from {trip_bench.name}: {error}") from None
    print(f"trip point with noise off {trip_mv:+.4f} mV ({trip_bench.name})", flush=True)

    figures = {"trip_mv": trip_mv, "preamp_ps": (end - start) * 1e12, "hold_v": hold_v,
               "inoise_kit_nv": math.sqrt(kit_density) * 1e9, "inoise_model_nv": math.sqrt(model_density) * 1e9,
               "noise_density_ratio": density_ratio(kit_density, model_density)}

    # noise sources: gm while the clock is high, the node's conductance through its reset switches while it is low
    sources = {}
    shares = {node: list(switches.values()).count(node) for node in RESET_NETS}
    for device in transistors:
        if device.name in switches:
            node = switches[device.name]
            sources[device.name] = (noise_amplitude(4 * kt * max(conductance[node], 0.0) / shares[node], step), "low")
        else:
            sources[device.name] = (noise_amplitude(4 * kt * device.gamma * max(gm[device.name], 0.0), step), "high")

    # sweep about the trip point over SPAN_SIGMAS of an estimate that integrates the density over the pre-amplification
    estimate_mv = math.sqrt(model_density / (2 * (end - start))) * 1e3
    vid_mv = trip_mv + np.linspace(-SPAN_SIGMAS, SPAN_SIGMAS, points) * estimate_mv
    figures["sigma_estimate_mv"] = estimate_mv
    jobs = {index: (sweep_deck(header, netlist, cell, vdd, transistors, ports, vid * 1e-3, FIRST_SEED + index, sources,
                               step, decisions), work / f"point{index}")
            for index, vid in enumerate(vid_mv)}
    print(f"sweeping {points} points of {decisions} decisions from {vid_mv[0]:+.4f} to {vid_mv[-1]:+.4f} mV", flush=True)
    outputs = ngspice.run_all(jobs, workers)

    highs, reset_samples, errors = [], [], []
    for index, vid in enumerate(vid_mv):
        try:
            if isinstance(outputs[index], Exception):
                raise NoiseBenchError(str(outputs[index]))
            check_output(outputs[index], jobs[index][1])
            count, samples = read_point(jobs[index][1] / "point.raw", vdd, step, decisions)
        except NoiseBenchError as error:
            errors.append(f"point {index} at {vid:+.4f} mV: {error}")
            continue
        highs.append(count)
        reset_samples.append(samples)
        print(f"point {index}: vid {vid:+.4f} mV, {count} of {decisions} high", flush=True)
    if errors:
        raise NoiseBenchError("; ".join(errors))

    # sampled reset noise on p against kT/C, less what the band of the held samples drops
    band_factor = sampling_factor(step, capacitance["p"] / conductance["p"])
    figures.update({"reset_cp_ff": capacitance["p"] * 1e15, "reset_rp_kohm": 1e-3 / conductance["p"],
                    "ktc_band_factor": band_factor,
                    "ktc_ratio": ktc_ratio(np.concatenate(reset_samples), kt, capacitance["p"], band_factor)})

    found = erf_fit.fit(vid_mv, highs, [decisions] * points)
    figures.update({"mean_mv": found.mean_mv, "mean_error_mv": found.mean_error_mv, "sigma_error_mv": found.sigma_error_mv,
                    "informative_points": found.informative, "sigma_mv": found.sigma_mv})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="StrongARM input-referred noise, run by signoff as a command bench.")
    parser.add_argument("--cell", default="strongarm")
    parser.add_argument("--step", type=float, default=NOISE_STEP, help="noise sample interval and largest time step, s")
    parser.add_argument("--decisions", type=int, default=DECISIONS, help="decisions a point")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: the cores this process may use)")
    arguments = parser.parse_args(argv)
    try:
        header, netlist, work, vdd, temp = environment()
        figures = measure(header, netlist, work, vdd, temp, arguments.cell, arguments.step, arguments.decisions,
                          workers=arguments.workers)
    except (NoiseBenchError, erf_fit.FitError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
