#!/usr/bin/env python3
"""Current of a 1/0.15 um kit nfet and pfet with 0.5 V and 1.0 V of gate drive and half that across the
channel, at each corner of signoff/dlc8x8.limits.toml: the drive that a driver domain of a 0.5 V or a
1.0 V pulse gives its devices (study Level shifters and well drivers, Reach of a 0.5 V pulse)."""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

project = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(project / "src"))

from reusablewellsizer import kit  # noqa: E402

DRIVES = (0.5, 1.0)


def deck(corner):
    lines = []
    for drive in DRIVES:
        tag = f"{int(drive * 10)}"
        lines += [f"xn{tag} dn{tag} gn{tag} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                  f"vdn{tag} dn{tag} 0 {drive / 2:g}", f"vgn{tag} gn{tag} 0 {drive:g}",
                  f"xp{tag} 0 gp{tag} sp{tag} sp{tag} sky130_fd_pr__pfet_01v8 w=1 l=0.15",
                  f"vsp{tag} sp{tag} 0 {drive / 2:g}", f"vgp{tag} gp{tag} 0 {drive / 2 - drive:g}"]
    prints = [f"print i(vdn{int(d * 10)}) i(vsp{int(d * 10)})" for d in DRIVES]
    return ("device drive\n" + kit.model_section(corner) + "\n".join(lines) + "\n.control\nop\n"
            + "\n".join(prints) + "\n.endc\n.end\n")


NAMES = ("i(vdn5)", "i(vsp5)", "i(vdn10)", "i(vsp10)")


def currents(text):
    """The four drive currents in A, as magnitudes, from ngspice's printed lines; every one must be there
    once and be a number."""
    found = {}
    for name, value in re.findall(r"^(i\(v\w+\)) = (\S+)$", text, re.M):
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            found[name] = abs(float(value))
        except ValueError:
            raise ValueError(f"{name} = {value} is not a number") from None
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the output")
    return tuple(found[name] for name in NAMES)


def main():
    print("| Corner | nfet 0.5 V (nA/um) | pfet 0.5 V (nA/um) | nfet 1.0 V (uA/um) | pfet 1.0 V (uA/um) |")
    print("|---|---|---|---|---|")
    with tempfile.TemporaryDirectory() as folder:
        for corner in kit.corners(project / kit.LIMITS):
            path = Path(folder) / f"{corner.name}.sp"
            path.write_text(deck(corner))
            done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                                  timeout=300)
            if done.returncode:
                sys.exit(f"error: ngspice failed on the deck of {corner.name}")
            try:
                n5, p5, n10, p10 = currents(done.stdout)
            except ValueError as error:
                sys.exit(f"error: {corner.name}: {error}")
            print(f"| {corner.name} | {n5 * 1e9:.3g} | {p5 * 1e9:.3g} | {n10 * 1e6:.3g} | {p10 * 1e6:.3g} |")


if __name__ == "__main__":
    main()
