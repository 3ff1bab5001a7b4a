#!/usr/bin/env python3
import argparse
import math
import re
import sys
import textwrap
from pathlib import Path

import numpy as np
import skrf

import provenance

ROOT = Path(__file__).resolve().parent.parent
PARAM_FILE = ROOT / "spice" / "channel.param"

REQUIRED = (
    "ch_length", "ch_l", "ch_c", "ch_rdc", "ch_rskin", "ch_tand", "ch_fref",
    "ch_fdlow", "ch_fdhigh", "ch_lm_adj", "ch_cm_adj", "ch_lm_far", "ch_cm_far",
    "ch_lm_pair", "ch_cm_pair", "ch_cpad", "ch_cesd", "ch_tdmm_edge",
)

PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)

Z_REF = 50.0


class ParamError(ValueError):
    pass


def read_params(path=PARAM_FILE):
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"{path}: no such parameter file")
    params = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        match = PARAM_LINE.match(line)
        if not match:
            raise ParamError(f"{path}:{number}: not a '.param name=value' line: {raw!r}")
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise ParamError(f"{path}:{number}: {name} has no plain number: {text!r}") from None
        if not math.isfinite(value):
            raise ParamError(f"{path}:{number}: {name} is not finite")
        if name in params:
            raise ParamError(f"{path}:{number}: {name} given twice")
        params[name] = value
    missing = [name for name in REQUIRED if name not in params]
    if missing:
        raise ParamError(f"{path}: missing {', '.join(missing)}")
    negative = [name for name in REQUIRED if params[name] < 0]
    if negative:
        raise ParamError(f"{path}: negative {', '.join(negative)}")
    return params


def delay_per_mm(p):
    return math.sqrt(p["ch_l"] * p["ch_c"])


def length_mm(p, extra_ps=0.0):
    """Line length for a skew given as the change in 50 % crossing delay of the driver's step."""
    return p["ch_length"] * 1e3 + extra_ps * 1e-12 / p["ch_tdmm_edge"]


# per-mm line constants

def internal_impedance(p, f):
    """Z_int = sqrt(R_dc^2 + ((1 + j) k_s sqrt(f))^2): R_dc at low frequency, skin effect above."""
    return np.sqrt(p["ch_rdc"] ** 2 + 2j * p["ch_rskin"] ** 2 * f)


def dielectric_factor(p, f):
    """Wideband Debye (Djordjevic-Sarkar) capacitance to ground, scaled to C and tan d at f_ref."""
    f1, f2, f0 = p["ch_fdlow"], p["ch_fdhigh"], p["ch_fref"]
    span = math.log(f2 / f1)

    def shape(x):
        return np.log((f2 + 1j * x) / (f1 + 1j * x)) / span

    at_ref = shape(f0)
    delta = p["ch_tand"] / -at_ref.imag
    return 1 + delta * (shape(f) - at_ref.real)


def coupling(p, kind):
    if kind == "dq":
        lm = np.array([[0, p["ch_lm_adj"], p["ch_lm_far"]],
                       [p["ch_lm_adj"], 0, p["ch_lm_adj"]],
                       [p["ch_lm_far"], p["ch_lm_adj"], 0]])
        cm = np.array([[0, p["ch_cm_adj"], p["ch_cm_far"]],
                       [p["ch_cm_adj"], 0, p["ch_cm_adj"]],
                       [p["ch_cm_far"], p["ch_cm_adj"], 0]])
    elif kind == "dqs":
        lm = np.array([[0, p["ch_lm_pair"]], [p["ch_lm_pair"], 0]])
        cm = np.array([[0, p["ch_cm_pair"]], [p["ch_cm_pair"], 0]])
    else:
        raise ValueError(f"unknown bundle {kind!r}")
    return lm, cm


def rlgc(p, f, kind):
    """Per-mm series impedance Z(f) and shunt admittance Y(f) matrices, shape (F, n, n)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    lm, cm = coupling(p, kind)
    n = len(lm)
    omega = 2 * np.pi * f[:, None, None]
    inductance = p["ch_l"] * np.eye(n) + lm
    z = internal_impedance(p, f)[:, None, None] * np.eye(n) + 1j * omega * inductance

    # capacitance to ground carries the loss, mutual capacitance is lossless
    c_ground = p["ch_c"] - cm.sum(axis=1)
    mutual = np.diag(cm.sum(axis=1)) - cm
    c_matrix = dielectric_factor(p, f)[:, None, None] * np.diag(c_ground) + mutual
    y = 1j * omega * c_matrix
    return z, y


def line_admittance(z, y, length):
    """Y parameters of a uniform multiconductor line, ports ordered near ends then far ends."""
    gamma2, modes = np.linalg.eig(z @ y)
    gamma = np.sqrt(gamma2)
    gamma = np.where(gamma.real < 0, -gamma, gamma)
    modes_inv = np.linalg.inv(modes)
    z_inv = np.linalg.inv(z)

    def modal(diagonal):
        return z_inv @ modes @ (diagonal[..., :, None] * modes_inv)

    y_self = modal(gamma / np.tanh(gamma * length))
    y_mutual = -modal(gamma / np.sinh(gamma * length))
    top = np.concatenate([y_self, y_mutual], axis=-1)
    bottom = np.concatenate([y_mutual, y_self], axis=-1)
    return np.concatenate([top, bottom], axis=-2)


def bundle_admittance(p, f, kind, length, pads=True):
    # dc is taken at 1 kHz, where the line is plainly resistive, because the modal formulas are 0/0 at dc
    f = np.atleast_1d(np.asarray(f, dtype=float))
    f_eval = np.where(f > 0, f, 1e3)
    z, y = rlgc(p, f_eval, kind)
    admittance = line_admittance(z, y, length)
    if pads:
        ports = admittance.shape[-1]
        c_end = p["ch_cpad"] + p["ch_cesd"]
        admittance = admittance + 2j * np.pi * f_eval[:, None, None] * c_end * np.eye(ports)
    return admittance


def network(p, f, kind="dq", extra_ps=0.0, pads=False):
    """scikit-rf network in 50 ohm; dq ports nb1 dq nb2 near, then far; dqs ports t c near, then far."""
    frequency = skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="Hz")
    admittance = bundle_admittance(p, frequency.f, kind, length_mm(p, extra_ps), pads)
    s = skrf.network.y2s(admittance, z0=Z_REF)
    return skrf.Network(frequency=frequency, s=s, z0=Z_REF, name=f"{kind}_bundle")


def insertion_loss_db(p, f, extra_ps=0.0, pads=False):
    dq = network(p, f, "dq", extra_ps, pads)
    return -20 * np.log10(np.abs(dq.s[:, 4, 1]))


def fext_db(p, f, extra_ps=0.0, pads=False):
    dq = network(p, f, "dq", extra_ps, pads)
    return 20 * np.log10(np.abs(dq.s[:, 4, 0]))


# terminated responses

def transfer(admittance, source_port, probe_port, z_ports):
    """V(probe) / V(source EMF) with every port loaded by z_ports and the source behind its own port's impedance."""
    z_ports = np.asarray(z_ports, dtype=float)
    loaded = admittance + np.diag(1 / z_ports)
    drive = np.zeros(admittance.shape[-1], dtype=complex)
    drive[source_port] = 1 / z_ports[source_port]
    voltages = np.linalg.solve(loaded, np.broadcast_to(drive[:, None], loaded.shape[:-1] + (1,)))
    return voltages[..., probe_port, 0]


def pulse(time, start, width, edge):
    """Trapezoid of unit height: linear 0 to 100 % edges of length edge, width between 50 % points."""
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return rise - fall


def step(time, start, edge):
    return np.clip((time - start) / edge, 0, 1)


def time_grid(dt=0.5e-12, points=16384):
    return np.arange(points) * dt


def response(p, source_wave, time, kind, source_port, probe_port, z_ports, extra_ps=0.0, pads=True,
             length=None):
    """Port voltage for a source waveform that starts at zero, by FFT, the channel's transfer and inverse FFT.

    The source is differenced before the FFT and the answer summed after it, so a step that never returns
    does not wrap round the periodic window. The response must settle within the window.
    """
    dt = time[1] - time[0]
    f = np.fft.rfftfreq(len(time), dt)
    length = length_mm(p, extra_ps) if length is None else length
    admittance = bundle_admittance(p, f, kind, length, pads)
    h = transfer(admittance, source_port, probe_port, z_ports)
    h[0] = h[0].real
    increments = np.diff(source_wave, prepend=0.0)
    return np.cumsum(np.fft.irfft(np.fft.rfft(increments) * h, n=len(time)))


def crossing(time, wave, level, rising=True, after=0.0):
    """First linearly interpolated crossing of level after a time, on the given edge."""
    mask = time >= after
    t, v = time[mask], wave[mask] - level
    if rising:
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    if len(hits) == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    i = hits[0]
    return t[i] + (t[i + 1] - t[i]) * (-v[i]) / (v[i + 1] - v[i])


def signed_peak(wave):
    """Sample of largest magnitude, sign kept."""
    return wave[np.argmax(np.abs(wave))]


def pulse_figures(time, wave):
    """Peak value, its time, and the 50 % rising crossing of the peak."""
    i = int(np.argmax(wave))
    peak = wave[i]
    return {"peak": peak, "t_peak": time[i], "t_half": crossing(time, wave, peak / 2)}


# standard cases

DRIVER_OHM = 40.0
TERMINATION_OHM = 60.0
EDGE_10_90 = 70e-12
PULSE_START = 100e-12
PULSE_WIDTH = 500e-12


def edge_ramp():
    return EDGE_10_90 / 0.8


def fext_case(p, extra_ps=0.0, time=None):
    """nb1 steps behind the driver, far ends held by the termination, quiet near ends by drivers."""
    time = time_grid() if time is None else time
    source = step(time, PULSE_START, edge_ramp())
    z_ports = [DRIVER_OHM] * 3 + [TERMINATION_OHM] * 3
    victim = response(p, source, time, "dq", 0, 4, z_ports, extra_ps)
    aggressor = response(p, source, time, "dq", 0, 3, z_ports, extra_ps)
    swing = aggressor[-1]
    peak = signed_peak(victim)
    return {"time": time, "victim": victim, "aggressor": aggressor,
            "swing": swing, "fext_peak": peak, "fext_ratio": abs(peak) / swing}


def pulse_case(p, z_source=Z_REF, z_load=Z_REF, extra_ps=0.0, time=None):
    """500 ps pulse on dq, neighbours quiet and terminated alike."""
    time = time_grid() if time is None else time
    source = pulse(time, PULSE_START, PULSE_WIDTH, edge_ramp())
    z_ports = [z_source] * 3 + [z_load] * 3
    far = response(p, source, time, "dq", 1, 4, z_ports, extra_ps)
    fext = response(p, source, time, "dq", 1, 3, z_ports, extra_ps)
    return {"time": time, "source": source, "far": far, "fext": fext}


def step_delay(p, length, time=None):
    """50 % crossing delay of dq's far end for the driver's step into the termination."""
    time = time_grid() if time is None else time
    source = step(time, PULSE_START, edge_ramp())
    z_ports = [DRIVER_OHM] * 3 + [TERMINATION_OHM] * 3
    far = response(p, source, time, "dq", 1, 4, z_ports, length=length)
    return crossing(time, far, far[-1] / 2) - (PULSE_START + edge_ramp() / 2)


def edge_delay_per_mm(p, span_mm=10.0):
    nominal = p["ch_length"] * 1e3
    return (step_delay(p, nominal + span_mm) - step_delay(p, nominal - span_mm)) / (2 * span_mm)


def summary(p):
    f = np.array([1e9])
    figures = {
        "z0_ohm": math.sqrt(p["ch_l"] / p["ch_c"]),
        "delay_ps_per_mm": delay_per_mm(p) * 1e12,
        "length_mm": length_mm(p),
        "line_delay_ps": length_mm(p) * delay_per_mm(p) * 1e12,
        "loss_1ghz_db": float(insertion_loss_db(p, f)[0]),
        "loss_1ghz_pads_db": float(insertion_loss_db(p, f, pads=True)[0]),
        "c_end_ff": (p["ch_cpad"] + p["ch_cesd"]) * 1e15,
        "dc_resistance_ohm": p["ch_rdc"] * length_mm(p),
        "step_delay_ps": step_delay(p, length_mm(p)) * 1e12,
        "edge_delay_ps_per_mm": edge_delay_per_mm(p) * 1e12,
    }
    fext = fext_case(p)
    figures["fext_edge_10_90_ps"] = EDGE_10_90 * 1e12
    figures["fext_pct"] = fext["fext_ratio"] * 100
    figures["fext_sign"] = float(np.sign(fext["fext_peak"]))
    return figures


def plot(p, path, title, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(10e6, 10e9, 500)
    fig, ax = plt.subplots(figsize=(6, 3.8), dpi=90)
    ax.plot(f / 1e9, -insertion_loss_db(p, f), label="|S21| dq, line")
    ax.plot(f / 1e9, -insertion_loss_db(p, f, pads=True), label="|S21| dq, with 200 fF ends")
    ax.plot(f / 1e9, fext_db(p, f), label="FEXT nb1 to dq, line")
    ax.axvline(1.0, color="grey", lw=0.6)
    ax.text(1.05, -48, "1 GHz (Nyquist)", color="grey", fontsize=7, va="bottom")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("magnitude (dB, 50 ohm ports)")
    ax.set_ylim(-50, 1)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower right")
    ax.set_title(title, fontsize=9)
    fig.text(0.01, 0.01, textwrap.fill(caption, 120), fontsize=6.5, va="bottom")
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="package channel model")
    parser.add_argument("--params", default=str(PARAM_FILE))
    parser.add_argument("--plot", help="write |S21| and FEXT to this PNG")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        p = read_params(args.params)
    except ParamError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in summary(p).items():
        print(f"{name} = {value:.4g}")
    if args.plot:
        try:
            commit = provenance.commit()
        except provenance.ProvenanceError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        command = provenance.command(__file__, sys.argv[1:] if argv is None else argv)
        plot(p, args.plot, f"DQ package channel, RLGC model, {args.corner}",
             f"model of {Path(args.params).name} (the same at every corner), commit {commit}: {command}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
