import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from moulin.edges import CLOCK, PHASES, THRESHOLD, crossing_slopes, edge_delays
from moulin.raw import RawError, read_log_values, read_traces

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/models")

# the cells of one phase, whose every device is moved
CELLS = ("ring_flop", "lo_driver")
STAGES = range(1, 8)
STEPS = {"delvto": 0.01, "l": 10e-9, "factuo": 0.05}


def subcircuit(text, cell, source):
    """The lines of subcircuit cell in a netlist's text, from .subckt to .ends."""
    block = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
    if not block:
        raise ValueError(f"{source}: no subcircuit {cell}")
    return block[0]


def phase_devices(netlist):
    """(cell, device, kind) of every sg13_lv MOS in the cells of one phase."""
    text = Path(netlist).read_text().lower()
    devices = []
    for cell in CELLS:
        for name, kind in re.findall(r"^(x\w+)\s.*\bsg13_lv_(nmos|pmos)\b", subcircuit(text, cell, netlist), re.M):
            devices.append((cell, name, kind))
    return devices


def device_path(stage, cell, device, kind):
    instance = {"ring_flop": f"xstage{stage}", "lo_driver": f"xdriver{stage}"}[cell]
    return f"@n.xcore.{instance}.{device}.nsg13_lv_{kind}"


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


def runs(devices, parameters=tuple(STEPS), stages=STAGES):
    """Perturbation runs. Each moves one parameter of up to seven devices, each in its own stage."""
    plan = []
    for parameter in parameters:
        for first in range(0, len(devices), len(stages)):
            plan.append((parameter, list(zip(stages, devices[first:first + len(stages)]))))
    return plan


def deck(header, netlist, probes, plan, tran, clock=ROOT / "circuit/clock_rx.sp"):
    """The edges testbench with its own control block: a nominal run, then each perturbation run."""
    body = (ROOT / "bench/edges.sp").read_text()
    body = body.split(".control")[0].split("\n", 1)[1]
    body = body.replace(".include ../circuit/clock_rx.sp", f".include {clock}")
    body = body.replace(".include ../circuit/lo_core.sp", f".include {netlist}")
    lines = ["* edges: sensitivity of each lo edge to the mismatch parameters of single devices", f".include {header}", body,
             ".control", "set num_threads=1", "tran " + tran, f"write nominal.raw {probes}", "print tclk tstart vsupply"]
    for stage, cell, device, kind in sorted({(stage, *item) for _, moved in plan for stage, item in moved}):
        path = device_path(stage, cell, device, kind)
        for name in ("w", "l", "mult"):
            lines.append(f"let size = {path}[{name}]")
            lines.append(f'echo "{name}_{stage}_{device} = $&size"')
    # values are kept as variables because every run opens a new plot
    for index, (parameter, moved) in enumerate(plan):
        for stage, (cell, device, kind) in moved:
            path = device_path(stage, cell, device, kind)
            lines += [f"let value = {path}[{parameter}]", f'set base_{index}_{stage} = "$&value"',
                      f"let value = value + {STEPS[parameter]}", f"alter {path}[{parameter}] = $&value"]
        lines += ["tran " + tran, f"write moved_{index}.raw {probes}"]
        for stage, (cell, device, kind) in moved:
            lines.append(f"alter {device_path(stage, cell, device, kind)}[{parameter}] = $base_{index}_{stage}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, header, netlist, plan, jobs, tran, clock):
    """Runs the plan in up to jobs ngspice processes, each with the nominal run first."""
    probes = " ".join([CLOCK] + PHASES)
    shares = [plan[index::jobs] for index in range(min(jobs, len(plan)))]

    def one(share_index):
        work = folder / f"part{share_index}"
        work.mkdir(parents=True, exist_ok=True)
        (work / "run.sp").write_text(deck(header, netlist, probes, shares[share_index], tran, clock))
        with open(work / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
        text = (work / "run.log").read_text(errors="replace")
        if done.returncode != 0 or re.search(r"(?mi)^\s*error|timestep too small|simulation\(s\) aborted", text):
            raise RuntimeError(f"{work}/run.log: ngspice failed")
        return work

    with ThreadPoolExecutor(len(shares)) as pool:
        folders = list(pool.map(one, range(len(shares))))
    return list(zip(folders, shares))


def delays(folder, name, values):
    traces = read_traces(folder / name, [CLOCK] + PHASES)
    phases = [traces[probe] for probe in PHASES]
    return edge_delays(traces["time"], traces[CLOCK], phases, THRESHOLD, values["tstart"], values["vsupply"] / 2)[:2]


def predict(parts, kit):
    """Edge shift of its own stage per unit of each parameter, and each device's share of the edge variance."""
    rows = []
    for folder, share in parts:
        values = read_log_values(folder / "run.log", ["tstart", "vsupply"])
        nominal = np.array(delays(folder, "nominal.raw", values))
        for index, (parameter, moved) in enumerate(share):
            # stage 0 is never moved, and its shift, common to every stage, is taken off
            change = np.array(delays(folder, f"moved_{index}.raw", values)) - nominal
            change = (change - change[:, :1]).ravel()
            for stage, (cell, device, kind) in moved:
                names = [f"{size}_{stage}_{device}" for size in ("w", "l", "mult")]
                size = read_log_values(folder / "run.log", names)
                spread = sigma(kit[kind, "dl" if parameter == "l" else parameter], parameter, *(size[name] for name in names))
                slope = np.array([change[stage], change[8 + stage]]) / STEPS[parameter]
                rows.append((cell, device, parameter, slope, spread))
    return rows


def switch_term(folder, netlist, kit):
    """Commutation shift from the threshold mismatch of a group of two switch units, against the lo slope."""
    block = subcircuit(Path(netlist).read_text().lower(), "switch_phase", netlist)
    unit = re.search(r"^x\w+\s.*\bsg13_lv_nmos\s+w=([\d.]+)u\s+l=([\d.]+)u", block, re.M)
    if not unit:
        raise ValueError(f"{netlist}: no switch unit in switch_phase")
    spread = sigma(kit["nmos", "delvto"], "delvto", float(unit[1]) * 1e-6, float(unit[2]) * 1e-6, 1) / np.sqrt(2)
    traces = read_traces(folder / "nominal.raw", PHASES)
    time, value = traces["time"], traces[PHASES[1]]
    slopes = []
    for direction in (+1, -1):
        slopes.append(np.mean(crossing_slopes(time, value, THRESHOLD, direction)))
    for name, slope in zip(("rise", "fall"), slopes):
        print(f"lo {name} slope at the switch threshold {slope * 1e-9:.1f} mV/ps, a two-unit group shifts {spread / slope * 1e12:.3f} ps")


def write_table(rows, path):
    """One line a device parameter: slopes of its own stage's rise and fall in s per unit, and its sigma."""
    lines = ["cell,device,parameter,rise_slope,fall_slope,sigma"]
    lines += [f"{cell},{device},{parameter},{slope[0]:.6e},{slope[1]:.6e},{spread:.6e}" for cell, device, parameter, slope, spread in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def report(rows):
    variance = np.zeros(2)
    shares = {}
    for cell, device, parameter, slope, spread in rows:
        part = (slope * spread) ** 2
        variance += part
        shares[f"{device}_{parameter}"] = part
        unit = {"delvto": "ps/mV", "l": "ps/nm", "factuo": "ps/%"}[parameter]
        scale = {"delvto": 1e-3, "l": 1e-9, "factuo": 1e-2}[parameter]
        print(f"{cell} {device} {parameter}: rise {slope[0] * scale * 1e12:+.4f}, fall {slope[1] * scale * 1e12:+.4f} {unit}, "
              f"sigma {spread:.3g}, rise {abs(slope[0]) * spread * 1e12:.3f} ps, fall {abs(slope[1]) * spread * 1e12:.3f} ps")
    # the sampled errors are taken less their common offsets, which removes one eighth of the variance
    rms = np.sqrt(np.mean(variance) * 7 / 8)
    total = variance.sum()
    for name, part in sorted(shares.items(), key=lambda item: -item[1].sum())[:6]:
        print(f"contributor {name}: {100 * part.sum() / total:.1f} % of the variance")
    print(f"predicted_rise_ps = {np.sqrt(variance[0] * 7 / 8) * 1e12:.4f}")
    print(f"predicted_fall_ps = {np.sqrt(variance[1] * 7 / 8) * 1e12:.4f}")
    print(f"predicted_rms_ps = {rms * 1e12:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moulin.sensitivity")
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("EDGE_JOBS", "3")))
    parser.add_argument("--tran", default="1p $&tstop 0 2p")
    parser.add_argument("--parameters", nargs="+", choices=list(STEPS), default=list(STEPS))
    parser.add_argument("--kind", choices=("nmos", "pmos"), help="move only devices of this kind")
    parser.add_argument("--clock", type=Path, default=ROOT / "circuit/clock_rx.sp", help="clock receiver netlist")
    arguments = parser.parse_args(argv)
    if not arguments.header or not arguments.netlist:
        print("error: no model header or netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)", file=sys.stderr)
        return 1

    try:
        devices = [device for device in phase_devices(arguments.netlist) if arguments.kind in (None, device[2])]
        kit = coefficients()
        parts = simulate(arguments.folder.resolve(), arguments.header, arguments.netlist, runs(devices, arguments.parameters), arguments.jobs, arguments.tran,
                         arguments.clock.resolve())
        rows = predict(parts, kit)
        report(rows)
        write_table(rows, arguments.folder / "sensitivity.csv")
        switch_term(parts[0][0], arguments.netlist, kit)
    except (OSError, RawError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
