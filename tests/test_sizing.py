import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from reusablewellsizer import sizing

SIZES = sizing.BitcellSizes(pd_w=0.84, pd_l=0.15, ax_w=0.42, ax_l=0.15, pu_w=0.42, pu_l=0.15)


def test_mismatch_by_hand():
    # 3.356 mV um / sqrt(0.063 um2) x 1.418667 x 1.548333 x 1.887889 = 55.447 mV
    assert sizing.sigma_vt_nfet(0.42, 0.15) == pytest.approx(55.447e-3, abs=5e-6)
    assert sizing.sigma_vt_nfet(0.84, 0.15) == pytest.approx(24.330e-3, abs=5e-6)
    assert sizing.sigma_vt_pfet(0.42, 0.15) == pytest.approx(23.331e-3, abs=5e-6)


@pytest.mark.parametrize("sizes, message", [
    (replace(SIZES, pd_w=-0.84), "width"),
    (replace(SIZES, ax_w=0.40), "width"),
    (replace(SIZES, pu_l=0.10), "length"),
    (replace(SIZES, pd_w=0.843), "grid"),
])
def test_bad_sizes_raise(sizes, message):
    with pytest.raises(ValueError, match=message):
        for role in ("pd", "ax", "pu"):
            sizing.check_device(role, getattr(sizes, f"{role}_w"), getattr(sizes, f"{role}_l"))


def test_coefficients_match_kit():
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    text = (folder / "models_global.spice").read_text()
    for device, value in (("nfet", sizing.AVT_NFET), ("pfet", sizing.AVT_PFET)):
        found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}_01v8\s*=\s*(\S+)", text)
        assert found, device
        assert float(found[1]) == pytest.approx(value, rel=1e-9)
    models = (folder / "models_fet.spice").read_text()
    body = models[models.index(".subckt  sky130_fd_pr__nfet_01v8  d g s b"):]
    assert "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}" in body[:2000]
