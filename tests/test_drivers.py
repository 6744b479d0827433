import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from reusablewellsizer import cells
from reusablewellsizer.drivers import A24, DriverSizes, well_drivers

ROOT = Path(__file__).resolve().parents[1]
MIRROR = ROOT / "benches" / "studies" / "driver-topologies" / "mirror_outputs.py"


def _devices(sizes):
    return {device.name: device for device in well_drivers(sizes).devices}


def test_defaults_write_the_committed_cell():
    assert cells.HEADER + well_drivers().netlist() == (ROOT / "cells" / "dlc_welldrv.spice").read_text()
    assert cells.HEADER + well_drivers(DriverSizes()).netlist() == (ROOT / "cells" / "dlc_welldrv.spice").read_text()


def test_a24_starts_both_sides_from_sel():
    devices = _devices(A24)
    assert devices["NSINK"].gate == "sel" and "NSINKB" not in devices
    assert devices["PSOURCE"].gate == devices["PSOURCEB"].gate == "selp"
    assert {"SLP", "SLPB", "SLN", "STP", "STN", "CSEL", "CSELB"} <= set(devices)
    assert (devices["LN"].width, devices["SAN"].width, devices["NDIODE"].width) == (0.42, 0.84, 8.0)


def test_sink_on_rs_and_rbn():
    devices = _devices(replace(A24, sink_gate="RS"))
    sink, enable = devices["NSINK"], devices["NSINKB"]
    assert (sink.drain, sink.gate, sink.source) == ("nx", "RS", "nxs")
    assert (enable.drain, enable.gate, enable.source) == ("nxs", "rbn", "VSS")
    # the p side still starts from selp, so sel and its damping stay
    assert {"SLP", "SLPB", "SLN", "STP", "STN", "CSEL"} <= set(devices)


def test_source_on_selb_leaves_sel_out():
    devices = _devices(DriverSizes())
    assert devices["PSOURCE"].gate == devices["PSOURCEB"].gate == "selb"
    assert devices["NSINK"].gate == "RS" and devices["NSINKB"].gate == "rbn"
    assert not {"SLP", "SLPB", "SLN", "STP", "STN", "CSEL"} & set(devices)
    assert "CSELB" in devices
    both = _devices(replace(A24, source_gate="selb"))
    assert {"SLP", "SLPB", "SLN", "CSEL"} <= set(both) and not {"STP", "STN"} & set(both)
    assert both["NSINK"].gate == "sel" and "NSINKB" not in both


def test_new_fields_reach_their_devices():
    devices = _devices(replace(A24, late_n_w=3.0, select_n_w=1.0, decode_n_w=4.0, select_p_kind="pfet_lvt",
                               select_p_l=0.35, p_source_kind="pfet_lvt", p_source_l=1.0))
    assert devices["LN"].width == 3.0 and devices["SLN"].width == 1.0
    assert devices["SAN"].width == devices["SBN"].width == 4.0
    for name in ("SLP", "SLPB"):
        assert (devices[name].kind, devices[name].length) == ("pfet_lvt", 0.35)
    assert (devices["PSOURCE"].kind, devices["PSOURCEB"].length) == ("pfet_lvt", 1.0)


@pytest.mark.parametrize("change", [{"sink_gate": "selb"}, {"sink_gate": "rs"}, {"source_gate": "sel"},
                                    {"source_gate": ""}])
def test_unknown_gates_are_refused(change):
    with pytest.raises(ValueError, match="must be one of"):
        well_drivers(DriverSizes(**change))


def test_variant_row_carries_the_drivers(tmp_path):
    drivers, row = tmp_path / "drivers.spice", tmp_path / "row.spice"
    subprocess.run([sys.executable, str(MIRROR), str(drivers), "--row", str(row)], check=True)
    # the generator's two comment lines stand in place of the cells' one
    body = (ROOT / "cells" / "dlc_row8_drv.spice").read_text().split("\n", 1)[1]
    assert row.read_text().split("\n", 2)[2] == body
    subprocess.run([sys.executable, str(MIRROR), str(drivers), "--row", str(row), "--set", "out_w=28"], check=True)
    assert "* out_w=28.0" in row.read_text() and " w=28 l=0.18" in row.read_text()
    assert row.read_text().count(".subckt dlc_welldrv ") == 1


@pytest.mark.parametrize("name", ["driver_shrunk_4x", "driver_gate_on_nwell_rail"])
def test_driver_faults_apply_to_a_copy(tmp_path, name):
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    assert patch.read_text().startswith("deliberate test bug: ")
    copy = tmp_path / "src" / "reusablewellsizer"
    copy.mkdir(parents=True)
    (copy / "drivers.py").write_text((ROOT / "src" / "reusablewellsizer" / "drivers.py").read_text())
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=tmp_path, check=True)
    assert "deliberate test bug" in (copy / "drivers.py").read_text()
