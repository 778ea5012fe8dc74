import argparse
import csv
import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from moulin.channel import OUTPUTS, Stimulus, differential, measure_channel
from moulin.edges import CLOCK, PHASES, THRESHOLD, crossing_slopes, crossings, edge_delays
from moulin.raw import RawError, read_log_values, read_traces
from moulin import sensitivity
from moulin.sensitivity import coefficients, sigma, subcircuit

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/models")
EXTRACTED = ROOT / "build/extracted/lo_core.spice"
LAYOUT = ROOT / "build/layout/lo_core.gds"
SAMPLED = ROOT / "moulin/edge_sampled.csv"
PARTS = 3

HARMONICS = (1, 3, 5, 7, 9)
BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 50.0
SEEDS = 1000
RANK = 997

# group a feeds the switch input one slot behind group b, group c one ahead
GROUPS = ("a", "b", "c")
GROUP_SHIFTS = (-1, 0, 1)
GROUP_UNITS = (2, 3, 2)

# combiner weights of T0..T3 and the rppd units in each input string
COMBINER = {"i": (7, 5, 0, -5), "q": (0, 5, 7, 5)}
STRING_UNITS = {7: 5, 5: 7}


class ModelError(Exception):
    pass


# staircase

def group_weights(groups, paths):
    """Weight of each group's current in each LO slot, shape (..., 3, 8).

    groups (..., 3) are the group transconductances and paths (..., 4) the gains from a TIA's
    differential input current to one output. In slot s group g drives TIA input s + shift, whose
    inverted output goes four inputs on, so an input of 4 to 7 reaches TIA k - 4 with its sign turned.
    """
    groups, paths = np.asarray(groups, dtype=complex), np.asarray(paths, dtype=complex)
    slots = np.arange(8)
    weights = []
    for index, shift in enumerate(GROUP_SHIFTS):
        target = (slots + shift) % 8
        sign = np.where(target < 4, 1.0, -1.0)
        weights.append(groups[..., index, None] * sign * paths[..., target % 4])
    return np.stack(weights, axis=-2)


def slot_starts(rise, fall, period):
    """Time at which each slot's switch current starts, from the LO edges at the switch threshold.

    rise[s] and fall[s] are phase s's edges within one period. Where phase s - 1 falls before phase s
    rises, the charge of the gap goes to phase s, so the slot starts at the falling edge. Where the two
    overlap, both conduct and the current is taken to commutate half way through the overlap.
    """
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    outgoing = np.roll(fall, 1, axis=-1)
    outgoing[..., 0] -= period
    return np.where(rise >= outgoing, outgoing, (rise + outgoing) / 2)


def harmonic(weights, starts, period, order):
    """n-th Fourier coefficient of the weighted staircase whose slot s spans starts[s] to starts[s + 1]."""
    omega = 2 * np.pi / period
    ends = np.roll(starts, -1, axis=-1)
    ends[..., -1] += period
    pieces = (np.exp(-1j * order * omega * starts) - np.exp(-1j * order * omega * ends)) / (2j * np.pi * order)
    return np.sum(weights * pieces, axis=-1)


def response(groups, paths, starts, period, order):
    """Conversion of the harmonic order, from the source to one output.

    starts has shape (..., 8) when every group commutates together, or (..., 3, 8) per group.
    """
    weights = group_weights(groups, paths)
    starts = np.asarray(starts, dtype=float)
    if starts.shape[-2:] != (3, 8):
        starts = np.broadcast_to(starts[..., None, :], starts.shape[:-1] + (3, 8))
    return np.sum(harmonic(weights, starts, period, order), axis=-1)


def rejection(groups, paths, starts, period, order):
    """HRR of one output in dB. groups maps each harmonic order to its group transconductances."""
    wanted = np.abs(response(groups[1], paths, starts, period, 1))
    unwanted = np.abs(response(groups[order], paths, starts, period, order))
    return 20 * np.log10(wanted / np.maximum(unwanted, 1e-300))


def worst_rejection(groups, paths, starts, period, order):
    """The worse of I and Q; paths maps 'i' and 'q' to their path gains."""
    return np.minimum(*(rejection(groups, paths[name], starts, period, order) for name in ("i", "q")))


def ideal_rejection(order, weights=(41, 29, 0, -29, -41, -29, 0, 29)):
    """HRR of the sampled cosine staircase with equal slots, in dB."""
    step = 1.0 / 8
    starts = np.arange(8) * step
    weights = np.asarray(weights, dtype=float)
    return 20 * np.log10(abs(harmonic(weights, starts, 1.0, 1)) / abs(harmonic(weights, starts, 1.0, order)))


# block data

@dataclass
class Blocks:
    groups: dict
    tia_zt: complex
    tia_noise: float
    combiner: dict
    combiner_noise: dict
    lnta_noise: dict
    rise: np.ndarray
    fall: np.ndarray
    step: float
    slopes: tuple
    temperature: float = 27.0

    @property
    def period(self):
        return 8 * self.step

    def paths(self):
        """Gain from a group's differential output current to I and Q, through each TIA and the combiner.

        The tia deck drives half the current into one input and draws half from the other, so its
        transimpedance is halved here.
        """
        return {name: self.tia_zt / 2 * np.asarray(self.combiner[name], dtype=complex) for name in COMBINER}

    def starts(self):
        return slot_starts(self.step * np.arange(8) + self.rise, self.step * np.arange(1, 9) + self.fall, self.period)


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


def lnta_names():
    names = [f"g{group}_{part}_{order}" for order in HARMONICS for group in GROUPS for part in ("re", "im")]
    return names + [f"lnta_noise_{order}" for order in HARMONICS]


TIA_NAMES = ["zt_13m56_dbohm", "zt_13m56_deg", "in_noise_pa"]
COMBINER_NAMES = ["i_t0_gain", "i_t0_phase", "i_t1_gain", "i_t1_phase", "i_t3_gain", "i_t3_phase", "q_t1_gain", "q_t1_phase",
                  "q_t2_gain", "q_t2_phase", "q_t3_gain", "q_t3_phase", "i_noise_nv", "q_noise_nv"]
BIAS_NAMES = ["id_ref_ua", "vcm3", "vcm6", "idd_ma"]


def read_lnta(log):
    values = read_log_values(log, lnta_names())
    groups = {order: np.array([complex(values[f"g{group}_re_{order}"], values[f"g{group}_im_{order}"]) for group in GROUPS])
              for order in HARMONICS}
    noise = {order: values[f"lnta_noise_{order}"] for order in HARMONICS}
    return groups, noise


def read_tia(log):
    values = read_log_values(log, TIA_NAMES)
    return polar(10 ** (values["zt_13m56_dbohm"] / 20), values["zt_13m56_deg"]), values["in_noise_pa"] * 1e-12


def read_combiner(log):
    values = read_log_values(log, COMBINER_NAMES)
    paths = {}
    for name, weights in COMBINER.items():
        paths[name] = [polar(values[f"{name}_t{index}_gain"], values[f"{name}_t{index}_phase"]) if weight else 0j
                       for index, weight in enumerate(weights)]
    return paths, {"i": values["i_noise_nv"] * 1e-9, "q": values["q_noise_nv"] * 1e-9}


def edge_times(traces, step, start, clock_level):
    """Rise and fall delays of the eight phases from their launching clock edges, over two ring periods.

    Unlike moulin.edges.edge_errors, the common offsets are kept, because the gap between one phase's
    fall and the next one's rise decides which edge bounds the slot.
    """
    time, clock = traces["time"], traces[CLOCK]
    phases = [traces[name] for name in PHASES]
    rise_first, fall_first, launch_first = edge_delays(time, clock, phases, THRESHOLD, start, clock_level)
    rise_second, fall_second, launch_second = edge_delays(time, clock, phases, THRESHOLD, start + 8 * step, clock_level)
    if np.any(launch_second != launch_first + 8):
        raise ModelError("the second ring period does not follow the first")
    return (rise_first + rise_second) / 2, (fall_first + fall_second) / 2


def threshold_slopes(traces):
    """Mean LO slope at the switch threshold, rising and falling, in V/s."""
    time = traces["time"]
    slopes = []
    for direction in (+1, -1):
        values = []
        for name in PHASES:
            values.extend(crossing_slopes(time, traces[name], THRESHOLD, direction))
        if not values:
            raise ModelError("no LO edge crosses the switch threshold")
        slopes.append(float(np.mean(values)))
    return tuple(slopes)


def read_edges(folder, raw="edges.raw", names=("tclk", "tstart", "vsupply")):
    values = read_log_values(folder / "run.log", list(names))
    traces = read_traces(folder / raw, [CLOCK] + PHASES)
    rise, fall = edge_times(traces, values["tclk"], values["tstart"], values["vsupply"] / 2)
    return rise, fall, values["tclk"], threshold_slopes(traces)


# mismatch

def rppd_sigma(width, length, models=MODELS):
    """Relative sigma of one rppd resistor from the kit's sheet, width and length mismatch coefficients."""
    block = subcircuit((models / "resistors_mod_mismatch.lib").read_text(), "rppd", "resistors_mod_mismatch.lib")
    found = {}
    for name in ("smm_rsh", "smm_w", "smm_l"):
        match = re.search(rf"^\+\s*{name}\s*=\s*([\d.eE+-]+)", block, re.M)
        if not match:
            raise ModelError(f"resistors_mod_mismatch.lib: no rppd {name}")
        found[name] = float(match[1])
    width, length = width * 1e6, length * 1e6
    return float(np.sqrt((found["smm_rsh"] / 100) ** 2 / (width * length) + found["smm_w"] ** 2 / (width**2 * length)
                         + found["smm_l"] ** 2 / (length**2 * width)))


def device_size(netlist, cell, device):
    """Width, length and finger count of a device in a schematic cell."""
    block = subcircuit(Path(netlist).read_text().lower(), cell, netlist)
    match = re.search(rf"^{device}\s.*?\bw=([\d.]+)u\s+l=([\d.]+)u(?:\s+ng=(\d+))?", block, re.M)
    if not match:
        raise ModelError(f"{netlist}: no device {device} in {cell}")
    return float(match[1]) * 1e-6, float(match[2]) * 1e-6, int(match[3] or 1)


def read_sampled(path=SAMPLED):
    """Sampled and predicted edge sigma by corner, from the last recorded `make edges`."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error}") from None
    if not lines or not lines[0].startswith("#"):
        raise ModelError(f"{path}: no generator line")
    found = {}
    for row in csv.DictReader(line for line in lines[1:] if line.strip()):
        try:
            found[row["corner"]] = (float(row["sampled_ps"]), float(row["predicted_ps"]))
        except (KeyError, TypeError, ValueError):
            raise ModelError(f"{path}: unparsed row {row}") from None
    if not found:
        raise ModelError(f"{path}: no rows")
    return found


def edge_scale(sampled, corner):
    """Factor on the predicted edge spread where the recorded sample spread exceeds it, never under one.

    A corner without a record takes the largest factor recorded at the others.
    """
    ratios = {name: sampled_ps / predicted_ps for name, (sampled_ps, predicted_ps) in sampled.items()}
    return max(1.0, ratios.get(corner, max(ratios.values())))


@dataclass
class Spreads:
    edge_rows: np.ndarray
    switch: np.ndarray
    lnta_unit: np.ndarray
    tia: np.ndarray
    combiner: dict


def spreads(terms, scale, switch_length, netlist, lnta_terms, tia_terms, models=MODELS):
    """Every mismatch term that the draws carry, each as the response to one standard normal draw.

    Ring and LO driver devices: the per-device edge terms, the length drawn per finger as the drawn
    core draws it, times scale. Switch threshold: a group of n units per side, true and inverted
    averaged, against the LO slope, with each unit's length drawn per finger through switch_length
    (the threshold shift per metre of length).
    LNTA unit and TIA: the perturbed devices of one unit (lnta_terms, tia_terms), the TIA's two
    feedback resistors added. The LNTA unit's terms are doubled from group A's response, which
    holds two units. Combiner: a string of rppd units on each side, averaged over the two sides.
    """
    kit = coefficients(models)
    width, length, count = device_size(netlist, "switch_phase", "xap1")
    unit = np.hypot(sigma(kit["nmos", "delvto"], "delvto", width, length, 1), switch_length * kit["nmos", "dl"] / np.sqrt(count))
    switch = np.array([unit / np.sqrt(2 * units) for units in GROUP_UNITS])
    rows = np.array([[term.slope[0], term.slope[1], term.spread * scale] for term in terms])
    feedback = rppd_sigma(*device_size(netlist, "tia", "xrfp")[:2], models) / np.sqrt(2)
    tia = np.append(np.asarray(tia_terms, dtype=complex), feedback)
    string_unit = rppd_sigma(*device_size(netlist, "combiner", "xrit0p_1")[:2], models)
    combiner = {weight: string_unit / np.sqrt(units) / np.sqrt(2) for weight, units in STRING_UNITS.items()}
    return Spreads(rows, switch, 2 * np.asarray(lnta_terms, dtype=complex), tia, combiner)


SOURCES = ("ring and LO driver devices", "switch thresholds", "LNTA units", "TIA units", "combiner input resistors")
STEPS = {"delvto": 0.01, "factuo": 0.05, "l": 10e-9}

# the unit whose devices are moved, and what each deck measures after every move
UNITS = {
    "lnta": ("lnta_ac.sp", "lnta_unit", "xdut.xa1", "ac lin 1 $&fref $&fref\nlet unit = (i(vmap)-i(vman))/v(emf)"),
    "tia": ("tia_ac.sp", "ota", "xdut.xamp", "ac lin 1 13.56meg 13.56meg\nlet unit = v(outp)-v(outn)"),
}


def mos_devices(netlist, cell):
    block = subcircuit(Path(netlist).read_text().lower(), cell, netlist)
    return re.findall(r"^(x\w+)\s.*\bsg13_lv_(nmos|pmos)\b", block, re.M)


def unit_deck(bench, header, netlist, instance, measure, devices):
    """The block deck with its own control: the nominal response, then one run for each moved parameter."""
    head = compose(bench, header, netlist).split(".control")[0]
    lines = [head, ".control", measure, "let re_0 = real(unit)", "let im_0 = imag(unit)", "print re_0 im_0"]
    index = 0
    for device, kind in devices:
        path = f"@n.{instance}.{device}.nsg13_lv_{kind}"
        for name in ("w", "l", "mult"):
            lines += [f"let size = {path}[{name}]", f'echo "{name}_{device} = $&size"']
        for parameter, step in STEPS.items():
            index += 1
            lines += [f"let value = {path}[{parameter}]", f'set base = "$&value"', f"let value = value + {step}", f"alter {path}[{parameter}] = $&value",
                      measure, f"let re_{index} = real(unit)", f"let im_{index} = imag(unit)", f"print re_{index} im_{index}",
                      f"alter {path}[{parameter}] = $base"]
    return "\n".join(lines + [".endc", ".end", ""])


def unit_sensitivities(folder, header, netlist, block, models=MODELS):
    """Relative change of the unit's response per sigma of each device parameter, as complex numbers."""
    bench, cell, instance, measure = UNITS[block]
    devices = mos_devices(netlist, cell)
    simulate(folder, f"{block} unit sensitivity", unit_deck(bench, header, netlist, instance, measure, devices))
    count = len(devices) * len(STEPS)
    names = [f"{part}_{index}" for index in range(count + 1) for part in ("re", "im")]
    names += [f"{size}_{device}" for device, _ in devices for size in ("w", "l", "mult")]
    values = read_log_values(folder / "run.log", names)
    nominal = complex(values["re_0"], values["im_0"])
    kit = coefficients(models)
    terms, index = [], 0
    for device, kind in devices:
        size = [values[f"{name}_{device}"] for name in ("w", "l", "mult")]
        for parameter, step in STEPS.items():
            index += 1
            moved = complex(values[f"re_{index}"], values[f"im_{index}"])
            spread = sigma(kit[kind, "dl" if parameter == "l" else parameter], parameter, *size)
            terms.append((moved / nominal - 1) / step * spread)
    return np.array(terms)


def draw(blocks, spread, seeds, generator, enabled=SOURCES):
    """Per-seed groups, paths and slot starts, with only the enabled mismatch sources moved."""
    rise = np.tile(blocks.rise, (seeds, 1))
    fall = np.tile(blocks.fall, (seeds, 1))
    if SOURCES[0] in enabled:
        moves = generator.standard_normal((seeds, 8, len(spread.edge_rows))) * spread.edge_rows[:, 2]
        rise = rise + moves @ spread.edge_rows[:, 0]
        fall = fall + moves @ spread.edge_rows[:, 1]
    slots = np.arange(8) * blocks.step
    rise, fall = rise + slots, fall + slots + blocks.step
    rise, fall = rise[:, None, :].repeat(3, axis=1), fall[:, None, :].repeat(3, axis=1)
    if SOURCES[1] in enabled:
        threshold = generator.standard_normal((seeds, 3, 8)) * spread.switch[:, None]
        rise = rise + threshold / blocks.slopes[0]
        fall = fall - threshold / blocks.slopes[1]
    starts = slot_starts(rise, fall, blocks.period)

    unit_moves = np.zeros((seeds, 7), dtype=complex)
    if SOURCES[2] in enabled:
        unit_moves = generator.standard_normal((seeds, 7, len(spread.lnta_unit))) @ spread.lnta_unit
    bounds = np.cumsum((0,) + GROUP_UNITS)
    factors = np.stack([1 + unit_moves[:, bounds[index]:bounds[index + 1]].mean(axis=1) for index in range(3)], axis=1)
    groups = {order: blocks.groups[order] * factors for order in HARMONICS}

    tia = np.ones((seeds, 4), dtype=complex)
    if SOURCES[3] in enabled:
        tia = 1 + generator.standard_normal((seeds, 4, len(spread.tia))) @ spread.tia
    nominal = blocks.paths()
    paths = {}
    for name, weights in COMBINER.items():
        strings = np.ones((seeds, 4))
        if SOURCES[4] in enabled:
            scale = np.array([spread.combiner.get(abs(weight), 0.0) for weight in weights])
            strings = 1 + generator.standard_normal((seeds, 4)) * scale
        paths[name] = nominal[name] * tia * strings
    return groups, paths, starts


def monte_carlo(blocks, spread, seeds=SEEDS, seed=1):
    groups, paths, starts = draw(blocks, spread, seeds, np.random.default_rng(seed))
    return {order: worst_rejection(groups, paths, starts, blocks.period, order) for order in (3, 5)}


def ranked(values, rank=RANK):
    """The rank-th best of the values, best being the highest."""
    values = np.sort(np.asarray(values, dtype=float))[::-1]
    if values.size < rank or not np.all(np.isfinite(values)):
        raise ModelError(f"{values.size} finite values, {rank} needed")
    return float(values[rank - 1])


def residual_power(groups, paths, starts, period):
    """Harmonic residual power over the fundamental, HRR3 and HRR5 of I and Q added, for each seed."""
    total = 0.0
    for name in COMBINER:
        wanted = np.abs(response(groups[1], paths[name], starts, period, 1)) ** 2
        for order in (3, 5):
            total = total + np.abs(response(groups[order], paths[name], starts, period, order)) ** 2 / wanted
    return total


def error_budget(blocks, spread, seeds=SEEDS, seed=2):
    """Each source's share of the mean harmonic residual power: the nominal residual and each mismatch source alone."""
    nominal_groups = {order: blocks.groups[order][None] for order in HARMONICS}
    nominal_paths = {name: value[None] for name, value in blocks.paths().items()}
    parts = {"nominal edges and block gains": float(residual_power(nominal_groups, nominal_paths, blocks.starts()[None], blocks.period)[0])}
    for index, source in enumerate(SOURCES):
        groups, paths, starts = draw(blocks, spread, seeds, np.random.default_rng(seed + index), (source,))
        parts[source] = max(float(np.mean(residual_power(groups, paths, starts, blocks.period))) - parts["nominal edges and block gains"], 0.0)
    total = sum(parts.values())
    return {name: value / total for name, value in parts.items()}


# noise

def noise(blocks):
    """DSB noise figure and each source's share of the output noise, the worse of I and Q.

    The LNTA noise and the source's own, referred to the source emf at each odd harmonic of fLO, fold
    to baseband with the staircase's conversion at that harmonic from both sidebands. The TIA noise is
    referred to its input current and the combiner's to its output. The reference is the source noise
    at fLO alone.
    """
    paths = blocks.paths()
    source_density = 4 * BOLTZMANN * (blocks.temperature + 273.15) * SOURCE_OHMS
    worst = None
    for name in COMBINER:
        conversion = {order: response(blocks.groups[order], paths[name], blocks.starts(), blocks.period, order) for order in HARMONICS}
        reference = 2 * abs(conversion[1]) ** 2 * source_density
        shares = {
            "source": reference,
            "LNTA": 2 * abs(conversion[1]) ** 2 * (blocks.lnta_noise[1] ** 2 - source_density),
            "folding from 3, 5, 7 and 9 fLO": sum(2 * abs(conversion[order]) ** 2 * blocks.lnta_noise[order] ** 2 for order in HARMONICS[1:]),
            # the tia deck refers its noise to half the differential current
            "TIA": sum(abs(path * 2) ** 2 for path in paths[name]) * blocks.tia_noise**2,
            "combiner": blocks.combiner_noise[name] ** 2,
        }
        total = sum(shares.values())
        figure = 10 * np.log10(total / reference)
        if worst is None or figure > worst[0]:
            worst = (figure, {key: value / total for key, value in shares.items()}, 20 * np.log10(2 * abs(conversion[1])))
    return worst


# simulation

ERRORS = re.compile(r"(?mi)^\s*error|timestep too small|simulation\(s\) aborted|singular matrix|no convergence")


def compose(bench, header, netlist, first=(), replace_text=()):
    """A run deck from a bench: its title, the corner header, any netlists that must win, the cells, then the body."""
    text = (ROOT / "bench" / bench).read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"(?m)^\.include \.\./circuit/\S+\s*\n", "", body)
    for old, new in replace_text:
        if old not in body:
            raise ModelError(f"bench/{bench}: no '{old.strip()}' to replace")
        body = body.replace(old, new)
    lines = [title, f".include {header}"] + [f".include {path}" for path in first] + [f".include {netlist}", body]
    return "\n".join(lines)


def simulate(folder, name, deck):
    """Runs one deck. Its notes and warnings go to run.err, because ngspice can write them into the
    middle of a printed line of run.log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as errors:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=errors)
    text = (folder / "run.log").read_text(errors="replace") + (folder / "run.err").read_text(errors="replace")
    if done.returncode != 0 or ERRORS.search(text):
        raise ModelError(f"{folder}/run.log: ngspice failed in the {name} deck")
    return folder


def check_extracted(extracted=EXTRACTED, layout=LAYOUT):
    if not extracted.is_file():
        raise ModelError(f"{extracted} is missing (make extract)")
    if layout.is_file() and extracted.stat().st_mtime < layout.stat().st_mtime:
        raise ModelError(f"{extracted} is older than {layout} (make extract)")
    if not layout.is_file():
        raise ModelError(f"{layout} is missing (make layout extract)")


def run_blocks(folder, header, netlist, corner, temperature):
    """Every block deck of the model at the corner, then the block data and the edge terms."""
    check_extracted()
    simulate(folder / "bias", "bias", compose("bias_op.sp", header, netlist))
    simulate(folder / "lnta", "lnta", compose("lnta_ac.sp", header, netlist))
    simulate(folder / "tia", "tia", compose("tia_ac.sp", header, netlist))
    simulate(folder / "combiner", "combiner", compose("combiner_ac.sp", header, netlist))
    terms = run_edges(folder, header, netlist, schematic=netlist)
    return load_blocks(folder, temperature), terms


RING_NODE = re.compile(r"^xcore\.(q[0-7]|xstage[0-7]_\w+)$")

# the settled state is taken in mid-flight, so the whole clock path keeps its voltages
CLOCK_PATH_NODE = re.compile(r"^(xclock\.\S+|ckp|ckn|xcore\.(clk|clkb|xbus_\w+))$")


def start_lines(voltages):
    """Initial conditions of the ring in its preset state and of the clock path, and a guess for every other core node.

    The retimer and the set lines start from their preset state too and release the ring on the first
    clock edges, since PRESET is low from time zero in the running deck.
    """
    ring = [f"v({name})={value:.4f}" for name, value in sorted(voltages.items()) if RING_NODE.match(name)]
    if len(ring) < 24 or len(ring) % 8:
        raise ModelError(f"{len(ring)} ring nodes in the preset state, three or more a stage expected")
    clock_path = [f"v({name})={value:.5f}" for name, value in sorted(voltages.items()) if CLOCK_PATH_NODE.match(name)]
    if not {"v(ckp)", "v(ckn)", "v(xcore.clk)"} <= {line.split("=")[0] for line in clock_path}:
        raise ModelError("no clock receiver or clock bus nodes in the settled state")
    guess = [f".nodeset v({name})={value:.4f}" for name, value in sorted(voltages.items())
             if name.startswith("xcore.") and not CLOCK_PATH_NODE.match(name) and not RING_NODE.match(name)]
    return guess + [".ic " + " ".join(ring)] + [".ic " + line for line in clock_path]


def settled_state(path):
    """Time and every node voltage at the saved point nearest the middle of the last whole clk high time."""
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        found = {name.lower(): name for name in names}
        if "time" not in found:
            raise ModelError(f"{path}: no time axis")
        time = np.abs(np.asarray(raw.get_trace(found["time"]).get_wave(), dtype=float))
        voltages = {}
        for name in names:
            key = name.lower()
            if key == "time" or "#" in key or key.startswith(("i(", "@")):
                continue
            key = key[2:-1] if key.startswith("v(") and key.endswith(")") else key
            voltages[key] = np.asarray(raw.get_trace(name).get_wave(), dtype=float)
    except ModelError:
        raise
    except Exception as error:
        raise ModelError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from None
    clock = CLOCK[2:-1]
    if clock not in voltages or "vdd" not in voltages:
        raise ModelError(f"{path}: no trace {clock} or vdd")
    level = float(np.median(voltages["vdd"])) / 2
    rises = crossings(time, voltages[clock], level, +1)
    falls = crossings(time, voltages[clock], level, -1)
    whole = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    if not whole:
        raise ModelError(f"{path}: no whole clk high time in the saved window")
    index = int(np.argmin(np.abs(time - sum(whole[-1]) / 2)))
    state = {name: float(trace[index]) for name, trace in voltages.items()}
    if not all(np.isfinite(value) and abs(value) < 10 for value in state.values()):
        raise ModelError(f"{path}: a node voltage lies outside the supply range")
    return float(time[index]), state


def run_edges(folder, header, netlist, schematic=None):
    """The extracted core's edges: the preset state with the clock receiver settled, then the running ring started from it.

    With the schematic named, the running deck then moves each device of the phase cells, all its
    extracted fingers together, and returns the per-device edge terms.
    """
    preset = folder / "edges_preset"
    preset.mkdir(parents=True, exist_ok=True)
    (preset / "edges_start.inc").write_text("")
    simulate(preset, "edges preset", compose("model_edges.sp", header, netlist, first=[EXTRACTED], replace_text=[(".param hold=0", ".param hold=1")]))
    shift, voltages = settled_state(preset / "settle.raw")

    start = "\n".join(start_lines(voltages)) + "\n"
    tshift = (".param tshift=0", f".param tshift={shift:.12e}")
    running = folder / "edges"
    parts = [(running, compose("model_edges.sp", header, netlist, first=[EXTRACTED], replace_text=[tshift]), [])]
    if schematic:
        runs = sensitivity.plan(sensitivity.fingers(schematic, EXTRACTED))
        # the moved runs are shared among parallel decks, since they are most of the model's time; the
        # other decks run one clock period in place of the nominal edges
        for index in range(1, PARTS):
            short = compose("model_edges.sp", header, netlist, first=[EXTRACTED], replace_text=[tshift, ("tran 1p $&tstop 0 2p", "tran 1p $&tclk 0 2p")])
            parts.append((folder / f"edges_part{index}", short, []))
        for index, (_, _, share) in enumerate(parts):
            share.extend(runs[index::PARTS])
    decks = []
    for path, deck, share in parts:
        path.mkdir(parents=True, exist_ok=True)
        (path / "edges_start.inc").write_text(start)
        if share:
            # one ring period from the fifth clock edge is all that the slopes need. every tran opens a
            # new plot, so the stop time is kept as a variable
            lines = ["let tsense = 5*tclk", "print tsense", "let tshort = tsense + 9.5*tclk", 'set tshort = "$&tshort"']
            lines += sensitivity.control_lines(share, "xcore", " ".join([CLOCK] + PHASES), "1p $tshort 0 2p")
            deck = deck.replace(".endc", "\n".join(lines) + "\n.endc", 1)
        decks.append((path, deck, share))
    with ThreadPoolExecutor(len(decks)) as pool:
        list(pool.map(lambda item: simulate(item[0], "edges", item[1]), decks))
    terms, kit = [], coefficients()
    for path, _, share in decks:
        # ngspice keeps the first definition, so the extracted core must be the one it reports keeping
        if not re.search(r"(?i)redefinition of \.subckt lo_core", (path / "run.err").read_text(errors="replace")):
            raise ModelError(f"{path}/run.err: no sign that the extracted lo_core replaced the schematic")
        if share:
            values = read_log_values(path / "run.log", ["tsense", "vsupply"])
            terms += sensitivity.terms(path, share, values["tsense"], values["vsupply"], kit)
    return terms


SWITCH_DECK = """* switch threshold against length
.include {header}
vgate gate 0 {threshold}
vsource source 0 0.3
vdrain drain 0 0.32
xswitch drain gate source 0 sg13_lv_nmos w={width} l={length}
.control
set num_threads=1
* every op opens a new plot, so the currents are kept as variables
op
let current = i(vdrain)
set current_0 = "$&current"
let value = @n.xswitch.nsg13_lv_nmos[delvto]
set base = "$&value"
let value = value + 0.01
alter @n.xswitch.nsg13_lv_nmos[delvto] = $&value
op
let current = i(vdrain)
set current_1 = "$&current"
alter @n.xswitch.nsg13_lv_nmos[delvto] = $base
let value = @n.xswitch.nsg13_lv_nmos[l]
let value = value + 10e-9
alter @n.xswitch.nsg13_lv_nmos[l] = $&value
op
let current = i(vdrain)
let switch_volts_per_metre = 0.01 * (current - $current_0) / ($current_1 - $current_0) / 10e-9
print switch_volts_per_metre
.endc
.end
"""


def switch_length(folder, header, netlist):
    """Threshold shift of one switch finger per metre of length, from its current at the switch threshold
    with a small drain-source voltage, against the current shift of a known threshold step."""
    width, length, count = device_size(netlist, "switch_phase", "xap1")
    deck = SWITCH_DECK.format(header=header, threshold=THRESHOLD, width=f"{width / count * 1e6:.4g}u", length=f"{length * 1e6:.4g}u")
    simulate(folder / "switch", "switch length", deck)
    return read_log_values(folder / "switch/run.log", ["switch_volts_per_metre"])["switch_volts_per_metre"]


def load_blocks(folder, temperature):
    read_log_values(folder / "bias/run.log", BIAS_NAMES)
    groups, lnta_noise = read_lnta(folder / "lnta/run.log")
    tia_zt, tia_noise = read_tia(folder / "tia/run.log")
    combiner, combiner_noise = read_combiner(folder / "combiner/run.log")
    rise, fall, step, slopes = read_edges(folder / "edges")
    return Blocks(groups, tia_zt, tia_noise, combiner, combiner_noise, lnta_noise, rise, fall, step, slopes, temperature)


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def environment():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("no model header or netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
    return Path(header), Path(netlist), Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()


def budget_figures(blocks, spread):
    seeds = monte_carlo(blocks, spread)
    paths = blocks.paths()
    figures = {
        "hrr3_997_db": ranked(seeds[3]),
        "hrr5_997_db": ranked(seeds[5]),
        "hrr3_median_db": float(np.median(seeds[3])),
        "hrr5_median_db": float(np.median(seeds[5])),
    }
    nf, noise_shares, gain = noise(blocks)
    figures["nf_db"] = float(nf)
    for order in (3, 5):
        figures[f"hrr{order}_nominal_db"] = float(worst_rejection(blocks.groups, paths, blocks.starts(), blocks.period, order))
    figures["gain_db"] = float(gain)
    return figures, seeds, noise_shares


def command_model(arguments):
    header, netlist, folder = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    blocks, terms = run_blocks(folder, header, netlist, corner, temperature)
    for line in sensitivity.report(terms):
        print(line)
    sensitivity.write_table(terms, folder / "sensitivity.csv")
    predicted = sensitivity.predicted(terms)
    scale = edge_scale(read_sampled(), corner)
    lnta_terms = unit_sensitivities(folder / "lnta_unit", header, netlist, "lnta")
    tia_terms = unit_sensitivities(folder / "tia_unit", header, netlist, "tia")
    spread = spreads(terms, scale, switch_length(folder, header, netlist), netlist, lnta_terms, tia_terms)
    figures, seeds, noise_shares = budget_figures(blocks, spread)
    figures.update(edge_sigma_ps=predicted * 1e12, edge_sigma_merged_ps=sensitivity.predicted(terms, merged=True) * 1e12, edge_scale=scale)
    errors = error_budget(blocks, spread)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    report = dict(figures, corner=corner,
                  seeds={"hrr3_db": [round(float(value), 4) for value in seeds[3]], "hrr5_db": [round(float(value), 4) for value in seeds[5]]},
                  error_budget=errors, noise_budget=noise_shares,
                  edges={"rise_ps": list(blocks.rise * 1e12), "fall_ps": list(blocks.fall * 1e12)},
                  spreads={"switch_threshold_v": list(spread.switch), "lnta_unit_rms": float(np.sqrt(np.sum(np.abs(spread.lnta_unit) ** 2))),
                           "tia_rms": float(np.sqrt(np.sum(np.abs(spread.tia) ** 2))),
                           "combiner": {str(key): value for key, value in spread.combiner.items()}})
    (folder / "model.json").write_text(json.dumps(report, indent=1))
    print(f"model: {cpu_minutes():.2f} CPU minutes in simulations")
    return 0


# agreement at one mismatch seed

RECEIVER_NODES = [name.replace("xcore", "xdut.xcore") for name in [CLOCK] + PHASES]


def receiver_deck(bench, header, netlist):
    """A whole-receiver deck: the rig with the top cell inlined, so that no deck copy of a block is read."""
    top = (ROOT / "circuit/moulin_rx.sp").read_text()
    top = re.sub(r"(?m)^\.include \S+\s*\n", "", top)
    rig = (ROOT / "bench/receiver_rig.inc").read_text()
    rig = rig.replace(".include ../circuit/moulin_rx.sp", top).replace(".include receiver_nodeset.inc", f".include {ROOT / 'bench/receiver_nodeset.inc'}")
    rig = rig.replace("$ROOT", str(ROOT))
    text = (ROOT / "bench" / bench).read_text()
    title, body = text.split("\n", 1)
    inside = re.findall(r"(?m)^iin\d .*$", body)
    if inside:
        # the co-simulated logic cannot run a second analysis after the operating point, and RSTN
        # low holds PRESET without it, so the .ac deck drops the logic and holds its output high
        body = re.sub(r"(?m)^iin\d .*\n", "", body)
        rig = re.sub(r"(?m)^(\.model ctrl_|actrl).*\n", "", rig)
        inside.append("vpreset_logic PRESET_L VSS {vdd}")
        rig = rig.replace(".ends moulin_rx", "\n".join(inside) + "\n.ends moulin_rx")
    body = body.replace(".include receiver_rig.inc", rig)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def nominal_header(header, path):
    """The corner header with the kit's libraries taken without mismatch."""
    text = Path(header).read_text()
    nominal, count = re.subn(r"(?m)^(\.lib \S+ \w+?)_mismatch\s*$", r"\1", text)
    if not count:
        raise ModelError(f"{header}: no mismatch library to take out")
    Path(path).write_text(nominal)
    return Path(path)


def receiver_edges(folder, raw, step, start, clock_level):
    traces = read_traces(folder / raw, RECEIVER_NODES)
    renamed = {"time": traces["time"]}
    renamed.update({local: traces[name] for local, name in zip([CLOCK] + PHASES, RECEIVER_NODES)})
    return edge_times(renamed, step, start, clock_level), threshold_slopes(renamed)


def read_receiver_paths(log):
    """Path gains of the four TIAs to I and Q from the whole receiver's .ac, per unit of TIA input current."""
    names = [f"{name}_{part}_t{index}" for name in COMBINER for index in range(4) for part in ("re", "im")]
    values = read_log_values(log, names)
    return {name: np.array([complex(values[f"{name}_re_t{index}"], values[f"{name}_im_t{index}"]) for index in range(4)]) for name in COMBINER}


def command_agreement(arguments):
    """Windows A and B of the whole receiver at the row's seed, and the model fed with that seed's own draws.

    The seed's LO edges are read from the channel run's own LO nodes over window A. A separate short
    transient of the whole receiver at the same seed gave the same seed-to-seed edge differences within
    0.25 ps, but moved every edge by up to 1.2 ps against the channel run, because the 20 ps step cap
    places other time points around the edges, so no second deck is used for them.
    """
    header, netlist, folder = environment()

    # the whole receiver simulates the lo_core schematic, which draws once per device, so its predicted
    # sigma takes the merged spreads of the drawn core's per-device terms
    nominal = nominal_header(header, folder / "nominal_header.spice")
    check_extracted()
    predicted = sensitivity.predicted(run_edges(folder / "sensitivity", nominal, netlist, schematic=netlist), merged=True)

    # seed's own lnta and path gains, both from decks in the top cell's instance order
    simulate(folder / "lnta", "lnta", compose("lnta_ac.sp", header, netlist))
    groups, _ = read_lnta(folder / "lnta/run.log")
    simulate(folder / "paths", "receiver paths", receiver_deck("agreement_ac.sp", header, netlist))
    seed_paths = read_receiver_paths(folder / "paths/run.log")

    # in the preset state the LNTA loads three of the four TIAs through the phase-0 switches, so the
    # seed's path gains are taken against the same deck without mismatch and applied to the block paths
    simulate(folder / "paths_nominal", "receiver paths without mismatch", receiver_deck("agreement_ac.sp", nominal, netlist))
    nominal_paths = read_receiver_paths(folder / "paths_nominal/run.log")
    simulate(folder / "tia", "tia", compose("tia_ac.sp", nominal, netlist))
    simulate(folder / "combiner", "combiner", compose("combiner_ac.sp", nominal, netlist))
    tia_zt, _ = read_tia(folder / "tia/run.log")
    combiner, _ = read_combiner(folder / "combiner/run.log")
    block_paths = {name: tia_zt / 2 * np.asarray(combiner[name], dtype=complex) for name in COMBINER}
    paths = {}
    for name in COMBINER:
        used = np.abs(block_paths[name]) > 0
        paths[name] = np.where(used, block_paths[name] * seed_paths[name] / np.where(used, nominal_paths[name], 1), 0)
    extra = cpu_minutes()

    # channel windows a and b
    simulate(folder / "channel", "channel", receiver_deck("agreement.sp", header, netlist))
    stimulus = Stimulus.from_log(folder / "channel/run.log", "ab")
    traces = read_traces(folder / "channel/agreement.raw", [name for pair in OUTPUTS.values() for name in pair])
    channel = {name: measure_channel(traces["time"], differential(traces, name), stimulus) for name in OUTPUTS}
    step = 1 / (8 * stimulus.flo)
    supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    (rise, fall), _ = receiver_edges(folder / "channel", "agreement_lo.raw", step, stimulus.t_a, supply / 2)

    starts = slot_starts(step * np.arange(8) + rise, step * np.arange(1, 9) + fall, 8 * step)
    model = {name: {order: float(rejection(groups, paths[name], starts, 8 * step, order)) for order in (3, 5)} for name in COMBINER}

    errors = np.concatenate([rise - rise.mean(), fall - fall.mean()])
    measured = float(np.sqrt(np.mean(errors**2)))
    figures = {
        "hrr3_db": min(channel[name]["hrr3_db"] for name in OUTPUTS),
        "hrr5_db": min(channel[name]["hrr5_db"] for name in OUTPUTS),
        "hrr3_error_db": max(abs(model[name][3] - channel[name]["hrr3_db"]) for name in OUTPUTS),
        "hrr5_error_db": max(abs(model[name][5] - channel[name]["hrr5_db"]) for name in OUTPUTS),
        "edge_rms_ps": measured * 1e12,
        "edge_sigma_ps": predicted * 1e12,
        "edge_sigma_error_pct": 100 * (measured / predicted - 1),
        "edge_variance_ratio": (measured / predicted) ** 2,
    }
    for name in OUTPUTS:
        for order in (3, 5):
            figures[f"{name}_hrr{order}_db"] = channel[name][f"hrr{order}_db"]
            figures[f"{name}_hrr{order}_model_db"] = model[name][order]
        figures[f"{name}_floor_dbc"] = channel[name]["floor_dbc"]
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name in OUTPUTS:
        for order in (3, 5):
            if channel[name][f"hrr{order}_bound"]:
                print(f"note: {name} HRR{order} of the channel lies under the floor, so its figure is a bound")
    (folder / "agreement.json").write_text(json.dumps(dict(figures, rise_ps=list(rise * 1e12), fall_ps=list(fall * 1e12)), indent=1))
    print(f"agreement: {extra:.2f} CPU minutes beyond the channel windows, {cpu_minutes():.2f} in all")
    return 0


DELAYS = {"lo0": "20f", "lo1": "20f"}


def command_edge_weights(arguments):
    """Two channel runs, each with one LO net loaded, against the model fed with that run's own edges."""
    header, netlist, folder = environment()
    simulate(folder / "lnta", "lnta", compose("lnta_ac.sp", header, netlist))
    groups, _ = read_lnta(folder / "lnta/run.log")
    simulate(folder / "tia", "tia", compose("tia_ac.sp", header, netlist))
    simulate(folder / "combiner", "combiner", compose("combiner_ac.sp", header, netlist))
    tia_zt, _ = read_tia(folder / "tia/run.log")
    combiner, _ = read_combiner(folder / "combiner/run.log")
    paths = {name: tia_zt / 2 * np.asarray(combiner[name], dtype=complex) for name in COMBINER}

    # the load goes into a copy of the cells, never into circuit/
    cells = Path(netlist).read_text()
    if ".ends lo_core" not in cells:
        raise ModelError(f"{netlist}: no lo_core")
    runs = {}
    for net, load in DELAYS.items():
        run = folder / f"delay_{net}"
        run.mkdir(parents=True, exist_ok=True)
        copy = run / "cells.spice"
        copy.write_text(cells.replace(".ends lo_core", f"cdelay {net} VSS {load}\n.ends lo_core", 1))
        runs[net] = (run, receiver_deck("agreement.sp", header, copy))
    with ThreadPoolExecutor(len(runs)) as pool:
        list(pool.map(lambda item: simulate(item[0], f"channel with {item[1]} loaded", runs[item[1]][1]), [(runs[net][0], net) for net in runs]))

    for net, (run, _) in runs.items():
        stimulus = Stimulus.from_log(run / "run.log", "ab")
        traces = read_traces(run / "agreement.raw", [name for pair in OUTPUTS.values() for name in pair])
        channel = {name: measure_channel(traces["time"], differential(traces, name), stimulus) for name in OUTPUTS}
        step = 1 / (8 * stimulus.flo)
        (rise, fall), _ = receiver_edges(run, "agreement_lo.raw", step, stimulus.t_a, float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2)
        absolute_rise, absolute_fall = step * np.arange(8) + rise, step * np.arange(1, 9) + fall
        starts = slot_starts(absolute_rise, absolute_fall, 8 * step)
        # the rising edges alone, as a voltage-mode view of the switches would bound the slots
        blind = absolute_rise
        print(f"{net} loaded with {DELAYS[net]}: rise {np.round(rise * 1e12, 2)} ps, fall {np.round(fall * 1e12, 2)} ps")
        for name in OUTPUTS:
            for order in (3, 5):
                model = float(rejection(groups, paths[name], starts, 8 * step, order))
                naive = float(rejection(groups, paths[name], blind, 8 * step, order))
                measured = channel[name][f"hrr{order}_db"]
                bound = " (bound)" if channel[name][f"hrr{order}_bound"] else ""
                print(f"{net}_{name}_hrr{order}_db = {measured:.4f}{bound}")
                print(f"{net}_{name}_hrr{order}_model_db = {model:.4f}")
                print(f"{net}_{name}_hrr{order}_rising_edge_model_db = {naive:.4f}")
    print(f"edge weights: {cpu_minutes():.2f} CPU minutes")
    return 0


def command_budget(arguments):
    report = json.loads(Path(arguments.report).read_text())
    for title, key in (("Error budget, share of the harmonic residual power", "error_budget"), ("Noise budget, share of the output noise", "noise_budget")):
        print(f"\n{title} ({report['corner']})\n")
        print("| source | share (%) |\n|---|---|")
        for source, share in sorted(report[key].items(), key=lambda item: -item[1]):
            print(f"| {source} | {100 * share:.1f} |")
    print()
    for name in ("hrr3_997_db", "hrr5_997_db", "hrr3_median_db", "hrr5_median_db", "hrr3_nominal_db", "hrr5_nominal_db", "nf_db", "gain_db"):
        print(f"{name} = {report[name]:.2f}")
    return 0


def command_sensitivity(arguments):
    """The drawn core's per-device edge terms at the corner, and the sigma that they predict."""
    header, netlist, folder = environment()
    check_extracted()
    terms = run_edges(folder, header, netlist, schematic=netlist)
    for line in sensitivity.report(terms):
        print(line)
    sensitivity.write_table(terms, folder / "sensitivity.csv")
    print(f"predicted_rms_ps = {sensitivity.predicted(terms) * 1e12:.4f}")
    print(f"predicted_merged_ps = {sensitivity.predicted(terms, merged=True) * 1e12:.4f}")
    print(f"sensitivity: {cpu_minutes():.2f} CPU minutes")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moulin.model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("model")
    commands.add_parser("agreement")
    commands.add_parser("edge-weights")
    budget = commands.add_parser("budget")
    budget.add_argument("report")
    commands.add_parser("sensitivity")
    arguments = parser.parse_args(argv)
    run = {"model": command_model, "agreement": command_agreement, "budget": command_budget, "sensitivity": command_sensitivity,
           "edge-weights": command_edge_weights}[arguments.command]
    try:
        return run(arguments)
    except (OSError, RawError, ModelError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
