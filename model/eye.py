#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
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


def read_rows(path, columns, count):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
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

def ports(figures):
    """Driver impedance at the near ends, termination at the far ends; both are ac ground."""
    return [figures["r_pd_ohm"]] * 3 + [figures["odt_ohm"]] * 3


def edge_ramp(figures):
    """0 to 100 % length of a linear ramp whose 10 to 90 % time is the driver's mean edge."""
    return (figures["rise_ps"] + figures["fall_ps"]) / 2 * 1e-12 / 0.8


def responses(p, figures, extra_ps=0.0):
    """Pad responses of the victim to one UI of full swing on itself and on each neighbour.

    The source is the driver's EMF, 0 to VDDQ behind its pull-down impedance, so the
    levels are VDDQ and the divider of the pull-down and line resistance against the
    termination.
    """
    time = np.arange(POINTS) * DT
    ui = figures["ui_ps"] * 1e-12
    vdd = figures["vdd_v"]
    source = vdd * channel.pulse(time, START, ui, edge_ramp(figures))
    z_ports = ports(figures)
    victim = channel.response(p, source, time, "dq", 1, 4, z_ports, extra_ps)
    near = channel.response(p, source, time, "dq", 0, 4, z_ports, extra_ps)
    far = channel.response(p, source, time, "dq", 2, 4, z_ports, extra_ps)
    f = np.array([0.0])
    admittance = channel.bundle_admittance(p, f, "dq", channel.length_mm(p, extra_ps), True)
    swing = vdd * channel.transfer(admittance, 1, 4, z_ports).real[0]
    return {"time": time, "pulse": victim, "xtalk": (near, far), "swing": swing, "low": vdd - swing}


def vref_code(low, high, vdd):
    code = round(((low + high) / 2 / vdd - 0.55) / 0.01)
    if not 0 <= code <= 31:
        raise ModelError(f"levels {low:.3f} and {high:.3f} V put Vref outside the DAC")
    return code


def vref_level(code, vdd):
    return vdd * (0.55 + 0.01 * code)


# statistical eye

def cursors(wave, phases, ui_samples):
    """wave at each phase plus every whole UI before and after, shape (phases, cursors)."""
    offsets = np.arange(-(phases[0] // ui_samples) - 1, (len(wave) - phases[-1]) // ui_samples) * ui_samples
    index = phases[:, None] + offsets[None, :]
    inside = (index >= 0) & (index < len(wave))
    values = np.where(inside, wave[np.clip(index, 0, len(wave) - 1)], 0.0)
    return values, offsets // ui_samples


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


def sample_rows(values, position, left, right):
    """values[row] read at fractional bin positions, with fixed values off either end."""
    bins = values.shape[1]
    whole = np.floor(position).astype(int)
    part = position - whole
    a = np.take_along_axis(values, np.clip(whole, 0, bins - 1), axis=1)
    b = np.take_along_axis(values, np.clip(whole + 1, 0, bins - 1), axis=1)
    result = (1 - part) * a + part * b
    result = np.where(whole < 0, left, result)
    return np.where(whole + 1 > bins - 1, right, result)


def interference_pmf(terms, bins, centre):
    """Distribution of sum(b_k h_k) over independent equiprobable bits b_k in {0, 1}, per row of h."""
    rows = terms.shape[0]
    pmf = np.zeros((rows, bins))
    pmf[:, centre] = 1.0
    for column in terms.T:
        if np.max(np.abs(column)) < 0.05 * DV:
            continue
        pmf = 0.5 * pmf + 0.5 * shift_rows(pmf, column / DV)
    return pmf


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


def ber_map(resp, figures, vref, with_noise=True, with_jitter=True):
    """Error rate against sampling time (one UI of phases) and threshold, for one DQ.

    Rows span one UI about the eye's centre, a UI after the mean crossing, and are
    taken cyclically, since the map repeats every UI.  The interference of every other bit of the victim and of both
    neighbours is folded as independent equiprobable bits.
    """
    ui_samples = int(round(figures["ui_ps"] * 1e-12 / DT))
    centre = int(round(mean_crossing(resp, vref, figures["ui_ps"] * 1e-12) / DT)) + ui_samples // 2
    phases = np.arange(centre - ui_samples // 2, centre - ui_samples // 2 + ui_samples)
    own, offsets = cursors(resp["pulse"], phases, ui_samples)
    main = own[:, offsets == 0][:, 0]
    terms = [own[:, offsets != 0]]
    for wave in resp["xtalk"]:
        terms.append(cursors(wave, phases, ui_samples)[0])
    terms = np.concatenate(terms, axis=1)

    span = np.sum(np.abs(terms), axis=1).max() + 0.1
    centre = int(math.ceil(span / DV))
    bins = 2 * centre + 1
    pmf = interference_pmf(terms, bins, centre)
    if with_noise:
        pmf = convolve_rows(pmf, gaussian_kernel(figures["noise_mv"] * 1e-3, DV))

    # thresholds on a grid about the levels
    low = resp["low"]
    high = low + resp["swing"]
    levels = np.arange(low - 0.1, high + 0.1, DV)
    below = np.cumsum(pmf, axis=1)
    above = np.cumsum(pmf[:, ::-1], axis=1)[:, ::-1]
    position = (levels[None, :] - low) / DV + centre
    ones = sample_rows(below, position - main[:, None] / DV, 0.0, 1.0)
    zeros = sample_rows(above, np.broadcast_to(position, below.shape[:1] + position.shape[1:]), 1.0, 0.0)
    ber = 0.5 * (ones + zeros)
    if with_jitter:
        kernel = timing_kernel(figures, ui_samples)
        ber = np.real(np.fft.ifft(np.fft.fft(ber, axis=0) * np.fft.fft(kernel)[:, None], axis=0))
        ber = np.clip(ber, 0.0, None)
    return {"ber": ber, "levels": levels, "times": phases * DT, "main": main}


def mean_crossing(resp, vref, ui):
    """Mean threshold crossing of a transition with every other bit random, rising and falling averaged."""
    time, pulse = resp["time"], resp["pulse"]
    ui_samples = int(round(ui / DT))
    following = np.concatenate([pulse[ui_samples:], np.zeros(ui_samples)])
    middle = resp["low"] + resp["swing"] / 2
    rising = middle + (pulse - following) / 2
    falling = middle - (pulse - following) / 2
    peak = int(np.argmax(pulse))
    window = slice(max(0, peak - ui_samples), peak + 1)
    times = []
    for wave in (rising, falling):
        segment = wave[window] - vref
        index = np.nonzero(np.sign(segment[:-1]) != np.sign(segment[1:]))[0]
        if len(index) == 0:
            raise ModelError("the mean transition never crosses Vref")
        i = index[-1]
        times.append(time[window][i] + DT * segment[i] / (segment[i] - segment[i + 1]))
    return sum(times) / 2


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

def waveform(resp, bits, ui_samples):
    """Victim pad voltage for the victim's and both neighbours' bits, by superposition of the pulses."""
    count = len(bits["dq"])
    length = count * ui_samples + len(resp["pulse"])
    total = np.full(length, resp["low"])
    for name, wave in (("dq", resp["pulse"]), ("nb1", resp["xtalk"][0]), ("nb2", resp["xtalk"][1])):
        train = np.zeros(count * ui_samples)
        train[::ui_samples] = bits[name]
        size = len(train) + len(wave)
        total[:size - 1] += np.fft.irfft(np.fft.rfft(train, size) * np.fft.rfft(wave, size), size)[:size - 1]
    return total


def compare_eye(resp, bits, compared, ui_samples, window_ui=6):
    """Height at the best instant over the compared bits, and the width at that eye's vertical centre.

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
    return {"height": height, "width": width / ui_samples, "delay": best * DT, "threshold": threshold}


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
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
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


def command_levels(args):
    figures = read_figures(args.figures)
    resp = responses(channel.read_params(args.params), figures)
    high = figures["vdd_v"]
    code = vref_code(resp["low"], high, high)
    print(f"pad_low_v = {resp['low']:.4f}")
    print(f"pad_high_v = {high:.4f}")
    print(f"vref_code = {code}")
    return 0


def command_byte(args):
    figures = read_figures(args.figures)
    p = channel.read_params(args.params)
    residuals = residuals_from(args.tables, args.codes)
    resp = responses(p, figures)
    vdd = figures["vdd_v"]
    code = vref_code(resp["low"], vdd, vdd)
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
    for k, residual in enumerate(residuals):
        print(f"dq{k}_residual_ps = {residual * 1e12:.2f}")
        print(f"dq{k}_width_ui = {eye['per_dq_width'][k]:.4f}")
    for name, value in budget.items():
        print(f"{name} = {value:.4g}")
    return 0


def command_compare(args):
    figures = read_figures(args.figures)
    p = channel.read_params(args.params)
    bits, compared = read_bits(args.bits)
    resp = responses(p, figures, args.extra_ps)
    ui_samples = int(round(figures["ui_ps"] * 1e-12 / DT))
    eye = compare_eye(resp, bits, compared, ui_samples)
    height = error_pct(eye["height"] * 1e3, args.height_mv)
    width = error_pct(eye["width"], args.width_ui)
    print(f"model_pad_eye_height_mv = {eye['height'] * 1e3:.1f}")
    print(f"model_pad_eye_width_ui = {eye['width']:.4f}")
    print(f"model_height_error_signed_pct = {height:.2f}")
    print(f"model_width_error_signed_pct = {width:.2f}")
    print(f"model_height_error_pct = {abs(height):.2f}")
    print(f"model_width_error_pct = {abs(width):.2f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="statistical and deterministic eyes at the receive pad")
    parser.add_argument("--params", default=str(channel.PARAM_FILE))
    commands = parser.add_subparsers(dest="command", required=True)
    levels = commands.add_parser("levels", help="pad levels and the Vref code")
    levels.add_argument("--figures", required=True)
    byte = commands.add_parser("byte", help="trained byte eye at BER from the tables and codes")
    byte.add_argument("--figures", required=True)
    byte.add_argument("--tables", required=True)
    byte.add_argument("--codes", required=True)
    compare = commands.add_parser("compare", help="pad eye on a lane run's bits against the lane's")
    compare.add_argument("--figures", required=True)
    compare.add_argument("--bits", required=True)
    compare.add_argument("--extra-ps", type=float, default=0.0)
    compare.add_argument("--height-mv", type=float, required=True)
    compare.add_argument("--width-ui", type=float, required=True)
    args = parser.parse_args(argv)
    handlers = {"levels": command_levels, "byte": command_byte, "compare": command_compare}
    try:
        return handlers[args.command](args)
    except (ModelError, channel.ParamError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
