import argparse
import os

import numpy as np

from .model import SEEDS, ModelError, dc_lines, read_parameters, tone_attenuation_db

STEP = 0.25e6
HIGHEST = 40e6


def response(parameters, folder, frequencies, seeds=SEEDS):
    """Gain relative to DC of each CDAC and seed, dB, at the worst input phase of every frequency."""
    quiet = dict(parameters, ktc=0)
    columns = {}
    for seed in seeds:
        lines = dc_lines(quiet, folder, seed)
        for frequency in frequencies:
            for cdac, value in tone_attenuation_db(quiet, frequency, lines, folder, seed).items():
                columns.setdefault(f"seed{seed}_{cdac.lower()}", []).append(-value)
    return columns


def main():
    parser = argparse.ArgumentParser(description="Model magnitude response from a model bench's params.txt")
    parser.add_argument("parameters")
    parser.add_argument("table")
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    arguments = parser.parse_args()
    folder = os.path.join(os.path.dirname(os.path.abspath(arguments.table)), "response_runs")
    frequencies = np.arange(STEP, HIGHEST + STEP / 2, STEP)
    try:
        columns = response(read_parameters(arguments.parameters), folder, frequencies,
                           SEEDS[:arguments.seeds])
    except (ModelError, ValueError, OSError) as error:
        raise SystemExit(f"response: {error}") from error
    names = sorted(columns)
    with open(arguments.table, "w") as handle:
        handle.write(",".join(["frequency_hz"] + names) + "\n")
        for index, frequency in enumerate(frequencies):
            handle.write(",".join([f"{frequency:.6g}"] + [f"{columns[name][index]:.4f}" for name in names]) + "\n")


if __name__ == "__main__":
    main()
