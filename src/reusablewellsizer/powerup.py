import sys
from pathlib import Path

from . import spice
from .shifter import (DRIVER_PORTS, ROW_CELLS, ShifterError, bench_arguments, bench_supplies, bench_texts,
                      driver_devices, peak_oxide, read_wave, well_load)

RAMP = 1e-6
SETTLE = 2e-6
DORMANT_FROM = 0.8
BAND = 0.1
# rail waveforms as (time, VDD, VNWELL, VPWELL) in units of the ramp and of the final levels
ORDERS = {
    "allowed": ((0, 0, 0, 0), (1, 1, 1, 1)),
    "wells_first": ((0, 0, 0, 0), (1, 0, 1, 1), (2, 1, 1, 1)),
    "vdd_first": ((0, 0, 0, 0), (1, 1, 0, 0), (2, 1, 1, 1)),
}


def _pwl(points, level):
    return "pwl(" + " ".join(f"{time * RAMP:g} {share * level:g}" for time, share in points) + ")"


def deck(header, drivers, tile, vdd, pulse, order, rbball, load) -> str:
    points = ORDERS[order]
    stop = points[-1][0] * RAMP + SETTLE
    rails = {"vdd": vdd, "vnwell": vdd + pulse, "vpwell": -pulse}
    sources = "\n".join(f"v{name} {name} 0 {_pwl([(p[0], p[index]) for p in points], level)}"
                        for index, (name, level) in enumerate(rails.items(), 1))
    rb = "0" if not rbball else _pwl([(p[0], p[1]) for p in points], vdd)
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
tran 1n {stop:g} uic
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


def figures(folder, header, tile, drivers, vdd, pulse, junctions) -> dict:
    devices = driver_devices(drivers)
    kinds = kinds_of(drivers)
    nets = sorted({net for device in devices for net in (device.drain, device.gate, device.source, device.body)}
                  | {"VDD", "VSS", "VNWELL", "VPWELL", "NW", "PW"})
    probes = [f"v({net.lower()})" if net in DRIVER_PORTS else f"v(xd.{net})" for net in nets]
    runs = []
    for order in ORDERS:
        for rbball in (False, True):
            text = deck(header, drivers, tile, vdd, pulse, order, rbball, well_load(junctions))
            runs.append(spice.Run(f"{order}_rbball{int(rbball)}", text.replace("{nets}", " ".join(probes)),
                                  files=("wave.txt",)))
    spice.run_batch(runs, folder, workers=1)
    found = {}
    for run in runs:
        wave = read_wave(Path(folder) / run.name / "wave.txt", probes)
        voltages = {net: wave[probe] for net, probe in zip(nets, probes)}
        oxide, _ = peak_oxide(devices, voltages)
        found[f"{run.name}_oxide_v"] = oxide
        found[f"{run.name}_forward_v"] = peak_forward(devices, kinds, voltages)
        found[f"{run.name}_wrong_wells"] = wrong_wells(wave["time"], voltages, vdd, pulse)
    allowed = [run.name for run in runs if run.name.startswith("allowed")]
    found["peak_oxide_v"] = max(found[f"{name}_oxide_v"] for name in allowed)
    found["peak_forward_v"] = max(found[f"{name}_forward_v"] for name in allowed)
    found["wrong_wells"] = sum(found[f"{name}_wrong_wells"] for name in allowed)
    return found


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
