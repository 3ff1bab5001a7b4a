import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import channel  # noqa: E402
import check_ladder  # noqa: E402


@pytest.fixture(scope="module")
def params():
    return channel.read_params()


def bare_line(params, **changes):
    """Project line stripped of loss, coupling and pads, then changed as asked."""
    p = dict(params, ch_rdc=1e-6, ch_rskin=0.0, ch_tand=0.0, ch_lm_adj=0.0, ch_cm_adj=0.0,
             ch_lm_far=0.0, ch_cm_far=0.0, ch_lm_pair=0.0, ch_cm_pair=0.0, ch_cpad=0.0, ch_cesd=0.0)
    p.update(changes)
    return p


# parameter file

def test_param_file_missing(tmp_path):
    with pytest.raises(channel.ParamError):
        channel.read_params(tmp_path / "nothing.param")


@pytest.mark.parametrize("bad_line", [
    ".param ch_l=274p",
    ".param ch_l 274e-12",
    "ch_l=274e-12",
    ".param ch_l=nan",
    ".param ch_l=-274e-12",
])
def test_param_file_garbled(tmp_path, bad_line):
    text = (ROOT / "spice" / "channel.param").read_text()
    garbled = re.sub(r"^\.param ch_l=.*$", bad_line, text, flags=re.MULTILINE)
    path = tmp_path / "channel.param"
    path.write_text(garbled)
    with pytest.raises(channel.ParamError):
        channel.read_params(path)


def test_param_file_missing_and_repeated_names(tmp_path):
    text = (ROOT / "spice" / "channel.param").read_text()
    path = tmp_path / "channel.param"
    path.write_text(re.sub(r"^\.param ch_rskin=.*$", "", text, flags=re.MULTILINE))
    with pytest.raises(channel.ParamError, match="ch_rskin"):
        channel.read_params(path)
    path.write_text(text + ".param ch_c=1e-13\n")
    with pytest.raises(channel.ParamError, match="twice"):
        channel.read_params(path)


def test_command_fails_on_missing_params(tmp_path, capsys):
    assert channel.main(["--params", str(tmp_path / "nothing.param")]) != 0


# line constants

def test_internal_impedance_limits(params):
    low = channel.internal_impedance(params, np.array([1.0]))[0]
    assert low == pytest.approx(params["ch_rdc"], rel=1e-6)
    f = 1e13
    high = channel.internal_impedance(params, np.array([f]))[0]
    skin = params["ch_rskin"] * math.sqrt(f)
    assert high.real == pytest.approx(skin, rel=0.01)
    assert high.imag == pytest.approx(skin, rel=0.01)


def test_dielectric_at_reference(params):
    factor = channel.dielectric_factor(params, np.array([params["ch_fref"]]))[0]
    assert factor.real == pytest.approx(1.0, abs=1e-12)
    assert factor.imag == pytest.approx(-params["ch_tand"], rel=1e-9)


def test_distortionless_line_loss(params):
    """R/L = G/C gives a real 50 ohm impedance, so S21 = exp(-sqrt(RG) length) exactly."""
    f = np.array([1e9, 3e9])
    inductance, capacitance = 274e-12, 109.6e-15
    resistance = 0.5
    conductance = resistance * capacitance / inductance
    omega = 2 * np.pi * f[:, None, None]
    z = (resistance + 1j * omega * inductance) * np.ones((1, 1, 1))
    y = (conductance + 1j * omega * capacitance) * np.ones((1, 1, 1))
    length = 40.0
    s = skrf.network.y2s(channel.line_admittance(z, y, length), z0=50.0)
    loss_db = -20 * np.log10(np.abs(s[:, 1, 0]))
    expected = 20 / math.log(10) * math.sqrt(resistance * conductance) * length
    assert loss_db == pytest.approx([expected, expected], rel=1e-6)
    phase_delay = -np.unwrap(np.angle(s[:, 1, 0])) / (2 * np.pi * f)
    assert phase_delay[0] == pytest.approx(length * math.sqrt(inductance * capacitance), rel=1e-3)


def test_project_line_figures(params):
    assert math.sqrt(params["ch_l"] / params["ch_c"]) == pytest.approx(50.0, rel=0.01)
    assert channel.insertion_loss_db(params, np.array([1e9]))[0] == pytest.approx(4.0, abs=0.1)
    assert (params["ch_cpad"] + params["ch_cesd"]) == pytest.approx(200e-15, rel=1e-6)
    assert channel.fext_case(params)["fext_ratio"] == pytest.approx(0.06, abs=0.005)


def test_skew_parameter_is_current(params):
    assert params["ch_tdmm_edge"] == pytest.approx(channel.edge_delay_per_mm(params), rel=0.01)


def test_ladder_sections_match_divisor():
    text = (ROOT / "spice" / "channel.sp").read_text()
    for bundle, section in (("dq_bundle", "dq_section"), ("dqs_pair", "dqs_section")):
        body = text.split(f".subckt {bundle}")[1].split(".ends")[0]
        count = len(re.findall(rf"^x\d+ .* {section} dl=", body, flags=re.MULTILINE))
        divisor = int(re.search(r"ch_tdmm_edge\)/(\d+)\}", body).group(1))
        assert count == divisor


# time responses

def test_matched_lossless_line_is_a_delay(params):
    p = bare_line(params)
    time = channel.time_grid()
    source = channel.pulse(time, 100e-12, 500e-12, 80e-12)
    far = channel.response(p, source, time, "dq", 1, 4, [50.0] * 6)
    figures = channel.pulse_figures(time, far)
    delay = channel.length_mm(p) * channel.delay_per_mm(p)
    assert figures["peak"] == pytest.approx(0.5, rel=0.005)
    assert figures["t_half"] == pytest.approx(100e-12 + 40e-12 + delay, abs=0.5e-12)


def test_step_does_not_wrap(params):
    p = bare_line(params)
    time = channel.time_grid()
    far = channel.response(p, channel.step(time, 100e-12, 80e-12), time, "dq", 1, 4, [50.0] * 6)
    assert abs(far[0]) < 1e-6
    assert far[-1] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("k_inductive, k_capacitive", [(0.10, 0.04), (0.04, 0.10)])
def test_far_end_crosstalk_sign_and_size(params, k_inductive, k_capacitive):
    """Weak coupling, matched ends: FEXT = (kC - kL) / 2 x line delay x launched slope."""
    p = bare_line(params, ch_lm_adj=k_inductive * params["ch_l"], ch_cm_adj=k_capacitive * params["ch_c"])
    time = channel.time_grid()
    ramp = 87.5e-12
    victim = channel.response(p, channel.step(time, 100e-12, ramp), time, "dq", 0, 4, [50.0] * 6)
    line_delay = channel.length_mm(p) * channel.delay_per_mm(p)
    expected = (k_capacitive - k_inductive) / 2 * line_delay * 0.5 / ramp
    assert channel.signed_peak(victim) == pytest.approx(expected, rel=0.1)


def test_crossing_picks_the_named_edge():
    time = np.arange(0, 2e-9, 1e-12)
    wave = channel.pulse(time, 200e-12, 500e-12, 100e-12)
    assert channel.crossing(time, wave, 0.5) == pytest.approx(250e-12, abs=1e-15)
    assert channel.crossing(time, wave, 0.5, rising=False) == pytest.approx(750e-12, abs=1e-15)
    with pytest.raises(ValueError):
        channel.crossing(time, wave, 1.5)


@pytest.mark.parametrize("order", [1, -1])
def test_signed_peak_in_both_orders(order):
    lobes = np.array([0.0, 0.03, 0.0, -0.05, 0.0])[::order]
    assert channel.signed_peak(lobes) == -0.05
    assert channel.signed_peak(-lobes) == 0.05


# ladder comparison

def synthetic(time, shift=0.0, scale=1.0):
    edge = channel.edge_ramp()
    pulse = lambda delay: scale * 0.4 * channel.pulse(time, channel.PULSE_START + delay + shift,
                                                      channel.PULSE_WIDTH, edge)
    step = lambda delay: scale * 0.5 * channel.step(time, channel.PULSE_START + delay + shift, edge)
    return {
        "loss_db": 4.0 - 20 * math.log10(scale),
        "a_dq_f": pulse(340e-12),
        "a_nb1_f": -0.02 * pulse(340e-12),
        "c_nb1_f": step(350e-12),
        "c_dq_f": -0.03 * pulse(350e-12),
        "nominal_dq_f": step(350e-12),
        "late_dq_f": step(410e-12),
        "early_dq_f": step(290e-12),
        "d_t_f": pulse(340e-12),
    }


def test_compare_known_offsets():
    time = np.arange(0, 3.2e-9, 0.5e-12)
    model = synthetic(time)
    same = check_ladder.compare(model, synthetic(time), time)
    for name in check_ladder.LIMITS:
        assert same[name] == pytest.approx(0.0, abs=1e-6)
    assert same["skew_late_model_ps"] == pytest.approx(60.0, abs=0.01)
    assert same["skew_early_model_ps"] == pytest.approx(-60.0, abs=0.01)

    late = check_ladder.compare(model, synthetic(time, shift=5e-12), time)
    assert late["pulse_delay_error_ps"] == pytest.approx(5.0, abs=0.01)
    assert late["strobe_delay_error_ps"] == pytest.approx(5.0, abs=0.01)
    early = check_ladder.compare(synthetic(time, shift=5e-12), model, time)
    assert early["pulse_delay_error_ps"] == pytest.approx(-5.0, abs=0.01)

    high = check_ladder.compare(model, synthetic(time, scale=1.1), time)
    assert high["pulse_peak_error_pct"] == pytest.approx(10.0, abs=0.01)
    assert high["loss_error_db"] == pytest.approx(-0.828, abs=0.001)
    assert high["fext_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_garbled_ngspice_output_fails(tmp_path):
    path = tmp_path / "ladder.dat"
    path.write_text("time v(pulse)\n0 0\n1e-12 oops\n")
    with pytest.raises((RuntimeError, ValueError)):
        check_ladder.read_wrdata(path)
    path.write_text("time v(pulse)\n" + "".join(f"{i}e-12 0\n" for i in range(200)))
    with pytest.raises(RuntimeError, match="missing"):
        check_ladder.read_wrdata(path)


def test_plot_is_written(tmp_path, capsys):
    out = tmp_path / "loss.png"
    assert channel.main(["--plot", str(out), "--corner", "tt"]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 100_000
