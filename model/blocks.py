#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

COARSE = range(4)
FINE = range(64)
MID = (1, 63)


class BlockError(ValueError):
    pass


def read_wrdata(path, probes):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by probe name."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such waveform")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BlockError(f"{path}: {len(lines)} lines, too few for a waveform")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise BlockError(f"{path}: no header line")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BlockError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BlockError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise BlockError(f"{path}: time goes back")
    waves = dict(zip(names, data.T))
    missing = [probe for probe in probes if probe.lower() not in waves]
    if missing:
        raise BlockError(f"{path}: missing {', '.join(missing)}")
    return waves


def crossings(time, wave, direction):
    """Interpolated zero crossings of a wave, rising, falling or both."""
    before, after = wave[:-1], wave[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before > 0) & (after <= 0)
    hits = {"rise": rising, "fall": falling, "both": rising | falling}[direction]
    index = np.nonzero(hits)[0]
    return time[index] + (time[index + 1] - time[index]) * -before[index] / (after[index] - before[index])


def first_after(times, start, what):
    later = times[times >= start]
    if len(later) == 0:
        raise BlockError(f"no {what} after {start * 1e9:.3f} ns")
    return later[0]


def data_path(waves, start=0.5e-9):
    """Pad crossing of vref to the sampler input's crossing, for the first rising and falling edge."""
    time = waves["time"]
    pad = waves["v(xrxdq.core)"] - waves["v(xrxdq.vref)"]
    pin = waves["v(xrxdq.data_p)"] - waves["v(xrxdq.data_n)"]
    delays = {}
    for direction in ("rise", "fall"):
        edge = first_after(crossings(time, pad, direction), start, f"pad {direction}")
        arrival = first_after(crossings(time, pin, direction), edge, f"sampler input {direction}")
        delays[direction] = arrival - edge
    return delays


DATA_PROBES = ("v(xrxdq.core)", "v(xrxdq.vref)", "v(xrxdq.data_p)", "v(xrxdq.data_n)")
FLIP_PROBES = DATA_PROBES + ("v(xrxdqs.core_t)", "v(xrxdqs.core_c)", "v(clk)")


def strobe_path(waves, vdd):
    """Fourth rising strobe pair crossing at the pads to the fourth rising sampler clock."""
    time = waves["time"]
    pads = crossings(time, waves["v(xrxdqs.core_t)"] - waves["v(xrxdqs.core_c)"], "rise")
    clock = crossings(time, waves["v(clk)"] - vdd / 2, "rise")
    if len(pads) < 4 or len(clock) < 4:
        raise BlockError("fewer than four strobe edges")
    return clock[3] - pads[3]


def logged(text, name):
    match = re.search(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise BlockError(f"no {name} in the simulator output")
    try:
        value = float(match.group(1))
    except ValueError:
        raise BlockError(f"{name} is not a number: {match.group(1)!r}") from None
    if not math.isfinite(value):
        raise BlockError(f"{name} is not finite")
    return value


def flip_lead(text):
    """Lead of the data edge over its strobe edge at the pads at which the even sampler just takes it.

    A bisection that ends on either bound of its bracket has not found the flip, so it fails.
    """
    match = re.search(r"^flip_bracket = (\S+) (\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise BlockError("no flip_bracket in the simulator output")
    low, high = float(match.group(1)), float(match.group(2))
    bounds = [logged(text, f"flip_{edge}_{end}") for edge in ("rise", "fall") for end in ("low", "high")]
    for value in bounds:
        if min(abs(value - low), abs(value - high)) < 1e-15:
            raise BlockError(f"the flip search ended on its bracket ({value * 1e12:.1f} ps)")
    return -sum(bounds) / 4


LAUNCH_PROBES = ("v(dq_core)", "v(vref)", "v(dqs_t_core)", "v(dqs_c_core)")


def launch_offset(waves, start, stop, ui=500e-12, probes=LAUNCH_PROBES, skip=0, count=None):
    """How late the DQ's Vref crossings in [start, stop) come against the centre between strobe crossings.

    Each DQ crossing is paired with the next strobe crossing.  An offset of more than a
    quarter UI either way, or a spread of more than a quarter UI, leaves the pairing in
    doubt, so it fails.  skip and count pick crossings by their order in the window, and
    the window must hold all of them.
    """
    dq, vref, strobe_t, strobe_c = probes
    time = waves["time"]
    data = crossings(time, waves[dq] - waves[vref], "both")
    strobe = crossings(time, waves[strobe_t] - waves[strobe_c], "both")
    if len(strobe) == 0 or strobe[-1] < stop:
        raise BlockError(f"the strobe pair stops crossing before {stop * 1e9:.3f} ns")
    data = data[(data >= start) & (data < stop)]
    if count is not None:
        if len(data) < skip + count:
            raise BlockError(f"{len(data)} DQ crossings from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, "
                             f"not the {skip} skipped and {count} counted")
        data = data[skip:skip + count]
    else:
        data = data[skip:]
    if len(data) < 4:
        raise BlockError(f"{len(data)} DQ crossings from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, too few")
    later = np.searchsorted(strobe, data, side="right")
    lead = strobe[later] - data - ui / 2
    late = -(lead - ui * np.round(lead / ui))
    if np.ptp(late) > ui / 4 or abs(late.mean()) > ui / 4:
        raise BlockError(f"DQ runs {late.min() * 1e12:.1f} to {late.max() * 1e12:.1f} ps against the strobe's centre")
    return float(late.mean()), len(late)


def pattern_crossings(bits, preamble, idle=0):
    """Crossings of a line that idles at a level and then sends bits: those of the preamble, then the rest."""
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise BlockError(f"bad pattern {bits!r}")
    if not 0 <= preamble < len(bits):
        raise BlockError(f"a preamble of {preamble} bits in a pattern of {len(bits)}")
    changes = np.diff([idle, *bits]) != 0
    return int(changes[:preamble].sum()), int(changes[preamble:].sum())


def interpolate_fine(measured):
    """Delay at every fine code of each tap, linear between the measured fine codes.

    A tap measured at its fine ends alone takes the shape of tap 0 between them, scaled
    to its own range, since every tap's fine steps come from the same line stages.
    """
    curves = {}
    for coarse in COARSE:
        points = sorted((fine, delay) for (c, fine), delay in measured.items() if c == coarse)
        if len(points) < 2 or points[0][0] != 0 or points[-1][0] != 63:
            raise BlockError(f"tap {coarse} needs fine 0 and 63 measured, has {[f for f, _ in points]}")
        fines, delays = zip(*points)
        curves[coarse] = np.interp(list(FINE), fines, delays)
    if curves[0][-1] == curves[0][0]:
        raise BlockError("tap 0 has no fine range")
    shape = (curves[0] - curves[0][0]) / (curves[0][-1] - curves[0][0])
    table = {}
    for coarse in COARSE:
        interior = sum(1 for (c, fine) in measured if c == coarse and 0 < fine < 63)
        curve = curves[coarse]
        if not interior:
            curve = curve[0] + (curve[-1] - curve[0]) * shape
        for fine, value in zip(FINE, curve):
            table[(coarse, fine)] = float(value)
    return table


def delay_table(measured, lead):
    """Data path less strobe path to the sampler's decision: the lead at mid code plus the line's change from it."""
    if MID not in measured:
        raise BlockError("the mid code was not measured")
    full = interpolate_fine(measured)
    return {code: lead + delay - measured[MID] for code, delay in full.items()}


def write_delay(path, table):
    lines = ["# coarse fine delay_ps, data path less strobe path to the StrongARM decision"]
    lines += [f"{c} {f} {table[(c, f)] * 1e12:.3f}" for c in COARSE for f in FINE]
    Path(path).write_text("\n".join(lines) + "\n")


def read_codes(path):
    codes = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3 or not all(field.isdigit() for field in fields[1:]):
            raise BlockError(f"{path}:{number}: not 'index coarse fine': {line!r}")
        codes.append((int(fields[1]), int(fields[2])))
    return codes


def edge_delays(waves, start, bits, ui=500e-12):
    """Sampler input crossing less pad crossing for every edge of the pattern, split by direction.

    The path is longer than a UI, so the k-th crossing at the sampler input is paired with
    the k-th edge at the pad, and the counts must agree.
    """
    time = waves["time"]
    pad = crossings(time, waves["v(xrxdq.core)"] - waves["v(xrxdq.vref)"], "both")
    pin = crossings(time, waves["v(xrxdq.data_p)"] - waves["v(xrxdq.data_n)"], "both")
    edges = []
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        expected = start + index * ui
        near = pad[np.abs(pad - expected) < ui / 2]
        if len(near) != 1:
            raise BlockError(f"{len(near)} pad crossings near {expected * 1e9:.3f} ns")
        edges.append((near[0], "rise" if bits[index] else "fall"))
    if len(pin) != len(edges):
        raise BlockError(f"{len(pin)} sampler input crossings for {len(edges)} pad edges")
    delays = {"rise": [], "fall": []}
    for (edge, direction), arrival in zip(edges, pin):
        if arrival <= edge:
            raise BlockError(f"sampler input crossing at {arrival * 1e9:.3f} ns before its pad edge")
        delays[direction].append(arrival - edge)
    for direction, values in delays.items():
        if len(values) < 2:
            raise BlockError(f"the pattern holds {len(values)} {direction} edges")
    return {direction: np.array(values) for direction, values in delays.items()}


def command_paths(args):
    run = Path(args.run)
    measured = {}
    rise_fall = {}
    for index, code in enumerate(read_codes(args.codes)):
        delays = data_path(read_wrdata(run / f"data_{index}.txt", DATA_PROBES), start=0.1e-9)
        measured[code] = (delays["rise"] + delays["fall"]) / 2
        rise_fall[code] = delays["rise"] - delays["fall"]
    flip_waves = read_wrdata(run / "flip_paths.txt", FLIP_PROBES)
    log = run / "flip_search.log"
    if not log.is_file():
        raise BlockError(f"{log}: no such log")
    lead = flip_lead(log.read_text())
    strobe = strobe_path(flip_waves, args.vdd)
    mid_path = data_path(flip_waves, start=2.5e-9)
    table = delay_table(measured, lead)
    write_delay(args.delay, table)
    values = np.array(list(table.values()))
    print(f"path_offset_ps = {lead * 1e12:.2f}")
    print(f"strobe_path_ps = {strobe * 1e12:.2f}")
    print(f"data_path_mid_ps = {(mid_path['rise'] + mid_path['fall']) / 2 * 1e12:.2f}")
    print(f"data_dcd_mid_ps = {(mid_path['rise'] - mid_path['fall']) * 1e12:.2f}")
    print(f"data_dcd_max_ps = {max(abs(x) for x in rise_fall.values()) * 1e12:.2f}")
    print(f"delay_min_ps = {values.min() * 1e12:.2f}")
    print(f"delay_max_ps = {values.max() * 1e12:.2f}")
    for coarse in COARSE:
        print(f"tap{coarse}_fine_range_ps = {(table[(coarse, 63)] - table[(coarse, 0)]) * 1e12:.2f}")
    return 0


def command_launch(args):
    probes = tuple(args.probes) if args.probes else LAUNCH_PROBES
    skip, count = 0, None
    if args.bits is not None:
        bits = args.bits.split()
        if any(bit not in ("0", "1") for bit in bits):
            raise BlockError(f"bad pattern {args.bits!r}")
        skip, count = pattern_crossings([int(bit) for bit in bits], args.preamble)
    late, count = launch_offset(read_wrdata(args.wave, probes), args.start, args.stop, probes=probes,
                                skip=skip, count=count)
    print(f"launch_offset_ps = {late * 1e12:.2f}")
    print(f"launch_edges = {count}")
    return 0


def command_jitter(args):
    bits = [int(bit) for bit in args.bits.split()]
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise BlockError(f"bad pattern {args.bits!r}")
    delays = edge_delays(read_wrdata(args.wave, DATA_PROBES), args.start, bits)
    spread = max(np.ptp(values) for values in delays.values())
    print(f"ddj_pp_ps = {spread * 1e12:.2f}")
    print(f"ddj_rise_pp_ps = {np.ptp(delays['rise']) * 1e12:.2f}")
    print(f"ddj_fall_pp_ps = {np.ptp(delays['fall']) * 1e12:.2f}")
    print(f"line_dcd_ps = {(delays['rise'].mean() - delays['fall'].mean()) * 1e12:.2f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="receive path figures from the block decks")
    commands = parser.add_subparsers(dest="command", required=True)
    paths = commands.add_parser("paths", help="delay table from the code sweep and the flip search")
    paths.add_argument("--run", required=True, help="folder of data_N.txt, flip_paths.txt and flip_search.log")
    paths.add_argument("--codes", required=True, help="index coarse fine of each data_N.txt")
    paths.add_argument("--vdd", type=float, required=True)
    paths.add_argument("--delay", required=True, help="delay.txt to write")
    jitter = commands.add_parser("jitter", help="data-dependent jitter of the data path on a pattern")
    jitter.add_argument("--wave", required=True)
    jitter.add_argument("--start", type=float, required=True, help="time of bit 0 at the source")
    jitter.add_argument("--bits", required=True, help="the pattern, bits separated by spaces")
    launch = commands.add_parser("launch", help="DQ launch against the strobe at the receive pads")
    launch.add_argument("--wave", required=True)
    launch.add_argument("--start", type=float, required=True, help="window of DQ crossings counted, s")
    launch.add_argument("--stop", type=float, required=True)
    launch.add_argument("--probes", nargs=4, metavar=("DQ", "VREF", "STROBE_T", "STROBE_C"),
                        help="wave columns, the model deck's by default")
    launch.add_argument("--bits", help="bits sent from a low idle line, separated by spaces; only those "
                        "after the preamble count")
    launch.add_argument("--preamble", type=int, default=0, help="bits of the preamble")
    args = parser.parse_args(argv)
    handlers = {"paths": command_paths, "jitter": command_jitter, "launch": command_launch}
    try:
        return handlers[args.command](args)
    except (BlockError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
