from pathlib import Path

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


def test_calibrate_refuses_an_unknown_corner(tmp_path, capsys):
    assert cli.main(["calibrate", "--corner", "nokit_cold", "--out", str(tmp_path),
                     "--limits", str(ROOT / "signoff" / "dlc8x8.limits.toml")]) == 1
    assert "nokit_cold" in capsys.readouterr().err
