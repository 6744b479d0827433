import sys
from pathlib import Path

from .arguments import Parser


def _netlist(args):
    from . import cells

    for path in cells.write_netlists(Path(args.out)):
        print(path)
    return 0


def _layout(args):
    from . import layout

    for path in layout.write_layouts(Path(args.out)):
        print(path)
    return 0


def _chosen(corners, names, error):
    """The corners named in the comma-separated names, or all of them."""
    if not names:
        return corners
    wanted = set(names.split(","))
    if unknown := wanted - {corner.name for corner in corners}:
        raise error(f"no corner named {', '.join(sorted(unknown))}")
    return [corner for corner in corners if corner.name in wanted]


def _calibrate(args):
    from . import calibrate

    corners = _chosen(calibrate.calibration_corners(args.limits), args.corner, calibrate.CalibrationError)
    for path in calibrate.calibrate(args.out, args.work, corners, workers=args.workers,
                                    cache=None if args.no_cache else args.cache):
        print(path)
    return 0


def _curves(args):
    from . import curves, kit

    corners = _chosen(kit.corners(args.limits), args.corner, curves.CurvesError)
    for path in curves.calibrate(args.out, args.work, corners, workers=args.workers,
                                 cache=None if args.no_cache else args.cache):
        print(path)
    return 0


def _size(args):
    from . import sizer

    for path in sizer.run(args.calibration, args.out, args.limits, curves=args.curves):
        print(path)
    return 0


def _reason(error) -> str:
    if isinstance(error, OSError) and error.filename is not None and error.strerror:
        return f"{error.filename}: {error.strerror}"
    return " ".join(str(error).split()) or type(error).__name__


def main(argv=None):
    parser = Parser(prog="wellsizer", description="DLC SRAM sizer, netlister and layout generator for SKY130")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the SPICE subcircuit of every cell")
    netlist.add_argument("--out", default="build/cells")
    netlist.set_defaults(run=_netlist)

    layout = commands.add_parser("layout", help="write the GDS of every cell")
    layout.add_argument("--out", default="build/gds")
    layout.set_defaults(run=_layout)

    calibrate = commands.add_parser("calibrate", help="tables of the kit's devices at every corner and drawn length")
    calibrate.add_argument("--out", default="data/calibration")
    calibrate.add_argument("--work", default="build/calibrate", help="run folders")
    calibrate.add_argument("--corner", help="comma-separated corner names (default: all)")
    calibrate.add_argument("--workers", type=int, help="ngspice processes at once (default: one per core)")
    calibrate.add_argument("--cache", default="build/spice-cache")
    calibrate.add_argument("--no-cache", action="store_true")
    calibrate.add_argument("--limits", default="signoff/dlc8x8.limits.toml")
    calibrate.set_defaults(run=_calibrate)

    curves = commands.add_parser("curves", help="drain-current curves and charges of the well drivers' devices "
                                 "at every corner of the specification")
    curves.add_argument("--out", default="data/curves")
    curves.add_argument("--work", default="build/curves", help="run folders")
    curves.add_argument("--corner", help="comma-separated corner names (default: all)")
    curves.add_argument("--workers", type=int, help="ngspice processes at once (default: one per core)")
    curves.add_argument("--cache", default="build/spice-cache")
    curves.add_argument("--no-cache", action="store_true")
    curves.add_argument("--limits", default="signoff/dlc8x8.limits.toml")
    curves.set_defaults(run=_curves)

    size = commands.add_parser("size", help="size the bitcell from the equations, predict the threshold shift "
                               "and the settling of the wells")
    size.add_argument("--calibration", default="data/calibration")
    size.add_argument("--curves", default="data/curves")
    size.add_argument("--out", default="build/sizing")
    size.add_argument("--limits", default="signoff/dlc8x8.limits.toml")
    size.set_defaults(run=_size)

    commands.add_parser("snm", help="read SNM from the two forced-node sweeps of a cell", add_help=False)
    commands.add_parser("write", help="write trip voltage from the two bitline sweeps of a cell", add_help=False)

    argv = sys.argv[1:] if argv is None else list(argv)
    # the measurements parse their own options
    if argv[:1] == ["snm"]:
        from . import snm

        return snm.main(argv[1:])
    if argv[:1] == ["write"]:
        from . import write

        return write.main(argv[1:])
    args = parser.parse_args(argv)
    from .calibrate import CalibrationError
    from .kit import KitError
    from .sizer import SizerError
    from .spice import SpiceError

    try:
        return args.run(args)
    except (CalibrationError, KitError, SizerError, SpiceError, ValueError, OSError) as error:
        print(f"error: {_reason(error)}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
