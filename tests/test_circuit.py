from pathlib import Path

import pytest

from reusablewellsizer import cells
from reusablewellsizer.circuit import Circuit, Device, Instance
from reusablewellsizer.sizing import BitcellSizes

ROOT = Path(__file__).resolve().parents[1]


def inverter():
    return Circuit("inv", ("A", "Y", "VDD", "VSS"), (
        Device("MN", "nfet", "Y", "A", "VSS", "VSS", 0.42, 0.15),
        Device("MP", "pfet", "Y", "A", "VDD", "VDD", 0.84, 0.15, fingers=2),
    ))


def test_netlist_text():
    assert inverter().spice() == (
        ".subckt inv A Y VDD VSS\n"
        "XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
        "XMP_0 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
        "XMP_1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
        ".ends inv\n")


def test_hierarchy_is_self_contained():
    top = Circuit("two", ("A", "Y", "VDD", "VSS"), instances=(
        Instance("first", inverter(), ("A", "mid", "VDD", "VSS")),
        Instance("second", inverter(), ("mid", "Y", "VDD", "VSS")),
    ))
    text = top.netlist()
    assert text.count(".subckt inv ") == 1
    assert text.index(".subckt inv ") < text.index(".subckt two ")
    assert "Xfirst A mid VDD VSS inv\n" in text


@pytest.mark.parametrize("change", [
    dict(kind="nokit"), dict(kind="pfet_hvt"), dict(width=0), dict(width=-0.42), dict(width="0.42"), dict(length=None),
    dict(drain="1Q"), dict(gate=""), dict(body="P W"), dict(name="X-1"), dict(fingers=0), dict(fingers=1.5),
])
def test_garbled_device_raises(change):
    values = dict(name="M1", kind="nfet", drain="D", gate="G", source="S", body="B", width=0.42, length=0.15)
    with pytest.raises(ValueError):
        Device(**(values | change))


@pytest.mark.parametrize("kind, length", [("nfet", 0.149), ("pfet", 0.149), ("nfet_lvt", 0.149), ("pfet_lvt", 0.349)])
def test_shorter_than_the_kit_raises(kind, length):
    with pytest.raises(ValueError, match="at the shortest"):
        Device("M1", kind, "D", "G", "S", "B", 1.0, length)


@pytest.mark.parametrize("kind, length, model", [
    ("nfet_lvt", 0.15, "sky130_fd_pr__nfet_01v8_lvt"), ("pfet_lvt", 0.35, "sky130_fd_pr__pfet_01v8_lvt")])
def test_low_threshold_kinds(kind, length, model):
    device = Device("M1", kind, "D", "G", "S", "B", 1.0, length)
    assert Circuit("one", ("D", "G", "S", "B"), (device,)).spice().splitlines()[1] == (
        f"XM1 D G S B {model} w=1 l={length:g}")


def test_garbled_circuit_raises():
    device = Device("M1", "nfet", "D", "G", "S", "B", 0.42, 0.15)
    with pytest.raises(ValueError):
        Circuit("empty", ("D",))
    with pytest.raises(ValueError):
        Circuit("noports", (), (device,))
    with pytest.raises(ValueError):
        Circuit("twice", ("D", "D"), (device,))
    with pytest.raises(ValueError):
        Circuit("loose", ("D", "X"), (device,))
    with pytest.raises(ValueError):
        Circuit("same", ("D",), (device, device))
    with pytest.raises(ValueError):
        Instance("short", inverter(), ("A", "Y", "VDD"))
    with pytest.raises(KeyError):
        inverter().device("nokit")


def test_bitcell_bodies_and_ports():
    circuit = cells.bitcell()
    assert circuit.ports == cells.PORTS
    assert len(circuit.devices) == 6
    for device in circuit.devices:
        assert device.body == ("PW" if device.kind == "nfet" else "NW")
    assert {device.gate for device in circuit.devices if device.name.startswith("AX")} == {"WL"}


def test_bitcell_sizes_on_the_grid():
    circuit = cells.bitcell(BitcellSizes(0.8412, 0.151, 0.42, 0.15, 0.4237, 0.15))
    assert circuit.device("PD1").width == 0.84
    assert circuit.device("PD1").length == 0.15
    assert circuit.device("PU2").width == 0.425


def test_written_netlists(tmp_path):
    paths = cells.write_netlists(tmp_path)
    assert sorted(path.name for path in paths) == ["dlc6t.spice", "dlc6t_tile.spice", "dlc_row8.spice",
                                                   "dlc_row8_drv.spice", "dlc_welldrv.spice"]
    for path in paths:
        first = path.read_text().splitlines()[0]
        assert first.startswith("*") and "wellsizer netlist" in first and "reusablewellsizer.cells" in first
    tile = (tmp_path / "dlc6t_tile.spice").read_text()
    assert ".subckt dlc6t BL BLB WL Q QB VDD VSS NW PW" in tile
    assert ".subckt dlc6t_tile BL BLB WL Q QB VDD VSS NW PW" in tile
    row = (tmp_path / "dlc_row8.spice").read_text()
    assert sum(line.startswith("Xbit") for line in row.splitlines()) == 8 and ".subckt dlc_row8 BL0 BLB0 BL1 BLB1" in row
    assert "Xbit7 BL7 BLB7 WL Q7 QB7 VDD VSS NW PW dlc6t" in row
    both = (tmp_path / "dlc_row8_drv.spice").read_text()
    assert ".subckt dlc_welldrv " in both and ".subckt dlc_row8 " in both
    assert "Xdrv RS RBBALL NW PW VDD VSS VNWELL VPWELL dlc_welldrv" in both


def test_committed_netlists_are_current(tmp_path):
    for path in cells.write_netlists(tmp_path):
        committed = ROOT / "cells" / path.name
        assert committed.read_text() == path.read_text(), f"{committed} is stale: run wellsizer netlist"


def test_junction_areas_of_a_finger():
    device = Device("M1", "nfet", "d", "g", "s", "b", width=2.0, length=0.15, fingers=2, diffusion=0.29)
    # one finger of 1 um: 1 x 0.29 um2 and 2 x (1 + 0.29) um
    assert device.junctions == " ad=0.29 as=0.29 pd=2.58 ps=2.58"
    assert Device("M2", "nfet", "d", "g", "s", "b", width=1.0, length=0.15).junctions == ""
    with pytest.raises(ValueError, match="diffusion"):
        Device("M3", "nfet", "d", "g", "s", "b", width=1.0, length=0.15, diffusion=0)


def test_well_drivers_netlist():
    from reusablewellsizer.drivers import PORTS, well_drivers

    circuit = well_drivers()
    assert circuit.ports == PORTS
    text = circuit.spice()
    assert " m=" not in text
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == len(circuit.devices) and all(" ad=" in line for line in lines)
    # every device of the n-well domain has its body at a rail of that domain
    for device in circuit.devices:
        if device.source == "VNWELL":
            assert device.body == "VNWELL"
        if device.source == "VPWELL":
            assert device.body == "VPWELL"
