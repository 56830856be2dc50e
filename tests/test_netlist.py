"""Flattening and raw-file reading used by the stress bench."""

import struct

import numpy as np
import pytest

from sar10 import netlist, rawfile

CASES = "tests/cases/stress"


def test_flatten_names_nets_as_ngspice():
    devices = netlist.mos_devices([f"{CASES}/small.spice"])
    print("devices:", [device.path for device in devices])
    assert [device.path for device in devices] == ["xtop.x1.xp", "xtop.x1.xn", "xtop.x2.xp", "xtop.x2.xn"]
    first, last = devices[0], devices[-1]
    assert (first.drain, first.gate, first.source, first.bulk) == ("xtop.mid", "a", "supply", "supply")
    assert (last.drain, last.gate, last.source, last.bulk) == ("b", "xtop.mid", "0", "0")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.mos_devices([tmp_path / "absent.spice"])


def test_port_count_mismatch_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt inner a y\nxn y a 0 0 sg13_lv_nmos\n.ends inner\nx1 a inner\n")
    with pytest.raises(netlist.NetlistError):
        netlist.mos_devices([path])


def test_kit_devices_are_known(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(".subckt cell a y vdd\n"
                    "xm1 y a 0 0 sg13_lv_nmos w=1u l=0.13u\n"
                    "xc1 y 0 cap_cmim w=1.5u l=1.5u\n"
                    "xr1 a mid 0 rppd w=1u l=7.5u\nxr2 mid vdd 0 rhigh w=1u l=2u\nxr3 mid 0 0 rsil w=1u l=2u\n"
                    ".ends cell\nxtop in out supply cell\n")
    devices = netlist.mos_devices([path])
    assert [(device.path, device.drain, device.gate) for device in devices] == [("xtop.xm1", "out", "in")]


@pytest.mark.parametrize("model", ["cap_mim", "rppd_x", "sg13_hv_nmos", "undefined_cell"])
def test_unknown_subcircuit_fails(tmp_path, model):
    path = tmp_path / "unknown.spice"
    path.write_text(f".subckt cell a y\nxm1 y a 0 0 sg13_lv_nmos w=1u l=0.13u\nxu y a {model} w=1u l=1u\n"
                    ".ends cell\nxtop in out cell\n")
    with pytest.raises(netlist.NetlistError, match=model):
        netlist.mos_devices([path])


def test_unknown_top_level_instance_fails(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt cell a y\nxm1 y a 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends cell\nxtop in out cel\n")
    with pytest.raises(netlist.NetlistError, match="cel"):
        netlist.mos_devices([path])


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    body = b"".join(struct.pack("<" + "d" * len(row), *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\n").encode() + body)


def test_raw_reads_known_values(tmp_path):
    path = tmp_path / "known.raw"
    write_raw(path, ["time", "a", "xtop.mid"], [(0.0, 1.0, -2.0), (1e-9, 3.0, 4.0)])
    vectors = rawfile.read(path)
    assert np.array_equal(vectors["a"], [1.0, 3.0])
    assert np.array_equal(vectors["xtop.mid"], [-2.0, 4.0])


def test_raw_cut_short_fails(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "a"], [(0.0, 1.0)], points=5)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize("garble", [b"Flags: complex", b"No. Variables: 4", b"no names"])
def test_raw_garbled_fails(tmp_path, garble):
    path = tmp_path / "garbled.raw"
    write_raw(path, ["time", "a", "b"], [(0.0, 1.0, 2.0), (1e-9, 3.0, 4.0)])
    data = path.read_bytes()
    if garble == b"no names":
        data = data.replace(b"Variables:", b"Variable:")
    else:
        key = garble.split(b":")[0]
        start = data.index(key)
        data = data[:start] + garble + data[data.index(b"\n", start):]
    path.write_bytes(data)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_raw_missing_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw")
