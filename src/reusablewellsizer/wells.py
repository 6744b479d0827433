import json
import math
import sys
from pathlib import Path

from .row_bench import BAND, Waveform, run
from .shifter import ShifterError

PREDICTION = Path("build/sizing/wells.json")
# each well with its selected and its dormant rail
WELLS = {"nw": ("NW", "VDD", "VNWELL"), "pw": ("PW", "VSS", "VPWELL")}


def level_at(times, values, moment) -> float:
    if not times[0] <= moment <= times[-1]:
        raise ShifterError(f"the waveform from {times[0]:g} s to {times[-1]:g} s does not reach {moment:g} s")
    for index in range(1, len(times)):
        if times[index] >= moment:
            t0, t1 = times[index - 1], times[index]
            share = 0.0 if t1 == t0 else (moment - t0) / (t1 - t0)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[0]


def crossing(times, values, level, rising, after=None) -> float:
    """First moment after `after` at which values cross level upwards (rising) or downwards, interpolated."""
    for index in range(1, len(times)):
        before, now = values[index - 1], values[index]
        if (before < level <= now) if rising else (before > level >= now):
            moment = times[index - 1] + (level - before) / (now - before) * (times[index] - times[index - 1])
            if after is None or moment > after:
                return moment
    raise ShifterError(f"the waveform never {'rises' if rising else 'falls'} through {level:g} V"
                       + ("" if after is None else f" after {after:g} s"))


def settle(times, deviation, band, start, stop) -> float | None:
    """Time from start to the last moment before stop at which |deviation| exceeds band, taken where it
    crosses into the band. None if it still lies outside at stop, 0 if it never lies outside."""
    if not start < stop:
        raise ShifterError(f"the window from {start:g} s to {stop:g} s is empty")
    points = [(start, level_at(times, deviation, start))]
    points += [(time, value) for time, value in zip(times, deviation) if start < time < stop]
    points.append((stop, level_at(times, deviation, stop)))
    if abs(points[-1][1]) > band:
        return None
    outside = [index for index, (_, value) in enumerate(points) if abs(value) > band]
    if not outside:
        return 0.0
    (t0, v0), (t1, v1) = points[outside[-1]], points[outside[-1] + 1]
    edge = math.copysign(band, v0)
    return t0 + (edge - v0) / (v1 - v0) * (t1 - t0) - start


def flips(cells, voltages) -> int:
    """Cells whose stored state at the end differs from the pattern at the start, Q low in every even cell."""
    count = 0
    for index, (q, qb) in enumerate(cells):
        high = index % 2 == 1
        if (voltages[q][0] > voltages[qb][0]) != high:
            raise ShifterError(f"cell {index} does not hold Q {'high' if high else 'low'} at the start")
        if (voltages[q][-1] > voltages[qb][-1]) != high:
            count += 1
    return count


def read_prediction(path, corner) -> float:
    """The sizer's settling time in ns at corner."""
    path = Path(path)
    if not path.is_file():
        raise ShifterError(f"{path}: no such file; `wellsizer size` writes it")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ShifterError(f"{path}: not JSON ({error.msg})") from None
    corners = table.get("corners") if isinstance(table, dict) else None
    if not isinstance(corners, dict):
        raise ShifterError(f"{path}: no table of corners")
    entry = corners.get(corner)
    if not isinstance(entry, dict):
        raise ShifterError(f"{path}: no prediction for corner {corner}")
    if "settle_ns" not in entry:
        raise ShifterError(f"{path}: corner {corner} has no settle_ns")
    value = entry["settle_ns"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
        raise ShifterError(f"{path}: settle_ns of corner {corner} is {value!r}, not a positive number")
    return float(value)


def error_pct(predicted, simulated) -> float:
    if not simulated > 0:
        raise ShifterError(f"the simulated settling time {simulated!r} ns is not positive")
    return 100 * abs(predicted - simulated) / simulated


def figures(wave: Waveform, predicted: float) -> tuple[dict, list[str]]:
    """Settling and return times in ns, flipped cells and the prediction's error, with a line for each
    well that did not settle or return."""
    times, band = wave.times, BAND * wave.pulse
    start = crossing(times, wave.node("wl"), wave.vdd / 2, rising=True)
    # the selected window closes as RS begins to fall, the return is timed from its midpoint
    closing = crossing(times, wave.node("rs"), 0.9 * wave.vdd, rising=False, after=start)
    fall = crossing(times, wave.node("rs"), wave.vdd / 2, rising=False, after=start)
    end = times[-1]
    found, notes = {}, []
    unsettled = []
    for well, (net, selected, dormant) in WELLS.items():
        values = wave.node(net)
        to_selected = [value - rail for value, rail in zip(values, wave.node(selected))]
        to_dormant = [value - rail for value, rail in zip(values, wave.node(dormant))]
        settled = None
        if abs(to_dormant[0]) > band:
            notes.append(f"{net} starts at {values[0]:.3f} V, more than {band:.3f} V from {dormant}")
        else:
            settled = settle(times, to_selected, band, start, closing)
        if settled is None:
            notes.append(f"{net} does not settle within {band:.3f} V of {selected} while RS is high, "
                         f"{(closing - start) * 1e9:.2f} ns from the word line's rise")
            settled = closing - start
            unsettled.append(net)
        back = settle(times, to_dormant, band, fall, end)
        if back is None:
            notes.append(f"{net} is not back within {band:.3f} V of {dormant} at the end of the run, "
                         f"{(end - fall) * 1e9:.1f} ns after RS falls, at {values[-1]:.3f} V")
            back = end - fall
        found[f"{well}_settle_ns"] = settled * 1e9
        found[f"{well}_return_ns"] = back * 1e9
        found[f"{well}_selected_v"] = level_at(times, values, closing)
    found = {"settle_ns": max(found["nw_settle_ns"], found["pw_settle_ns"]),
             "return_ns": max(found["nw_return_ns"], found["pw_return_ns"]), **found}
    found["flips"] = flips(wave.row.cells, wave.voltages)
    found["predicted_settle_ns"] = predicted
    # the end of the hold is no settling time, so there is nothing to compare the prediction with
    if unsettled:
        notes.append(f"settle_error_pct is not measured: {' and '.join(unsettled)} did not settle while RS was high")
    else:
        found["settle_error_pct"] = error_pct(predicted, found["settle_ns"])
    return found, notes


def main(argv=None) -> int:
    def measure(arguments):
        predicted = read_prediction(arguments.prediction, arguments.corner)
        return lambda wave: figures(wave, predicted)

    return run("wells", "Settling and return times of a row's wells over one word-line pulse, against the "
               "sizer's prediction.", argv, measure, prediction=PREDICTION)


if __name__ == "__main__":
    sys.exit(main())
