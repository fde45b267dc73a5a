#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ourif import ideal  # noqa: E402
from ourif.record import Record  # noqa: E402

SIZE = (6.0, 3.4)
DPI = 100


def finish(figure, path, source):
    figure.text(0.01, 0.01, source, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# TONE CODES
def tone(folder, path, label, vdd=1.2, vref=1.0):
    record = Record(Path(folder) / "codes.txt", vdd, vref)
    filtering = ~record.code_modes()
    codes = record.codes[filtering]
    expected = ideal.filter_codes(record.samples, record.last_slots[filtering],
                                  ~record.test_frames, record.lsb)
    times = record.valid[filtering] * 1e6
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(record.time * 1e6, record.input / record.lsb + 64, color="0.75", lw=0.8,
              label="input (LSB about mid scale)")
    axes.step(times, expected, where="post", color="C0", label="ideal H(z), bin centre")
    axes.plot(times, codes, "o", color="C3", ms=4, label="transistor codes")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("code")
    axes.legend(fontsize=7, loc="lower left")
    finish(figure, path, label)


# OFFSET HISTOGRAM
def offset(table, path, label):
    rows = [line for line in Path(table).read_text().splitlines() if not line.startswith("#")]
    worst = {}
    for row in csv.DictReader(rows):
        a, b = float(row["cdac_a"]), float(row["cdac_b"])
        worst.setdefault(row["corner"], []).append(a if abs(a) >= abs(b) else b)
    if not worst:
        raise SystemExit(f"{table} holds no samples")
    figure, axes = plt.subplots(figsize=SIZE)
    edges = np.arange(-0.5, 0.5001, 0.125)
    axes.hist(list(worst.values()), bins=edges, label=[
        f"{corner}, {len(values)} samples" for corner, values in worst.items()])
    axes.set_xlabel("signed offset of the worse CDAC (LSB)")
    axes.set_ylabel("samples")
    axes.axvline(-1, color="k", lw=0.8)
    axes.axvline(1, color="k", lw=0.8)
    axes.set_xlim(-1.1, 1.1)
    axes.legend(fontsize=7)
    finish(figure, path, label)


# MODEL RESPONSE
def response(tables, path, label):
    figure, axes = plt.subplots(figsize=SIZE)
    frequency = np.linspace(0.05e6, 40e6, 2000)
    axes.plot(frequency / 1e6, ideal_response_db(frequency), color="k", lw=1, label="ideal H(z)")
    for colour, table in enumerate(tables):
        data = np.genfromtxt(table, delimiter=",", names=True)
        if data.size == 0 or len(data.dtype.names) < 2:
            raise SystemExit(f"{table} holds no response")
        corner = Path(table).stem.replace("response_", "")
        for index, column in enumerate(data.dtype.names[1:]):
            axes.plot(data[data.dtype.names[0]] / 1e6, data[column], lw=0.6, alpha=0.6,
                      color=f"C{colour + 1}", label=None if index else f"model, {corner}")
    axes.axvspan(4, 6, color="C1", alpha=0.15, label="4 to 6 MHz")
    axes.axvspan(9, 11, color="C2", alpha=0.15, label="9 to 11 MHz")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("gain relative to DC (dB)")
    axes.set_ylim(-70, 5)
    axes.legend(fontsize=7, loc="upper right")
    finish(figure, path, label)


def ideal_response_db(frequency):
    z = np.exp(-2j * np.pi * np.asarray(frequency) / 80e6)
    fir = sum(z**k for k in range(1, 17)) / 48
    return 20 * np.log10(np.abs(fir / (1 - ideal.POLE * z**4)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=["tone", "offset", "response"])
    parser.add_argument("inputs", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--label", required=True, help="the run that made the figure")
    arguments = parser.parse_args()
    if arguments.plot == "tone":
        tone(arguments.inputs[0], arguments.out, arguments.label)
    elif arguments.plot == "offset":
        offset(arguments.inputs[0], arguments.out, arguments.label)
    else:
        response(arguments.inputs, arguments.out, arguments.label)


if __name__ == "__main__":
    main()
