"""Write the crossed-corner results of `make crossings` as a reStructuredText table."""

import csv
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("sweeps/crossings.toml")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    return ", ".join(parts)


def meets(row, value):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def cpu_seconds(time_file):
    for line in Path(time_file).read_text().splitlines():
        if line.startswith("cpu_s = "):
            user, system = line.split("=")[1].split()
            return float(user) + float(system)
    raise SystemExit(f"{time_file} holds no CPU time")


def main():
    values_file, time_file = sys.argv[1:3]
    config = tomllib.loads(CONFIG.read_text())
    corners = [corner["name"] for corner in config["corner"]]
    rows = config["spec"]

    # FIGURES BY ROW AND CORNER
    figures = {}
    netlists = set()
    with open(values_file, newline="") as handle:
        for record in csv.DictReader(handle):
            figures[(record["row"], record["where"])] = float(record["value"])
            netlists.add(record["netlist"])

    # A missing figure is a miss, because its bench did not print it.
    header = ["Crossing"] + [row["name"] for row in rows]
    limits = ["limit"] + [limit_text(row) for row in rows]
    table = [header, limits]
    misses = 0
    for corner in corners:
        line = [corner]
        for row in rows:
            value = figures.get((row["name"], corner))
            if value is None:
                line.append("no figure, miss")
                misses += 1
            elif meets(row, value):
                line.append(f"{value:.4g} pass")
            else:
                line.append(f"{value:.4g} miss")
                misses += 1
        table.append(line)

    # LIST TABLE
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "benches", "spice", "xschem",
                            "sweeps"], capture_output=True, text=True, check=True).stdout.strip()
    print(".. Written by scripts/crossings_table.py from the last `make crossings`; do not edit.")
    print()
    print(".. list-table:: Block rows at the crossings")
    print("   :header-rows: 2")
    print("   :stub-columns: 1")
    print()
    for line in table:
        print(f"   * - {line[0]}")
        for cell in line[1:]:
            print(f"     - {cell}")
    print()
    source = ", ".join(sorted(netlists)) or "none"
    state = " with uncommitted changes to the benches or circuits" if dirty else ""
    print(f"Netlist: {source}. Work tree at commit {commit}{state}. "
          f"Misses: {misses}. CPU time of `make crossings`: {cpu_seconds(time_file):.0f} s.")


if __name__ == "__main__":
    main()
