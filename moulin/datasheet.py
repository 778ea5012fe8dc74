import argparse
import csv
import fnmatch
import hashlib
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIGS = ("moulin_rx", "lo_core")
HEADER = ["row", "where", "value", "unit", "netlist"]
SOURCES = {"schematic": "schematic", "layout": "extracted layout", "configured": "extracted layout", "model": "model"}
MODEL_KEYS = ("hrr3_997_db", "hrr5_997_db", "hrr3_median_db", "hrr5_median_db", "nf_db", "hrr3_nominal_db",
              "hrr5_nominal_db", "edge_sigma_ps", "edge_sigma_merged_ps", "edge_scale", "seeds", "error_budget", "noise_budget")
SEED_KEYS = ("hrr3_db", "hrr5_db")
TUNING_MHZ = (300.0, 433.92, 450.0)

# device area rules, um
DIFFUSION = 0.5
OVERHEAD = 2.5
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
BODY_MODELS = ("rppd", "rhigh", "cap_cmim")
# bench wire-load models stand for routing, which the overhead factor already holds
NO_AREA = ("cparasitic",)

# supply current at tt by block: the block benches that the model bench runs, and the schematic
# start-up bench for the clock circuits, each read from the sign-off run's own logs
BLOCK_CURRENTS = [
    ("lnta", "seven slices, CG gate replica and inverter bias", "model/tt/lnta/run.log", "idd_ma", 1, "bench/lnta_ac.sp"),
    ("clock_rx and lo_core", "clock receiver, clock bus, ring, LO inverters and switches",
     "startup/tt_release_0.0/run.log", "supply_ma", 1, "bench/startup.sp"),
    ("tia (4)", "four TIAs", "model/tt/tia/run.log", "supply_ma", 4, "bench/tia_ac.sp"),
    ("combiner", "7:5:7 network and two summing amplifiers", "model/tt/combiner/run.log", "supply_ma", 1, "bench/combiner_ac.sp"),
    ("bias", "IBIAS mirrors, constant-gm reference and dividers", "model/tt/bias/run.log", "idd_ma", 1, "bench/bias_op.sp"),
]


def block_currents(spec):
    """(block, contents, current in mA, bench) at tt from the run's logs under spec."""
    found = []
    for block, contents, log, name, count, bench in BLOCK_CURRENTS:
        path = spec / log
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file; the block currents need the sign-off run's model and startup benches")
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", path.read_text(errors="replace"))
        if not match:
            raise DatasheetError(f"{path}: no line '{name} = number'")
        current = float(match[1])
        if not math.isfinite(current) or current <= 0:
            raise DatasheetError(f"{path}: {name} = {match[1]} is not a positive current")
        found.append((block, contents, count * abs(current), bench))
    return found


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0]


# run results

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run the sign-off first")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: first line must be {','.join(HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not row or not where or not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: empty row or place, or a value that is not finite")
        if netlist not in SOURCES:
            raise DatasheetError(f"{path}:{number}: unknown netlist {netlist!r}")
        values.append(Value(row, where, value, unit, netlist))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_printed(path):
    """'name = number' lines of a run or post log, every value under each name"""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    printed = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                printed.setdefault(match[1], []).append(float(match[2]))
            except ValueError:
                raise DatasheetError(f"{path}: {line!r} is not a number") from None
    return printed


def printed_one(printed, name, path):
    if len(printed.get(name, [])) != 1:
        raise DatasheetError(f"{path}: expected exactly one '{name} = number' line")
    return printed[name][0]


def read_model_corner(folder):
    """The model's output at one corner, or the error with which its command stopped there."""
    folder = Path(folder)
    if (folder / "model.json").is_file():
        return read_model(folder / "model.json")
    log = folder / "command.log"
    errors = re.findall(r"(?m)^error: (.+)$", log.read_text(errors="replace")) if log.is_file() else []
    if not errors:
        raise DatasheetError(f"{folder / 'model.json'}: no such file, and no error in {log}; the model bench has not run at this corner")
    return {"error": errors[-1]}


def read_model(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; the model bench has not run at this corner")
    try:
        model = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    missing = [key for key in MODEL_KEYS if key not in model]
    if missing:
        raise DatasheetError(f"{path}: missing key {', '.join(missing)}")
    for key in SEED_KEYS:
        seeds = model["seeds"].get(key) if isinstance(model["seeds"], dict) else None
        if not isinstance(seeds, list) or len(seeds) != 1000:
            raise DatasheetError(f"{path}: seeds.{key} must hold 1000 values")
    for key in ("error_budget", "noise_budget"):
        if not isinstance(model[key], dict) or not model[key]:
            raise DatasheetError(f"{path}: {key} must map each source to its share")
    return model


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run the sign-off first")
    return json.loads(path.read_text())


# project files

def read_limits(path):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    return limits.get("corner", []), limits.get("spec", [])


def read_config_specs(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle).get("spec", [])


def read_pending(path):
    pending = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


def pending_reason(pending, config, row):
    for key, reason in pending.items():
        if fnmatch.fnmatchcase(f"{config}:spec:{row}", key):
            return reason
    return None


def has_bench(config_path, name):
    with open(config_path, "rb") as handle:
        return any(bench.get("name") == name for bench in tomllib.load(handle).get("bench", []))


def readme_table(path, heading):
    lines = Path(path).read_text().splitlines()
    try:
        start = lines.index(f"## {heading}") + 1
    except ValueError:
        raise DatasheetError(f"{path}: no '## {heading}' section") from None
    table = []
    for line in lines[start:]:
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    if len(table) < 3:
        raise DatasheetError(f"{path}: the {heading} section holds no table")
    return table


def run_label(build, report):
    """commit of the clone that holds the run, with the inputs that differ from the run's own"""
    try:
        root = Path(subprocess.run(["git", "rev-parse", "--show-toplevel"], cwd=build, check=True,
                                   capture_output=True, text=True).stdout.strip())
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                                capture_output=True, text=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError):
        raise DatasheetError(f"{build}: not inside a git clone, so the run's commit is unknown") from None
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = (root / name).resolve()
        if path.is_relative_to(root / "build") or path.relative_to(root).as_posix() in changed:
            continue
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(path.relative_to(root).as_posix())
    return commit, changed


# figures

def worst(values, low=None, high=None):
    """the value with the least margin to the row's bounds"""
    if not values:
        raise DatasheetError("no values to pick from")
    if low is None and high is None:
        raise DatasheetError("a row without a bound has no worst value")

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value.value - low)
        if high is not None:
            margins.append(high - value.value)
        return min(margins)

    return min(values, key=margin)


def meets(value, low=None, high=None):
    return (low is None or value >= low) and (high is None or value <= high)


def figure(value):
    text = f"{value:.4g}"
    return text if "e" not in text else f"{value:.3e}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if low is not None and high is not None:
        return f"{figure(low)} to {figure(high)}{unit}"
    return f"≥ {figure(low)}{unit}" if low is not None else f"≤ {figure(high)}{unit}"


COMMAND_SOURCES = {"ctrl_bench": "logic testbench (Icarus)", "ctrl_flow": "OpenROAD flow"}


def source_of(spec, values):
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    return ", ".join(sorted({SOURCES[value.netlist] for value in values}))


def model_values(specs, values, models):
    """Values of the model rows at the corners where the model ran, for rows that the run left without any.

    A row whose bench stops at one corner gets no value in values.csv at all, so its other corners come
    from the bench's own model.json.
    """
    added = []
    for spec in specs:
        bench, _, key = spec["figure"].partition(".")
        if bench != "model" or any(value.row == spec["name"] for value in values):
            continue
        for corner, model in models.items():
            if spec.get("corners") and corner not in spec["corners"]:
                continue
            if "error" not in model and key in model:
                added.append(Value(spec["name"], corner, float(model[key]), spec.get("unit", ""), "model"))
    return added


# device area

def read_netlist(path, found=None):
    """subcircuits of a SPICE file and of the files that it includes"""
    path = Path(path)
    found = {} if found is None else found
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_netlist(path.parent / words[1].strip("'\""), found)
        elif keyword == ".subckt":
            current = found.setdefault(words[1], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise DatasheetError(f"{path}: {words[0]} names no model or subcircuit")
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = value
            current.append((words[0], nodes[-1], parameters))
        elif current is not None and keyword[0] not in ".a":
            raise DatasheetError(f"{path}: {words[0]} is not a kit device or subcircuit instance")
    return found


def length(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise DatasheetError(f"cannot read {text!r} as a size")
    return float(match[1]) * scale.get(match[2], 1.0) * 1e6


def device_area(model, parameters):
    """footprint of one kit device in um2, without overhead"""
    count = int(parameters.get("m", "1"))
    if model in NO_AREA:
        return 0.0
    try:
        width, size = length(parameters["w"]), length(parameters["l"])
    except KeyError:
        raise DatasheetError(f"{model}: w and l are needed for its area") from None
    if model in MOS_MODELS:
        fingers = int(parameters.get("ng", "1"))
        return count * width * (size + DIFFUSION * (fingers + 1) / fingers)
    if model in BODY_MODELS:
        return count * width * size
    raise DatasheetError(f"{model}: no area rule")


def cell_area(subcircuits, name, known=None):
    known = {} if known is None else known
    if name not in known:
        total = 0.0
        for instance, model, parameters in subcircuits[name]:
            if model in subcircuits:
                total += int(parameters.get("m", "1")) * cell_area(subcircuits, model, known)
            else:
                total += device_area(model, parameters)
        known[name] = total
    return known[name]


def block_areas(netlist, top):
    """device area of each instance of the top cell, in um2, with the top cell's own devices apart"""
    subcircuits = read_netlist(netlist)
    if top not in subcircuits:
        raise DatasheetError(f"{netlist}: no subcircuit {top}")
    areas, counts, own, known = {}, {}, 0.0, {}
    for instance, model, parameters in subcircuits[top]:
        if model in subcircuits:
            areas[model] = areas.get(model, 0.0) + cell_area(subcircuits, model, known)
            counts[model] = counts.get(model, 0) + 1
        else:
            own += device_area(model, parameters)
    areas = {(f"{model} ({counts[model]})" if counts[model] > 1 else model): area for model, area in areas.items()}
    if own:
        areas["top level"] = own
    return areas


# plots

def plot_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "figure.dpi": 100})
    return pyplot


def save(pyplot, drawing, path, caption):
    drawing.text(0.01, 0.01, caption, fontsize=6, color="0.4")
    drawing.savefig(path)
    pyplot.close(drawing)


def plot_tuning(pyplot, gains, path, caption):
    drawing, axes = pyplot.subplots(figsize=(4.2, 2.8))
    drawing.subplots_adjust(bottom=0.22, left=0.14)
    for index, label in enumerate(("I", "Q")):
        axes.plot(TUNING_MHZ, [gains[mhz][index] for mhz in TUNING_MHZ], "o-", label=label)
    axes.axhspan(28, 34, color="0.92", zorder=0)
    axes.set_xlabel("LO frequency (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_ylim(27, 35)
    axes.legend()
    axes.set_title("gain over the tuning range, tt")
    save(pyplot, drawing, path, caption)


def plot_hrr(pyplot, hrr, corners, path, caption):
    drawing, axes = pyplot.subplots(figsize=(4.2, 2.8))
    drawing.subplots_adjust(bottom=0.22, left=0.14)
    positions = range(len(corners))
    for harmonic, marker in ((3, "o"), (5, "s")):
        for index, output in enumerate(("I", "Q")):
            axes.plot(positions, [hrr[harmonic][corner][index] for corner in corners], marker,
                      label=f"HRR{harmonic} {output}", fillstyle="none" if index else "full")
    axes.axhline(55, color="red", linewidth=0.8)
    axes.axhline(60, color="red", linewidth=0.8, linestyle=":")
    axes.set_xticks(list(positions), corners)
    axes.set_ylabel("rejection (dB)")
    axes.legend(ncol=2, fontsize=6)
    axes.set_title("HRR without mismatch over the corners")
    save(pyplot, drawing, path, caption)


def plot_seeds(pyplot, model, path, caption):
    drawing, axes = pyplot.subplots(figsize=(4.2, 2.8))
    drawing.subplots_adjust(bottom=0.22, left=0.14)
    for key, label in (("hrr3_db", "HRR3"), ("hrr5_db", "HRR5")):
        axes.hist(model["seeds"][key], bins=40, histtype="step", label=label)
    axes.axvline(50, color="red", linewidth=0.8)
    axes.set_xlabel("rejection (dB)")
    axes.set_ylabel("seeds")
    axes.legend()
    axes.set_title("model HRR over 1000 mismatch seeds, tt")
    save(pyplot, drawing, path, caption)


def plot_noise(pyplot, model, path, caption):
    drawing, axes = pyplot.subplots(figsize=(4.2, 2.8))
    drawing.subplots_adjust(bottom=0.22, left=0.3)
    budget = sorted(model["noise_budget"].items(), key=lambda item: item[1])
    axes.barh([textwrap.fill(name, 16) for name, _ in budget], [share for _, share in budget])
    axes.set_xlabel("share of the output noise")
    axes.set_title(f"noise budget, tt, NF {model['nf_db']:.2f} dB")
    save(pyplot, drawing, path, caption)


# datasheet

def spec_table(config, corners, specs, values, pending, bounds):
    names = [corner["name"] for corner in corners]
    lines = [f"| row | limit | {' | '.join(names)} | worst | source | status |",
             "|---" * (len(names) + 5) + "|"]
    notes = []
    for spec in specs:
        low, high = spec.get("min"), spec.get("max")
        found = [value for value in values if value.row == spec["name"]]
        reason = pending_reason(pending, config, spec["name"])
        cells = []
        for corner in names:
            here = [value for value in found if value.corner == corner]
            if here:
                chosen = worst(here, low, high)
                mark = "≥ " if (corner, round(chosen.value, 4)) in bounds.get(spec["figure"], set()) else ""
                cells.append(mark + figure(chosen.value))
            elif spec.get("corners") and corner not in spec["corners"]:
                cells.append("")
            else:
                cells.append("not measured")
        if found:
            chosen = worst(found, low, high)
            worst_text = f"{figure(chosen.value)} ({chosen.where})"
            missing = any(cell == "not measured" for cell in cells)
            status = "met" if meets(chosen.value, low, high) and not missing else "**not met**"
        else:
            worst_text, status = "", "**not measured**"
        if spec.get("stretch"):
            status = status.replace("**", "") + ", stretch"
        if status.startswith("**"):
            notes.append((spec["name"], reason or "no entry in the pending list"))
            status += f" ({len(notes)})"
        about = spec.get("about", spec["name"]).replace("|", "/")
        lines.append(f"| {spec['name']}: {about} | {limit_text(spec)} | {' | '.join(cells)} | {worst_text} | "
                     f"{source_of(spec, found)} | {status} |")
    if notes:
        lines += ["", "Rows not met, with the reason given in the pending list:", ""]
        first = {}
        for number, (name, reason) in enumerate(notes, start=1):
            lines.append(f"{number}. {name}: " + (f"as for {first[reason]}" if reason in first else reason))
            first.setdefault(reason, name)
    return lines


def generate(root, build, out):
    root, build, out = Path(root), Path(build), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    pending = read_pending(root / "signoff" / "pending")
    values = {config: read_values(build / config / "spec" / "values.csv") for config in CONFIGS}
    reports = {config: read_report(build / config / "report.json") for config in CONFIGS}
    limits = {config: read_limits(root / "signoff" / f"{config}.limits.toml") for config in CONFIGS}
    project = {config: read_config_specs(root / "signoff" / f"{config}.toml") for config in CONFIGS}
    corners = [corner["name"] for corner in limits["moulin_rx"][0]]
    commit, changed = run_label(build, reports["moulin_rx"])
    run = f"commit {commit}" + (f" with changed {', '.join(changed)}" if changed else "")
    short = f"commit {commit}" + (" with changed inputs" if changed else "")
    caption = lambda config: f"sign-off run of {short}, signoff/{config}.toml"

    # channel and tuning logs
    spec_folder = build / "moulin_rx" / "spec"
    hrr, bounds = {3: {}, 5: {}}, {}
    for corner in corners:
        log = spec_folder / "channel" / corner / "post.log"
        printed = read_printed(log)
        for harmonic in (3, 5):
            pair = []
            for output in ("i", "q"):
                value = printed_one(printed, f"{output}_hrr{harmonic}_db", log)
                pair.append(value)
                if printed_one(printed, f"{output}_hrr{harmonic}_bound", log):
                    bounds.setdefault(f"channel.hrr{harmonic}_db", set()).add((corner, round(value, 4)))
            hrr[harmonic][corner] = pair
    gains = {}
    for mhz in TUNING_MHZ:
        log = (spec_folder / "channel" / "tt" / "post.log" if mhz == 433.92 else
               spec_folder / "tuning" / f"tt_flo_{mhz * 1e6:.1f}" / "post.log")
        printed = read_printed(log)
        gains[mhz] = [printed_one(printed, f"{output}_gain_db", log) for output in ("i", "q")]

    # model
    models = {}
    if has_bench(root / "signoff" / "moulin_rx.toml", "model"):
        models = {corner: read_model_corner(spec_folder / "model" / corner) for corner in corners}
        if "error" in models["tt"]:
            raise DatasheetError(f"{spec_folder / 'model' / 'tt'}: the model bench stopped at tt ({models['tt']['error']})")

    if models:
        values["moulin_rx"] += model_values(limits["moulin_rx"][1] + project["moulin_rx"], values["moulin_rx"], models)

    # area
    drawn = reports["lo_core"].get("figures", {}).get("lo_core.area_um2")
    if drawn is None:
        raise DatasheetError(f"{build / 'lo_core' / 'report.json'}: no lo_core.area_um2 figure")
    areas = block_areas(root / "circuit" / "moulin_rx.sp", "moulin_rx")
    core_devices = areas.pop("lo_core")

    # plots
    pyplot = plot_setup()
    plot_tuning(pyplot, gains, out / "gain_tuning.png", caption("moulin_rx"))
    plot_hrr(pyplot, hrr, corners, out / "hrr_corners.png", caption("moulin_rx"))
    if models:
        plot_seeds(pyplot, models["tt"], out / "model_seeds.png", caption("moulin_rx"))
        plot_noise(pyplot, models["tt"], out / "noise_budget.png", caption("moulin_rx"))

    power = [value for value in values["moulin_rx"] if value.row == "power"]
    text = [
        f"<!-- generated by moulin/datasheet.py (make datasheet) from the sign-off run of {run}; do not edit -->",
        "# moulin-rx datasheet",
        "",
        "moulin-rx is a zero-IF I/Q receive channel for 0.30 to 0.45 GHz in IHP SG13G2. A single-ended RF "
        "input from a 50 Ω source drives seven LNTA units grouped 2:3:2, whose currents are commutated by "
        "eight-phase nMOS switches. Four TIAs form four differential baseband phases, and a 7:5:7 rppd "
        "combiner weights them 5:7:5 into I and Q. The two stages build the 41:29 weights of a sampled "
        "cosine, so the third and fifth LO harmonics are rejected without trimming. The eight LO phases "
        "come from a one-hot ring of dynamic flip-flops clocked at 8·fLO, which rx_ctrl presets from reset "
        "and on every EN rise.",
        "",
        f"Every figure below comes from the sign-off run of {run}: `signoff run signoff/moulin_rx.toml` "
        f"(verdict {reports['moulin_rx']['verdict']}) and `signoff run signoff/lo_core.toml` (verdict "
        f"{reports['lo_core']['verdict']}). The source column says whether a figure comes from the budget "
        "model, the block schematics or the extracted lo_core layout.",
        "",
        "## Pins",
        "",
        *readme_table(root / "README.md", "Pins"),
        "",
        "## Specification",
        "",
        "Each corner column gives the worst value at that corner, and the worst column the worst over the "
        "corners with its place. A row with several values at one corner (I and Q, release phases, "
        "samples) is judged on the worst. A figure written as ≥ is a bound, because the harmonic residual "
        "lay under the channel's numerical floor. Stretch rows gate nothing.",
        "",
        "### Whole receiver",
        "",
        *spec_table("moulin_rx", limits["moulin_rx"][0], limits["moulin_rx"][1], values["moulin_rx"], pending,
                    bounds),
        "",
        "### Drawn core alone",
        "",
        *spec_table("lo_core", limits["lo_core"][0], limits["lo_core"][1], values["lo_core"], pending, bounds),
        "",
        "### Project rows",
        "",
        "The project holds its own rows beside the specification's, in the same sign-off runs.",
        "",
        *spec_table("moulin_rx", limits["moulin_rx"][0], project["moulin_rx"], values["moulin_rx"], pending, bounds),
        "",
        *spec_table("lo_core", limits["lo_core"][0], project["lo_core"], values["lo_core"], pending, bounds),
        "",
        "## Power",
        "",
    ]
    if len(power) != 1:
        raise DatasheetError(f"{build / 'moulin_rx' / 'spec' / 'values.csv'}: expected one power value at tt")
    currents = block_currents(build / "moulin_rx" / "spec")
    total = sum(current for _, _, current, _ in currents)
    text += [
        f"The whole receiver draws {power[0].value:.2f} mW at tt, 1.2 V and 27 °C with the clock circuits "
        f"included (channel bench of the sign-off run, {SOURCES[power[0].netlist]}). The split by block "
        "comes from the same run at tt: the block benches that the model bench runs, and the start-up bench "
        "of the schematic lo_core with clock_rx at release phase 0. The blocks are simulated apart, so their "
        "sum differs a little from the whole receiver's figure.",
        "",
        "| block | contents | supply current (mA) | power at 1.2 V (mW) | testbench |",
        "|---|---|---|---|---|",
        *[f"| {block} | {contents} | {current:.2f} | {1.2 * current:.2f} | `{bench}` |"
          for block, contents, current, bench in currents],
        f"| sum | | {total:.2f} | {1.2 * total:.2f} | |",
        "",
        "## Area",
        "",
        f"lo_core is drawn and measures {drawn:.0f} µm² (LVS figure of the lo_core run). The other blocks "
        f"are not drawn, so their area is estimated as {OVERHEAD} times their device area. A MOS device "
        f"counts its gate area W × L and ng + 1 contacted diffusions of W/ng by {DIFFUSION} µm, an rppd, rhigh "
        "or cap_cmim device its body W × L, and the estimated wire loads count nothing. The factor covers "
        "spacing, wells, guard rings, resistor heads and routing. rx_ctrl is logic and is not included.",
        "",
        "| block | device area (µm²) | area (µm²) | basis |",
        "|---|---|---|---|",
        f"| lo_core | {core_devices:.0f} | {drawn:.0f} | drawn |",
    ]
    estimated = 0.0
    for block, area in areas.items():
        estimated += OVERHEAD * area
        text.append(f"| {block} | {area:.0f} | {OVERHEAD * area:.0f} | estimated |")
    text += [
        f"| total | | {drawn + estimated:.0f} | {drawn / 1e6:.4f} mm² drawn, {estimated / 1e6:.4f} mm² estimated |",
        "",
        f"By the same rule the drawn lo_core is {drawn / core_devices:.1f} times its device area. The factor of "
        f"{OVERHEAD} is an assumption for blocks whose area is mostly MIM capacitors and large devices, and it "
        "has not been checked against a drawn block.",
        "",
        "## Plots",
        "",
        f"Gain and HRR come from the channel and tuning benches of the sign-off run of {run} "
        "(signoff/moulin_rx.toml, schematic). An HRR point that the specification table writes as ≥ is drawn "
        "at its bound.",
        "",
        "![gain over the tuning range](gain_tuning.png)",
        "",
        "![HRR3 and HRR5 over the corners](hrr_corners.png)",
        "",
    ]
    if models:
        text += [
            f"The budget model's figures come from the model bench of the same run (signoff/moulin_rx.toml, "
            f"model at tt).",
            "",
            "![model HRR over 1000 seeds](model_seeds.png)",
            "",
            "![noise budget](noise_budget.png)",
            "",
            "The kit draws its 2 nm length mismatch once per device instance, whatever the width. Magic's "
            "extraction gives every gate finger of the drawn lo_core its own instance, so a device of n fingers "
            "averages its length draw over n, while its threshold and mobility draws follow the area law either "
            "way. The model draws the drawn core so, from per-device edge sensitivities that the model bench "
            "makes at its corner on the extracted netlist, and scales them up where the recorded edge bench "
            "(`make edges`, `moulin/edge_sampled.csv`) sampled a larger spread. The last column gives the "
            "edge sigma with one draw per set of parallel fingers, which a flow that merges fingers, or the "
            "schematic, would give.",
            "",
            "| corner | HRR3 997th seed (dB) | HRR5 997th seed (dB) | HRR3 median (dB) | HRR5 median (dB) | NF (dB) "
            "| edge sigma, drawn core (ps) | scale on it | edge sigma, one draw per device (ps) |",
            "|---|---|---|---|---|---|---|---|---|",
            *[f"| {corner} | {model['hrr3_997_db']:.1f} | {model['hrr5_997_db']:.1f} | {model['hrr3_median_db']:.1f} "
              f"| {model['hrr5_median_db']:.1f} | {model['nf_db']:.2f} | {model['edge_sigma_ps']:.3f} | {model['edge_scale']:.2f} "
              f"| {model['edge_sigma_merged_ps']:.3f} |" if "error" not in model else
              f"| {corner} | no figure: the model bench stopped ({model['error']}) | | | | | | | |"
              for corner, model in models.items()],
            "",
        ]
    else:
        text += [
            "The budget model is not built yet, so this run has no seed histogram, no noise budget and no model "
            f"figure. The pending list gives: {pending.get('model', 'no entry')}",
            "",
        ]
    text += [
        "The lo_core picture is the one drawn by `layout/lo_core.py` and kept in the repository. It was not "
        "made by the sign-off run above.",
        "",
        "![lo_core layout](lo_core_layout.png)",
        "",
    ]
    (out / "datasheet.md").write_text("\n".join(text))
    return out / "datasheet.md"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moulin.datasheet")
    parser.add_argument("--root", default=".", help="project whose limits, pending list, README and netlists are read")
    parser.add_argument("--build", default="build/signoff", help="results of the last sign-off run")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    try:
        written = generate(arguments.root, arguments.build, arguments.out)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
