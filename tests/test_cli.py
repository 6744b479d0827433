import importlib
import subprocess
import sys
from pathlib import Path

import pytest

from reusablewellsizer import cli

ROOT = Path(__file__).resolve().parents[1]


def test_netlist_writes_the_committed_cells(tmp_path):
    assert cli.main(["netlist", "--out", str(tmp_path)]) == 0
    for name in ("dlc6t.spice", "dlc6t_tile.spice"):
        assert (tmp_path / name).read_text() == (ROOT / "cells" / name).read_text()


def test_layout_writes_the_tile(tmp_path):
    assert cli.main(["layout", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "dlc6t_tile.gds").stat().st_size > 0


def test_snm_fails_on_a_missing_folder(tmp_path, capsys):
    assert cli.main(["snm", str(tmp_path / "nowhere"), "--vdd", "1.0"]) != 0
    assert "no such file" in capsys.readouterr().err


def test_write_fails_on_a_missing_folder(tmp_path, capsys):
    assert cli.main(["write", str(tmp_path / "nowhere"), "--vdd", "1.0"]) != 0
    assert capsys.readouterr().err


def test_size_fails_in_one_line_without_tables(tmp_path, capsys):
    assert cli.main(["size", "--calibration", str(tmp_path / "nowhere"), "--out", str(tmp_path / "out"),
                     "--limits", str(ROOT / "signoff" / "dlc8x8.limits.toml")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and error.count("\n") == 1


def test_size_fails_in_one_line_without_curves(tmp_path, capsys):
    assert cli.main(["size", "--curves", str(tmp_path / "nowhere"), "--out", str(tmp_path / "out"),
                     "--limits", str(ROOT / "signoff" / "dlc8x8.limits.toml")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and error.count("\n") == 1 and "wellsizer curves" in error
    assert not (tmp_path / "out").exists()


def test_curves_refuses_an_unknown_corner(tmp_path, capsys):
    assert cli.main(["curves", "--corner", "nokit_cold", "--out", str(tmp_path),
                     "--limits", str(ROOT / "signoff" / "dlc8x8.limits.toml")]) == 1
    assert "nokit_cold" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_calibrate_refuses_an_unknown_corner(tmp_path, capsys):
    assert cli.main(["calibrate", "--corner", "nokit_cold", "--out", str(tmp_path),
                     "--limits", str(ROOT / "signoff" / "dlc8x8.limits.toml")]) == 1
    assert "nokit_cold" in capsys.readouterr().err


def _error(capsys, *names):
    """The one line on stderr; returns stdout."""
    captured = capsys.readouterr()
    assert captured.err.startswith("error: ") and captured.err.count("\n") == 1, captured.err
    for name in names:
        assert str(name) in captured.err, captured.err
    return captured.out


def _tree(folder):
    return {str(path.relative_to(folder)): path.read_bytes() if path.is_file() else None
            for path in sorted(folder.rglob("*"))}


LIMITS = str(ROOT / "signoff" / "dlc8x8.limits.toml")
WRITERS = {
    "netlist": ([], ["dlc6t.spice", "dlc6t_tile.spice", "dlc_row8.spice", "dlc_row8_drv.spice", "dlc_welldrv.spice"]),
    "layout": ([], ["dlc6t_tile.gds", "dlc6t.gds"]),
    "size": (["--calibration", str(ROOT / "data" / "calibration"), "--limits", LIMITS],
             ["sizes.json", "estimates.json", "vth_prediction.json"]),
}


@pytest.mark.parametrize("command", sorted(WRITERS))
def test_unwritable_folder_fails_in_one_line(command, capsys):
    options, _ = WRITERS[command]
    assert cli.main([command, "--out", "/proc/forbidden", *options]) != 0
    _error(capsys, "/proc/forbidden")


def test_unwritable_folder_prints_no_traceback():
    done = subprocess.run([sys.executable, "-m", "reusablewellsizer.cli", "netlist", "--out", "/proc/forbidden"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.startswith("error: ") and done.stderr.count("\n") == 1, done.stderr
    assert "/proc/forbidden" in done.stderr


@pytest.mark.parametrize("command", sorted(WRITERS))
def test_folder_in_the_way_leaves_the_output_as_it_was(command, tmp_path, capsys):
    options, names = WRITERS[command]
    output = tmp_path / "out"
    output.mkdir()
    (output / names[0]).write_text("earlier run\n")
    (output / names[1]).mkdir()
    (output / "notes.txt").write_text("kept\n")
    before = _tree(tmp_path)
    assert cli.main([command, "--out", str(output), *options]) != 0
    _error(capsys, output / names[1])
    assert _tree(tmp_path) == before


@pytest.mark.parametrize("command", sorted(WRITERS))
def test_output_that_is_a_file_fails_in_one_line(command, tmp_path, capsys):
    options, _ = WRITERS[command]
    output = tmp_path / "out"
    output.write_text("a file\n")
    assert cli.main([command, "--out", str(output), *options]) != 0
    _error(capsys, output)
    assert output.read_text() == "a file\n"
    assert _tree(tmp_path) == {"out": b"a file\n"}


def test_rerun_replaces_only_its_own_files(tmp_path):
    output = tmp_path / "out"
    output.mkdir()
    (output / "dlc6t.spice").write_text("earlier run\n")
    (output / "notes.txt").write_text("kept\n")
    assert cli.main(["netlist", "--out", str(output)]) == 0
    assert (output / "dlc6t.spice").read_text() == (ROOT / "cells" / "dlc6t.spice").read_text()
    assert (output / "notes.txt").read_text() == "kept\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out"]


def test_new_folder_is_made_with_its_parents(tmp_path):
    output = tmp_path / "a" / "b"
    assert cli.main(["netlist", "--out", str(output)]) == 0
    assert sorted(path.name for path in output.iterdir()) == ["dlc6t.spice", "dlc6t_tile.spice", "dlc_row8.spice",
                                                              "dlc_row8_drv.spice", "dlc_welldrv.spice"]
    assert sorted(path.name for path in (tmp_path / "a").iterdir()) == ["b"]


@pytest.mark.parametrize("command", ["netlist", "layout"])
def test_garbled_sizes_fail_in_one_line(command, tmp_path, monkeypatch, capsys):
    (tmp_path / "data").mkdir()
    (tmp_path / "data" / "sizes.json").write_text("{ not json\n")
    monkeypatch.chdir(tmp_path)
    assert cli.main([command, "--out", "out"]) != 0
    _error(capsys, "sizes.json")
    assert not (tmp_path / "out").exists()


def test_missing_limits_fail_in_one_line(tmp_path, capsys):
    assert cli.main(["size", "--out", str(tmp_path / "out"), "--limits", str(tmp_path / "nowhere.toml")]) != 0
    _error(capsys, "nowhere.toml")


def _refuse(*args, **options):
    raise AssertionError("simulated although the output cannot be written")


def test_calibrate_checks_its_output_before_simulating(tmp_path, monkeypatch, capsys):
    from reusablewellsizer import spice

    monkeypatch.setattr(spice, "run_batch", _refuse)
    assert cli.main(["calibrate", "--corner", "tt", "--out", "/proc/forbidden", "--work", str(tmp_path / "work"),
                     "--no-cache", "--limits", LIMITS]) != 0
    _error(capsys, "/proc/forbidden")


def test_calibrate_leaves_its_output_when_a_folder_is_in_the_way(tmp_path, monkeypatch, capsys):
    from reusablewellsizer import spice

    monkeypatch.setattr(spice, "run_batch", _refuse)
    output = tmp_path / "out"
    (output / "tt.csv").mkdir(parents=True)
    (output / "ss_hot.csv").write_text("earlier run\n")
    before = _tree(tmp_path)
    assert cli.main(["calibrate", "--corner", "tt,ss_hot", "--out", str(output), "--work", str(tmp_path / "work"),
                     "--no-cache", "--limits", LIMITS]) != 0
    _error(capsys, output / "tt.csv")
    assert _tree(tmp_path) == before


@pytest.mark.parametrize("command, case", [("snm", "garbled"), ("write", "garbled"), ("snm", "truncated"), ("write", "truncated")])
def test_bad_sweep_fails_in_one_line(command, case, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    folder = ROOT / "tests" / "cases" / command / case
    assert cli.main([command, str(folder)]) != 0
    assert _error(capsys, folder) == ""


@pytest.mark.parametrize("argv, named", [
    (["snm", "--vdd", "abc"], "abc"),
    (["write", "--vdd", "x1"], "x1"),
    (["nosuch"], "nosuch"),
    (["netlist", "--bogus"], "--bogus"),
    ([], "command"),
])
def test_bad_option_fails_in_one_line(argv, named, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(argv)
    assert stop.value.code == 2
    error = capsys.readouterr().err
    assert error.startswith("error: wellsizer") and error.count("\n") == 1 and named in error


@pytest.mark.parametrize("name", ["snm", "write"])
def test_unreadable_sweep_fails_in_one_line(name, monkeypatch, capsys):
    module = importlib.import_module(f"reusablewellsizer.{name}")

    def refuse(path):
        raise PermissionError(13, "Permission denied", str(path))

    monkeypatch.setattr(module, "read_sweep", refuse)
    folder = ROOT / "tests" / "cases" / name / "hand"
    assert module.main([str(folder), "--vdd", "1.0"]) != 0
    captured = capsys.readouterr()
    assert captured.err == f"error: {folder / module.Q_SWEEP}: Permission denied\n"
    assert captured.out == ""
