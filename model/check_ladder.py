#!/usr/bin/env python3
import argparse
import re
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402

ROOT = channel.ROOT
SPICE_DIR = ROOT / "spice"

# The limits hold the ladder to a fraction of what its users resolve. Skew, which is what the lane
# trains out, must agree within half the deskew line's 4 ps fine step. Absolute delay may be off by
# 3 ps because dq and strobe share the same sections, so the error is common to both. Amplitude must
# agree within 3 % (0.25 dB), well inside the 20 % allowed between model and transistor lane, and
# far-end crosstalk within a tenth of itself.
LIMITS = {
    "loss_error_db": 0.25,
    "pulse_peak_error_pct": 3.0,
    "pulse_delay_error_ps": 3.0,
    "pulse_rms_error_pct": 2.0,
    "fext_error_pct": 10.0,
    "skew_late_error_ps": 2.0,
    "skew_early_error_ps": 2.0,
    "step_delay_error_ps": 3.0,
    "strobe_peak_error_pct": 3.0,
    "strobe_delay_error_ps": 3.0,
}

SKEW_PS = 60.0
STOP = 4e-9
STEP = 1e-12
LOSS_FREQUENCY = 1e9

DECK = """* channel ladder against the model
.include {ladder}

vpulse pulse 0 pwl({pulse}) ac 1
vstep step 0 pwl({step})

* dq pulse, 50 ohm ends
rs_a pulse a_dq_n 50
rs_a1 a_nb1_n 0 50
rs_a2 a_nb2_n 0 50
rl_a1 a_nb1_f 0 50
rl_a a_dq_f 0 50
rl_a2 a_nb2_f 0 50
xa a_nb1_n a_dq_n a_nb2_n a_nb1_f a_dq_f a_nb2_f 0 dq_bundle

* nb1 step behind the driver into the termination
rs_c1 step c_nb1_n {driver}
rs_c c_dq_n 0 {driver}
rs_c2 c_nb2_n 0 {driver}
rl_c1 c_nb1_f 0 {termination}
rl_c c_dq_f 0 {termination}
rl_c2 c_nb2_f 0 {termination}
xc c_nb1_n c_dq_n c_nb2_n c_nb1_f c_dq_f c_nb2_f 0 dq_bundle

* dq step at nominal, late and early lengths
{skew_benches}
* strobe true line pulse, 50 ohm ends
rs_d pulse d_t_n 50
rs_dc d_c_n 0 50
rl_d d_t_f 0 50
rl_dc d_c_f 0 50
xd d_t_n d_c_n d_t_f d_c_f 0 dqs_pair

{esd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran {step_time} {stop} 0 {step_time}
wrdata {output} {probes}
ac lin 1 {loss_frequency} {loss_frequency}
let loss = -db(2*v(a_dq_f))
echo "ladder_loss_db = $&loss"
.endc
.end
"""

SKEW_BENCH = """rs_{b} step {b}_dq_n {driver}
rs_{b}1 {b}_nb1_n 0 {driver}
rs_{b}2 {b}_nb2_n 0 {driver}
rl_{b}1 {b}_nb1_f 0 {termination}
rl_{b} {b}_dq_f 0 {termination}
rl_{b}2 {b}_nb2_f 0 {termination}
x{b} {b}_nb1_n {b}_dq_n {b}_nb2_n {b}_nb1_f {b}_dq_f {b}_nb2_f 0 dq_bundle extra_ps={extra:g}
"""

SKEW_CASES = {"nominal": 0.0, "late": SKEW_PS, "early": -SKEW_PS}

PROBES = ("pulse", "step", "a_dq_f", "a_nb1_f", "c_dq_f", "c_nb1_f",
          "nominal_dq_f", "late_dq_f", "early_dq_f", "d_t_f")


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def write_deck(run_dir):
    edge = channel.edge_ramp()
    start, width = channel.PULSE_START, channel.PULSE_WIDTH
    pulse_points = [(0, 0), (start, 0), (start + edge, 1), (start + width, 1), (start + width + edge, 0)]
    step_points = [(0, 0), (start, 0), (start + edge, 1)]
    benches = {"a": ("nb1", "dq", "nb2"), "c": ("nb1", "dq", "nb2"), "d": ("t", "c")}
    benches.update({name: ("nb1", "dq", "nb2") for name in SKEW_CASES})
    ports = []
    for bench, lines in benches.items():
        for line in lines:
            for end in ("n", "f"):
                ports.append(f"cesd_{bench}_{line}_{end} {bench}_{line}_{end} 0 {{ch_cesd}}")
    skew_benches = "".join(SKEW_BENCH.format(b=name, extra=extra, driver=channel.DRIVER_OHM,
                                             termination=channel.TERMINATION_OHM)
                           for name, extra in SKEW_CASES.items())
    output = run_dir / "ladder.dat"
    deck = DECK.format(
        ladder=SPICE_DIR / "channel.sp", pulse=pwl(pulse_points), step=pwl(step_points),
        skew_benches=skew_benches, driver=channel.DRIVER_OHM, termination=channel.TERMINATION_OHM,
        esd="* esd_pad share of each end, linear at its mid-swing value\n" + "\n".join(ports),
        step_time=f"{STEP:.3g}", stop=f"{STOP:.3g}", output=output, loss_frequency=f"{LOSS_FREQUENCY:g}",
        probes=" ".join(f"v({probe})" for probe in PROBES))
    path = run_dir / "ladder.sp"
    path.write_text(deck)
    return path, output


def run_ladder(run_dir):
    deck, output = write_deck(run_dir)
    if output.exists():
        output.unlink()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "ladder.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.exists():
        raise RuntimeError(f"ngspice failed (exit {result.returncode}), see {run_dir / 'ladder.log'}")
    loss = re.findall(r"^ladder_loss_db = (\S+)$", result.stdout, flags=re.MULTILINE)
    if len(loss) != 1:
        raise RuntimeError(f"ngspice gave no loss at {LOSS_FREQUENCY:g} Hz, see {run_dir / 'ladder.log'}")
    waves = read_wrdata(output)
    waves["loss_db"] = float(loss[0])
    return waves


def read_wrdata(path):
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:])
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 100:
        raise RuntimeError(f"{path}: unexpected ngspice output")
    waves = {}
    for name, column in zip(names, data.T):
        key = name[2:-1] if name.startswith("v(") else name
        waves[key] = column
    missing = [probe for probe in PROBES if probe not in waves]
    if missing:
        raise RuntimeError(f"{path}: missing {', '.join(missing)}")
    return waves


def model_waves(p, time):
    edge = channel.edge_ramp()
    source_pulse = channel.pulse(time, channel.PULSE_START, channel.PULSE_WIDTH, edge)
    source_step = channel.step(time, channel.PULSE_START, edge)
    fifty = [channel.Z_REF] * 6
    terminated = [channel.DRIVER_OHM] * 3 + [channel.TERMINATION_OHM] * 3
    waves = {
        "a_dq_f": channel.response(p, source_pulse, time, "dq", 1, 4, fifty),
        "a_nb1_f": channel.response(p, source_pulse, time, "dq", 1, 3, fifty),
        "c_dq_f": channel.response(p, source_step, time, "dq", 0, 4, terminated),
        "c_nb1_f": channel.response(p, source_step, time, "dq", 0, 3, terminated),
        "d_t_f": channel.response(p, source_pulse, time, "dqs", 0, 2, [channel.Z_REF] * 4),
    }
    for name, extra in SKEW_CASES.items():
        waves[f"{name}_dq_f"] = channel.response(p, source_step, time, "dq", 1, 4, terminated, extra_ps=extra)
    return waves


def step_crossing(time, wave):
    return channel.crossing(time, wave, wave[-1] / 2)


def compare(model, ladder, time):
    source_half = channel.PULSE_START + channel.edge_ramp() / 2
    figures = {
        "loss_1ghz_model_db": model["loss_db"],
        "loss_1ghz_ladder_db": ladder["loss_db"],
        "loss_error_db": ladder["loss_db"] - model["loss_db"],
    }

    pm = channel.pulse_figures(time, model["a_dq_f"])
    pl = channel.pulse_figures(time, ladder["a_dq_f"])
    figures["pulse_peak_model_v"] = pm["peak"]
    figures["pulse_peak_ladder_v"] = pl["peak"]
    figures["pulse_peak_error_pct"] = 100 * (pl["peak"] - pm["peak"]) / pm["peak"]
    figures["pulse_delay_model_ps"] = (pm["t_half"] - source_half) * 1e12
    figures["pulse_delay_error_ps"] = (pl["t_half"] - pm["t_half"]) * 1e12
    window = time < channel.PULSE_START + 3e-9
    difference = ladder["a_dq_f"][window] - model["a_dq_f"][window]
    figures["pulse_rms_error_pct"] = 100 * np.sqrt(np.mean(difference ** 2)) / pm["peak"]
    figures["pulse_fext_model_mv"] = 1e3 * channel.signed_peak(model["a_nb1_f"])
    figures["pulse_fext_ladder_mv"] = 1e3 * channel.signed_peak(ladder["a_nb1_f"])

    swing_model = model["c_nb1_f"][-1]
    swing_ladder = ladder["c_nb1_f"][-1]
    fext_model = channel.signed_peak(model["c_dq_f"]) / swing_model
    fext_ladder = channel.signed_peak(ladder["c_dq_f"]) / swing_ladder
    figures["fext_model_pct"] = 100 * fext_model
    figures["fext_ladder_pct"] = 100 * fext_ladder
    figures["fext_error_pct"] = 100 * (fext_ladder - fext_model) / abs(fext_model)

    for name, sign in (("late", 1), ("early", -1)):
        for source, waves in (("model", model), ("ladder", ladder)):
            skew = step_crossing(time, waves[f"{name}_dq_f"]) - step_crossing(time, waves["nominal_dq_f"])
            figures[f"skew_{name}_{source}_ps"] = skew * 1e12
        figures[f"skew_{name}_error_ps"] = figures[f"skew_{name}_ladder_ps"] - sign * SKEW_PS
    figures["step_delay_model_ps"] = (step_crossing(time, model["nominal_dq_f"]) - source_half) * 1e12
    figures["step_delay_error_ps"] = (step_crossing(time, ladder["nominal_dq_f"])
                                      - step_crossing(time, model["nominal_dq_f"])) * 1e12

    sm = channel.pulse_figures(time, model["d_t_f"])
    sl = channel.pulse_figures(time, ladder["d_t_f"])
    figures["strobe_peak_error_pct"] = 100 * (sl["peak"] - sm["peak"]) / sm["peak"]
    figures["strobe_delay_error_ps"] = (sl["t_half"] - sm["t_half"]) * 1e12
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="ladder pulse response against the model's inverse FFT")
    parser.add_argument("--run-dir", default=str(ROOT / "build" / "run" / "channel" / "check"))
    args = parser.parse_args(argv)
    run_dir = Path(args.run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    started = clock.process_time()

    try:
        p = channel.read_params()
        waves = run_ladder(run_dir)
    except (channel.ParamError, RuntimeError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # the model needs its whole FFT window, the comparison stops where the ladder does
    window = channel.time_grid()
    model = model_waves(p, window)
    keep = window <= waves["time"][-1]
    time = window[keep]
    model = {name: wave[keep] for name, wave in model.items()}
    ladder = {name: np.interp(time, waves["time"], waves[name]) for name in PROBES}
    ladder["loss_db"] = waves["loss_db"]
    model["loss_db"] = channel.insertion_loss_db(p, np.array([LOSS_FREQUENCY]), pads=True)[0]
    source = channel.pulse(time, channel.PULSE_START, channel.PULSE_WIDTH, channel.edge_ramp())
    source_error = np.max(np.abs(ladder["pulse"] - source))
    if source_error > 1e-3:
        print(f"error: ladder source differs from the model's by {source_error:.3g}", file=sys.stderr)
        return 2
    try:
        figures = compare(model, ladder, time)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    failures = [name for name, limit in LIMITS.items() if not abs(figures[name]) <= limit]
    ngspice_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ladder_cpu_s = {ngspice_cpu.ru_utime + ngspice_cpu.ru_stime:.3g}")
    print(f"check_cpu_s = {clock.process_time() - started:.3g}")
    for name in failures:
        print(f"error: {name} = {figures[name]:.4g} beyond {LIMITS[name]:g}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
