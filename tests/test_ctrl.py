import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_bench(view, bench):
    log = f"build/ctrl_test/{view}_{bench}.log"
    subprocess.run(["make", "-s", log], cwd=ROOT, check=True, capture_output=True, text=True)
    return (ROOT / log).read_text()


def figure(text, name):
    match = re.search(rf"^{name} = (\d+)$", text, re.M)
    assert match, f"{name} not printed"
    return int(match.group(1))


@pytest.mark.parametrize("view", ["rtl", "gates"])
def test_frame_rules(view):
    text = run_bench(view, "ctrl_tb")
    assert figure(text, "checks") > 1000
    assert figure(text, "valid_codes") > 0
    assert figure(text, "failures") == 0, text


@pytest.mark.parametrize("view", ["rtl", "gates"])
def test_reset_leaves_no_unknown_output(view):
    text = run_bench(view, "ctrl_reset_tb")
    assert figure(text, "unknown_outputs") == 0, text


def test_cosim_netlist_port_order():
    subprocess.run(["make", "-s", "rtl"], cwd=ROOT, check=True, capture_output=True)
    text = (ROOT / "build/rtl/ctrl_cosim.spice").read_text().replace("\n+", " ")
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    ports = header.split()[2:]
    assert ports[:4] == ["CLK", "RST_N", "TEST", "DEC"]
    assert ports[4] == "AS_EN0" and ports[-3:] == ["DVALID", "VDD", "VSS"]
    assert len(ports) == 4 + 188 + 2
