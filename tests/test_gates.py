"""XSPICE gate socket written from Yosys's netlist of the SAR control."""

import copy
import json
import re
import subprocess
from pathlib import Path

import pytest

from sar10 import gates

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def module():
    done = subprocess.run(["make", "build/sar_ctrl.json"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return json.loads((ROOT / "build" / "sar_ctrl.json").read_text())["modules"]["sar_ctrl"]


def test_every_cell_and_output_is_written(module):
    text = gates.write(module)
    flops = sum(cell["type"].startswith("$_DFF") for cell in module["cells"].values())
    assert len(re.findall(r"(?m)^a\d+ .* sar_dff$", text)) == flops
    assert len(re.findall(r"(?m)^a\d+ \[\S+ d_ready\] d_\w+ sar_and$", text)) == len(gates.PORTS) - len(gates.INPUTS)
    assert len(re.findall(r"(?m)^a\d+ ", text)) == len(module["cells"]) + len(gates.PORTS) - len(gates.INPUTS)
    ports = re.search(r"(?m)^\.subckt sar_ctrl_gates (.*)$", text)[1].split()
    assert ports == ["vddd", *gates.PORTS]


def test_reset_sets_or_clears_each_flop(module):
    text = gates.write(module)
    for line in re.findall(r"(?m)^a\d+ .* sar_dff$", text):
        data, clock, set_pin, reset_pin = line.split()[1:5]
        assert sorted([set_pin, reset_pin]) == ["NULL", "~d_rst_n"]
        assert clock in ("d_clk", "~d_clk")


def test_unknown_cell_fails(module):
    broken = copy.deepcopy(module)
    name = next(iter(broken["cells"]))
    broken["cells"][name]["type"] = "$_MUX_"
    with pytest.raises(gates.NetlistError, match="MUX"):
        gates.write(broken)


def test_constant_output_fails(module):
    broken = copy.deepcopy(module)
    broken["ports"]["valid"]["bits"] = ["0"]
    with pytest.raises(gates.NetlistError, match="constant"):
        gates.write(broken)


def test_missing_output_fails(module):
    broken = copy.deepcopy(module)
    del broken["ports"]["eval"]
    with pytest.raises(gates.NetlistError, match="eval"):
        gates.write(broken)
