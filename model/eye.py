#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import channel  # noqa: E402

DQ = 8
DT = 1e-12
POINTS = 16384
START = 200e-12
DV = 0.5e-3

# block figures and their assumptions, one `name value` a line
FIGURES = (
    "vdd_v", "ui_ps", "r_pu_ohm", "r_pd_ohm", "odt_ohm", "rise_ps", "fall_ps",
    "jitter_data_ps", "jitter_strobe_ps", "noise_mv", "offset_mv", "ber",
    "ddj_pp_ps", "dcd_ps", "iq_error_ps", "iq_rise_fall_ps", "aperture_ps",
)


class ModelError(ValueError):
    pass


def read_pairs(path, required=()):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: not 'name value': {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {fields[0]} has no number: {fields[1]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {fields[0]} is not finite")
        if fields[0] in values:
            raise ModelError(f"{path}:{number}: {fields[0]} given twice")
        values[fields[0]] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return values


def data_lines(path):
    """Numbered lines of a text table, without blanks and # comments."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if text and not text.startswith("#"):
            yield path, number, line, text.split()


def read_rows(path, columns, count):
    rows = []
    for path, number, line, fields in data_lines(path):
        if len(fields) != columns:
            raise ModelError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: not numbers: {line!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise ModelError(f"{path}:{number}: not finite")
        rows.append(row)
    if len(rows) != count:
        raise ModelError(f"{path}: {len(rows)} rows, expected {count}")
    return np.array(rows)


def read_delay(path):
    rows = read_rows(path, 3, 256)
    table = {}
    for coarse, fine, delay in rows:
        code = (int(coarse), int(fine))
        if code != (coarse, fine) or not (0 <= code[0] < 4 and 0 <= code[1] < 64) or code in table:
            raise ModelError(f"{path}: bad or repeated code {coarse:g} {fine:g}")
        table[code] = delay * 1e-12
    return table


# responses

# The driver deck switches its source at these instants and the steps are
# read over the span after each.
SOURCE_RISE = 1.02e-9
SOURCE_FALL = 7.02e-9
EDGE_SPAN = 5.9e-9
EDGE_FILE = "driver_edges.txt"
LAUNCH_FILE = "launch.txt"
EDGE_PROBES = ("v(dq_tx)", "v(dq_rx)")
VOLTAGE_DRIVE = 1e-3


def read_wave(path, probes):
    try:
        return blocks.read_wrdata(path, probes)
    except blocks.BlockError as error:
        raise ModelError(str(error)) from None


def read_edges(path, vdd):
    """Rising and falling steps of the driver's transmit pad into the channel, on the model's grid.

    Each step starts at its source instant and holds its last value after the span.
    """
    waves = read_wave(path, EDGE_PROBES)
    time, pad = waves["time"], waves["v(dq_tx)"]
    if time[0] > SOURCE_RISE - 0.5e-9 or time[-1] < SOURCE_FALL + EDGE_SPAN:
        raise ModelError(f"{path}: the waveform does not span both edges")
    low = float(np.interp(SOURCE_RISE - 0.1e-9, time, pad))
    high = float(np.interp(SOURCE_FALL - 0.1e-9, time, pad))
    end = float(np.interp(SOURCE_FALL + EDGE_SPAN, time, pad))
    swing = high - low
    if swing < 0.1 * vdd:
        raise ModelError(f"{path}: the pad swings {swing:.3f} V")
    if abs(end - low) > 0.01 * vdd:
        raise ModelError(f"{path}: the pad ends at {end:.3f} V after starting at {low:.3f} V")
    grid = np.arange(int(round(EDGE_SPAN / DT))) * DT
    rise = np.interp(SOURCE_RISE + grid, time, pad) - low
    fall = np.interp(SOURCE_FALL + grid, time, pad) - high
    if abs(rise[0]) > 0.01 * swing or abs(fall[0]) > 0.01 * swing:
        raise ModelError(f"{path}: the pad moves before its source")

    # the falling step is scaled to end exactly one swing down, so runs of either level do not drift
    fall = fall * swing / -fall[-1]
    return {"rise": rise, "fall": fall, "low": low, "high": high}


def on_grid(step, delay=0.0):
    """A step placed at START on the model's grid, moved later by delay, its last value held."""
    time = np.arange(POINTS) * DT - START - delay
    grid = np.arange(len(step)) * DT
    return np.interp(time, grid, step, left=0.0, right=step[-1])


STEP_NAMES = ("rise", "fall", "rise_single", "fall_single")


def edge_shift(name, corrections):
    """Rising edges come half the transmitter's duty-cycle distortion late and falling ones as much
    early, and an edge after a single bit moves by its own correction as well."""
    if not corrections:
        return 0.0
    shift = (0.5 if name.startswith("rise") else -0.5) * corrections["dcd_ps"]
    if name.endswith("single"):
        shift += corrections["single_" + name.split("_")[0] + "_ps"]
    return shift * 1e-12


def ports(figures, driven):
    """Far ends at the termination; near ends at the driver's mean impedance, the driven one at the pad voltage."""
    near = (figures["r_pu_ohm"] + figures["r_pd_ohm"]) / 2
    z = [near] * 3 + [figures["odt_ohm"]] * 3
    z[driven] = VOLTAGE_DRIVE
    return z


def responses(p, figures, edges, extra_ps=0.0, corrections=None):
    """Receive pad steps of the victim's own rising and falling edges and of each neighbour's.

    The transmit pad's measured steps drive the channel as voltages.  The channel is linear
    about VDDQ, where the termination holds every far end, so the receive levels are VDDQ
    less the transfer at DC of the transmit pad's distance from VDDQ.
    """
    time = np.arange(POINTS) * DT
    vdd = figures["vdd_v"]
    dc = {}
    for extra in (0.0, extra_ps):
        admittance = channel.bundle_admittance(p, np.array([0.0]), "dq", channel.length_mm(p, extra), True)
        dc[extra] = channel.transfer(admittance, 1, 4, ports(figures, 1)).real[0]

    # The deck's line has no extra length, so the steps are scaled for the
    # line's DC resistance between the driver's low impedance and the termination.
    odt = figures["odt_ohm"]
    line = {extra: odt * (1 / value - 1) for extra, value in dc.items()}
    pull_down = edges["low"] * (line[0.0] + odt) / (vdd - edges["low"])
    low = vdd * pull_down / (pull_down + line[extra_ps] + odt)
    scale = (vdd - low) / (vdd - edges["low"])
    edges = dict(edges, low=low, high=vdd - scale * (vdd - edges["high"]),
                 rise=edges["rise"] * scale, fall=edges["fall"] * scale)
    tx = {name: on_grid(edges[name.split("_")[0]], edge_shift(name, corrections)) for name in STEP_NAMES}
    result = {"time": time, "tx": tx}
    for source, key in ((1, "own"), (0, "nb1"), (2, "nb2")):
        z_ports = ports(figures, source)
        result[key] = {name: channel.response(p, tx[name], time, "dq", source, 4, z_ports, extra_ps)
                       for name in STEP_NAMES}
    low = vdd - dc[extra_ps] * (vdd - edges["low"])
    high = vdd - dc[extra_ps] * (vdd - edges["high"])
    result.update({**result["own"],
                   "xtalk": (result["nb1"], result["nb2"]), "low": low, "swing": high - low,
                   "tx_low": edges["low"], "tx_swing": edges["high"] - edges["low"]})
    return result


def linear_steps(pulse, ui_samples):
    """Rising and falling steps of a linear channel from its pulse response of one UI."""
    step = np.array(pulse, dtype=float)
    for n in range(ui_samples, len(step)):
        step[n] += step[n - ui_samples]
    return {"rise": step, "fall": -step}


def vref_code(low, high, vdd):
    code = round(((low + high) / 2 / vdd - 0.55) / 0.01)
    if not 0 <= code <= 31:
        raise ModelError(f"levels {low:.3f} and {high:.3f} V put Vref outside the DAC")
    return code


def vref_level(code, vdd):
    return vdd * (0.55 + 0.01 * code)


# statistical eye

def step_cursors(step, phases, ui_samples, first, last):
    """step at each phase for transitions at bits first..last after the sampled bit, shape (phases, bits).

    A step is zero before it starts and holds its last value after the grid.
    """
    offsets = np.arange(first, last + 1) * ui_samples
    index = phases[:, None] - offsets[None, :]
    return np.where(index < 0, 0.0, step[np.clip(index, 0, len(step) - 1)])


def settled_from(step, tolerance):
    """First sample after which the step stays within tolerance of its last value."""
    away = np.nonzero(np.abs(step - step[-1]) > tolerance)[0]
    return 0 if len(away) == 0 else int(away[-1]) + 1


def bit_span(steps, phases, ui_samples):
    """Bits, as offsets from the sampled bit, whose transitions are still moving at some phase.

    Every transition before the first has settled, so those are summed as the level of the
    bit before the first.
    """
    settle = max(settled_from(step, 0.05 * DV) for step in steps)
    first = int(math.floor((phases.min() - settle) / ui_samples)) + 1
    last = int(phases.max() // ui_samples)
    return first, last


def fold_transitions(steps, swing, bins, origin, forced=None):
    """Distribution of a bit stream's pad voltage per row, from its transitions.

    steps holds each transition's step value at every row, shape (rows, bits), for rise and
    fall and, where a change right after a single bit differs, rise_single and fall_single.
    The bit before the first adds swing when it is one.  Bits are independent and
    equiprobable, except the bit at column forced[0], which is forced[1].  The state of the
    fold is the last two bits, since they decide the next transition's step.
    """
    rise, fall = steps["rise"], steps["fall"]
    rise_single, fall_single = steps.get("rise_single", rise), steps.get("fall_single", fall)
    rows = rise.shape[0]
    start = np.zeros((rows, bins))
    start[:, origin] = 1.0
    high = shift_rows(start, np.full(rows, swing / DV))

    # the bit before the first follows a run, so its own change is settled either way
    state = {(0, 0): 0.25 * start, (1, 0): 0.25 * start, (0, 1): 0.25 * high, (1, 1): 0.25 * high}
    for column in range(rise.shape[1]):
        weight = 1.0 if forced is not None and forced[0] == column else 0.5
        bits = (forced[1],) if weight == 1.0 else (0, 1)
        new = {key: np.zeros_like(start) for key in state}
        for (before, last), pmf in state.items():
            for bit in bits:
                if bit == last:
                    moved = pmf
                else:
                    single = before != last
                    table = (rise_single if single else rise) if bit else (fall_single if single else fall)
                    moved = shift_rows(pmf, table[:, column] / DV)
                new[(last, bit)] += weight * moved
        state = new
    return sum(state.values())


def convolve_each(pmf, kernels, centre):
    """Each row of pmf convolved with its own row of kernels, whose zero sits at bin centre."""
    size = pmf.shape[1] + kernels.shape[1] - 1
    spectrum = np.fft.rfft(pmf, size, axis=1) * np.fft.rfft(kernels, size, axis=1)
    full = np.fft.irfft(spectrum, size, axis=1)
    return np.clip(full[:, centre:centre + pmf.shape[1]], 0.0, None)


def shift_rows(pmf, shift):
    """Each row moved up by its own shift in bins, linear between bins, mass kept inside the grid."""
    bins = pmf.shape[1]
    whole = np.floor(shift).astype(int)
    part = (shift - whole)[:, None]
    index = np.arange(bins)[None, :] - whole[:, None]
    lower = np.take_along_axis(pmf, np.clip(index, 0, bins - 1), axis=1) * ((index >= 0) & (index < bins))
    index = index - 1
    upper = np.take_along_axis(pmf, np.clip(index, 0, bins - 1), axis=1) * ((index >= 0) & (index < bins))
    return (1 - part) * lower + part * upper


def gaussian_kernel(sigma, step, width=8.0):
    if sigma <= 0:
        return np.array([1.0])
    half = int(math.ceil(width * sigma / step))
    x = np.arange(-half, half + 1) * step
    kernel = np.exp(-0.5 * (x / sigma) ** 2)
    return kernel / kernel.sum()


def convolve_rows(pmf, kernel):
    if len(kernel) == 1:
        return pmf
    size = pmf.shape[1] + len(kernel) - 1
    spectrum = np.fft.rfft(pmf, size, axis=1) * np.fft.rfft(kernel, size)[None, :]
    full = np.fft.irfft(spectrum, size, axis=1)
    half = len(kernel) // 2
    return np.clip(full[:, half:half + pmf.shape[1]], 0.0, None)


def q_of_ber(ber):
    """Gaussian tail argument: 0.5 erfc(q / sqrt 2) = ber, by bisection."""
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > ber:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def timing_kernel(figures, ui_samples):
    """Jitter of the sampling instant against the data: random data and strobe jitter,
    and the line's data-dependent jitter and duty-cycle distortion each as a dual Dirac."""
    sigma = math.hypot(figures["jitter_data_ps"], figures["jitter_strobe_ps"]) * 1e-12
    kernel = np.zeros(ui_samples)
    gauss = gaussian_kernel(sigma, DT)
    half = len(gauss) // 2
    for a in (-1, 1):
        for b in (-1, 1):
            shift = a * figures["ddj_pp_ps"] / 2 + b * figures["dcd_ps"] / 2
            centre = int(round(shift * 1e-12 / DT))
            for k, weight in enumerate(gauss):
                kernel[(centre + k - half) % ui_samples] += 0.25 * weight
    return kernel


def neighbour_pmf(resp, phases, ui_samples):
    """Crosstalk of both neighbours per row, on a grid about zero, and the grid's zero bin."""
    terms = []
    for wave in resp["xtalk"]:
        names = [name for name in STEP_NAMES if name in wave]
        first, last = bit_span([wave[name] for name in names], phases, ui_samples)
        terms.append(({name: step_cursors(wave[name], phases, ui_samples, first, last) for name in names},
                      wave["rise"][-1]))
    span = sum(max(np.abs(c).sum(axis=1).max() for c in cursors.values()) * 2 + abs(s) for cursors, s in terms)
    centre = int(math.ceil((span + 0.01) / DV))
    bins = 2 * centre + 1
    pmf = None
    for cursors, swing in terms:
        part = fold_transitions(cursors, swing, bins, centre)
        pmf = part if pmf is None else convolve_each(pmf, part, centre)
    return pmf, centre


def ber_map(resp, figures, vref, with_noise=True, with_jitter=True):
    """Error rate against sampling time (one UI of phases) and threshold, for one DQ.

    Rows span one UI about the eye's centre, a UI after the mean crossing, and are
    taken cyclically, since the map repeats every UI.  The victim's own bits are folded by
    their transitions, with the sampled bit forced to one and to zero, and both neighbours'
    bits are folded the same way and added as independent interference.
    """
    ui_samples = int(round(figures["ui_ps"] * 1e-12 / DT))
    centre = int(round(mean_crossing(resp, vref, figures["ui_ps"] * 1e-12) / DT)) + ui_samples // 2
    phases = np.arange(centre - ui_samples // 2, centre - ui_samples // 2 + ui_samples)
    low, swing = resp["low"], resp["rise"][-1]
    names = [name for name in STEP_NAMES if name in resp]
    first, last = bit_span([resp[name] for name in names], phases, ui_samples)
    first = min(first, 0)
    cursors = {name: step_cursors(resp[name], phases, ui_samples, first, last) for name in names}
    crosstalk, crosstalk_centre = neighbour_pmf(resp, phases, ui_samples)

    # grid about the levels, widened while any mass falls off it
    margin = 0.25 * swing + 0.1
    while True:
        origin = int(math.ceil(margin / DV))
        bins = origin + int(math.ceil((swing + margin) / DV)) + 1
        given = {}
        for bit in (0, 1):
            pmf = fold_transitions(cursors, swing, bins, origin, forced=(-first, bit))
            given[bit] = convolve_each(pmf, crosstalk, crosstalk_centre)
        lost = max(1.0 - given[bit].sum(axis=1).min() for bit in (0, 1))
        if lost < 1e-15:
            break
        if margin > 4 * swing:
            raise ModelError(f"the pad voltage spreads more than {margin:.2f} V beyond its levels")
        margin *= 2
    levels = low + (np.arange(bins) - origin) * DV
    means = {bit: (given[bit] * levels[None, :]).sum(axis=1) / given[bit].sum(axis=1) for bit in (0, 1)}
    if with_noise:
        kernel = gaussian_kernel(figures["noise_mv"] * 1e-3, DV)
        given = {bit: convolve_rows(pmf, kernel) for bit, pmf in given.items()}

    # a one read below the threshold, or a zero above it, half the threshold's own bin each way
    ones = np.cumsum(given[1], axis=1) - given[1] / 2
    zeros = 1.0 - np.cumsum(given[0], axis=1) + given[0] / 2
    ber = np.clip(0.5 * (ones + zeros), 0.0, None)
    if with_jitter:
        kernel = timing_kernel(figures, ui_samples)
        ber = np.real(np.fft.ifft(np.fft.fft(ber, axis=0) * np.fft.fft(kernel)[:, None], axis=0))
        ber = np.clip(ber, 0.0, None)
    return {"ber": ber, "levels": levels, "times": phases * DT, "main": means[1] - means[0]}


def mean_crossing(resp, vref, ui, count=1024):
    """Mean Vref crossing of random traffic, rising and falling averaged, as the time after the
    start of the bit whose change makes it.  The whole UI is the one nearest the steps' own
    mid-level crossings."""
    ui_samples = int(round(ui / DT))
    rng = np.random.default_rng(12)
    bits = {name: rng.integers(0, 2, count) for name in ("dq", "nb1", "nb2")}
    wave = waveform(resp, bits, ui_samples)
    time = np.arange(len(wave)) * DT
    inside = (time > START + 8 * ui) & (time < START + (count - 8) * ui)
    means = []
    for direction, step in (("rise", resp["rise"]), ("fall", -resp["fall"])):
        found = level_crossings(time[inside], wave[inside], vref, direction)
        if len(found) < 8:
            raise ModelError(f"random traffic crosses Vref {len(found)} times {direction}")
        angle = 2 * np.pi * (found - START) / ui
        phase = math.atan2(np.sin(angle).sum(), np.cos(angle).sum()) / (2 * np.pi) * ui
        latency = np.argmax(step >= step[-1] / 2) * DT - START
        means.append(START + latency + ((phase - latency + ui / 2) % ui - ui / 2))
    return sum(means) / 2


def opening(ber, levels, row, vref, band, target):
    """Vertical opening about vref at one row, and whether the whole band about vref is open there."""
    open_ = ber[row] < target
    k = int(np.argmin(np.abs(levels - vref)))
    if not open_[k]:
        return 0.0, 0.0, False
    top = k
    while top + 1 < len(levels) and open_[top + 1]:
        top += 1
    bottom = k
    while bottom > 0 and open_[bottom - 1]:
        bottom -= 1
    margin = min(levels[top] - vref, vref - levels[bottom])
    band_open = levels[bottom] <= vref - band and levels[top] >= vref + band
    return margin, levels[top] - levels[bottom], band_open


def sides(ber, levels, centre_row, vref, band, target):
    """Open rows after and before centre_row, taken cyclically, over which the band about vref stays open."""
    rows = ber.shape[0]
    if not opening(ber, levels, centre_row % rows, vref, band, target)[2]:
        return None
    counts = []
    for direction in (1, -1):
        k = 1
        while k < rows and opening(ber, levels, (centre_row + direction * k) % rows, vref, band, target)[2]:
            k += 1
        counts.append(k - 1)
    return counts


def horizontal(ber, levels, centre_row, vref, band, target):
    """Whole opening in rows through centre_row."""
    counts = sides(ber, levels, centre_row, vref, band, target)
    return 0 if counts is None else min(1 + sum(counts), ber.shape[0])


def byte_eye(resp, figures, residuals, vref):
    """Common opening of the DQ about the strobe's sampling instant, each DQ moved by its residual.

    The even and odd samplers take the Q clock's rising and falling edges, so each DQ is
    sampled at both, half the I-to-Q rise and fall difference either side of the mean.
    The width is twice the smaller margin either side of the instant, as the height is
    twice the smaller margin about Vref.
    """
    ui = figures["ui_ps"] * 1e-12
    eye = ber_map(resp, figures, vref)
    ber, levels, times = eye["ber"], eye["levels"], eye["times"]
    crossing = mean_crossing(resp, vref, ui)
    shifts = []
    common = np.zeros_like(ber)
    for residual in residuals:
        for half in (0.5, -0.5):
            quadrature = (figures["iq_error_ps"] + half * figures["iq_rise_fall_ps"]) * 1e-12
            instant = crossing + ui / 2 + quadrature - residual
            shift = int(round((instant - times[0]) / DT))
            shifts.append(shift)
            common = np.maximum(common, np.roll(ber, -shift, axis=0))
    target = figures["ber"]
    offset = figures["offset_mv"] * 1e-3
    margin, span, _ = opening(common, levels, 0, vref, 0.0, target)
    counts = sides(common, levels, 0, vref, offset, target)
    width = 0 if counts is None else 1 + 2 * min(counts)
    return {
        "eye_height": max(0.0, 2 * margin - 2 * offset),
        "eye_height_statistical": span,
        "eye_width": width * DT / ui,
        "eye_opening": horizontal(common, levels, 0, vref, offset, target) * DT / ui,
        "crossing": crossing,
        "shifts": shifts,
        "per_dq_width": [horizontal(np.roll(ber, -s, axis=0), levels, 0, vref, offset, target) * DT / ui
                         for s in shifts[::2]],
    }


def isi_closure(resp, figures, vref):
    """UI less the 1e-12 width left by interference alone: no noise, jitter or offset."""
    ui = figures["ui_ps"] * 1e-12
    eye = ber_map(resp, figures, vref, with_noise=False, with_jitter=False)
    ber, levels = eye["ber"], eye["levels"]
    centre = int(np.argmax([opening(ber, levels, row, vref, 0.0, figures["ber"])[1] for row in range(ber.shape[0])]))
    width = horizontal(ber, levels, centre, vref, 0.0, figures["ber"])
    return ui - width * DT


def timing_budget(figures, residuals, isi_ps):
    q = q_of_ber(figures["ber"])
    items = {
        "timing_isi_xtalk_ps": isi_ps,
        "timing_random_jitter_ps": 2 * q * math.hypot(figures["jitter_data_ps"], figures["jitter_strobe_ps"]),
        "timing_delay_line_ps": figures["ddj_pp_ps"],
        "timing_dcd_ps": figures["dcd_ps"],
        "timing_aperture_ps": figures["aperture_ps"],
        "timing_deskew_ps": (max(residuals) - min(residuals)) * 1e12,
        "timing_quadrature_ps": abs(figures["iq_error_ps"]) + abs(figures["iq_rise_fall_ps"]) / 2,
    }
    items["timing_sum_ps"] = sum(items.values())
    items["timing_eye_ui"] = 1 - items["timing_sum_ps"] / figures["ui_ps"]
    return items


# deterministic waveform on given bits

def transition_wave(steps, bits, ui_samples, length):
    """Sum of the steps at each change of bits, the level before bit 0 being zero.

    A change right after a single bit takes the single-bit step of its direction where the
    steps have one.
    """
    padded = np.concatenate([[0, 0], bits])
    changes = np.diff(padded)[1:]
    single = (padded[1:-1] != padded[:-2]) & (changes != 0)
    single[0] = False
    total = np.zeros(length)
    for direction, name in ((1, "rise"), (-1, "fall")):
        for after_single in (False, True):
            step = steps.get(name + "_single", steps[name]) if after_single else steps[name]
            train = np.zeros(length)
            train[np.nonzero((changes == direction) & (single == after_single))[0] * ui_samples] = 1.0
            increments = np.diff(step, prepend=0.0)
            size = 2 * length
            moves = np.fft.irfft(np.fft.rfft(train, size) * np.fft.rfft(increments, size), size)[:length]
            total += np.cumsum(moves)
    return total


def waveform(resp, bits, ui_samples):
    """Victim pad voltage for the victim's and both neighbours' bits, by superposition of their transitions."""
    length = len(bits["dq"]) * ui_samples + len(resp["rise"])
    total = np.full(length, resp["low"])
    total += transition_wave(resp, bits["dq"], ui_samples, length)
    for name, wave in zip(("nb1", "nb2"), resp["xtalk"]):
        total += transition_wave(wave, bits[name], ui_samples, length)
    return total


def transmit_wave(resp, bits, ui_samples):
    length = len(bits) * ui_samples + len(resp["tx"]["rise"])
    return resp["tx_low"] + transition_wave(resp["tx"], bits, ui_samples, length)


def crossing_width(crossings, ui):
    """UI less the spread of the crossings about their circular mean, as the lane measures its pad eye."""
    crossings = np.asarray(crossings)
    if len(crossings) < 2:
        raise ModelError(f"{len(crossings)} crossings, need 2 or more")
    angle = 2 * np.pi * crossings / ui
    mean = math.atan2(np.sin(angle).sum(), np.cos(angle).sum()) / (2 * np.pi) * ui
    offset = crossings - mean - ui * np.round((crossings - mean) / ui)
    return ui - (offset.max() - offset.min())


def level_crossings(time, wave, level, direction="both"):
    return blocks.crossings(time, wave - level, direction)


def compare_eye(resp, bits, compared, ui_samples, window_ui=6):
    """Height at the best instant over the compared bits, the width at that eye's vertical centre,
    and the width from the spread of the crossings there over the compared bits, as the lane takes it.

    Bit n starts at START + n UI at the source; an instant is a delay after the bit's start.
    """
    wave = waveform(resp, bits, ui_samples)
    dq = np.asarray(bits["dq"])
    compared = np.asarray(compared)
    ones = compared[dq[compared] == 1]
    zeros = compared[dq[compared] == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise ModelError("the compared bits hold only one level")
    start = int(round(START / DT))
    delays = np.arange(window_ui * ui_samples)
    top = np.array([wave[start + ones * ui_samples + d].min() for d in delays])
    bottom = np.array([wave[start + zeros * ui_samples + d].max() for d in delays])
    best = int(np.argmax(top - bottom))
    height = top[best] - bottom[best]
    threshold = (top[best] + bottom[best]) / 2
    open_ = (top > threshold) & (bottom < threshold)
    left = best
    while left > 0 and open_[left - 1]:
        left -= 1
    right = best
    while right + 1 < len(delays) and open_[right + 1]:
        right += 1
    width = (right - left + 1) if height > 0 else 0

    # crossings over the compared bits, their starts taken at the transmit pad as the lane does
    time = np.arange(len(wave)) * DT
    launch = transmit_delay(resp)
    first = START + launch + compared.min() * ui_samples * DT
    last = START + launch + (compared.max() + 1) * ui_samples * DT
    crossings = level_crossings(time, wave, threshold)
    crossings = crossings[(crossings > first) & (crossings < last)]
    return {"height": height, "width": width / ui_samples, "delay": best * DT, "threshold": threshold,
            "crossing_width": crossing_width(crossings, ui_samples * DT) / (ui_samples * DT), "wave": wave}


def transmit_delay(resp):
    """Source to the transmit pad's mid level, rising and falling averaged."""
    delays = []
    for step in (resp["tx"]["rise"], -resp["tx"]["fall"]):
        delays.append(np.argmax(step >= step[-1] / 2) * DT - START)
    return sum(delays) / 2


# agreement with the lane

def closures(height, width_ui, low, high):
    """Height closure (V) and width closure (UI) of an eye against its DC levels."""
    if not high > low:
        raise ModelError(f"levels {low:g} and {high:g} V are not a swing")
    return {"height": (high - low) - height, "width": 1.0 - width_ui}


def closure_error_pct(model, lane):
    if not lane > 0:
        raise ModelError(f"the lane's closure {lane:g} is not positive")
    return 100 * abs(model - lane) / lane


def agreement(model_eye, model_low, model_high, lane_height, lane_width_ui, lane_low, lane_high):
    """Closures of the model and the lane on the same bits, the model's height put on the lane's levels."""
    lane = closures(lane_height, lane_width_ui, lane_low, lane_high)
    scale = (lane_high - lane_low) / (model_high - model_low)
    model = closures(model_eye["height"] * scale, model_eye["crossing_width"], lane_low, lane_high)
    return {"lane": lane, "model": model,
            "height_error": closure_error_pct(model["height"], lane["height"]),
            "width_error": closure_error_pct(model["width"], lane["width"])}


# duty-cycle distortion of the transmitter from the launch deck

# the launch deck's word, sent after its own last byte, and the window of the word
LAUNCH_WORD = (0, 0, 0, 0, 1, 0, 0, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 1, 1, 1, 1, 1, 0)
LAUNCH_WINDOW = (15.5e-9, 34e-9)
LAUNCH_PROBES = ("v(dq_core)", "v(vref)")


def crossing_classes(time, wave, level, window, ui):
    """Mean crossing of each class in window against the circular mean of them all.

    A class is the direction and the run before the edge, in whole UI since the crossing before.
    """
    up = level_crossings(time, wave, level, "rise")
    down = level_crossings(time, wave, level, "fall")
    found = np.concatenate([up, down])
    order = np.argsort(found)
    found = found[order]
    rising = np.concatenate([np.ones(len(up), dtype=bool), np.zeros(len(down), dtype=bool)])[order]
    keep = np.nonzero((found >= window[0]) & (found < window[1]))[0]
    keep = keep[keep > 0]
    if len(keep) < 4:
        raise ModelError(f"{len(keep)} crossings from {window[0] * 1e9:.3f} to {window[1] * 1e9:.3f} ns, too few")
    angle = 2 * np.pi * found[keep] / ui
    mean = math.atan2(np.sin(angle).sum(), np.cos(angle).sum()) / (2 * np.pi) * ui
    table = {}
    for k in keep:
        run = int(round((found[k] - found[k - 1]) / ui))
        offset = found[k] - mean - ui * round((found[k] - mean) / ui)
        table.setdefault(("rise" if rising[k] else "fall", run), []).append(offset)
    return {key: float(np.mean(values)) for key, values in table.items()}


def launch_corrections(resp, launch_path, ui_samples):
    """Timing of the launch deck's edges less the model's own on the same word, in ps.

    The launch deck runs the serializer, driver, package and termination, the model the driver
    from a kit buffer, so the differences are what the serializer and its drive add.  The
    word's edges after runs of three set the duty-cycle distortion, and those after a single
    bit the correction of each direction's single-bit edges.
    """
    waves = read_wave(launch_path, LAUNCH_PROBES)
    time = waves["time"]
    inside = (time >= LAUNCH_WINDOW[0]) & (time <= LAUNCH_WINDOW[1])
    if inside.sum() < 2:
        raise ModelError(f"{launch_path}: no samples from {LAUNCH_WINDOW[0] * 1e9:g} to {LAUNCH_WINDOW[1] * 1e9:g} ns")
    if time[0] > LAUNCH_WINDOW[0] or time[-1] < LAUNCH_WINDOW[1]:
        raise ModelError(f"{launch_path}: samples from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, short of the window "
                         f"from {LAUNCH_WINDOW[0] * 1e9:g} to {LAUNCH_WINDOW[1] * 1e9:g} ns")
    vref = float(waves["v(vref)"][inside].mean())
    ui = ui_samples * DT
    launch = crossing_classes(time, waves["v(dq_core)"], vref, LAUNCH_WINDOW, ui)

    bits = np.tile(LAUNCH_WORD, 4)
    quiet = np.zeros(len(bits), dtype=int)
    wave = waveform(resp, {"dq": bits, "nb1": quiet, "nb2": quiet}, ui_samples)
    model_time = np.arange(len(wave)) * DT
    period = len(LAUNCH_WORD) * ui
    model = crossing_classes(model_time, wave, vref, (START + period, START + 2 * period), ui)
    needed = [(direction, run) for direction in ("rise", "fall") for run in (1, 3)]
    for table, source in ((launch, launch_path), (model, "the model")):
        missing = [f"{d} after {r}" for d, r in needed if (d, r) not in table]
        if missing:
            raise ModelError(f"{source}: no {', '.join(missing)} on the launch word")

    def difference(table, a, b):
        return table[a] - table[b]
    corrections = {"dcd_ps": difference(launch, ("rise", 3), ("fall", 3)) - difference(model, ("rise", 3), ("fall", 3))}
    for direction in ("rise", "fall"):
        corrections[f"single_{direction}_ps"] = (difference(launch, (direction, 1), (direction, 3))
                                                 - difference(model, (direction, 1), (direction, 3)))
    return {name: value * 1e12 for name, value in corrections.items()}


# edge classes: each edge's crossing against the mean, by direction and the run before it

def edge_offsets(time, wave, level, starts, bits, indices, ui):
    """Crossing of each transition at bits indices, less the mean crossing of them all, with its class.

    A crossing belongs to the bit whose start it follows by the mean latency, found as the
    whole number of bits that makes every crossing's direction match its transition.
    """
    up = level_crossings(time, wave, level, "rise")
    down = level_crossings(time, wave, level, "fall")
    found = np.concatenate([up, down])
    rising = np.concatenate([np.ones(len(up), dtype=bool), np.zeros(len(down), dtype=bool)])
    t0 = starts[0]
    phase = np.angle(np.exp(2j * np.pi * (found - t0) / ui).sum()) / (2 * np.pi) * ui
    position = np.round((found - t0 - phase) / ui).astype(int)
    transitions = {n: bits[n] > bits[n - 1] for n in indices if n > 0 and bits[n] != bits[n - 1]}
    best = None
    for lag in range(0, 12):
        matched = [(n, c) for n, c, up in zip(position - lag, found, rising)
                   if n in transitions and transitions[n] == bool(up)]
        if best is None or len(matched) > len(best[1]):
            best = (lag, matched)
    lag, matched = best
    if len(matched) < 0.9 * len(transitions):
        raise ModelError(f"{len(matched)} crossings matched {len(transitions)} transitions")
    late = np.array([c - starts[n] for n, c in matched])
    late -= late.mean()
    classes = []
    for n, _ in matched:
        run = 1
        while n - run - 1 >= 0 and bits[n - run - 1] == bits[n - 1] and run < 7:
            run += 1
        classes.append(("rise" if bits[n] else "fall", run))
    return late, classes


def class_means(late, classes):
    table = {}
    for value, key in zip(late, classes):
        table.setdefault(key, []).append(value)
    return {key: (float(np.mean(values)), len(values)) for key, values in table.items()}


def read_lane_bits(path):
    """The lane's bit file: index, start at the transmit pad, dq, nb1, nb2."""
    rows = []
    for path, number, line, fields in data_lines(path):
        try:
            row = [int(fields[0]), float(fields[1])] + [int(field) for field in fields[2:]]
        except (ValueError, IndexError):
            raise ModelError(f"{path}:{number}: not 'bit start dq nb1 nb2': {line!r}") from None
        if len(row) != 5 or row[0] != len(rows) or not all(b in (0, 1) for b in row[2:]):
            raise ModelError(f"{path}:{number}: not 'bit start dq nb1 nb2': {line!r}")
        rows.append(row)
    if not rows:
        raise ModelError(f"{path}: empty")
    return np.array([row[1] for row in rows]), np.array([row[2] for row in rows], dtype=int)


def read_bits(path):
    rows = read_integer_rows(path, 5)
    bits = {name: rows[:, k].astype(int) for k, name in enumerate(("dq", "nb1", "nb2"), 1)}
    if not np.array_equal(rows[:, 0], np.arange(len(rows))):
        raise ModelError(f"{path}: bit indices must run 0, 1, 2, ...")
    if not np.all(np.isin(rows[:, 1:], (0, 1))):
        raise ModelError(f"{path}: a bit is not 0 or 1")
    compared = np.nonzero(rows[:, 4] == 1)[0]
    if len(compared) == 0:
        raise ModelError(f"{path}: no compared bits")
    return bits, compared


def read_integer_rows(path, columns):
    rows = []
    for path, number, line, fields in data_lines(path):
        if len(fields) != columns or not all(field.isdigit() for field in fields):
            raise ModelError(f"{path}:{number}: not {columns} whole numbers: {line!r}")
        rows.append([int(field) for field in fields])
    if not rows:
        raise ModelError(f"{path}: empty")
    return np.array(rows)


def error_pct(model, lane):
    if lane <= 0:
        raise ModelError(f"the lane's figure {lane:g} is not positive")
    return 100 * (model - lane) / lane


# commands

def read_figures(path):
    figures = read_pairs(path, FIGURES)
    for name in ("vdd_v", "ui_ps", "r_pu_ohm", "r_pd_ohm", "odt_ohm", "rise_ps", "fall_ps", "ber"):
        if figures[name] <= 0:
            raise ModelError(f"{path}: {name} must be positive")
    return figures


def residuals_from(tables, codes_path):
    params = read_pairs(Path(tables) / "params.txt", [f"skew_ps_{k}" for k in range(DQ)])
    delay = read_delay(Path(tables) / "delay.txt")
    codes = read_pairs(codes_path, [f"dq{k}_{part}" for k in range(DQ) for part in ("coarse", "fine")])
    residuals = []
    for k in range(DQ):
        code = (int(codes[f"dq{k}_coarse"]), int(codes[f"dq{k}_fine"]))
        if code not in delay:
            raise ModelError(f"dq{k} code {code} is outside the delay table")
        residuals.append(params[f"skew_ps_{k}"] * 1e-12 + delay[code])
    return residuals


def beside(figures_path, given, name):
    return Path(given) if given else Path(figures_path).with_name(name)


def model_responses(args, figures, p, extra_ps=0.0, corrected=True):
    """Responses from the driver's edges, with the transmitter's timing from the launch deck."""
    edges = read_edges(beside(args.figures, args.edges, EDGE_FILE), figures["vdd_v"])
    if not corrected:
        return responses(p, figures, edges, extra_ps), {}
    ui_samples = int(round(figures["ui_ps"] * 1e-12 / DT))
    corrections = launch_corrections(responses(p, figures, edges), beside(args.figures, args.launch, LAUNCH_FILE),
                                     ui_samples)
    return responses(p, figures, edges, extra_ps, corrections), corrections


def print_corrections(corrections):
    print(f"tx_dcd_ps = {corrections['dcd_ps']:.2f}")
    for direction in ("rise", "fall"):
        print(f"tx_single_{direction}_ps = {corrections[f'single_{direction}_ps']:.2f}")


def command_levels(args):
    figures = read_figures(args.figures)
    resp, _ = model_responses(args, figures, channel.read_params(args.params), corrected=False)
    high = resp["low"] + resp["swing"]
    code = vref_code(resp["low"], high, figures["vdd_v"])
    print(f"pad_low_v = {resp['low']:.4f}")
    print(f"pad_high_v = {high:.4f}")
    print(f"vref_code = {code}")
    return 0


def command_byte(args):
    figures = read_figures(args.figures)
    p = channel.read_params(args.params)
    residuals = residuals_from(args.tables, args.codes)
    resp, corrections = model_responses(args, figures, p)
    vdd = figures["vdd_v"]
    code = vref_code(resp["low"], resp["low"] + resp["swing"], vdd)
    vref = vref_level(code, vdd)
    eye = byte_eye(resp, figures, residuals, vref)
    budget = timing_budget(figures, residuals, isi_closure(resp, figures, vref) * 1e12)
    print(f"eye_width_ui = {eye['eye_width']:.4f}")
    print(f"eye_height_mv = {eye['eye_height'] * 1e3:.1f}")
    print(f"eye_opening_ui = {eye['eye_opening']:.4f}")
    print(f"eye_height_statistical_mv = {eye['eye_height_statistical'] * 1e3:.1f}")
    print(f"offset_deducted_mv = {2 * figures['offset_mv']:.1f}")
    print(f"pad_low_v = {resp['low']:.4f}")
    print(f"vref_code = {code}")
    print_corrections(corrections)
    for k, residual in enumerate(residuals):
        print(f"dq{k}_residual_ps = {residual * 1e12:.2f}")
        print(f"dq{k}_width_ui = {eye['per_dq_width'][k]:.4f}")
    for name, value in budget.items():
        print(f"{name} = {value:.4g}")
    return 0


def print_edge_classes(resp, bits, compared, ui_samples, lane_bits, lane_wave, lane_low, lane_high):
    """Each edge class's mean crossing against the mean of all, model and lane, at both pads."""
    starts, sent = read_lane_bits(lane_bits)
    if not np.array_equal(sent, bits["dq"]):
        raise ModelError(f"{lane_bits}: the lane's bits differ from the compared ones")
    waves = read_wave(lane_wave, ("v(xlane.dq_tx)", "v(xlane.dq_rx)"))
    ui = ui_samples * DT
    model_rx = waveform(resp, bits, ui_samples)
    model_tx = transmit_wave(resp, bits["dq"], ui_samples)
    model_starts = START + np.arange(len(sent)) * ui
    tx_mid = resp["tx_low"] + resp["tx_swing"] / 2
    rx_mid = resp["low"] + resp["swing"] / 2
    cases = (("tx", waves["v(xlane.dq_tx)"], tx_mid, model_tx, tx_mid),
             ("rx", waves["v(xlane.dq_rx)"], (lane_low + lane_high) / 2, model_rx, rx_mid))
    for pad, lane_pad, lane_level, model_pad, model_level in cases:
        lane = class_means(*edge_offsets(waves["time"], lane_pad, lane_level, starts, sent, compared, ui))
        model_time = np.arange(len(model_pad)) * DT
        model = class_means(*edge_offsets(model_time, model_pad, model_level, model_starts, sent, compared, ui))
        for direction in ("rise", "fall"):
            for run in range(1, 8):
                key = (direction, run)
                if key not in lane or key not in model:
                    continue
                name = f"edge_{pad}_{direction}_after_{run}"
                print(f"{name}_lane_ps = {lane[key][0] * 1e12:.1f}")
                print(f"{name}_model_ps = {model[key][0] * 1e12:.1f}")
                print(f"{name}_count = {lane[key][1]}")
        for source, table in (("lane", lane), ("model", model)):
            values = [value for value, _ in table.values()]
            print(f"edge_{pad}_class_spread_{source}_ps = {(max(values) - min(values)) * 1e12:.1f}")


def command_compare(args):
    figures = read_figures(args.figures)
    p = channel.read_params(args.params)
    bits, compared = read_bits(args.bits)
    resp, corrections = model_responses(args, figures, p, args.extra_ps)
    ui_samples = int(round(figures["ui_ps"] * 1e-12 / DT))
    eye = compare_eye(resp, bits, compared, ui_samples)
    height = error_pct(eye["height"] * 1e3, args.height_mv)
    width = error_pct(eye["width"], args.width_ui)
    model_high = resp["low"] + resp["swing"]
    result = agreement(eye, resp["low"], model_high, args.height_mv * 1e-3, args.width_ui, args.low_v, args.high_v)
    print_corrections(corrections)
    print(f"model_pad_low_v = {resp['low']:.4f}")
    print(f"model_pad_high_v = {model_high:.4f}")
    print(f"model_pad_eye_height_mv = {eye['height'] * 1e3:.1f}")
    print(f"model_pad_eye_width_ui = {eye['width']:.4f}")
    print(f"model_pad_crossing_width_ui = {eye['crossing_width']:.4f}")
    print(f"model_eye_height_error_signed_pct = {height:.2f}")
    print(f"model_eye_width_error_signed_pct = {width:.2f}")
    print(f"lane_height_closure_mv = {result['lane']['height'] * 1e3:.1f}")
    print(f"model_height_closure_mv = {result['model']['height'] * 1e3:.1f}")
    print(f"lane_width_closure_ps = {result['lane']['width'] * figures['ui_ps']:.1f}")
    print(f"model_width_closure_ps = {result['model']['width'] * figures['ui_ps']:.1f}")
    print(f"model_height_error_pct = {result['height_error']:.2f}")
    print(f"model_width_error_pct = {result['width_error']:.2f}")
    if args.lane_wave:
        print_edge_classes(resp, bits, compared, ui_samples, args.lane_bits, args.lane_wave, args.low_v, args.high_v)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="statistical and deterministic eyes at the receive pad")
    parser.add_argument("--params", default=str(channel.PARAM_FILE))
    commands = parser.add_subparsers(dest="command", required=True)
    levels = commands.add_parser("levels", help="pad levels and the Vref code")
    byte = commands.add_parser("byte", help="trained byte eye at BER from the tables and codes")
    byte.add_argument("--tables", required=True)
    byte.add_argument("--codes", required=True)
    compare = commands.add_parser("compare", help="pad eye on a lane run's bits against the lane's")
    compare.add_argument("--bits", required=True)
    compare.add_argument("--extra-ps", type=float, default=0.0)
    compare.add_argument("--height-mv", type=float, required=True)
    compare.add_argument("--width-ui", type=float, required=True)
    compare.add_argument("--low-v", type=float, required=True, help="the lane's receive pad low")
    compare.add_argument("--high-v", type=float, required=True, help="the lane's receive pad high")
    compare.add_argument("--lane-bits", help="the lane's bit file with start times, for the edge classes")
    compare.add_argument("--lane-wave", help="the lane's waveform with both pads, for the edge classes")
    for command in (levels, byte, compare):
        command.add_argument("--figures", required=True)
        command.add_argument("--edges", help=f"driver deck's edges, {EDGE_FILE} beside the figures by default")
        command.add_argument("--launch", help=f"launch deck's waveform, {LAUNCH_FILE} beside the figures by default")
    args = parser.parse_args(argv)
    if args.command == "compare" and bool(args.lane_bits) != bool(args.lane_wave):
        parser.error("--lane-bits and --lane-wave go together")
    handlers = {"levels": command_levels, "byte": command_byte, "compare": command_compare}
    try:
        return handlers[args.command](args)
    except (ModelError, channel.ParamError, blocks.BlockError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
