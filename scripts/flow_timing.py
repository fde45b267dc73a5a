#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build/flow/results/ihp-sg13g2/ourif_ctrl/base"
ROUTE_LOG = ROOT / "build/flow/logs/ihp-sg13g2/ourif_ctrl/base/5_2_route.log"
CORNERS = ["slow", "fast", "typical"]


class ReportError(RuntimeError):
    pass


def route_violations(text):
    """Violations left by the last detailed-routing iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$", text, re.M)
    if not counts:
        raise ReportError("no violation count in the routing log")
    return int(counts[-1])


def _number(pattern, text, what):
    match = re.search(pattern, text, re.M)
    if not match:
        raise ReportError(f"no {what} in the timing report")
    return float(match.group(1))


NUMBER = r"(-?\d+(?:\.\d+)?(?:e-?\d+)?)"


def _select_row(text, group):
    """Required and actual times of the worst endpoint after 'select GROUP'."""
    section = re.search(rf"^select {group}\n(.*?)(?=^select |\Z)", text, re.M | re.S)
    if not section:
        raise ReportError(f"no {group} selects in the timing report")
    row = re.search(rf"^\S+ \(output\)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((?:MET|VIOLATED)\)$",
                    section.group(1), re.M)
    if not row:
        raise ReportError(f"no {group} select endpoint in the timing report")
    return float(row.group(1)), float(row.group(2))


def corner_figures(text):
    """Slacks, largest select delays and their margins from one corner's report.

    EN lines count from the rising edge, HOLD lines from the falling edge half
    a period later.
    """
    period = _number(rf"^period {NUMBER}$", text, "clock period")
    figures = {
        "setup_slack": _number(rf"^worst slack max {NUMBER}$", text, "setup slack"),
        "hold_slack": _number(rf"^worst slack min {NUMBER}$", text, "hold slack"),
    }
    for group, launch in (("en", 0.0), ("hold", period / 2)):
        required, actual = _select_row(text, group)
        figures[f"{group}_select_delay"] = actual - launch
        figures[f"{group}_select_margin"] = required - actual
    figures["ph1d_margin"] = min(figures["en_select_margin"], figures["hold_select_margin"])
    return figures


def retime(corner, results):
    env = dict(os.environ, OURIF_CORNER=corner, OURIF_FLOW_RESULTS=str(results),
               OURIF_ROOT=str(ROOT), FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    result = subprocess.run(["sta", "-no_splash", "-exit", str(ROOT / "flow/retime.tcl")],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "Error" in result.stdout:
        raise ReportError(f"OpenSTA failed at the {corner} corner: {(result.stdout + result.stderr)[-400:]}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description="Retime the routed controller at each Liberty corner.")
    parser.add_argument("--results", type=Path, default=RESULTS)
    parser.add_argument("--route-log", type=Path, default=ROUTE_LOG)
    args = parser.parse_args()

    try:
        for path in (args.results / "6_final.v", args.results / "6_final.spef", args.route_log):
            if not path.is_file():
                raise ReportError(f"missing {path}")
        lines = [f"route_violations = {route_violations(args.route_log.read_text())}"]
        for corner in CORNERS:
            text = retime(corner, args.results)
            folder = os.environ.get("SIGNOFF_DIR")
            if folder:
                Path(folder, f"retime_{corner}.log").write_text(text)
            for name, value in corner_figures(text).items():
                lines.append(f"{name}_{corner}_ns = {value:.4f}")
    except (OSError, ReportError, subprocess.TimeoutExpired) as error:
        print(f"flow_timing: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
