import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "reusablewellsizer"
CLI = "reusablewellsizer.cli"


def _package(path: Path) -> str:
    parts = ["reusablewellsizer", *path.relative_to(PACKAGE).parent.parts]
    return ".".join(parts)


def imports_cli(source: str, package: str) -> bool:
    """True when the source imports reusablewellsizer.cli, by absolute or relative name."""
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                parts = package.split(".")
                origin = ".".join(parts[:len(parts) - node.level + 1] + ([node.module] if node.module else []))
            else:
                origin = node.module
            names = [origin, *(f"{origin}.{alias.name}" for alias in node.names)]
        else:
            continue
        if any(name == CLI or name.startswith(CLI + ".") for name in names):
            return True
    return False


def test_no_module_imports_the_command_line():
    modules = sorted(PACKAGE.rglob("*.py"))
    assert PACKAGE / "cli.py" in modules
    offenders = [path.relative_to(PACKAGE).as_posix() for path in modules
                 if path != PACKAGE / "cli.py" and imports_cli(path.read_text(), _package(path))]
    assert offenders == []


@pytest.mark.parametrize("source, package, found", [
    ("from .cli import Parser\n", "reusablewellsizer", True),
    ("def run():\n    from . import cli\n", "reusablewellsizer", True),
    ("from ..cli import main\n", "reusablewellsizer.layout", True),
    ("import reusablewellsizer.cli\n", "reusablewellsizer", True),
    ("from .arguments import Parser\n", "reusablewellsizer", False),
    ("from .. import cells\n", "reusablewellsizer.layout", False),
])
def test_check_finds_an_import_of_the_command_line(source, package, found):
    assert imports_cli(source, package) is found
