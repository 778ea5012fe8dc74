import math
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(Exception):
    pass


def read_traces(path, names):
    """Time and the named traces of an ngspice transient raw file, as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        found = {name.lower(): name for name in raw.get_trace_names()}
        if "time" not in found:
            raise RawError(f"{path}: no time axis")
        traces = {"time": np.abs(np.asarray(raw.get_trace(found["time"]).get_wave(), dtype=float))}
        for name in names:
            if name.lower() not in found:
                raise RawError(f"{path}: no trace {name}")
            traces[name] = np.asarray(raw.get_trace(found[name.lower()]).get_wave(), dtype=float)
    except RawError:
        raise
    except Exception as error:
        raise RawError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from None

    time = traces["time"]
    if time.size < 2 or any(trace.shape != time.shape for trace in traces.values()):
        raise RawError(f"{path}: traces of unequal or too short length")
    if not all(np.isfinite(trace).all() for trace in traces.values()):
        raise RawError(f"{path}: a trace holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise RawError(f"{path}: time runs backwards")
    return traces


def read_log_values(path, names):
    """The last value printed as 'name = number' for each name, from an ngspice log."""
    values = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        parts = line.split("=")
        if len(parts) < 2:
            continue
        key = parts[0].strip().lower()
        if key in names:
            try:
                values[key] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                raise RawError(f"{path}: unparsed value in '{line.strip()}'") from None
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise RawError(f"{path}: no value for {', '.join(missing)}")
    return values
