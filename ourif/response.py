import argparse
import math
import os

import numpy as np

from .model import (AMPLITUDE, SEEDS, ModelError, dc_line, held_frames, quadrature_attenuation_db,
                    read_parameters)

STEP = 0.25e6
HIGHEST = 40e6


def response(parameters, folder, frequencies, seeds=SEEDS):
    """Gain relative to DC of each CDAC and seed, dB, at the worst input phase of every frequency."""
    quiet = dict(parameters, ktc=0)
    columns = {}
    for seed in seeds:
        low = held_frames(quiet, lambda t: -AMPLITUDE, folder, "dc_low", seed)
        high = held_frames(quiet, lambda t: AMPLITUDE, folder, "dc_high", seed)
        lines = {cdac: dc_line(-AMPLITUDE, low[cdac].mean(), AMPLITUDE, high[cdac].mean()) for cdac in "AB"}
        for cdac in "AB":
            columns[f"seed{seed}_{cdac.lower()}"] = []
        for frequency in frequencies:
            cosine = held_frames(quiet, lambda t: AMPLITUDE * math.cos(2 * math.pi * frequency * t),
                                 folder, "cosine", seed)
            sine = held_frames(quiet, lambda t: AMPLITUDE * math.sin(2 * math.pi * frequency * t),
                               folder, "sine", seed)
            for cdac in "AB":
                gain, offset = lines[cdac]
                columns[f"seed{seed}_{cdac.lower()}"].append(
                    -quadrature_attenuation_db(AMPLITUDE, gain, offset, cosine[cdac], sine[cdac]))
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
