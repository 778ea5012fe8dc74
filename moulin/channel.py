import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

from .raw import RawError, read_log_values, read_traces
from .spectrum import coherent_bins, db

PERIODS = 32
WANTED_BIN = 1
HARMONIC_BINS = {3: 3, 5: 5}
FLOOR_BINS = (7, 9, 11, 13, 15)
RING_BINS = (2, 4, 6, 8)
SKIRT_BINS = tuple(index for index in range(2, 16) if index not in HARMONIC_BINS.values())
OUTPUTS = {"i": ("v(ioutp)", "v(ioutn)"), "q": ("v(qoutp)", "v(qoutn)")}


@dataclasses.dataclass(frozen=True)
class Stimulus:
    flo: float
    t_a: float
    t_b: float
    t_c: float
    a_want: float
    a_harm: float

    @property
    def window(self):
        return PERIODS / self.flo

    @classmethod
    def from_log(cls, path, windows="abc"):
        names = ["stim_flo", "stim_a_want"] + [f"stim_t_{name}" for name in windows] + ["stim_a_harm"] * ("a" in windows)
        values = read_log_values(path, names)
        return cls(values["stim_flo"], values.get("stim_t_a", np.nan), values["stim_t_b"], values.get("stim_t_c", np.nan),
                   values["stim_a_want"], values.get("stim_a_harm", np.nan))


def measure_channel(time, output, stimulus):
    """Gain, HRR3, HRR5, blocker loss, numerical floor and window B's skirt of one differential output.

    Tones are referred to the available voltage of their source. HRRn is the wanted-band gain at bin n
    of window B over the n-th harmonic gain at bin n of window A, so the baseband response cancels.
    The floor is read in window A's unused odd bins alone, because window B carries whatever is still
    settling after its stimulus changed. A harmonic residual at or under the floor gives a bound, the
    wanted gain at that harmonic's own bin over the floor.
    """
    bins_b = window_bins(time, output, stimulus.t_b, stimulus.window, (WANTED_BIN, *HARMONIC_BINS.values(), *SKIRT_BINS))
    bins_a = window_bins(time, output, stimulus.t_a, stimulus.window, (*HARMONIC_BINS.values(), *FLOOR_BINS, *RING_BINS))
    gain = abs(bins_b[WANTED_BIN]) / stimulus.a_want
    reference = gain * stimulus.a_harm
    floor = max(abs(bins_a[index]) for index in FLOOR_BINS)
    result = {
        "gain_db": db(gain),
        "floor_dbc": db(floor / reference),
        "ring_spur_dbc": db(max(abs(bins_a[index]) for index in RING_BINS) / reference),
        "skirt_b_dbc": db(max(abs(bins_b[index]) for index in SKIRT_BINS) / reference),
    }
    if np.isfinite(stimulus.t_c):
        bin_c = window_bins(time, output, stimulus.t_c, stimulus.window, (WANTED_BIN,))[WANTED_BIN]
        result["blocker_loss_db"] = db(bins_b[WANTED_BIN] / bin_c)
    for order, index in HARMONIC_BINS.items():
        wanted = abs(bins_b[index]) / stimulus.a_want
        residual = abs(bins_a[index])
        bound = residual <= floor
        result[f"hrr{order}_db"] = db(wanted * stimulus.a_harm / max(residual, floor))
        result[f"hrr{order}_bound"] = int(bound)
    if not all(np.isfinite(value) for value in result.values()):
        raise ValueError(f"a figure is not finite: {result}")
    return result


def measure_tuning(time, output, stimulus):
    wanted = window_bins(time, output, stimulus.t_b, stimulus.window, (WANTED_BIN,))[WANTED_BIN]
    return {"gain_db": db(abs(wanted) / stimulus.a_want)}


def window_bins(time, output, start, length, bins):
    return dict(zip(bins, coherent_bins(time, output, start, length, bins)))


def differential(traces, name):
    plus, minus = OUTPUTS[name]
    return traces[plus] - traces[minus]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moulin.channel")
    parser.add_argument("bench", choices=("channel", "tuning"))
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args(argv)

    windows = {"channel": "abc", "tuning": "b"}[arguments.bench]
    try:
        stimulus = Stimulus.from_log(arguments.folder / "run.log", windows)
        traces = read_traces(arguments.folder / f"{arguments.bench}.raw", [name for pair in OUTPUTS.values() for name in pair])
        figures = {}
        for name in OUTPUTS:
            output = differential(traces, name)
            if arguments.bench == "tuning":
                figures[name] = measure_tuning(traces["time"], output, stimulus)
            else:
                figures[name] = measure_channel(traces["time"], output, stimulus)
    except (RawError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for key in figures["i"]:
        for name in OUTPUTS:
            print(f"{key} = {figures[name][key]:.4f}")
            print(f"{name}_{key} = {figures[name][key]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
