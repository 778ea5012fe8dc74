import argparse
import sys
from pathlib import Path

import numpy as np

from moulin.raw import RawError, read_log_values, read_traces

THRESHOLD = 0.75
WEIGHTS = np.array([41, 29, 0, -29, -41, -29, 0, 29], dtype=float)
PHASES = [f"v(xcore.lo{index})" for index in range(8)]
CLOCK = "v(xcore.clk)"


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1), by linear interpolation."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossing_slopes(time, value, level, direction):
    """Magnitude of the slope at each sample step where value crosses level, rising (+1) or falling (-1)."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    index = np.nonzero(np.diff(np.sign(value - level)) == 2 * direction)[0]
    return np.abs((value[index + 1] - value[index]) / (time[index + 1] - time[index]))


def phase_edges(time, phases, level, start, stop):
    """Rising edges of each phase inside [start, stop), and the falling edges that follow them."""
    edges = []
    for value in phases:
        rise = crossings(time, value, level, +1)
        rise = rise[(rise >= start) & (rise < stop)]
        fall = crossings(time, value, level, -1)
        fall = fall[fall > rise[0]] if rise.size else fall[:0]
        edges.append((rise, fall))
    return edges


def duty(rise, fall, period):
    """High time over period for each rising edge that has a falling edge after it."""
    result = []
    for edge in rise:
        later = fall[fall > edge]
        if later.size:
            result.append((later[0] - edge) / period)
    return np.array(result)


def good_phases(edges, period, step, duty_tolerance=0.02, time_tolerance=0.1):
    """Count the phases that rise once a period, at 1/8 duty, each one clock step after the one before.

    edges holds (rise, fall) arrays per phase over a whole number of periods. A phase counts only if it
    rises exactly once per period, its duty lies within 1/8 +- duty_tolerance, and its rising edges lie
    one step after those of the phase before it (within time_tolerance of a step).
    """
    count = len(edges)
    good = 0
    for index, (rise, fall) in enumerate(edges):
        before_rise = edges[(index - 1) % count][0]
        if rise.size == 0 or np.any(np.diff(rise) < period * (1 - time_tolerance)):
            continue
        high = duty(rise, fall, period)
        if high.size != rise.size or np.any(np.abs(high - 1 / len(edges)) > duty_tolerance):
            continue
        if before_rise.size == 0:
            continue
        lag = np.array([edge - before_rise[before_rise < edge].max() for edge in rise if np.any(before_rise < edge)])
        if lag.size == 0 or np.any(np.abs(lag - step) > time_tolerance * step):
            continue
        good += 1
    return good


def skew(edges, period, step):
    """Each phase's mean rising-edge error against an ideal grid fitted to phase 0, in seconds."""
    reference = edges[0][0]
    if reference.size == 0:
        raise ValueError("phase 0 has no rising edge")
    errors = []
    for index, (rise, _) in enumerate(edges):
        offsets = (rise - reference[0] - index * step) % period
        offsets = np.where(offsets > period / 2, offsets - period, offsets)
        errors.append(offsets.mean() if offsets.size else np.nan)
    return np.array(errors)


def edge_delays(time, clock, phases, level, start, clock_level):
    """Rise and fall delays of each phase from the clock edge that launches it.

    Each phase's first rise after start and the fall after it are referred to the last clock edge ahead of
    them. Phase k must be launched k clock edges after phase 0, and its fall one clock edge after its rise.
    """
    clock_edges = crossings(time, clock, clock_level, +1)
    count = len(phases)
    rise, fall, launch = np.empty(count), np.empty(count), np.empty(count, dtype=int)
    for index, value in enumerate(phases):
        rises = crossings(time, value, level, +1)
        rises = rises[rises >= start]
        if rises.size == 0:
            raise ValueError(f"phase {index} does not rise after {start:.4g} s")
        falls = crossings(time, value, level, -1)
        falls = falls[falls > rises[0]]
        if falls.size == 0:
            raise ValueError(f"phase {index} does not fall after its rise")
        for edge, result, offset in ((rises[0], rise, 0), (falls[0], fall, 1)):
            ahead = np.nonzero(clock_edges < edge)[0]
            if ahead.size == 0:
                raise ValueError(f"phase {index}: no clock edge ahead of its edges")
            if offset == 0:
                launch[index] = ahead[-1]
            elif ahead[-1] != launch[index] + 1:
                raise ValueError(f"phase {index} falls {ahead[-1] - launch[index]} clock edges after its rise, expected 1")
            result[index] = edge - clock_edges[ahead[-1]]
    order = (launch - launch[0]) % count
    if np.any(order != np.arange(count)) or np.ptp(launch) >= count:
        raise ValueError(f"phases launched out of ring order: clock edges {list(launch - launch.min())}")
    return rise, fall, launch


def edge_errors(time, clock, phases, level, start, clock_level, step):
    """Rise and fall delays over two ring periods from start, less their drift and common offsets.

    A delay that drifts at a steady rate between the two periods is taken out at that rate, and the
    two periods are averaged. The common offsets are one for the rises and one for the falls.
    """
    count = len(phases)
    rise_first, fall_first, launch_first = edge_delays(time, clock, phases, level, start, clock_level)
    rise_second, fall_second, launch_second = edge_delays(time, clock, phases, level, start + count * step, clock_level)
    if np.any(launch_second != launch_first + count):
        raise ValueError("the second ring period does not follow the first")
    drift = np.mean(np.concatenate([rise_second - rise_first, fall_second - fall_first])) / count
    rise = (rise_first + rise_second) / 2 - drift * launch_first
    fall = (fall_first + fall_second) / 2 - drift * launch_first
    return rise - rise.mean(), fall - fall.mean()


def staircase_harmonic(rise, fall, step, harmonic, weights=WEIGHTS):
    """Fourier coefficient of the weighted sum of the phase pulses, each high from its rise to its fall."""
    omega = 2 * np.pi / (len(weights) * step)
    return np.sum(weights * (np.exp(-1j * harmonic * omega * fall) - np.exp(-1j * harmonic * omega * rise))) / harmonic


def rejection_db(rise_errors, fall_errors, step, harmonic):
    """HRR of the I and Q staircases built from the edge errors, the worse of the two, in dB.

    Phase k rises at k steps and falls a step later, each edge moved by its error. Q takes the weights
    two slots later than I.
    """
    rise_errors, fall_errors = np.asarray(rise_errors, dtype=float), np.asarray(fall_errors, dtype=float)
    if rise_errors.shape != (8,) or fall_errors.shape != (8,) or not np.all(np.isfinite([rise_errors, fall_errors])):
        raise ValueError("eight finite rise and fall errors are needed")
    slots = np.arange(8) * step
    rise, fall = slots + rise_errors, slots + step + fall_errors
    worst = np.inf
    for shift in (0, 2):
        weights = np.roll(WEIGHTS, shift)
        wanted = abs(staircase_harmonic(rise, fall, step, 1, weights))
        unwanted = abs(staircase_harmonic(rise, fall, step, harmonic, weights))
        worst = min(worst, 20 * np.log10(wanted / max(unwanted, 1e-300)))
    return worst


def stage_lines(rise_errors):
    """Amplitudes of the period-2 and period-4 parts of the eight rising-edge errors."""
    rise_errors = np.asarray(rise_errors, dtype=float)
    if rise_errors.shape != (8,) or not np.all(np.isfinite(rise_errors)):
        raise ValueError("eight finite rise errors are needed")
    spectrum = np.fft.fft(rise_errors) / 8
    return abs(spectrum[4]), 2 * abs(spectrum[2])


def measure(traces, step, start, clock_level):
    rise, fall = edge_errors(traces["time"], traces[CLOCK], [traces[name] for name in PHASES], THRESHOLD, start, clock_level, step)
    period2, period4 = stage_lines(rise)
    errors = np.concatenate([rise, fall])
    figures = {f"rise{index}_ps": rise[index] * 1e12 for index in range(8)}
    figures.update({f"fall{index}_ps": fall[index] * 1e12 for index in range(8)})
    figures.update(
        edge_rms_ps=np.sqrt(np.mean(errors**2)) * 1e12,
        edge_worst_ps=np.max(np.abs(errors)) * 1e12,
        edge_hrr3_db=rejection_db(rise, fall, step, 3),
        edge_hrr5_db=rejection_db(rise, fall, step, 5),
        period2_ps=period2 * 1e12,
        period4_ps=period4 * 1e12,
    )
    return figures


EDGE_NAMES = [f"{edge}{index}_ps" for edge in ("rise", "fall") for index in range(8)]


def random_errors(nominal, samples):
    """Each sample's sixteen edge errors less the nominal run's, from the logs that the edge post printed.

    Both are already taken less their common rise and fall offsets, so the differences are too.
    """
    if not samples:
        raise ValueError("no mismatch sample to pool")
    reference = np.array([read_log_values(nominal, EDGE_NAMES)[name] for name in EDGE_NAMES])
    return np.array([[read_log_values(path, EDGE_NAMES)[name] for name in EDGE_NAMES] for path in samples]) - reference


def corner_logs(folder):
    """The nominal run's post log, the mismatch samples' post logs under one corner's folder, and the
    number of sample runs, which counts those whose simulation failed and so wrote no post log."""
    logs = sorted(folder.rglob("post.log"))
    # a post log without the edge figures is a run whose ring did not run in order
    samples = [path for path in logs if "_sample_" in path.parent.name and "fall7_ps" in path.read_text(errors="replace")]
    nominal = [path for path in logs if "_sample_" not in path.parent.name]
    if len(nominal) != 1:
        raise ValueError(f"{folder}: {len(nominal)} nominal edge runs, one expected")
    runs = [path for path in folder.rglob("run.sp") if "_sample_" in path.parent.name]
    return nominal[0], samples, len(runs)


def predicted_log(path):
    """The predicted sigma, per finger and per set of parallel fingers, from the sensitivity bench's log or
    from the model bench's, which makes the same terms at its corner."""
    text = Path(path).read_text(errors="replace")
    names = ["predicted_rms_ps", "predicted_merged_ps"] if "predicted_rms_ps" in text else ["edge_sigma_ps", "edge_sigma_merged_ps"]
    values = read_log_values(path, names)
    return values[names[0]], values[names[1]]


def record(output, base, corners):
    """The sampled random edge error and the predicted sigma at each corner, as the model reads them."""
    lines = ["# generated by python3 -m moulin.edges record from `make edges` (20 seeds a corner of the extracted lo_core); "
             "the budget model scales its edge draws up to sampled_ps where it exceeds its own prediction",
             "corner,sampled_ps,predicted_ps,predicted_merged_ps,seeds,runs"]
    for corner in corners:
        nominal, samples, runs = corner_logs(base / corner)
        errors = random_errors(nominal, samples)
        sampled = float(np.sqrt(np.mean(errors**2)))
        logs = sorted((base / "sensitivity").rglob(f"{corner}/command.log"))
        if len(logs) != 1:
            raise ValueError(f"{base / 'sensitivity'}: {len(logs)} sensitivity or model logs at {corner}, one expected")
        predicted, merged = predicted_log(logs[0])
        print(f"{corner}: random edge error over {len(samples)} seeds {sampled:.3f} ps, predicted {predicted:.3f} ps "
              f"({100 * (sampled / predicted - 1):+.0f} %), one draw per set of parallel fingers {merged:.3f} ps")
        if len(samples) < runs:
            print(f"{corner}: {runs - len(samples)} of {runs} seed runs failed (no operating point, or a ring out of order) and are not in the figure")
        lines.append(f"{corner},{sampled:.4f},{predicted:.4f},{merged:.4f},{len(samples)},{runs}")
    Path(output).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moulin.edges")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run")
    run.add_argument("folder", type=Path)
    keep = commands.add_parser("record")
    keep.add_argument("output", type=Path)
    keep.add_argument("base", type=Path)
    keep.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "record":
            record(arguments.output, arguments.base, arguments.corners)
            return 0
        values = read_log_values(arguments.folder / "run.log", ["tclk", "tstart", "vsupply"])
        traces = read_traces(arguments.folder / "edges.raw", [CLOCK] + PHASES)
        figures = measure(traces, values["tclk"], values["tstart"], values["vsupply"] / 2)
    except (RawError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
