import json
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
    assert figure(text, "ideal_codes") > 50
    assert figure(text, "fresh_starts") > 2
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
    assert ports[4] == "AS_EN0" and ports[-4:] == ["DVALID", "REST", "VDD", "VSS"]
    assert len(ports) == 4 + 189 + 2


# The Verilator shim numbers the bits in the order of these headers, most
# significant bit first, and the bridges follow the wrapper's order.
def test_cosim_library_bit_order():
    subprocess.run(["make", "-s", "rtl"], cwd=ROOT, check=True, capture_output=True)
    inputs = (ROOT / "build/rtl/vlng/inputs.h").read_text().split()
    outputs = (ROOT / "build/rtl/vlng/outputs.h").read_text().split()
    assert inputs == ["VL_DATA(,in,3,0)"]
    assert outputs == [f"VL_DATA(,out{i},31,0)" for i in range(5)] + ["VL_DATA(,out5,28,0)"]


# In the gate netlist TEST may reach the two mode registers alone, which load
# on alternate latching edges, so that an edge near the latching edge cannot
# leave two registers with different modes.
SEQUENTIAL = ("sg13g2_df", "sg13g2_dl", "sg13g2_sdf", "sg13g2_lgcp")


def registers_fed_by(module, port):
    loads = {}
    for name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "input":
                for bit in bits:
                    loads.setdefault(bit, []).append(name)
    reached, seen = set(), set()
    frontier = list(module["ports"][port]["bits"])
    while frontier:
        bit = frontier.pop()
        if bit in seen:
            continue
        seen.add(bit)
        for name in loads.get(bit, []):
            cell = module["cells"][name]
            if cell["type"].startswith(SEQUENTIAL):
                reached.add(name)
                continue
            for pin, bits in cell["connections"].items():
                if cell["port_directions"][pin] == "output":
                    frontier.extend(bits)
    return reached


def test_test_pin_reaches_the_mode_registers_alone():
    subprocess.run(["make", "-s", "build/synth/ourif_ctrl.json"], cwd=ROOT, check=True,
                   capture_output=True)
    netlist = json.loads((ROOT / "build/synth/ourif_ctrl.json").read_text())
    module = netlist["modules"]["ourif_ctrl"]
    reached = registers_fed_by(module, "test")
    assert sorted(name.split("$")[0] for name in reached) == ["mode_a", "mode_b"], reached
    assert len(registers_fed_by(module, "dec")) > 2


def test_registers_of_a_known_fanout():
    def cell(kind, inputs, outputs):
        pins = {**{pin: "input" for pin in inputs}, **{pin: "output" for pin in outputs}}
        return {"type": kind, "port_directions": pins, "connections": {**inputs, **outputs}}

    module = {
        "ports": {"a": {"bits": [2]}},
        "cells": {
            "g": cell("sg13g2_inv_1", {"A": [2]}, {"Y": [3]}),
            "f1": cell("sg13g2_dfrbpq_1", {"D": [3]}, {"Q": [4]}),
            "f2": cell("sg13g2_dfrbpq_1", {"D": [4]}, {"Q": [5]}),
        },
    }
    assert registers_fed_by(module, "a") == {"f1"}
    module["cells"]["f2"]["connections"]["D"] = [3]
    assert registers_fed_by(module, "a") == {"f1", "f2"}
