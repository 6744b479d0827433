import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from reusablewellsizer import snm
from reusablewellsizer.sweeps import Sweep

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "snm"

# Every case is two piecewise-linear inverters written in (sweep, v(q), v(qb)) rows.
# The sweep of Q gives QB = 1 up to Q = a, a straight fall to r at Q = b, then r.
# The sweep of QB gives Q = 1 up to QB = c, a straight fall to s at QB = e, then s.
# With k = (1 - r)/(b - a), m = (1 - s)/(e - c) and k*m > 1, the largest square of the
# Q-low lobe has its corners on the two upper kinks, (s, e) and (a, 1), and that of the
# Q-high lobe on the two lower kinks, (b, r) and (1, c). Each case is written so that
# these corners make a square:
#   hand       a=0.4 b=0.5 r=0.1, c=0.6 e=0.7 s=0.1, k=m=9
#              Q low:  a - s = 0.4 - 0.1 = 0.300, 1 - e = 0.300
#              Q high: 1 - b = 0.500, c - r = 0.6 - 0.1 = 0.500
#   margin_79  a=0.179 b=0.279, c=0.821 e=0.921, r=s=0.1
#              Q low:  0.179 - 0.1 = 0.079 = 1 - 0.921, Q high: 1 - 0.279 = 0.721
#   margin_81  a=0.181 b=0.281, c=0.819 e=0.919: Q low 0.081, Q high 0.719
# hand_mirror is hand with Q and QB swapped, so its lobes trade places.


def _case(name):
    return snm.measure(CASES / name, vdd=1.0)


def test_hand_squares():
    result = _case("hand")
    assert result.lobe_low == pytest.approx(0.300, abs=1e-9)
    assert result.lobe_high == pytest.approx(0.500, abs=1e-9)
    assert result.read == pytest.approx(0.300, abs=1e-9)


def test_smaller_lobe_on_either_side():
    straight, mirrored = _case("hand"), _case("hand_mirror")
    assert (straight.lobe_low, straight.lobe_high) == pytest.approx((0.300, 0.500), abs=1e-9)
    assert (mirrored.lobe_low, mirrored.lobe_high) == pytest.approx((0.500, 0.300), abs=1e-9)
    assert straight.read == pytest.approx(0.300, abs=1e-9)
    assert mirrored.read == pytest.approx(0.300, abs=1e-9)


@pytest.mark.parametrize("name, expected", [("margin_79", 0.079), ("margin_81", 0.081)])
def test_either_side_of_limit(name, expected):
    assert _case(name).read == pytest.approx(expected, abs=0.5e-3)


def _bench_step():
    steps = {float(step[:-1]) * 1e-3 for step in re.findall(r"(?m)^dc vforceq?b? 0 \S+ (\S+m)$", (ROOT / "benches" / "snm.sp").read_text())}
    assert len(steps) == 1, steps
    return steps.pop()


def _resampled(folder, target):
    """Sample the case's curves at the testbench's step, off the kinks."""
    step = _bench_step()
    offset = 0.4 * step
    target.mkdir()
    for name, forced in ((snm.Q_SWEEP, "q"), (snm.QB_SWEEP, "qb")):
        sweep = snm.read_sweep(folder / name)
        grid = np.concatenate([[0.0], np.arange(offset, 1.0, step), [1.0]])
        other = np.interp(grid, sweep.sweep, sweep.qb if forced == "q" else sweep.q)
        q, qb = (grid, other) if forced == "q" else (other, grid)
        rows = "\n".join(f"{x:.9e} {y:.9e} {z:.9e}" for x, y, z in zip(grid, q, qb))
        (target / name).write_text(f"v-sweep v(q) v(qb)\n{rows}\n")
    return target


@pytest.mark.parametrize("name, expected", [("margin_79", 0.079), ("margin_81", 0.081)])
def test_bench_step_resolves_limit(tmp_path, name, expected):
    folder = _resampled(CASES / name, tmp_path / name)
    assert snm.measure(folder, vdd=1.0).read == pytest.approx(expected, abs=0.5e-3)


@pytest.mark.parametrize("name, message", [
    ("missing", "no such file"),
    ("empty", "empty"),
    ("short", "rows"),
    ("garbled", "not numeric"),
    ("unordered", "does not rise"),
    ("truncated", "not 0 to 1"),
    ("monostable", "not bistable"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(snm.SnmError, match=message):
        _case(name)


def test_wrong_header_fails(tmp_path):
    (tmp_path / snm.Q_SWEEP).write_text("v-sweep v(a) v(b)\n" + "0 0 1\n" * 4)
    with pytest.raises(snm.SnmError, match="header"):
        snm.read_sweep(tmp_path / snm.Q_SWEEP)


def _post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.0")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "snm_post.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_figures():
    done = _post(CASES / "hand_mirror")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n") == ["lobe_low_mv = 500.000", "lobe_high_mv = 300.000", "read_mv = 300.000", ""]


@pytest.mark.parametrize("name", ["missing", "garbled", "monostable", "truncated"])
def test_post_fails_without_figure(name):
    done = _post(CASES / name)
    assert done.returncode != 0
    assert "read_mv" not in done.stdout
    assert "error:" in done.stderr


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm.main([]) != 0


def test_short_sweep_without_supply_is_named(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert snm.main([str(CASES / "truncated")]) != 0
    error = capsys.readouterr().err
    assert error.startswith("error: ") and error.count("\n") == 1, error
    assert str(CASES / "truncated" / snm.Q_SWEEP) in error
    assert "short" in error and "bistable" not in error


def test_full_sweep_without_supply_is_read():
    assert snm.measure(CASES / "hand").read == pytest.approx(0.300, abs=1e-9)


def _stopped_at(folder, end):
    """hand with the sweep of Q ending at end instead of 1 V."""
    (folder / snm.QB_SWEEP).write_text((CASES / "hand" / snm.QB_SWEEP).read_text())
    rows = (CASES / "hand" / snm.Q_SWEEP).read_text().splitlines()
    assert rows[-1].split() == ["1", "1", "0.1"]
    (folder / snm.Q_SWEEP).write_text("\n".join(rows[:-1] + [f"{end} {end} 0.1"]) + "\n")
    return folder


# the free node QB holds 1 V at the first row, so the sweep of Q must reach 1 V - 0.1 mV = 0.9999 V
def test_sweep_just_short_of_supply_fails(tmp_path):
    with pytest.raises(snm.SnmError, match="short of the supply"):
        snm.measure(_stopped_at(tmp_path, 0.99988))


def test_sweep_just_inside_supply_is_read(tmp_path):
    assert snm.measure(_stopped_at(tmp_path, 0.99992)).read == pytest.approx(0.300, abs=1e-3)


def test_sweep_starting_above_zero_fails_without_supply(tmp_path):
    (tmp_path / snm.QB_SWEEP).write_text((CASES / "hand" / snm.QB_SWEEP).read_text())
    (tmp_path / snm.Q_SWEEP).write_text("v-sweep v(q) v(qb)\n0.1 0.1 1\n0.4 0.4 1\n0.5 0.5 0.1\n1 1 0.1\n")
    with pytest.raises(snm.SnmError, match="not from 0 V"):
        snm.measure(tmp_path)


def _shelved(x):
    # inverter curve with a shelf of gain 0.5 about mid-rail, so the loop gain there is 0.25
    return np.interp(x, [0.0, 0.3, 0.4, 0.6, 0.7, 1.0], [1.0, 1.0, 0.55, 0.45, 0.0, 0.0])


def test_third_stable_state_gives_the_small_lobe():
    # The curves meet five times: at both ends, at the saddles (0.386, 0.614) and (0.614, 0.386), and
    # at the stable middle (0.5, 0.5). On the line y = x + c the two curves lie apart by c/3 along the
    # shelves (c up to 0.15) and by (0.8 - 3.5c)/5.5 beyond, so the square between the middle state and
    # a saddle is 0.15/3 = 50 mV, whatever the outer lobes are.
    x = np.round(np.arange(0, 2001) * 0.5e-3, 9)
    forced_q = Sweep(x, x, _shelved(x))
    forced_qb = Sweep(x, _shelved(x), x)
    found = snm.margins(forced_q, forced_qb)
    assert found.read == pytest.approx(0.050, abs=1e-9)
    assert max(found.lobe_low, found.lobe_high) > 0.2
