#!/usr/bin/env python3
import argparse
import io
import math
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import eye  # noqa: E402

FIGURE_FILE = "run2_eye.txt"
PAD_FILE = "run2_pad.txt"
BITS_FILE = "run2_bits.txt"
TEXT = ("case", "corner", "source", "commit", "command")
NUMBERS = ("ui_s", "t0_s", "first_bit", "last_bit", "delay_s", "window_start_s", "window_stop_s",
           "vref_v", "vref_code", "height_mv", "width_ps")
INTEGERS = ("first_bit", "last_bit", "vref_code")

# the lane measures on the same table through a 0.5 ps grid
HEIGHT_TOLERANCE_MV = 1.0
WIDTH_TOLERANCE_PS = 1.0


class PlotError(ValueError):
    pass


def read_eye_figures(path):
    """The lane's 'name = value' file of run 2's eye, with the text of its caption."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    figures = {}
    for _, number, line, _ in eye.data_lines(path):
        name, equals, value = (part.strip() for part in line.strip().partition("="))
        if not equals or not name or not value:
            raise PlotError(f"{path}:{number}: not 'name = value': {line!r}")
        if name in figures:
            raise PlotError(f"{path}:{number}: {name} given twice")
        if name in NUMBERS:
            try:
                value = float(value)
            except ValueError:
                raise PlotError(f"{path}:{number}: {name} has no number: {value!r}") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: {name} is not finite")
            if name in INTEGERS and value != int(value):
                raise PlotError(f"{path}:{number}: {name} is not a whole number")
        figures[name] = value
    missing = [name for name in TEXT + NUMBERS if name not in figures]
    if missing:
        raise PlotError(f"{path}: missing {', '.join(missing)}")
    for name in INTEGERS:
        figures[name] = int(figures[name])
    if figures["ui_s"] <= 0 or figures["height_mv"] <= 0 or figures["width_ps"] <= 0:
        raise PlotError(f"{path}: ui_s, height_mv and width_ps must be positive")
    if not 0 <= figures["first_bit"] < figures["last_bit"]:
        raise PlotError(f"{path}: compared bits {figures['first_bit']} to {figures['last_bit']}")
    if figures["window_stop_s"] <= figures["window_start_s"]:
        raise PlotError(f"{path}: the crossing window is empty")
    return figures


def read_pad(path):
    """Time and receive pad columns of the lane's run2_pad.txt."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    header = None
    rows = []
    for _, number, line, fields in eye.data_lines(path):
        if header is None:
            if [field.lower() for field in fields] != ["time", "v(dq_rx)"]:
                raise PlotError(f"{path}:{number}: header is not 'time v(dq_rx)': {line!r}")
            header = fields
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != 2 or not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}:{number}: not 'time value': {line!r}")
        rows.append(row)
    if header is None:
        raise PlotError(f"{path}: no header line")
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise PlotError(f"{path}: time goes back")
    return data[:, 0], data[:, 1]


def opening(time, pad, bits, figures):
    """Eye height at the lane's sampling delay and width at the mid level, as the lane measures them.

    The width's edges are given from the sampling instant: left is where the crossings before it
    end and right where the next ones begin.
    """
    ui, t0, delay = figures["ui_s"], figures["t0_s"], figures["delay_s"]
    first, last = figures["first_bit"], figures["last_bit"]
    if last >= len(bits):
        raise PlotError(f"compared bits {first} to {last} are past the {len(bits)} sent")
    indices = np.arange(first, last + 1)
    instants = t0 + indices * ui + delay
    if instants[0] - ui < time[0] or instants[-1] + ui > time[-1]:
        raise PlotError("the pad waveform does not span the compared bits")
    samples = np.interp(instants, time, pad)
    sent = bits[indices]
    if sent.all() or not sent.any():
        raise PlotError("the compared bits hold only one level")
    top = samples[sent == 1].min()
    bottom = samples[sent == 0].max()
    if top <= bottom:
        raise PlotError(f"the eye is shut at the sampling delay: a one at {top * 1e3:.1f} mV, "
                        f"a zero at {bottom * 1e3:.1f} mV")
    level = (top + bottom) / 2

    crossings = blocks.crossings(time, pad - level, "both")
    crossings = crossings[(crossings > figures["window_start_s"]) & (crossings < figures["window_stop_s"])]
    if len(crossings) < 2:
        raise PlotError(f"{len(crossings)} crossings of {level * 1e3:.1f} mV in the window, need 2 or more")
    phase = crossings - t0 - delay
    angle = 2 * math.pi * phase / ui
    mean = math.atan2(np.sin(angle).sum(), np.cos(angle).sum()) / (2 * math.pi) * ui
    offsets = phase - mean
    offsets -= ui * np.round(offsets / ui)
    width = ui - (offsets.max() - offsets.min())
    left = (mean if mean <= 0 else mean - ui) + offsets.max()
    return {"top": top, "bottom": bottom, "height": top - bottom, "level": level,
            "width": width, "left": left, "right": left + width, "count": len(indices)}


def check_against(measured, figures):
    height_mv = measured["height"] * 1e3
    width_ps = measured["width"] * 1e12
    if abs(height_mv - figures["height_mv"]) > HEIGHT_TOLERANCE_MV:
        raise PlotError(f"the pad gives a {height_mv:.1f} mV eye, the lane printed {figures['height_mv']:.1f} mV")
    if abs(width_ps - figures["width_ps"]) > WIDTH_TOLERANCE_PS:
        raise PlotError(f"the pad gives a {width_ps:.1f} ps eye, the lane printed {figures['width_ps']:.1f} ps")


def plot(path, time, pad, figures, measured):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import LineCollection
    from PIL import Image

    ui, t0, delay = figures["ui_s"], figures["t0_s"], figures["delay_s"]
    span = np.arange(-ui, ui + 0.5e-12, 1e-12)
    x = (delay + span) * 1e12
    traces = []
    for k in range(figures["first_bit"], figures["last_bit"] + 1):
        wave = np.interp(t0 + k * ui + delay + span, time, pad) * 1e3
        traces.append(np.column_stack((x, wave)))
    low = min(trace[:, 1].min() for trace in traces)
    high = max(trace[:, 1].max() for trace in traces)
    margin = 0.08 * (high - low)

    figure, axes = plt.subplots(figsize=(7.0, 4.0), dpi=100)
    axes.add_collection(LineCollection(traces, colors="tab:blue", linewidths=0.6, alpha=0.3))
    axes.set_xlim(x[0], x[-1])
    axes.set_ylim(low - margin, high + margin)

    backing = {"facecolor": "white", "edgecolor": "none", "alpha": 0.8, "pad": 1}
    vref = figures["vref_v"] * 1e3
    axes.axhline(vref, color="tab:green", linestyle="--", linewidth=1.0)
    axes.text(x[-1] - 4, vref + 0.01 * (high - low), f"Vref {vref:.0f} mV (code {figures['vref_code']})",
              color="tab:green", fontsize=8, ha="right", va="bottom", bbox=backing)

    sample = delay * 1e12
    top, bottom, level = (measured[name] * 1e3 for name in ("top", "bottom", "level"))
    bar = {"arrowstyle": "<->", "color": "tab:red", "linewidth": 1.3, "shrinkA": 0, "shrinkB": 0}
    axes.annotate("", xy=(sample, top), xytext=(sample, bottom), arrowprops=bar)
    axes.text(sample + 6, level + 0.22 * (top - bottom), f"{measured['height'] * 1e3:.1f} mV\nat {sample:.1f} ps",
              color="tab:red", fontsize=8, va="center", bbox=backing)
    left, right = sample + measured["left"] * 1e12, sample + measured["right"] * 1e12
    axes.annotate("", xy=(left, level), xytext=(right, level), arrowprops=bar)
    axes.text(left + 0.08 * (right - left), level - 0.06 * (top - bottom),
              f"{measured['width'] / ui:.3f} UI, {measured['width'] * 1e12:.1f} ps",
              color="tab:red", fontsize=8, ha="left", va="top", bbox=backing)

    axes.set_xlabel("time after the bit leaves the transmit pad (ps)")
    axes.set_ylabel("receive DQ pad (mV)")
    axes.set_title(f"Receive DQ pad, {figures['case']}, {measured['count']} compared bits", fontsize=9)
    axes.grid(alpha=0.3)
    caption = (f"{figures['corner']}, {figures['source']}, lane run of commit {figures['commit']}: "
               f"{figures['command']}")
    figure.text(0.01, 0.01, textwrap.fill(caption, 130), fontsize=7, va="bottom")
    figure.tight_layout(rect=(0, 0.06, 1, 1))

    # 136 translucent traces blend into thousands of shades, which a 64-colour palette keeps at a fifth of the size
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye of the lane's run 2 at the receive pad, from its run folder")
    parser.add_argument("--run", required=True, help="the lane's run folder")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)
    run = Path(args.run)
    try:
        figures = read_eye_figures(run / FIGURE_FILE)
        time, pad = read_pad(run / PAD_FILE)
        _, bits = eye.read_lane_bits(run / BITS_FILE)
        measured = opening(time, pad, bits, figures)
        check_against(measured, figures)
    except (PlotError, eye.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    plot(args.out, time, pad, figures, measured)
    print(f"eye_height_mv = {measured['height'] * 1e3:.1f}")
    print(f"eye_width_ps = {measured['width'] * 1e12:.1f}")
    print(f"eye_width_ui = {measured['width'] / figures['ui_s']:.3f}")
    print(f"vref_mv = {figures['vref_v'] * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
