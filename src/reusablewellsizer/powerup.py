import math
import sys
from pathlib import Path

from . import spice
from .shifter import (DRIVER_PORTS, ROW_CELLS, ShifterError, bench_arguments, bench_supplies, bench_texts,
                      driver_devices, peak_oxide, read_wave, well_load)

# the allowed order runs at every ramp, the wrong ones only at the middle one
RAMPS = (1e-7, 1e-6, 1e-5)
WRONG_RAMP = 1e-6
SETTLE = 2e-6
# Every ramp keeps a 1 ns ceiling on the time step. It is given as the maximum step rather than left to
# ngspice's default, which can be a fiftieth of the run and would step over the oxide peak of a 10 us ramp.
MAX_STEP = 1e-9
DORMANT_FROM = 0.8
BAND = 0.1
LEVELS = (False, True)
# rail waveforms as (time, VDD, VNWELL, VPWELL) in units of the ramp and of the final levels
ORDERS = {
    "allowed": ((0, 0, 0, 0), (1, 1, 1, 1)),
    "wells_first": ((0, 0, 0, 0), (1, 0, 1, 1), (2, 1, 1, 1)),
    "vdd_first": ((0, 0, 0, 0), (1, 1, 0, 0), (2, 1, 1, 1)),
}


def ramps_of(order) -> tuple:
    return RAMPS if order == "allowed" else (WRONG_RAMP,)


def label(ramp) -> str:
    """The ramp in microseconds with p for the point (0p1us), fit for a run or figure name."""
    return f"{ramp * 1e6:g}us".replace(".", "p")


def cases() -> list:
    """(order, ramp, rbball) of every run."""
    return [(order, ramp, rbball) for order in ORDERS for ramp in ramps_of(order) for rbball in LEVELS]


def run_name(order, ramp, rbball) -> str:
    return f"{order}_ramp_{label(ramp)}_rbball{int(rbball)}"


def _pwl(points, level, ramp):
    return "pwl(" + " ".join(f"{time * ramp:g} {share * level:g}" for time, share in points) + ")"


def deck(header, drivers, tile, vdd, pulse, order, ramp, rbball, load) -> str:
    points = ORDERS[order]
    stop = points[-1][0] * ramp + SETTLE
    rails = {"vdd": vdd, "vnwell": vdd + pulse, "vpwell": -pulse}
    sources = "\n".join(f"v{name} {name} 0 {_pwl([(p[0], p[index]) for p in points], level, ramp)}"
                        for index, (name, level) in enumerate(rails.items(), 1))
    rb = "0" if not rbball else _pwl([(p[0], p[1]) for p in points], vdd, ramp)
    cells = "\n".join(f"xc{index} vdd vdd 0 q{index} qb{index} vdd vss nw pw dlc6t_tile" for index in range(ROW_CELLS))
    return f"""power-up of dlc_welldrv, order {order}
{header}
{drivers}
{tile}
.option gmin=1e-15 method=gear
{sources}
vss vss 0 0
vrs rs 0 0
vrbball rbball 0 {rb}
xd rs rbball nw pw vdd vss vnwell vpwell dlc_welldrv
{load}
{cells}
.control
set wr_vecnames
set wr_singlescale
tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g} uic
wrdata wave.txt {{nets}}
.endc
.end
"""


def peak_forward(devices, kinds, voltages, wells=True) -> float:
    """Largest forward bias of any source or drain junction of a driver device, and of the row's tub
    junctions (p-well to n-well, substrate to n-well, the cells' PMOS sources at VDD to the n-well and
    the p-well to the cells' NMOS sources at VSS)."""
    peak = -float("inf")
    length = len(voltages["VDD"])
    pairs = []
    for device in devices:
        for terminal in (device.drain, device.source):
            if kinds[device.name] == "nfet":
                pairs.append((device.body, terminal))
            else:
                pairs.append((terminal, device.body))
    if wells:
        pairs += [("PW", "NW"), ("VSS", "NW"), ("VDD", "NW"), ("PW", "VSS")]
    for anode, cathode in pairs:
        try:
            high, low = voltages[anode], voltages[cathode]
        except KeyError as missing:
            raise ShifterError(f"net {missing} is not in the waveform") from None
        peak = max(peak, max(high[index] - low[index] for index in range(length)))
    return peak


def wrong_wells(times, voltages, vdd, pulse) -> int:
    """Wells that, at any time after VDD first reaches DORMANT_FROM, lie outside BAND of the pulse
    around their dormant rail."""
    start = next((index for index, value in enumerate(voltages["VDD"]) if value >= DORMANT_FROM), None)
    if start is None:
        raise ShifterError(f"VDD never reaches {DORMANT_FROM} V")
    count = 0
    for well, rail in (("NW", "VNWELL"), ("PW", "VPWELL")):
        if any(abs(voltages[well][index] - voltages[rail][index]) > BAND * pulse
               for index in range(start, len(times))):
            count += 1
    return count


def kinds_of(text) -> dict:
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("X") and words[5].startswith("sky130_fd_pr__"):
            found[words[0]] = "pfet" if "pfet" in words[5] else "nfet"
    return found


def worst(found) -> dict:
    """The allowed order's figures over both RBBALL levels, for each ramp and over every ramp."""
    totals = {"peak_oxide_v": [], "peak_forward_v": [], "wrong_wells": []}
    by_ramp = {}
    for ramp in RAMPS:
        names = [run_name("allowed", ramp, rbball) for rbball in LEVELS]
        wanted = [f"{name}_{figure}" for name in names for figure in ("oxide_v", "forward_v", "wrong_wells")]
        missing = [key for key in wanted if key not in found]
        if missing:
            raise ShifterError(f"no results for the {label(ramp)} ramp: {', '.join(missing)}")
        unreadable = [key for key in wanted if not math.isfinite(found[key])]
        if unreadable:
            raise ShifterError(f"{unreadable[0]} = {found[unreadable[0]]} is not a number")
        suffix = f"_ramp_{label(ramp)}"
        by_ramp["peak_oxide_v" + suffix] = max(found[f"{name}_oxide_v"] for name in names)
        by_ramp["peak_forward_v" + suffix] = max(found[f"{name}_forward_v"] for name in names)
        by_ramp["wrong_wells" + suffix] = sum(found[f"{name}_wrong_wells"] for name in names)
        for figure in totals:
            totals[figure].append(by_ramp[figure + suffix])
    return by_ramp | {"peak_oxide_v": max(totals["peak_oxide_v"]), "peak_forward_v": max(totals["peak_forward_v"]),
                      "wrong_wells": sum(totals["wrong_wells"])}


def figures(folder, header, tile, drivers, vdd, pulse, junctions) -> dict:
    devices = driver_devices(drivers)
    kinds = kinds_of(drivers)
    nets = sorted({net for device in devices for net in (device.drain, device.gate, device.source, device.body)}
                  | {"VDD", "VSS", "VNWELL", "VPWELL", "NW", "PW"})
    probes = [f"v({net.lower()})" if net in DRIVER_PORTS else f"v(xd.{net})" for net in nets]
    load = well_load(junctions)

    # one ngspice run per case, one at a time, so that signoff's job count sets the CPUs in use
    probed = " ".join(probes)
    runs = [spice.Run(run_name(*case), deck(header, drivers, tile, vdd, pulse, *case, load).replace("{nets}", probed),
                      files=("wave.txt",)) for case in cases()]
    spice.run_batch(runs, folder, workers=1)

    found = {}
    for run in runs:
        wave = read_wave(Path(folder) / run.name / "wave.txt", probes)
        voltages = {net: wave[probe] for net, probe in zip(nets, probes)}
        oxide, _ = peak_oxide(devices, voltages)
        found[f"{run.name}_oxide_v"] = oxide
        found[f"{run.name}_forward_v"] = peak_forward(devices, kinds, voltages)
        found[f"{run.name}_wrong_wells"] = wrong_wells(wave["time"], voltages, vdd, pulse)
    return found | worst(found)


def main(argv=None) -> int:
    arguments = bench_arguments("powerup", "Peak oxide voltage, peak forward bias and well levels of a row's "
                                "drivers while the rails ramp, RS low.", argv)
    if arguments is None:
        return 2
    try:
        vdd, pulse = bench_supplies(arguments, least=DORMANT_FROM)
        header, tile, drivers = bench_texts(arguments)
        from .layout import tub_junctions

        found = figures(arguments.folder, header, tile, drivers, vdd, pulse, tub_junctions())
    except (ShifterError, spice.SpiceError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
