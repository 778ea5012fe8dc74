import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from moulin.edges import CLOCK, PHASES, THRESHOLD, edge_delays
from moulin.raw import read_traces

MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/models")
KIT_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# the cells of one phase, whose every device is moved
CELLS = ("ring_flop", "lo_driver")
STAGES = range(1, 8)
STEPS = {"delvto": 0.01, "l": 10e-9, "factuo": 0.05}
UNITS = {"delvto": ("ps/mV", 1e-3), "l": ("ps/nm", 1e-9), "factuo": ("ps/%", 1e-2)}


def subcircuit(text, cell, source):
    """The lines of subcircuit cell in a netlist's text, from .subckt to .ends."""
    block = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
    if not block:
        raise ValueError(f"{source}: no subcircuit {cell}")
    return block[0]


def coefficients(models=MODELS):
    """Mismatch coefficients of sg13_lv MOS and the area law that the kit applies to them."""
    text = (models / "sg13g2_moslv_mismatch.lib").read_text()
    law = (models / "sg13g2_moslv_mod_mismatch.lib").read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        for name in ("delvto", "factuo", "dl"):
            match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*(\S+)", text, re.M)
            if not match:
                raise ValueError(f"sg13g2_moslv_mismatch.lib: no {kind} {name} coefficient")
            found[kind, name] = float(match[1])
        for name in ("delvto", "factuo"):
            if f"sg13g2_lv_{kind}_{name}_mm/sqrt(m*l*w*1e12)" not in law.replace(" ", ""):
                raise ValueError(f"sg13g2_moslv_mod_mismatch.lib: {kind} {name} does not scale as 1/sqrt(area)")
        if f"agauss(l,sg13g2_lv_{kind}_dl_mm," not in law.replace(" ", ""):
            raise ValueError(f"sg13g2_moslv_mod_mismatch.lib: {kind} length mismatch is not absolute")
    return found


def sigma(coefficient, parameter, width, length, multiplier):
    """Standard deviation of one device's parameter, delvto in volts, l in metres, factuo as a fraction."""
    if parameter == "l":
        return coefficient
    return coefficient / np.sqrt(multiplier * width * length * 1e12)


# netlists

def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unparsed value {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


def read_cells(text):
    """Every subcircuit of a netlist as (ports, elements), lower case, with continuation lines joined."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = cells.setdefault(words[1], (words[2:], []))
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current[1].append((words[0], nodes[:-1], nodes[-1], values))
    return cells


def flatten(cells, name, nets, prefix=""):
    """Kit MOS of a subcircuit with nets named as Magic names them (x1/n becomes x1_n)."""
    ports, elements = cells[name]
    mapping = dict(zip(ports, nets))
    net = lambda node: mapping.get(node, prefix + node)
    devices = []
    for instance, nodes, model, values in elements:
        if model in KIT_MODELS:
            drain, gate, source, body = map(net, nodes)
            devices.append({"name": prefix + instance, "kind": KIT_MODELS[model], "d": drain, "g": gate, "s": source, "b": body,
                            "w": number(values["w"]), "l": number(values["l"]), "ng": int(values.get("ng", "1")),
                            "m": int(values.get("m", "1"))})
        elif model in cells:
            devices += flatten(cells, model, [net(node) for node in nodes], f"{prefix}{instance}_")
    return devices


def key(device):
    return device["kind"], round(device["l"] * 1e9), device["g"], device["b"], frozenset((device["d"], device["s"]))


def fingers(schematic, extracted, cell="lo_core"):
    """The extracted instances of every schematic device of cell, matched by model, length and nets.

    Parallel schematic devices on the same nets share their pooled fingers in schematic order. The
    finger count and the summed width must agree with the schematic's ng and w.
    """
    cells = read_cells(Path(schematic).read_text())
    if cell not in cells:
        raise ValueError(f"{schematic}: no subcircuit {cell}")
    devices = flatten(cells, cell, cells[cell][0])
    drawn = read_cells(Path(extracted).read_text())
    if cell not in drawn:
        raise ValueError(f"{extracted}: no subcircuit {cell}")
    pools = {}
    for instance, nodes, model, values in drawn[cell][1]:
        if model not in KIT_MODELS or len(nodes) != 4:
            continue
        device = {"name": instance, "kind": KIT_MODELS[model], "d": nodes[0], "g": nodes[1], "s": nodes[2], "b": nodes[3],
                  "w": number(values["w"]), "l": number(values["l"])}
        pools.setdefault(key(device), []).append(device)
    found = {}
    for device in devices:
        pool = pools.get(key(device), [])
        count = device["ng"] * device["m"]
        if len(pool) < count:
            raise ValueError(f"{extracted}: {len(pool)} fingers for {device['name']} ({device['kind']}, ng={count}, nets "
                             f"{device['d']} {device['g']} {device['s']})")
        taken, pools[key(device)] = pool[:count], pool[count:]
        width = sum(finger["w"] for finger in taken)
        if abs(width - device["w"] * device["m"]) > 0.01 * device["w"] * device["m"]:
            raise ValueError(f"{extracted}: fingers of {device['name']} sum to {width * 1e6:.3f} um, {device['w'] * device['m'] * 1e6:.3f} um drawn")
        found[device["name"]] = dict(device, fingers=[finger["name"] for finger in taken])
    left = sum(len(pool) for pool in pools.values())
    if left:
        raise ValueError(f"{extracted}: {left} extracted MOS match no schematic device of {cell}")
    return found


def phase_devices(matched, stage):
    """The devices of one phase's cells in stage k, in schematic order."""
    cells = {"ring_flop": f"xstage{stage}_", "lo_driver": f"xdriver{stage}_"}
    return [device for name, device in matched.items() if any(name.startswith(prefix) for prefix in cells.values())]


def local_name(name, stage):
    return re.sub(rf"^x(stage|driver){stage}_", r"x\1_", name)


# perturbation runs

@dataclass
class Run:
    parameter: str
    moved: list


def plan(matched, parameters=tuple(STEPS), stages=STAGES):
    """Perturbation runs. Each moves one parameter of up to seven devices, each in its own stage."""
    per_stage = {stage: phase_devices(matched, stage) for stage in stages}
    names = [local_name(device["name"], stages[0]) for device in per_stage[stages[0]]]
    for stage, devices in per_stage.items():
        if [local_name(device["name"], stage) for device in devices] != names:
            raise ValueError(f"stage {stage} holds other devices than stage {stages[0]}")
    runs = []
    for parameter in parameters:
        for first in range(0, len(names), len(stages)):
            runs.append(Run(parameter, [(stage, per_stage[stage][index]) for stage, index in zip(stages, range(first, first + len(stages)))
                                        if index < len(names)]))
    return runs


def finger_path(instance, finger, kind):
    return f"@n.{instance}.{finger}.nsg13_lv_{kind}"


def control_lines(runs, instance, probes, tran):
    """ngspice control lines: a nominal run, then each perturbation run, each writing its own raw file."""
    lines = [f"tran {tran}", f"write sensitivity_0.raw {probes}"]
    for index, run in enumerate(runs, 1):
        restore = []
        for stage, device in run.moved:
            for count, finger in enumerate(device["fingers"]):
                path = finger_path(instance, finger, device["kind"])
                # values are kept as variables because every run opens a new plot
                lines += [f"let value = {path}[{run.parameter}]", f'set base_{stage}_{count} = "$&value"',
                          f"let value = value + {STEPS[run.parameter]}", f"alter {path}[{run.parameter}] = $&value"]
                restore.append(f"alter {path}[{run.parameter}] = $base_{stage}_{count}")
        lines += [f"tran {tran}", f"write sensitivity_{index}.raw {probes}"] + restore
    return lines


def delays(path, start, supply):
    traces = read_traces(path, [CLOCK] + PHASES)
    phases = [traces[probe] for probe in PHASES]
    return np.array(edge_delays(traces["time"], traces[CLOCK], phases, THRESHOLD, start, supply / 2)[:2])


@dataclass
class Term:
    device: str
    kind: str
    parameter: str
    slope: np.ndarray
    spread: float
    merged: float
    fingers: int


def terms(folder, runs, start, supply, kit):
    """Each device parameter's edge slopes in s per unit, with its spread drawn per finger and per device.

    The drawn core draws the length once per finger, so n fingers average it to 1/sqrt(n). Threshold and
    mobility follow the area law, which gives the device's spread either way.
    """
    nominal = delays(folder / "sensitivity_0.raw", start, supply)
    found = []
    for index, run in enumerate(runs, 1):
        change = delays(folder / f"sensitivity_{index}.raw", start, supply) - nominal
        # stage 0 is never moved, and its shift, common to every stage, is taken off
        change = change - change[:, :1]
        for stage, device in run.moved:
            coefficient = kit[device["kind"], "dl" if run.parameter == "l" else run.parameter]
            whole = sigma(coefficient, run.parameter, device["w"], device["l"], device["m"])
            count = len(device["fingers"])
            spread = whole / np.sqrt(count) if run.parameter == "l" else whole
            slope = change[:, stage] / STEPS[run.parameter]
            found.append(Term(local_name(device["name"], stage), device["kind"], run.parameter, slope, spread, whole, count))
    return found


def predicted(found, merged=False):
    """Rms edge error of rises and falls, less their common offsets as the sampled errors are."""
    variance = sum((term.slope * (term.merged if merged else term.spread)) ** 2 for term in found)
    return float(np.sqrt(np.mean(variance) * 7 / 8))


def report(found):
    lines = []
    variance = sum((term.slope * term.spread) ** 2 for term in found)
    for term in found:
        unit, scale = UNITS[term.parameter]
        part = np.abs(term.slope) * term.spread * 1e12
        lines.append(f"{term.device} {term.parameter} ({term.fingers} fingers): rise {term.slope[0] * scale * 1e12:+.4f}, "
                     f"fall {term.slope[1] * scale * 1e12:+.4f} {unit}, sigma {term.spread:.3g}, rise {part[0]:.3f} ps, fall {part[1]:.3f} ps")
    total = variance.sum()
    ranked = sorted(found, key=lambda term: -((term.slope * term.spread) ** 2).sum())
    for term in ranked[:6]:
        lines.append(f"contributor {term.device}_{term.parameter}: {100 * ((term.slope * term.spread) ** 2).sum() / total:.1f} % of the variance")
    return lines


def write_table(found, path):
    rows = ["device,kind,parameter,fingers,rise_slope,fall_slope,sigma,sigma_merged"]
    rows += [f"{term.device},{term.kind},{term.parameter},{term.fingers},{term.slope[0]:.6e},{term.slope[1]:.6e},{term.spread:.6e},{term.merged:.6e}"
             for term in found]
    Path(path).write_text("\n".join(rows) + "\n")
