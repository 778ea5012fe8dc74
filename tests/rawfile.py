import numpy as np


def write_raw(path, time, traces):
    """Write an ngspice binary transient raw file holding time and the given voltage traces."""
    names = list(traces)
    header = [
        "Title: synthetic",
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names) + 1}",
        f"No. Points: {len(time)}",
        "Variables:",
        "\t0\ttime\ttime",
        *(f"\t{index + 1}\t{name}\tvoltage" for index, name in enumerate(names)),
        "Binary:",
    ]
    data = np.column_stack([time, *(traces[name] for name in names)]).astype("<f8")
    with open(path, "wb") as stream:
        stream.write(("\n".join(header) + "\n").encode())
        stream.write(data.tobytes())
