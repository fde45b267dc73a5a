"""Write the results of `make crossings` into doc/crossings.rst, between its table markers."""

import csv
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("sweeps/crossings.toml")
START = ".. Results table, written by scripts/crossings_table.py from the last `make crossings`."
END = ".. End of the written results table."


def git(*args):
    return subprocess.run(["git", *args], capture_output=True, text=True, check=True).stdout.strip()


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    return ", ".join(parts)


def meets(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


def cpu_seconds(time_file):
    if not Path(time_file).exists():
        return None
    for line in Path(time_file).read_text().splitlines():
        if line.startswith("cpu_s = "):
            user, system = line.split("=")[1].split()
            return float(user) + float(system)
    return None


def simple_table(lines):
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    rule = " ".join("=" * width for width in widths)

    def text(line):
        return " ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()

    return [rule, text(lines[0]), rule, *map(text, lines[1:]), rule]


def load_config():
    config = tomllib.loads(CONFIG.read_text())
    for name in config.get("include", []):
        included = tomllib.loads(Path(name).read_text())
        for key in ("corner", "bench", "spec"):
            config[key] = config.get(key, []) + included.get(key, [])
    return config


def results(out):
    config = load_config()
    rows = config["spec"]
    benches = [bench["name"] for bench in config["bench"]]

    # FIGURES BY ROW AND CORNER
    # A bench that did not run leaves no values file, and its rows count as misses below.
    figures = {}
    netlists = set()
    for bench in benches:
        values_file = Path(out, bench, "spec", "values.csv")
        if not values_file.exists():
            continue
        with open(values_file, newline="") as handle:
            for record in csv.DictReader(handle):
                figures[(record["row"], record["where"])] = float(record["value"])
                netlists.add(record["netlist"])

    # RESULTS
    # A figure that the bench did not print counts as a miss.
    lines = [["Crossing"] + [row["name"] for row in rows], ["limit"] + [limit_text(row) for row in rows]]
    misses = 0
    for corner in config["corner"]:
        line = [corner["name"]]
        for row in rows:
            value = figures.get((row["name"], corner["name"]))
            if value is None:
                line.append("none, miss")
            else:
                line.append(f"{value:#.4g} {'pass' if meets(row, value) else 'miss'}")
            misses += not line[-1].endswith("pass")
        lines.append(line)

    # BENCH VERSIONS AND CPU TIME
    runs = len(config["corner"])
    timing = [["Bench", "Deck", "Last change", "Runs", "CPU time", "CPU a run"]]
    total = 0.0
    for bench in config["bench"]:
        seconds = cpu_seconds(Path(out, f"{bench['name']}.time"))
        total += seconds or 0.0
        timing.append([bench["name"], bench["deck"], git("log", "-1", "--format=%h", "--", bench["deck"]),
                       str(runs), "none" if seconds is None else f"{seconds:.0f} s",
                       "none" if seconds is None else f"{seconds / runs:.1f} s"])

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "benches", "spice", "xschem", "sweeps")
    state = ", with uncommitted changes to benches or circuits" if changed else ""
    summary = (f"Netlists simulated: {', '.join(sorted(netlists)) or 'none'}. Work tree at commit {commit}{state}. "
               f"Misses: {misses}. CPU time of `make crossings`: {total:.0f} s.")
    return [START, "", *simple_table(lines), "", *simple_table(timing), "", summary, "", END], misses


def main():
    out, document = sys.argv[1:3]
    text = Path(document).read_text().split("\n")
    if START not in text or END not in text:
        raise SystemExit(f"{document} lacks the table markers")
    first, last = text.index(START), text.index(END)
    text[first:last + 1], misses = results(out)
    Path(document).write_text("\n".join(text))
    if misses:
        raise SystemExit(f"{misses} figures missed or missing")


if __name__ == "__main__":
    main()
