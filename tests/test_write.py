import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from reusablewellsizer import write

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "write"

# Every case lowers the bitline from 1 V to 0 in a few (sweep, v(q), v(qb)) rows, and the flip
# lies between two rows, where the lead of the high node over the other one changes sign.
#   hand  write_q:  lead +0.3 at 0.25 V, -0.7 at 0.20 V, flip at 0.25 - 0.05 * 0.3 = 0.235 V
#         write_qb: lead +0.2 at 0.20 V, -0.3 at 0.15 V, flip at 0.20 - 0.05 * 0.4 = 0.180 V
# hand_mirror holds the same rows with Q and QB swapped in the header, so its trips trade places.


def _case(name):
    return write.measure(CASES / name, vdd=1.0)


def test_hand_trips():
    result = _case("hand")
    assert result.trip_q == pytest.approx(0.235, abs=1e-9)
    assert result.trip_qb == pytest.approx(0.180, abs=1e-9)
    assert result.trip == pytest.approx(0.180, abs=1e-9)


def test_smaller_trip_on_either_side():
    straight, mirrored = _case("hand"), _case("hand_mirror")
    assert (straight.trip_q, straight.trip_qb) == pytest.approx((0.235, 0.180), abs=1e-9)
    assert (mirrored.trip_q, mirrored.trip_qb) == pytest.approx((0.180, 0.235), abs=1e-9)
    assert straight.trip == pytest.approx(0.180, abs=1e-9)
    assert mirrored.trip == pytest.approx(0.180, abs=1e-9)


def _sweep(lead_start, lead_end):
    """Bitline from 1 V to 0 with the flip at 0.5 V and the given leads of Q over QB at both ends."""
    bitline = np.array([1.0, 0.75, 0.5, 0.25, 0.0])
    lead = np.array([lead_start, 0.5, 0.0, -0.5, lead_end])
    return write.Sweep(bitline, 0.5 + lead / 2, 0.5 - lead / 2)


@pytest.mark.parametrize("start, end", [(0.51, -1.0), (1.0, -0.51)])
def test_state_just_inside_separation(start, end):
    assert write.flip_point(_sweep(start, end), "q") == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("start, end, message", [(0.49, -1.0, "not in the state with q high"), (1.0, -0.49, "not in the written state")])
def test_state_just_outside_separation(start, end, message):
    with pytest.raises(write.WriteError, match=message):
        write.flip_point(_sweep(start, end), "q")


def _bench_step():
    steps = {float(step[:-1]) * 1e-3 for step in re.findall(r"(?m)^dc vblb? \S+ 0 -(\S+m)$", (ROOT / "benches" / "write.sp").read_text())}
    assert len(steps) == 1, steps
    return steps.pop()


@pytest.mark.parametrize("fold", [0.2131, 0.2134])
def test_bench_step_resolves_fold(fold):
    # held branch bending towards the fold, then a jump to the written state, as a dc sweep gives
    step = _bench_step()
    bitline = np.arange(1.0, -step / 2, -step)
    bitline[-1] = 0.0
    held = bitline >= fold
    q = np.where(held, 0.6 + 0.4 * np.sqrt(np.clip(bitline - fold, 0, None) / (1 - fold)), 0.05)
    qb = np.where(held, 0.3 - 0.25 * np.sqrt(np.clip(bitline - fold, 0, None) / (1 - fold)), 1.0)
    assert write.flip_point(write.Sweep(bitline, q, qb), "q") == pytest.approx(fold, abs=step)


@pytest.mark.parametrize("name, message", [
    ("missing", "no such file"),
    ("empty", "empty"),
    ("garbled", "not numeric"),
    ("rising", "does not fall"),
    ("truncated", "not 1 to 0"),
    ("never_flips", "q stays above qb"),
    ("never_flips_qb", "qb stays above q"),
    ("wrong_start", "not in the state with q high"),
    ("flips_back", "flips back"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(write.WriteError, match=message):
        _case(name)


def test_wrong_header_fails(tmp_path):
    (tmp_path / write.Q_SWEEP).write_text("v-sweep v(a) v(b)\n" + "1 1 0\n" * 4)
    with pytest.raises(write.WriteError, match="header"):
        write.read_sweep(tmp_path / write.Q_SWEEP)


def test_short_sweep_fails(tmp_path):
    (tmp_path / write.Q_SWEEP).write_text("v-sweep v(q) v(qb)\n1 1 0\n0.5 0.1 0.9\n0 0 1\n")
    with pytest.raises(write.WriteError, match="rows"):
        write.read_sweep(tmp_path / write.Q_SWEEP)


def _post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.0")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "write_post.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_figures():
    done = _post(CASES / "hand_mirror")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n") == ["trip_q_mv = 180.000", "trip_qb_mv = 235.000", "trip_mv = 180.000", ""]


@pytest.mark.parametrize("name", ["missing", "garbled", "never_flips", "wrong_start", "truncated"])
def test_post_fails_without_figure(name):
    done = _post(CASES / name)
    assert done.returncode != 0
    assert "trip" not in done.stdout
    assert "error:" in done.stderr


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert write.main([]) != 0


def test_short_sweep_without_supply_is_named(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert write.main([str(CASES / "truncated")]) != 0
    captured = capsys.readouterr()
    assert captured.err.startswith("error: ") and captured.err.count("\n") == 1, captured.err
    assert str(CASES / "truncated" / write.Q_SWEEP) in captured.err
    assert "short" in captured.err
    assert captured.out == ""


def test_full_sweep_without_supply_is_read():
    assert write.measure(CASES / "hand").trip == pytest.approx(0.180, abs=1e-9)


def _ending_at(folder, end):
    """hand with its sweeps ending at end instead of 0 V."""
    for name in (write.Q_SWEEP, write.QB_SWEEP):
        rows = (CASES / "hand" / name).read_text().splitlines()
        assert rows[-1].split()[0] == "0"
        (folder / name).write_text("\n".join(rows[:-1] + [f"{end} {' '.join(rows[-1].split()[1:])}"]) + "\n")
    return folder


# a bitline sweep from 1 V must end within 1 uV + 1 ppm of 1 V = 2 uV of 0 V
def test_sweep_just_short_of_zero_fails(tmp_path):
    with pytest.raises(write.WriteError, match="short of 0 V"):
        write.measure(_ending_at(tmp_path, 3e-6))


def test_sweep_just_inside_zero_is_read(tmp_path):
    assert write.measure(_ending_at(tmp_path, 1e-6)).trip == pytest.approx(0.180, abs=1e-9)
