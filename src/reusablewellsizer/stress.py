import sys

from .row_bench import Waveform, run
from .shifter import ShifterError, peak_oxide_at

# each well with the rail above and the rail below its range
RANGES = {"nw": ("NW", "VNWELL", "VDD"), "pw": ("PW", "VSS", "VPWELL")}


def overshoot(values, upper, lower) -> tuple[float, int, str]:
    """Largest excursion above upper or below lower, 0 where it never leaves the range, with the index of
    the time point and the side."""
    worst, moment, side = 0.0, -1, ""
    for index, value in enumerate(values):
        for excess, where in ((value - upper[index], "above"), (lower[index] - value, "below")):
            if excess > worst:
                worst, moment, side = excess, index, where
    return worst, moment, side


def figures(wave: Waveform) -> tuple[dict, list[str]]:
    """Peak oxide voltage of the drivers and each well's overshoot over the whole run, with a line naming
    the device, the rail and the moment of each."""
    times = wave.times
    peak, device, moment = peak_oxide_at(wave.row.devices, wave.drivers())
    if moment < 0:
        raise ShifterError("no driver device in the waveform")
    found = {"peak_v": peak}
    notes = [f"peak oxide voltage {peak:.4f} V in device {device} at {times[moment] * 1e9:.3f} ns"]
    for well, (net, upper, lower) in RANGES.items():
        excess, index, side = overshoot(wave.node(net), wave.node(upper), wave.node(lower))
        found[f"{well}_overshoot_v"] = excess
        if index >= 0:
            rail = upper if side == "above" else lower
            notes.append(f"{net} {excess:.4f} V {side} {rail} at {times[index] * 1e9:.3f} ns")
        else:
            notes.append(f"{net} stays between {lower} and {upper}")
    return found, notes


def main(argv=None) -> int:
    return run("stress", "Peak oxide voltage of a row's well drivers and the wells' overshoot over one word-line "
               "pulse.", argv, lambda arguments: figures)


if __name__ == "__main__":
    sys.exit(main())
