#!/usr/bin/env python3
import argparse
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402
import eye  # noqa: E402
import eye_plot  # noqa: E402
import provenance  # noqa: E402


def model_pad(model_dir, bits_path, extra_ps):
    figures_path = Path(model_dir) / "blocks.txt"
    figures = eye.read_figures(figures_path)
    args = argparse.Namespace(figures=figures_path, edges=None, launch=None)
    resp, corrections = eye.model_responses(args, figures, channel.read_params(), extra_ps)
    bits, _ = eye.read_bits(bits_path)
    ui_samples = int(round(figures["ui_ps"] * 1e-12 / eye.DT))
    wave = eye.waveform(resp, bits, ui_samples)
    return np.arange(len(wave)) * eye.DT, wave, eye.transmit_delay(resp)


def aligned(lane_time, lane_wave, model_time, model_wave, first, last, base, search=250e-12):
    """The model's time moved onto the lane's by the lag within search of base that best matches
    the two pads over [first, last]."""
    grid = np.arange(first, last, eye.DT)
    lane = np.interp(grid, lane_time, lane_wave)
    lane = lane - lane.mean()
    best = None
    for lag in base + np.arange(-search, search, eye.DT):
        model = np.interp(grid - lag, model_time, model_wave)
        score = np.dot(lane, model - model.mean())
        if best is None or score > best[0]:
            best = (score, lag)
    return best[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="model and lane receive pads over a stretch of the same bits")
    parser.add_argument("--run", required=True, help="the lane's run folder")
    parser.add_argument("--model", help="folder of the model's figures, edges and launch waveform")
    parser.add_argument("--extra-ps", type=float, default=-60.0)
    parser.add_argument("--first", type=int, default=40, help="first bit of the stretch")
    parser.add_argument("--count", type=int, default=24)
    parser.add_argument("--title", default="Receive DQ pad, lane run 2 and the model on the same bits")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    run = Path(args.run)
    model_dir = Path(args.model) if args.model else run / "model"
    try:
        lane_run = eye_plot.read_eye_figures(run / eye_plot.FIGURE_FILE)
        starts, _ = eye.read_lane_bits(run / "run2_bits.txt")
        lane = eye.read_wave(run / "run2.txt", ("v(xlane.dq_rx)",))
        model_time, model_wave, launch = model_pad(model_dir, model_dir / "run2_model.bits", args.extra_ps)
        overlay_commit = provenance.commit()
    except (eye.ModelError, eye_plot.PlotError, channel.ParamError, provenance.ProvenanceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.first + args.count > len(starts):
        print(f"error: bits {args.first} to {args.first + args.count} are past the run's {len(starts)}", file=sys.stderr)
        return 2

    # a UI of margin either side for the pads' latency
    ui = starts[1] - starts[0]
    first = starts[args.first] + ui
    last = starts[args.first + args.count - 1] + 2 * ui
    # the model's bit 0 starts at its source at START, the lane's at the transmit pad
    base = starts[0] - eye.START - launch
    lag = aligned(lane["time"], lane["v(xlane.dq_rx)"], model_time, model_wave, first, last, base)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    grid = np.arange(first, last, eye.DT)
    figure, axes = plt.subplots(figsize=(7.0, 3.0), dpi=100)
    axes.plot((grid - starts[args.first]) * 1e9, np.interp(grid, lane["time"], lane["v(xlane.dq_rx)"]),
              color="black", linewidth=1.0, label="lane")
    axes.plot((grid - starts[args.first]) * 1e9, np.interp(grid - lag, model_time, model_wave),
              color="tab:red", linewidth=1.0, linestyle="--", label="model")
    axes.set_xlabel(f"time after bit {args.first} leaves the transmit pad (ns)")
    axes.set_ylabel("receive DQ pad (V)")
    axes.set_title(args.title, fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    overlay = provenance.command(__file__, sys.argv[1:] if argv is None else argv)
    caption = (f"{lane_run['corner']}, lane {lane_run['source']}, lane run of commit {lane_run['commit']}: "
               f"{lane_run['command']}; model from the same run; overlay at commit {overlay_commit}: {overlay}")
    figure.text(0.01, 0.01, textwrap.fill(caption, 140), fontsize=6.5, va="bottom")
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(args.out)
    plt.close(figure)
    print(f"model_lag_ps = {(lag - base) * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
