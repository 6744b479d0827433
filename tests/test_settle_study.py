import importlib.util
import re
import shutil
from pathlib import Path

import pytest

from reusablewellsizer import drivers, kit, shifter, spice, wellsettle
from reusablewellsizer.drivers import A24, DriverSizes
from reusablewellsizer.layout import row_junctions

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / kit.LIMITS
STUDY = ROOT / "benches" / "studies" / "well-settling" / "settle.py"


def _study():
    spec = importlib.util.spec_from_file_location("settle", STUDY)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_study_deck_follows_the_definition():
    study = _study()
    corner = kit.corner("ss_cold", LIMITS)
    deck = study.deck(corner, study.ROW.read_text())
    assert re.search(r"(?m)^vrs rs 0 pwl\(0 0 1e-09 0 1\.1e-09 1\)$", deck)
    assert re.search(r"(?m)^vwl wl 0 pwl\(0 0 1e-09 0 1\.1e-09 1\)$", deck)
    assert re.search(r"(?m)^vnwell vnwell 0 2$", deck) and re.search(r"(?m)^vpwell vpwell 0 -1$", deck)
    assert ".ic v(nw)=2 v(pw)=-1" in deck
    assert shifter.well_load(row_junctions(), copies=1) in deck
    assert ".temp -40" in deck


def test_study_refuses_bad_sizes():
    study = _study()
    with pytest.raises(ValueError, match="sets no size"):
        drivers.sizes_with(["nothing=1"])
    with pytest.raises(ValueError, match="gives no width"):
        study.widths(["NPUSH=wide"])
    with pytest.raises(ValueError, match="gives no width"):
        study.widths(["NPUSH=-1"])


def test_study_reads_a_proposal(tmp_path):
    study = _study()
    path = tmp_path / "wells.json"
    path.write_text('{"proposal": {"devices": {"NPUSH": {"width": 28.28}, "NDIODE": {"width": 2.0}}}}')
    assert study.proposal(path, "proposal") == {"NPUSH": 28.28, "NDIODE": 2.0}
    with pytest.raises(ValueError, match="no proposal 'proposal_with_core'"):
        study.proposal(path, "proposal_with_core")
    with pytest.raises(ValueError, match="no proposal"):
        study.proposal(tmp_path / "missing.json", "proposal")


def test_study_variant_netlist_carries_the_width():
    study = _study()
    text = study.row_netlist(DriverSizes(out_w=28.28), {"SAN": 2.0})
    assert re.search(r"(?m)^XNPUSH .* w=28\.28 l=0\.18", text)
    assert re.search(r"(?m)^XSAN .* w=2 l=0\.15", text)
    assert study.row_netlist(DriverSizes(), {}) == study.ROW.read_text()


def test_prediction_matches_ngspice_at_tt(tmp_path):
    # the study's deck at tt, run once; the comparison of every corner is in the document Sizer core
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    study = _study()
    corner = kit.corner("tt", LIMITS)
    predicted = wellsettle.predict(corner)
    run = spice.Run("tt", study.deck(corner, study.ROW.read_text()), files=("wave.txt",))
    result = spice.run_batch([run], tmp_path, workers=1)["tt"]
    data = study.wave(result.folder / "wave.txt")
    simulated = wellsettle.settle_times(data["time"], data["wl"], data["nw"], data["pw"], wellsettle.rails(corner))
    assert wellsettle.error_percent(predicted.settle, simulated["settle"]) <= 25
    assert wellsettle.error_percent(predicted.nw_settle, simulated["nw_settle"]) <= 25
    assert wellsettle.error_percent(predicted.pw_settle, simulated["pw_settle"]) <= 25


def test_study_probes_only_the_nets_of_the_drivers():
    study = _study()
    present = study.probes(study.ROW.read_text())
    assert "xr.xdrv.sel" not in present and "xr.xdrv.selp" not in present and "xr.xdrv.selb" in present
    earlier = study.probes(study.row_netlist(A24, {}))
    assert earlier == study.PROBES


def test_study_reads_a_wave_without_sel(tmp_path):
    study = _study()
    path = tmp_path / "wave.txt"
    path.write_text(" time v(wl) v(nw) v(pw) v(xr.xdrv.selb)\n 0 0 2 -1 1\n 1e-9 1 1 0 0\n")
    assert set(study.wave(path)) == {"time", "wl", "nw", "pw", "xr.xdrv.selb"}
    for header in (" time v(wl) v(nw) v(pw) v(xr.xdrv.other)", " time v(nw) v(wl) v(pw)",
                   " time v(wl) v(nw) v(pw) v(xr.xdrv.nd) v(xr.xdrv.selb)"):
        path.write_text(header + "\n" + " ".join(["0"] * len(header.split())) + "\n")
        with pytest.raises(ValueError, match="are not time and the probes"):
            study.wave(path)
    assert study.cell(None, None) == "no node" and study.cell(None, 0.5) == "none / 0.50"
    assert study.cell(0.25, 0.5) == "0.25 / 0.50"
