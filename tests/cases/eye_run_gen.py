#!/usr/bin/env python3
"""Writes tests/cases/eye_run, a lane run folder of a synthetic pad with a known eye.

The pad swings 0.9 to 1.7 V with 100 ps ramps, every third transition 20 ps late, so its
crossings of 1.3 V spread 20 ps and the eye is 480 ps wide. One compared one dips to 1.6 V and
one compared zero rises to 1.0 V at the sampling delay, so the eye is 600 mV high there. Two bits
outside the compared range dip further, which a reader that ignores the range would report.
"""
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent / "eye_run"
HEADER = "# written by tests/cases/eye_run_gen.py"

PS = 1e-12
UI = 500
T0 = 2000
FLIGHT = 1000
DELAY = FLIGHT + 300
FIRST, LAST = 8, 39
LOW, HIGH = 0.9, 1.7
BITS = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 1, 0,
        1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0]
DIPS = {2: 1.4, 17: 1.6, 28: 1.0, 45: 1.2}


def pad_points():
    level = lambda bit: HIGH if bit else LOW
    points = [(0, level(BITS[0]))]
    for k, bit in enumerate(BITS):
        start = T0 + FLIGHT + k * UI
        if k and bit != BITS[k - 1]:
            ramp = start + (20 if k % 3 == 0 else 0)
            points += [(ramp, level(BITS[k - 1])), (ramp + 100, level(bit))]
        if k in DIPS:
            points += [(start + 250, level(bit)), (start + 300, DIPS[k]), (start + 350, level(bit))]
    points.append((T0 + FLIGHT + (len(BITS) + 2) * UI, level(BITS[-1])))
    return points


def files():
    pad = [HEADER, "time v(dq_rx)"] + [f"{t * PS:.9e} {v:.6e}" for t, v in pad_points()]
    bits = [HEADER, "# bit start_s dq nb1 nb2, start at the transmit pad"]
    bits += [f"{k} {(T0 + k * UI) * PS:.6e} {bit} {1 - bit} {1 - bit}" for k, bit in enumerate(BITS)]
    figures = [
        HEADER,
        "case = synthetic pad, 20 ps of edge spread",
        "corner = tt",
        "source = synthetic",
        "commit = none",
        "command = tests/cases/eye_run_gen.py",
        f"ui_s = {UI * PS:.6e}",
        f"t0_s = {T0 * PS:.9e}",
        f"first_bit = {FIRST}",
        f"last_bit = {LAST}",
        f"delay_s = {DELAY * PS:.6e}",
        f"window_start_s = {(T0 + FIRST * UI) * PS:.9e}",
        f"window_stop_s = {(T0 + (LAST + 1) * UI) * PS:.9e}",
        "vref_v = 1.3100",
        "vref_code = 18",
        "height_mv = 600.00",
        "width_ps = 480.00",
    ]
    return {"run2_pad.txt": pad, "run2_bits.txt": bits, "run2_eye.txt": figures}


def main(folder=FOLDER):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, lines in files().items():
        (folder / name).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
