import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import eye  # noqa: E402

UI = 500
FIGURES = {
    "vdd_v": 1.8, "ui_ps": 500.0, "r_pu_ohm": 40.0, "r_pd_ohm": 40.0, "odt_ohm": 60.0,
    "rise_ps": 80.0, "fall_ps": 80.0, "jitter_data_ps": 3.0, "jitter_strobe_ps": 3.0,
    "noise_mv": 2.0, "offset_mv": 30.0, "ber": 1e-12, "ddj_pp_ps": 0.0, "dcd_ps": 0.0,
    "iq_error_ps": 0.0, "iq_rise_fall_ps": 0.0, "aperture_ps": 15.0,
}


def figures(**changes):
    return dict(FIGURES, **changes)


def synthetic(pulse, swing=None, low=0.7):
    """Response set of a linear victim alone, its pulse starting at the model's START."""
    wave = np.zeros(eye.POINTS)
    start = int(round(eye.START / eye.DT))
    wave[start:start + len(pulse)] = pulse
    steps = eye.linear_steps(wave, UI)
    quiet = {"rise": np.zeros(eye.POINTS), "fall": np.zeros(eye.POINTS)}
    return {"time": np.arange(eye.POINTS) * eye.DT, "rise": steps["rise"], "fall": steps["fall"],
            "xtalk": (quiet, quiet), "swing": swing, "low": low,
            "tx": steps, "tx_low": low, "tx_swing": swing}


def single_pole(amplitude, tau_ui, bits=12):
    """Single-pole response to one UI of a step of the given height."""
    t = np.arange(bits * UI) / UI
    rise = amplitude * (1 - np.exp(-np.minimum(t, 1) / tau_ui))
    return np.where(t < 1, rise, rise * np.exp(-(t - 1) / tau_ui))


def trapezoid(amplitude, edge):
    t = np.arange(4 * UI)
    rise = np.clip(t / edge, 0, 1)
    fall = np.clip((t - UI) / edge, 0, 1)
    return amplitude * (rise - fall)


# statistical eye

def test_q_at_1e12():
    assert eye.q_of_ber(1e-12) == pytest.approx(7.034, abs=0.001)


def test_single_pole_opening_is_main_less_isi():
    """No noise or jitter: the 1e-12 opening at a phase is the main cursor less every post-cursor."""
    amplitude, tau = 1.0, 0.5
    pulse = single_pole(amplitude, tau)
    resp = synthetic(pulse, amplitude)
    result = eye.ber_map(resp, figures(), 1.2, with_noise=False, with_jitter=False)
    start = int(round(eye.START / eye.DT))
    row = int(np.nonzero(result["times"] == (start + UI - 1) * eye.DT)[0][0])
    main = pulse[UI - 1]
    post = sum(pulse[UI - 1 + k * UI] for k in range(1, 12))
    expected = main - post
    assert main == pytest.approx(1 - math.exp(-2), rel=1e-3)
    vref = 0.7 + (main + post) / 2
    _, span, _ = eye.opening(result["ber"], result["levels"], row, vref, 0.0, 1e-12)
    assert span == pytest.approx(expected, abs=4e-3)


@pytest.mark.parametrize("sigma_mv", [2.0, 4.0])
def test_noise_closes_by_two_q_sigma(sigma_mv):
    amplitude = 0.8
    resp = synthetic(trapezoid(amplitude, 100), amplitude)
    result = eye.ber_map(resp, figures(noise_mv=sigma_mv), 0.7 + amplitude / 2, with_jitter=False)
    row = int(np.argmax(result["main"]))
    _, span, _ = eye.opening(result["ber"], result["levels"], row, 0.7 + amplitude / 2, 0.0, 1e-12)
    expected = amplitude - 2 * eye.q_of_ber(1e-12) * sigma_mv * 1e-3
    assert span == pytest.approx(expected, abs=1.5e-3)


def test_jitter_closes_the_width():
    """A trapezoid with 100 ps edges is open 1 UI at its 50 % line; Gaussian jitter removes 2 Q sigma."""
    amplitude = 0.8
    resp = synthetic(trapezoid(amplitude, 100), amplitude)
    vref = 0.7 + amplitude / 2
    quiet = eye.ber_map(resp, figures(), vref, with_noise=False, with_jitter=False)
    noisy = eye.ber_map(resp, figures(), vref, with_noise=False)
    row = int(np.argmax(quiet["main"]))
    assert eye.horizontal(quiet["ber"], quiet["levels"], row, vref, 0.0, 1e-12) == pytest.approx(UI, abs=2)
    closed = UI - eye.horizontal(noisy["ber"], noisy["levels"], row, vref, 0.0, 1e-12)
    assert closed == pytest.approx(2 * eye.q_of_ber(1e-12) * math.hypot(3, 3), abs=2)


def test_dual_dirac_jitter_adds_its_span():
    amplitude = 0.8
    resp = synthetic(trapezoid(amplitude, 100), amplitude)
    vref = 0.7 + amplitude / 2
    base = eye.ber_map(resp, figures(), vref, with_noise=False)
    ddj = eye.ber_map(resp, figures(ddj_pp_ps=20.0), vref, with_noise=False)
    row = int(np.argmax(base["main"]))
    narrower = (eye.horizontal(base["ber"], base["levels"], row, vref, 0.0, 1e-12)
                - eye.horizontal(ddj["ber"], ddj["levels"], row, vref, 0.0, 1e-12))
    assert narrower == pytest.approx(20, abs=2)


@pytest.mark.parametrize("residuals", [[0.0, 40e-12], [40e-12, 0.0]])
def test_byte_eye_takes_the_worse_dq_in_either_order(residuals):
    amplitude = 0.8
    resp = synthetic(trapezoid(amplitude, 100), amplitude)
    vref = 0.7 + amplitude / 2
    quiet = figures(noise_mv=0.0, jitter_data_ps=0.0, jitter_strobe_ps=0.0, offset_mv=0.0)
    alone = eye.byte_eye(resp, quiet, [0.0], vref)
    pair = eye.byte_eye(resp, quiet, residuals, vref)
    assert alone["eye_width"] == pytest.approx(1.0, abs=0.005)
    assert pair["eye_opening"] == pytest.approx(1.0 - 40 / UI, abs=0.005)
    assert pair["eye_width"] == pytest.approx(1.0 - 80 / UI, abs=0.005)
    assert sorted(pair["per_dq_width"]) == pytest.approx([1.0, 1.0], abs=0.005)


@pytest.mark.parametrize("split", [30.0, -30.0])
def test_even_and_odd_samplers_both_count(split):
    amplitude = 0.8
    resp = synthetic(trapezoid(amplitude, 100), amplitude)
    vref = 0.7 + amplitude / 2
    quiet = figures(noise_mv=0.0, jitter_data_ps=0.0, jitter_strobe_ps=0.0, offset_mv=0.0, iq_rise_fall_ps=split)
    result = eye.byte_eye(resp, quiet, [0.0], vref)
    assert result["eye_opening"] == pytest.approx(1.0 - 30 / UI, abs=0.005)
    assert result["eye_width"] == pytest.approx(1.0 - 30 / UI, abs=0.005)
    shifted = eye.byte_eye(resp, dict(quiet, iq_error_ps=10.0), [0.0], vref)
    assert shifted["eye_width"] == pytest.approx(1.0 - 50 / UI, abs=0.005)


def test_offset_is_taken_from_both_sides():
    amplitude = 0.8
    resp = synthetic(trapezoid(amplitude, 100), amplitude)
    vref = 0.7 + amplitude / 2
    quiet = figures(noise_mv=0.0, jitter_data_ps=0.0, jitter_strobe_ps=0.0, offset_mv=0.0)
    none = eye.byte_eye(resp, quiet, [0.0], vref)
    offset = eye.byte_eye(resp, dict(quiet, offset_mv=30.0), [0.0], vref)
    assert none["eye_height"] - offset["eye_height"] == pytest.approx(0.060, abs=1e-3)


def test_vref_off_centre_costs_twice_its_error():
    amplitude = 0.8
    resp = synthetic(trapezoid(amplitude, 100), amplitude)
    quiet = figures(noise_mv=0.0, jitter_data_ps=0.0, jitter_strobe_ps=0.0, offset_mv=0.0)
    centred = eye.byte_eye(resp, quiet, [0.0], 0.7 + amplitude / 2)
    high = eye.byte_eye(resp, quiet, [0.0], 0.7 + amplitude / 2 + 0.05)
    assert centred["eye_height"] - high["eye_height"] == pytest.approx(0.1, abs=2e-3)


def test_timing_budget_adds_up():
    items = eye.timing_budget(figures(ddj_pp_ps=20, dcd_ps=10, iq_error_ps=-5, iq_rise_fall_ps=-8),
                              [-3e-12, 4e-12], 100.0)
    assert items["timing_deskew_ps"] == pytest.approx(7.0)
    assert items["timing_quadrature_ps"] == pytest.approx(9.0)
    assert items["timing_random_jitter_ps"] == pytest.approx(59.69, abs=0.01)
    parts = sum(value for name, value in items.items() if name not in ("timing_sum_ps", "timing_eye_ui"))
    assert items["timing_sum_ps"] == pytest.approx(parts)
    assert items["timing_eye_ui"] == pytest.approx(1 - parts / 500)


# deterministic eye on given bits

def ramp(amplitude, edge, delay=0):
    """Linear step from zero to amplitude over edge samples, starting delay samples late."""
    return amplitude * np.clip((np.arange(eye.POINTS) - delay) / edge, 0, 1)


def stepped(rise, fall, low=0.0, tx_low=0.0):
    """Response set of a victim alone from its own steps, which start at the model's START."""
    start = int(round(eye.START / eye.DT))
    placed = {name: np.concatenate([np.zeros(start), wave[:eye.POINTS - start]])
              for name, wave in (("rise", rise), ("fall", fall))}
    quiet = {"rise": np.zeros(eye.POINTS), "fall": np.zeros(eye.POINTS)}
    return {"time": np.arange(eye.POINTS) * eye.DT, **placed, "xtalk": (quiet, quiet),
            "swing": placed["rise"][-1], "low": low, "tx": placed, "tx_low": tx_low,
            "tx_swing": placed["rise"][-1]}


def test_transitions_match_pulse_superposition():
    pulse = single_pole(0.8, 0.7)
    resp = synthetic(pulse, 0.8)
    bits = np.random.default_rng(3).integers(0, 2, 40)
    length = len(bits) * UI + eye.POINTS
    wave = eye.transition_wave(resp, bits, UI, length)
    start = int(round(eye.START / eye.DT))
    expected = np.zeros(length)
    for n, bit in enumerate(bits):
        expected[start + n * UI:start + n * UI + len(pulse)] += bit * pulse
    assert np.abs(wave - expected)[:len(bits) * UI].max() < 1e-6


def test_compare_eye_known_isi():
    """A 1.5 UI ramp: a lone one reaches 2A/3 over a plateau where a lone zero between ones sits at A/3."""
    amplitude = 0.6
    resp = stepped(ramp(amplitude, 1.5 * UI), ramp(-amplitude, 1.5 * UI))
    rng = np.random.default_rng(1)
    dq = np.concatenate([[0, 1, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0, 0], rng.integers(0, 2, 60)])
    zero = np.zeros(len(dq), dtype=int)
    compared = np.arange(2, len(dq) - 2)
    result = eye.compare_eye(resp, {"dq": dq, "nb1": zero, "nb2": zero}, compared, UI)
    assert result["height"] == pytest.approx(amplitude / 3, abs=1e-3)
    assert result["threshold"] == pytest.approx(amplitude / 2, abs=1e-3)
    assert result["width"] == pytest.approx(1.0, abs=0.005)
    assert result["crossing_width"] == pytest.approx(1.0, abs=0.002)


@pytest.mark.parametrize("late", [20, -20])
def test_unequal_edges_close_the_crossings(late):
    """Rising edges late by a fixed time spread the crossings by it, whichever edge is late."""
    amplitude = 0.6
    resp = stepped(ramp(amplitude, 100, max(late, 0)), ramp(-amplitude, 100, max(-late, 0)))
    dq = np.random.default_rng(2).integers(0, 2, 80)
    zero = np.zeros(len(dq), dtype=int)
    result = eye.compare_eye(resp, {"dq": dq, "nb1": zero, "nb2": zero}, np.arange(4, 76), UI)
    assert result["crossing_width"] == pytest.approx(1.0 - abs(late) / UI, abs=0.002)


def test_compare_eye_counts_crosstalk():
    amplitude = 0.6
    resp = stepped(ramp(amplitude, 1.5 * UI), ramp(-amplitude, 1.5 * UI))
    glitch = np.zeros(eye.POINTS)
    start = int(round(eye.START / eye.DT))
    glitch[start:start + 3 * UI] = -0.05
    resp["xtalk"] = (eye.linear_steps(glitch, UI), resp["xtalk"][1])
    dq = np.array([0, 1, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0, 0, 1, 1, 0])
    nb1 = np.array([1] * len(dq))
    quiet = np.zeros(len(dq), dtype=int)
    compared = np.arange(2, len(dq) - 2)
    clean = eye.compare_eye(resp, {"dq": dq, "nb1": quiet, "nb2": quiet}, compared, UI)
    shifted = eye.compare_eye(resp, {"dq": dq, "nb1": nb1, "nb2": quiet}, compared, UI)
    assert shifted["height"] == pytest.approx(clean["height"], abs=1e-3)
    assert shifted["threshold"] == pytest.approx(clean["threshold"] - 0.15, abs=1e-3)


def test_error_pct_sign_and_size():
    assert eye.error_pct(90.0, 100.0) == pytest.approx(-10.0)
    assert eye.error_pct(120.0, 100.0) == pytest.approx(20.0)
    with pytest.raises(eye.ModelError):
        eye.error_pct(1.0, 0.0)


# files

def write(path, text):
    path.write_text(text)
    return path


def figures_text(**changes):
    values = figures(**changes)
    return "".join(f"{name} {value}\n" for name, value in values.items())


def test_figures_round_trip(tmp_path):
    assert eye.read_figures(write(tmp_path / "f.txt", figures_text())) == figures()


@pytest.mark.parametrize("text", [
    figures_text().replace("noise_mv 2.0\n", ""),
    figures_text().replace("noise_mv 2.0", "noise_mv two"),
    figures_text().replace("noise_mv 2.0", "noise_mv 2.0 mV"),
    figures_text().replace("noise_mv 2.0", "noise_mv nan"),
    figures_text() + "noise_mv 4\n",
    figures_text().replace("r_pd_ohm 40.0", "r_pd_ohm 0"),
])
def test_figures_garbled(tmp_path, text):
    with pytest.raises(eye.ModelError):
        eye.read_figures(write(tmp_path / "f.txt", text))


def test_missing_files_fail(tmp_path):
    for reader in (eye.read_figures, eye.read_delay, eye.read_bits):
        with pytest.raises(eye.ModelError):
            reader(tmp_path / "nothing.txt")


def delay_text(rows=256):
    lines = [f"{c} {f} {c * 50 + f * 2 - 100}" for c in range(4) for f in range(64)]
    return "\n".join(lines[:rows]) + "\n"


def test_delay_table_read(tmp_path):
    table = eye.read_delay(write(tmp_path / "delay.txt", delay_text()))
    assert table[(1, 63)] == pytest.approx(76e-12)


@pytest.mark.parametrize("text", [
    delay_text(255),
    delay_text().replace("3 63 176", "3 63 fast"),
    delay_text().replace("3 63 176", "3 64 176"),
    delay_text().replace("3 63 176", "3 62 176"),
    delay_text().replace("3 63 176", "3 63"),
])
def test_delay_table_garbled(tmp_path, text):
    with pytest.raises(eye.ModelError):
        eye.read_delay(write(tmp_path / "delay.txt", text))


@pytest.mark.parametrize("text", [
    "# index dq nb1 nb2 compared\n0 1 0 0 1\n1 2 0 0 1\n",
    "0 1 0 0 1\n2 0 0 0 1\n",
    "0 1 0 0 0\n1 0 0 0 0\n",
    "0 1 0 0 1\n1 0 0 1\n",
    "",
])
def test_bits_garbled(tmp_path, text):
    with pytest.raises(eye.ModelError):
        eye.read_bits(write(tmp_path / "bits.txt", text))


def test_residuals_follow_codes(tmp_path):
    tables = tmp_path / "tables"
    tables.mkdir()
    write(tables / "delay.txt", delay_text())
    write(tables / "params.txt", "".join(f"skew_ps_{k} {10 * k - 40}\n" for k in range(8)))
    codes = "".join(f"dq{k}_coarse 1\ndq{k}_fine {k}\n" for k in range(8))
    residuals = eye.residuals_from(tables, write(tmp_path / "codes.txt", codes))
    assert [r * 1e12 for r in residuals] == pytest.approx([10 * k - 40 + 50 + 2 * k - 100 for k in range(8)])
    write(tmp_path / "short.txt", codes.replace("dq7_fine 7\n", ""))
    with pytest.raises(eye.ModelError):
        eye.residuals_from(tables, tmp_path / "short.txt")


def test_command_fails_on_missing_input(tmp_path):
    assert eye.main(["byte", "--figures", str(tmp_path / "f.txt"), "--tables", str(tmp_path),
                     "--codes", str(tmp_path / "c.txt")]) != 0


# block figures

def edge_waves(delays, levels=(0.7, 1.8), vref=1.25, start=0.5e-9, bits=(0, 1, 0, 1, 1, 0)):
    """Pad steps at each bit edge and sampler input steps after them, both sharp ramps."""
    time = np.arange(0, start + (len(bits) + 2) * 500e-12, 1e-12)
    pad = np.full(len(time), levels[0])
    pin = np.full(len(time), -1.0)
    k = 0
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        edge = start + index * 500e-12
        up = bits[index] == 1
        pad_step = np.clip((time - edge + 10e-12) / 20e-12, 0, 1)
        pin_step = np.clip((time - edge - delays[k] + 10e-12) / 20e-12, 0, 1)
        span = levels[1] - levels[0]
        pad += span * pad_step if up else -span * pad_step
        pin += 2 * pin_step if up else -2 * pin_step
        k += 1
    return {"time": time, "v(xrxdq.core)": pad, "v(xrxdq.vref)": np.full(len(time), vref),
            "v(xrxdq.data_p)": pin / 2, "v(xrxdq.data_n)": -pin / 2}


def test_edge_delays_known():
    waves = edge_waves([100e-12, 130e-12, 105e-12, 120e-12])
    delays = blocks.edge_delays(waves, 0.5e-9, [0, 1, 0, 1, 1, 0])
    assert delays["rise"] * 1e12 == pytest.approx([100, 105], abs=0.1)
    assert delays["fall"] * 1e12 == pytest.approx([130, 120], abs=0.1)


def test_edge_delays_longer_than_a_ui():
    delays_ps = [930, 921, 934, 918, 940, 925]
    bits = (0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0)
    waves = edge_waves([d * 1e-12 for d in delays_ps], bits=bits)
    delays = blocks.edge_delays(waves, 0.5e-9, list(bits))
    assert delays["rise"] * 1e12 == pytest.approx([930, 934, 940], abs=0.1)
    assert delays["fall"] * 1e12 == pytest.approx([921, 918, 925], abs=0.1)


def test_data_path_known_rise_and_fall():
    waves = edge_waves([100e-12, 130e-12], bits=(0, 1, 0))
    delays = blocks.data_path(waves)
    assert delays["rise"] * 1e12 == pytest.approx(100, abs=0.1)
    assert delays["fall"] * 1e12 == pytest.approx(130, abs=0.1)


def test_edge_delays_missing_edge_fails():
    waves = edge_waves([100e-12, 130e-12, 105e-12, 120e-12])
    with pytest.raises(blocks.BlockError):
        blocks.edge_delays(waves, 0.5e-9, [0, 1, 0, 1, 0, 1, 1, 0])


def test_delay_table_from_sweep():
    measured = {(c, f): 1e-9 + c * 50e-12 + f * 2e-12 for c in range(4) for f in (0, 21, 42, 63)}
    table = blocks.delay_table(measured, -20e-12)
    assert table[(1, 63)] == pytest.approx(-20e-12)
    assert table[(0, 10)] == pytest.approx(-20e-12 - 50e-12 - 53 * 2e-12)
    assert len(table) == 256
    del measured[(2, 63)]
    with pytest.raises(blocks.BlockError):
        blocks.delay_table(measured, 0.0)


def test_delay_table_taps_follow_tap_0():
    shape = {0: 0.0, 21: 0.5, 42: 0.8, 63: 1.0}
    measured = {(0, f): 1e-9 + 100e-12 * shape[f] for f in shape}
    for c, span in ((1, 120e-12), (2, 80e-12), (3, 100e-12)):
        measured[(c, 0)] = 1e-9 + c * 50e-12
        measured[(c, 63)] = 1e-9 + c * 50e-12 + span
    table = blocks.delay_table(measured, 0.0)
    base = measured[(1, 63)]
    assert table[(2, 21)] == pytest.approx(measured[(2, 0)] + 0.5 * 80e-12 - base)
    assert table[(1, 42)] == pytest.approx(measured[(1, 0)] + 0.8 * 120e-12 - base)
    assert table[(3, 63)] == pytest.approx(measured[(3, 63)] - base)
    assert table[(0, 21)] == pytest.approx(1e-9 + 50e-12 - base)
    measured[(2, 21)] = measured[(2, 0)] + 10e-12
    table = blocks.delay_table(measured, 0.0)
    assert table[(2, 21)] == pytest.approx(measured[(2, 0)] + 10e-12 - base)


def test_delay_table_flat_tap_0_fails():
    measured = {(c, f): 1e-9 + c * 50e-12 for c in range(4) for f in (0, 63)}
    with pytest.raises(blocks.BlockError):
        blocks.delay_table(measured, 0.0)


FLIP_LOG = """flip_bracket = -5.0e-11 1.0e-11
flip_rise_low = -2.0e-11
flip_rise_high = -1.9e-11
flip_fall_low = -3.0e-11
flip_fall_high = -2.9e-11
"""


def test_flip_lead_known():
    assert blocks.flip_lead(FLIP_LOG) == pytest.approx(24.5e-12)


@pytest.mark.parametrize("log", [
    FLIP_LOG.replace("flip_fall_low = -3.0e-11", "flip_fall_low = -5.0e-11"),
    FLIP_LOG.replace("flip_rise_high = -1.9e-11", "flip_rise_high = 1.0e-11"),
    FLIP_LOG.replace("flip_rise_high = -1.9e-11\n", ""),
    FLIP_LOG.replace("flip_bracket = -5.0e-11 1.0e-11\n", ""),
    FLIP_LOG.replace("-2.0e-11", "nan"),
])
def test_flip_lead_bad(log):
    with pytest.raises(blocks.BlockError):
        blocks.flip_lead(log)


def test_wrdata_garbled(tmp_path):
    path = write(tmp_path / "w.txt", "time v(xrxdq.core)\n0 1\n1e-12 oops\n2e-12 1\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_wrdata(path, ["v(xrxdq.core)"])
    path = write(tmp_path / "w.txt", "time v(xrxdq.core)\n0 1\n1e-12 1\n2e-12 1\n")
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.read_wrdata(path, ["v(xrxdq.vref)"])
    with pytest.raises(blocks.BlockError):
        blocks.read_wrdata(tmp_path / "none.txt", [])


def launch_waves(rise_late, fall_late, count=12, start=1e-9, swap_pair=False):
    """DQ sending 0101 with its Vref crossings late by the given amounts, and a strobe
    pair crossing midway between the DQ's nominal edges."""
    ui = 500e-12
    time = np.arange(0, start + (count + 2) * ui, 1e-12)
    data = np.full(len(time), 1.0)
    strobe = np.full(len(time), -1.0)
    for k in range(count):
        edge = start + k * ui
        up = k % 2 == 0
        late = rise_late if up else fall_late
        step = np.clip((time - edge - late + 25e-12) / 50e-12, 0, 1)
        data += 0.8 * step if up else -0.8 * step
        step = np.clip((time - edge - ui / 2 + 25e-12) / 50e-12, 0, 1)
        strobe += 2 * step if up else -2 * step
    pair = (-strobe / 2, strobe / 2) if swap_pair else (strobe / 2, -strobe / 2)
    return {"time": time, "v(dq_core)": data, "v(vref)": np.full(len(time), 1.4),
            "v(dqs_t_core)": 1.4 + pair[0], "v(dqs_c_core)": 1.4 + pair[1]}


WINDOW = (0.9e-9, 6.6e-9)


@pytest.mark.parametrize("late_ps", [40.0, 20.0, -30.0])
def test_launch_offset_known(late_ps):
    late, count = blocks.launch_offset(launch_waves(late_ps * 1e-12, late_ps * 1e-12), *WINDOW)
    assert late * 1e12 == pytest.approx(late_ps, abs=0.2)
    assert count == 12


@pytest.mark.parametrize("rise_ps,fall_ps", [(50.0, 30.0), (30.0, 50.0)])
def test_launch_offset_averages_unequal_edges(rise_ps, fall_ps):
    late, _ = blocks.launch_offset(launch_waves(rise_ps * 1e-12, fall_ps * 1e-12), *WINDOW)
    assert late * 1e12 == pytest.approx(40.0, abs=0.2)


def test_launch_offset_ignores_which_strobe_leg_is_true():
    waves = launch_waves(40e-12, 40e-12, swap_pair=True)
    assert blocks.launch_offset(waves, *WINDOW)[0] * 1e12 == pytest.approx(40.0, abs=0.2)


def test_launch_offset_counts_its_window():
    late, count = blocks.launch_offset(launch_waves(40e-12, 40e-12), 2.4e-9, 4.4e-9)
    assert count == 4
    assert late * 1e12 == pytest.approx(40.0, abs=0.2)


def test_launch_offset_bad():
    with pytest.raises(blocks.BlockError, match="runs"):
        blocks.launch_offset(launch_waves(140e-12, 140e-12), *WINDOW)
    with pytest.raises(blocks.BlockError, match="runs"):
        blocks.launch_offset(launch_waves(100e-12, -100e-12), *WINDOW)
    flat = launch_waves(40e-12, 40e-12)
    flat["v(dq_core)"] = np.full(len(flat["time"]), 1.0)
    with pytest.raises(blocks.BlockError, match="too few"):
        blocks.launch_offset(flat, *WINDOW)
    quiet = launch_waves(40e-12, 40e-12)
    quiet["v(dqs_t_core)"] = quiet["v(dqs_c_core)"] + 0.5
    with pytest.raises(blocks.BlockError, match="stops crossing"):
        blocks.launch_offset(quiet, *WINDOW)
    with pytest.raises(blocks.BlockError, match="stops crossing"):
        blocks.launch_offset(launch_waves(40e-12, 40e-12), 0.9e-9, 9e-9)


def test_launch_command(tmp_path, capsys):
    waves = launch_waves(-25e-12, -25e-12)
    names = ["time", *blocks.LAUNCH_PROBES]
    rows = np.column_stack([waves[name] for name in names])
    path = tmp_path / "launch.txt"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")
    window = ["--start", "0.9e-9", "--stop", "6.6e-9"]
    assert blocks.main(["launch", "--wave", str(path), *window]) == 0
    assert "launch_offset_ps = -25.00" in capsys.readouterr().out
    path.write_text("time v(dq_core) v(vref)\n0 1 1.4\n1e-12 1 1.4\n2e-12 1 1.4\n")
    assert blocks.main(["launch", "--wave", str(path), *window]) == 2
    assert blocks.main(["launch", "--wave", str(tmp_path / "none.txt"), *window]) == 2


# transitions folded as a chain of bits

@pytest.mark.parametrize("singles", [False, True])
def test_fold_matches_every_bit_sequence(singles):
    """Each row's distribution against all 2^7 sequences, rising and falling steps unequal,
    and with steps of their own after a single bit."""
    rng = np.random.default_rng(4)
    rows, columns = 3, 5
    steps = {"rise": rng.integers(1, 40, (rows, columns)) * eye.DV,
             "fall": -rng.integers(1, 40, (rows, columns)) * eye.DV}
    if singles:
        steps["rise_single"] = rng.integers(1, 40, (rows, columns)) * eye.DV
        steps["fall_single"] = -rng.integers(1, 40, (rows, columns)) * eye.DV
    swing = 30 * eye.DV
    bins, origin = 400, 150
    for forced in (None, (2, 1), (2, 0)):
        pmf = eye.fold_transitions(steps, swing, bins, origin, forced)
        expected = np.zeros((rows, bins))
        for sequence in range(2 ** (columns + 2)):
            bits = [(sequence >> k) & 1 for k in range(columns + 2)]
            if forced is not None and bits[forced[0] + 2] != forced[1]:
                continue
            value = np.full(rows, swing * bits[1])
            for k in range(columns):
                before, last, bit = bits[k:k + 3]
                single = before != last
                if bit > last:
                    value += (steps.get("rise_single", steps["rise"]) if single else steps["rise"])[:, k]
                elif bit < last:
                    value += (steps.get("fall_single", steps["fall"]) if single else steps["fall"])[:, k]
            index = np.round(value / eye.DV).astype(int) + origin
            expected[np.arange(rows), index] += 1
        expected /= expected.sum(axis=1, keepdims=True)
        assert np.abs(pmf - expected).max() < 1e-12


# agreement figure

LANE = {"lane_height": 0.7618, "lane_width_ui": 0.895, "lane_low": 0.9098, "lane_high": 1.8}


def square(low=0.9098, high=1.8):
    """A model with no channel: the DC levels as a square wave."""
    edge = np.ones(eye.POINTS) * (high - low)
    return stepped(edge, -edge, low=low)


def test_square_wave_fails_both():
    resp = square()
    dq = np.random.default_rng(6).integers(0, 2, 160)
    zero = np.zeros(len(dq), dtype=int)
    model = eye.compare_eye(resp, {"dq": dq, "nb1": zero, "nb2": zero}, np.arange(12, 148), UI)
    assert model["height"] == pytest.approx(0.8902, abs=1e-4)
    assert model["crossing_width"] == pytest.approx(1.0, abs=1e-3)
    result = eye.agreement(model, resp["low"], resp["low"] + resp["swing"], **LANE)
    assert result["height_error"] == pytest.approx(100.0, abs=0.5)
    assert result["width_error"] == pytest.approx(100.0, abs=1.0)
    assert result["height_error"] > 20 and result["width_error"] > 20


def lane_closures():
    swing = LANE["lane_high"] - LANE["lane_low"]
    return swing - LANE["lane_height"], 1 - LANE["lane_width_ui"]


@pytest.mark.parametrize("factor,error", [(2.0, 100.0), (1.0, 0.0), (0.5, 50.0), (1.5, 50.0)])
def test_closure_error_known(factor, error):
    height_closure, width_closure = lane_closures()
    swing = LANE["lane_high"] - LANE["lane_low"]
    model = {"height": swing - factor * height_closure, "crossing_width": 1 - factor * width_closure}
    result = eye.agreement(model, LANE["lane_low"], LANE["lane_high"], **LANE)
    assert result["height_error"] == pytest.approx(error, abs=1e-6)
    assert result["width_error"] == pytest.approx(error, abs=1e-6)
    assert result["model"]["height"] == pytest.approx(factor * height_closure)


def test_model_height_taken_on_the_lane_levels():
    """A model whose levels are twice as far apart, with twice the height, closes as much as the lane."""
    height_closure, width_closure = lane_closures()
    model = {"height": 2 * LANE["lane_height"], "crossing_width": LANE["lane_width_ui"]}
    low, high = 0.0, 2 * (LANE["lane_high"] - LANE["lane_low"])
    result = eye.agreement(model, low, high, **LANE)
    assert result["height_error"] == pytest.approx(0.0, abs=1e-9)
    assert result["model"]["height"] == pytest.approx(height_closure)


def test_closure_bad_inputs():
    model = {"height": 0.8, "crossing_width": 0.9}
    with pytest.raises(eye.ModelError):
        eye.agreement(model, 0.9, 1.8, 0.95, 0.9, 0.9, 1.8)
    with pytest.raises(eye.ModelError):
        eye.agreement(model, 0.9, 1.8, 0.7, 1.0, 0.9, 1.8)
    with pytest.raises(eye.ModelError):
        eye.agreement(model, 0.9, 1.8, 0.7, 0.9, 1.8, 0.9)
    with pytest.raises(eye.ModelError):
        eye.closure_error_pct(1.0, float("nan"))


# driver's edges

def edge_file(path, low=0.6, high=1.8, rise_at=1.1e-9, fall_at=7.08e-9, end=None, drop=None):
    time = np.arange(0, 13e-9, 1e-12)
    end = low if end is None else end
    up = np.clip((time - rise_at + 40e-12) / 80e-12, 0, 1)
    down = np.clip((time - fall_at + 50e-12) / 100e-12, 0, 1)
    pad = low + (high - low) * up - (high - end) * down
    columns = {"time": time, "v(dq_tx)": pad, "v(dq_rx)": pad, "v(nb1_rx)": pad * 0}
    if drop:
        del columns[drop]
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")
    return path


def test_edges_known(tmp_path):
    edges = eye.read_edges(edge_file(tmp_path / "e.txt"), 1.8)
    assert edges["low"] == pytest.approx(0.6)
    assert edges["high"] == pytest.approx(1.8)
    assert edges["rise"][-1] == pytest.approx(1.2)
    assert edges["fall"][-1] == pytest.approx(-1.2)
    rise_half = np.argmax(edges["rise"] >= 0.6) * eye.DT
    fall_half = np.argmax(edges["fall"] <= -0.6) * eye.DT
    assert rise_half == pytest.approx(1.1e-9 - eye.SOURCE_RISE, abs=1.5e-12)
    assert fall_half == pytest.approx(7.08e-9 - eye.SOURCE_FALL, abs=1.5e-12)


@pytest.mark.parametrize("change", [
    {"end": 0.7}, {"rise_at": 1.0e-9}, {"high": 0.7}, {"drop": "v(dq_tx)"},
])
def test_edges_bad(tmp_path, change):
    with pytest.raises(eye.ModelError):
        eye.read_edges(edge_file(tmp_path / "e.txt", **change), 1.8)


def test_edges_missing(tmp_path):
    with pytest.raises(eye.ModelError):
        eye.read_edges(tmp_path / "none.txt", 1.8)


# transmitter's duty-cycle distortion

def write_launch(path, resp, shift=3.1e-9):
    bits = np.tile(eye.LAUNCH_WORD, 6)
    quiet = np.zeros(len(bits), dtype=int)
    wave = eye.waveform(resp, {"dq": bits, "nb1": quiet, "nb2": quiet}, UI)
    time = np.arange(len(wave)) * eye.DT + shift
    rows = np.column_stack([time, wave, np.full(len(wave), 0.3)])
    path.write_text("time v(dq_core) v(vref)\n" + "\n".join(f"{t:.6e} {v:.6e} {r:.6e}" for t, v, r in rows) + "\n")
    return path


@pytest.mark.parametrize("dcd,single", [(20, 0), (-20, 0), (0, -16), (10, 12)])
def test_launch_corrections_known(tmp_path, dcd, single):
    """Launch edges with a known distortion and rises after a single zero moved by a known time."""
    plain = stepped(ramp(0.6, 150, 30), ramp(-0.6, 150, 30))
    skewed = stepped(ramp(0.6, 150, 30 + dcd // 2), ramp(-0.6, 150, 30 - dcd // 2))
    skewed["rise_single"] = stepped(ramp(0.6, 150, 30 + dcd // 2 + single), ramp(-0.6, 150, 30))["rise"]
    path = write_launch(tmp_path / "launch.txt", skewed)
    found = eye.launch_corrections(plain, path, UI)
    assert found["dcd_ps"] == pytest.approx(dcd, abs=0.2)
    assert found["single_rise_ps"] == pytest.approx(single, abs=0.2)
    assert found["single_fall_ps"] == pytest.approx(0.0, abs=0.2)
    again = eye.launch_corrections(skewed, path, UI)
    assert max(abs(value) for value in again.values()) < 0.2


def test_launch_corrections_bad(tmp_path):
    plain = stepped(ramp(0.6, 150, 30), ramp(-0.6, 150, 30))
    path = tmp_path / "launch.txt"
    path.write_text("time v(dq_core) v(vref)\n0 0 0.3\n1e-9 0 0.3\n2e-9 0 0.3\n")
    with pytest.raises(eye.ModelError):
        eye.launch_corrections(plain, path, UI)
    with pytest.raises(eye.ModelError):
        eye.launch_corrections(plain, tmp_path / "none.txt", UI)


def test_launch_corrections_short_window(tmp_path):
    """A waveform that stops inside the window is refused, though its crossings would do."""
    plain = stepped(ramp(0.6, 150, 30), ramp(-0.6, 150, 30))
    path = write_launch(tmp_path / "launch.txt", plain)
    lines = path.read_text().splitlines()
    cut = eye.LAUNCH_WINDOW[1] - 2e-9
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= cut]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(eye.ModelError, match="short of the window"):
        eye.launch_corrections(plain, path, UI)
    late = write_launch(tmp_path / "late.txt", plain, shift=eye.LAUNCH_WINDOW[0] + 1e-9)
    with pytest.raises(eye.ModelError, match="short of the window"):
        eye.launch_corrections(plain, late, UI)


def test_responses_apply_the_corrections(tmp_path):
    """Half the distortion on each direction of the transmit steps, rising late when positive, and
    the single-bit corrections on top."""
    edges = eye.read_edges(edge_file(tmp_path / "e.txt"), 1.8)
    p = eye.channel.read_params()
    plain = eye.responses(p, figures(), edges)
    late = eye.responses(p, figures(), edges, corrections={"dcd_ps": 20.0, "single_rise_ps": -5.0,
                                                           "single_fall_ps": 3.0})
    for name, moved in (("rise", 10), ("fall", -10), ("rise_single", 5), ("fall_single", -7)):
        half = abs(plain["tx"][name][-1]) / 2
        before = np.argmax(np.abs(plain["tx"][name]) >= half)
        after = np.argmax(np.abs(late["tx"][name]) >= half)
        assert after - before == pytest.approx(moved, abs=1)


# edge classes

def class_wave(bits, starts, early, low=0.9, high=1.8, latency=400e-12):
    """Pad with 50 ps ramps whose mid crossings come latency after each change, rises after one zero early."""
    time = np.arange(0, starts[-1] + 2e-9, 1e-12)
    wave = np.full(len(time), high if bits[0] else low)
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        crossing = starts[n] + latency
        if bits[n] and bits[n - 1] == 0 and (n < 2 or bits[n - 2] == 1):
            crossing -= early
        sign = 1 if bits[n] else -1
        wave += sign * (high - low) * np.clip((time - crossing + 25e-12) / 50e-12, 0, 1)
    return time, wave


@pytest.mark.parametrize("early", [15e-12, -15e-12])
def test_edge_classes_known(early):
    bits = np.random.default_rng(7).integers(0, 2, 200)
    starts = 1e-9 + np.arange(len(bits)) * 500e-12
    time, wave = class_wave(bits, starts, early)
    late, classes = eye.edge_offsets(time, wave, 1.35, starts, bits, range(10, 190), 500e-12)
    means = eye.class_means(late, classes)
    others = [value for key, (value, _) in means.items() if key != ("rise", 1)]
    assert means[("rise", 1)][0] - others[0] == pytest.approx(-early, abs=0.2e-12)
    assert max(others) - min(others) == pytest.approx(0.0, abs=0.2e-12)


def test_edge_classes_flat_fails():
    bits = np.random.default_rng(7).integers(0, 2, 40)
    starts = 1e-9 + np.arange(len(bits)) * 500e-12
    time = np.arange(0, 25e-9, 1e-12)
    with pytest.raises(eye.ModelError):
        eye.edge_offsets(time, np.full(len(time), 0.9), 1.35, starts, bits, range(2, 38), 500e-12)


@pytest.mark.parametrize("text", ["", "0 1e-9 1 0 0\n2 2e-9 0 0 0\n", "0 soon 1 0 0\n", "0 1e-9 2 0 0\n"])
def test_lane_bits_garbled(tmp_path, text):
    with pytest.raises(eye.ModelError):
        eye.read_lane_bits(write(tmp_path / "bits.txt", text))


def test_compare_fails_without_edges(tmp_path):
    write(tmp_path / "f.txt", figures_text())
    write(tmp_path / "bits.txt", "0 1 0 0 1\n1 0 0 0 1\n")
    assert eye.main(["compare", "--figures", str(tmp_path / "f.txt"), "--bits", str(tmp_path / "bits.txt"),
                     "--height-mv", "700", "--width-ui", "0.9", "--low-v", "0.9", "--high-v", "1.8"]) == 2


# plot alignment

@pytest.mark.parametrize("lag", [37e-12, -61e-12])
def test_overlay_finds_a_known_lag(lag):
    import pad_overlay
    bits = np.random.default_rng(8).integers(0, 2, 40)
    resp = stepped(ramp(0.6, 120), ramp(-0.6, 120))
    zero = np.zeros(len(bits), dtype=int)
    wave = eye.waveform(resp, {"dq": bits, "nb1": zero, "nb2": zero}, UI)
    time = np.arange(len(wave)) * eye.DT
    found = pad_overlay.aligned(time + lag, wave, time, wave, 2e-9, 15e-9, 0.0)
    assert found == pytest.approx(lag, abs=1e-12)
