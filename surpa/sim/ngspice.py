"""Batch ngspice runs of bench decks on extracted netlists."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# models of each kit below $PDK_ROOT: compiled device models, and the libraries with their
# sections, where {process} names the corner and {mismatch} the mismatch section's suffix
SG13G2_MODELS = "ihp-sg13g2/libs.tech/ngspice"
MODELS = {
    "sky130": {
        "osdi": [],
        "libraries": [("sky130A/libs.tech/combined/sky130.lib.spice", "{process}{mismatch}")],
        "includes": [],
        "mismatch": "_mm",
    },
    "sg13g2": {
        "osdi": [f"{SG13G2_MODELS}/osdi/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")],
        "libraries": [(f"{SG13G2_MODELS}/models/{library}", section) for library, section in (
            ("cornerMOSlv.lib", "mos_{process}{mismatch}"), ("cornerMOShv.lib", "mos_{process}"),
            ("cornerRES.lib", "res_{res}"), ("cornerCAP.lib", "cap_{cap}"), ("cornerHBT.lib", "hbt_{hbt}"),
            ("cornerDIO.lib", "dio_{diode}"))],
        "includes": [f"{SG13G2_MODELS}/models/sg13g2_bondpad.lib"],
        "mismatch": "_mismatch",
    },
}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class SimulationError(RuntimeError):
    """A run that could not start, or whose output can't be read."""


def model_header(kit_name, temp=27, process="tt", mismatch=False, passives=None):
    """The lines that load a kit's transistor models of PROCESS at TEMP in Celsius, with their
    mismatch sections where MISMATCH is set. Passives stay typical unless PASSIVES gives the
    corner of res, cap and hbt (SG13G2: typ, wcs or bcs); diodes follow a slow or fast process."""
    if kit_name not in MODELS:
        raise SimulationError(f"no models known for kit '{kit_name}'")
    if process not in PROCESSES:
        raise SimulationError(f"no process corner '{process}'; known: {' '.join(PROCESSES)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("$PDK_ROOT is not set")
    models = MODELS[kit_name]

    def located(kind, name):
        path = Path(root) / name
        if not path.is_file():
            raise SimulationError(f"{kind} {path} does not exist")
        return path

    # load compiled models before the netlist is parsed
    lines = []
    if models["osdi"]:
        # Plain osdi in a .control block runs only after parsing, when every device of the
        # model has already been refused as an unknown type, so pre_osdi is used instead.
        lines += [".control"] + [f"pre_osdi {located('OSDI model', name)}" for name in models["osdi"]] + [".endc"]

    # corner libraries at the process's sections
    suffix = models["mismatch"] if mismatch else ""
    corners = {"res": "typ", "cap": "typ", "hbt": "typ", **(passives or {})}
    unknown = set(corners) - {"res", "cap", "hbt"}
    if unknown or not all(value in ("typ", "wcs", "bcs") for value in corners.values()):
        raise SimulationError(f"passive corners {passives} are not res, cap and hbt at typ, wcs or bcs")
    if any(value != "typ" for value in corners.values()) and not any("{res}" in section for _, section in models["libraries"]):
        raise SimulationError(f"kit '{kit_name}' has no passive corners to set")
    diode = process if process in ("ss", "ff") else "tt"
    lines += [f".lib {located('model library', name)} "
              f"{section.format(process=process, mismatch=suffix, diode=diode, **corners)}"
              for name, section in models["libraries"]]
    lines += [f".include {located('model file', name)}" for name in models["includes"]]
    lines.append(f".temp {temp}")
    return "\n".join(lines) + "\n"


def bench_deck(bench, cell, netlist, kit_name, params=None, temp=27, process="tt", mismatch=False):
    """A run deck: the bench with its device under test renamed to CELL, from NETLIST.

    The kit's models of PROCESS are loaded unless KIT_NAME is None, for a netlist of ideal
    elements. PARAMS overrides the bench's own .param values, each of which must be set there.
    """
    bench, netlist = Path(bench), Path(netlist)
    for path in (bench, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    lines = bench.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimulationError(f"{bench} has no title line")

    # rename the device under test
    instance = [index for index, line in enumerate(lines) if line.lower().startswith("xdut ")]
    if len(instance) != 1:
        raise SimulationError(f"{bench} needs exactly one Xdut line, found {len(instance)}")
    words = lines[instance[0]].split()
    lines[instance[0]] = " ".join(words[:-1] + [cell])

    # override parameters in place
    for name, value in (params or {}).items():
        pattern = re.compile(rf"(^\.param\b.*\b{name}=)(\S+)", re.IGNORECASE)
        hits = [index for index, line in enumerate(lines) if pattern.search(line)]
        if len(hits) != 1:
            raise SimulationError(f"{bench} sets {name} on {len(hits)} .param lines, not one")
        lines[hits[0]] = pattern.sub(lambda match: match.group(1) + str(value), lines[hits[0]])

    header = (model_header(kit_name, temp, process, mismatch) if kit_name else "") + f".include {netlist.resolve()}\n"
    return "\n".join([lines[0], header.rstrip("\n")] + lines[1:]) + "\n"


def edited(text, edits):
    """TEXT with each (pattern, replacement) applied; raise unless every pattern matches exactly one line."""
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise SimulationError(f"the deck edit '{pattern}' matches {count} lines, not one")
    return text


def run(deck, folder):
    """Run DECK with one thread in FOLDER and return ngspice's output; raise if it fails."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} in {folder}; see run.log")
    return output


def run_all(jobs, workers=None):
    """Run {key: (deck, folder)} in parallel, one thread each; returns {key: output or the exception}."""
    workers = workers or min(len(jobs), len(os.sched_getaffinity(0)))
    results = {}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {key: pool.submit(run, deck, folder) for key, (deck, folder) in jobs.items()}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except SimulationError as error:
                results[key] = error
    return results


def figure(output, name):
    """The number that ngspice printed last as 'NAME = number'; raise if there is none or it is garbled."""
    lines = re.findall(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", output, re.MULTILINE | re.IGNORECASE)
    if not lines:
        raise SimulationError(f"ngspice printed no {name}")

    # a max or min measure adds the time of its extreme
    words = re.fullmatch(r"(\S+)(?:\s+at\s*=\s*\S+)?", lines[-1])
    try:
        value = float(words.group(1))
    except (AttributeError, ValueError):
        raise SimulationError(f"ngspice printed {name} = {lines[-1]!r}, which is no number") from None
    if not math.isfinite(value):
        raise SimulationError(f"ngspice printed {name} = {lines[-1]!r}, which is no finite number")
    return value
