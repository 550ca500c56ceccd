"""Datasheet plots from one signoff run folder: a conversion's waveforms and code against interval."""

import argparse
import pathlib
import sys

import numpy as np

from .channel_post import INTERVAL_SLOTS, SCHEDULE
from .measure import MeasurementError, parse_log

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
WAVEFORM_COLUMNS = ("cap", "chg", "run", "cmp", "clk")


def read_waveform(path):
    """wrdata columns (time, value pairs) as {name: (t_ns, v)}."""
    if not path.is_file():
        raise MeasurementError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 * len(WAVEFORM_COLUMNS) or len(data) < 10:
        raise MeasurementError(f"{path}: expected {2 * len(WAVEFORM_COLUMNS)} columns of data")
    return {name: (data[:, 2 * n] * 1e9, data[:, 2 * n + 1]) for n, name in enumerate(WAVEFORM_COLUMNS)}


def interval_codes(log_path):
    """(intervals in ns, codes) of the five interval conversions of a channel run."""
    if not log_path.is_file():
        raise MeasurementError(f"no channel log {log_path}")
    _, records = parse_log(log_path.read_text(), len(SCHEDULE))
    intervals, codes = [], []
    for slot in INTERVAL_SLOTS:
        if records[slot] is None:
            raise MeasurementError(f"{log_path}: slot {slot} gave no code")
        intervals.append(SCHEDULE[slot])
        codes.append(records[slot]["code"])
    return intervals, codes


def plot_conversion(waveform, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.5), sharex=True, height_ratios=[3, 1.2])
    t, v = waveform["cap"]
    top.plot(t, v, color="tab:blue", label="CAP")
    top.set_ylabel("CAP (V)")
    top.grid(alpha=0.3)
    for offset, name, colour in ((0.0, "chg", "tab:red"), (2.2, "run", "tab:green"), (4.4, "cmp", "tab:purple")):
        t, v = waveform[name]
        bottom.plot(t, v + offset, color=colour, label=name.upper())
    bottom.set_yticks([0.9, 3.1, 5.3], ["CHG", "RUN", "CMP"])
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_codes(corner_codes, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, (intervals, codes) in corner_codes.items():
        axis.plot(intervals, codes, marker="o", label=corner)
    axis.set_xlabel("interval T (ns)")
    axis.set_ylabel("raw code")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="a signoff out folder holding spec/latency and spec/channel")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/plots"))
    arguments = parser.parse_args(argv)
    spec = arguments.run / "spec"
    try:
        waveform = read_waveform(spec / "latency" / "tt" / "conversion.txt")
        corner_codes = {corner: interval_codes(spec / "channel" / corner / "run.log") for corner in CORNERS}
    except MeasurementError as error:
        sys.exit(f"datasheet_plots: {error}")
    arguments.out.mkdir(parents=True, exist_ok=True)
    plot_conversion(waveform, arguments.out / "conversion.png")
    plot_codes(corner_codes, arguments.out / "codes.png")
    for corner, (intervals, codes) in corner_codes.items():
        print(corner, " ".join(str(code) for code in codes))


if __name__ == "__main__":
    main()
