import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(CASES))

import eye  # noqa: E402
import eye_plot  # noqa: E402
import eye_run_gen  # noqa: E402

RUN = CASES / "eye_run"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def load(folder):
    figures = eye_plot.read_eye_figures(folder / eye_plot.FIGURE_FILE)
    time, pad = eye_plot.read_pad(folder / eye_plot.PAD_FILE)
    _, bits = eye.read_lane_bits(folder / eye_plot.BITS_FILE)
    return figures, time, pad, bits


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_fixture_matches_its_generator(tmp_path):
    eye_run_gen.main(tmp_path)
    for name in ("run2_pad.txt", "run2_bits.txt", "run2_eye.txt"):
        assert (tmp_path / name).read_text() == (RUN / name).read_text()


# known eye

def test_known_opening():
    figures, time, pad, bits = load(RUN)
    measured = eye_plot.opening(time, pad, bits, figures)
    assert measured["top"] == pytest.approx(1.6, abs=1e-6)
    assert measured["bottom"] == pytest.approx(1.0, abs=1e-6)
    assert measured["height"] == pytest.approx(0.600, abs=1e-6)
    assert measured["level"] == pytest.approx(1.3, abs=1e-6)
    assert measured["width"] == pytest.approx(480e-12, abs=0.05e-12)
    assert measured["left"] == pytest.approx(-230e-12, abs=0.05e-12)
    assert measured["right"] == pytest.approx(250e-12, abs=0.05e-12)
    assert measured["count"] == 32


def test_main_reports_and_draws(tmp_path, capsys):
    out = tmp_path / "eye.png"
    assert eye_plot.main(["--run", str(RUN), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "eye_height_mv = 600.0" in printed
    assert "eye_width_ps = 480.0" in printed
    assert "eye_width_ui = 0.960" in printed
    assert "vref_mv = 1310.0" in printed
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 100_000


def test_compared_range_is_kept(run):
    # a reader over every bit would meet the 1.4 V one at bit 2
    edit(run / "run2_eye.txt", "first_bit = 8", "first_bit = 2")
    edit(run / "run2_eye.txt", "window_start_s = 6.000000000e-09", "window_start_s = 3.000000000e-09")
    figures, time, pad, bits = load(run)
    assert eye_plot.opening(time, pad, bits, figures)["height"] == pytest.approx(0.4, abs=1e-6)


def test_sampling_delay_is_used(run):
    # 25 ps earlier the dips are half way and the eye is 700 mV
    edit(run / "run2_eye.txt", "delay_s = 1.300000e-09", "delay_s = 1.275000e-09")
    figures, time, pad, bits = load(run)
    measured = eye_plot.opening(time, pad, bits, figures)
    assert measured["height"] == pytest.approx(0.700, abs=1e-6)
    assert measured["left"] == pytest.approx(-205e-12, abs=0.05e-12)


# what must fail

def test_swapped_levels_fail(run, capsys):
    lines = (run / "run2_bits.txt").read_text().splitlines()
    swapped = []
    for line in lines:
        fields = line.split()
        if not line.startswith("#"):
            fields[2] = str(1 - int(fields[2]))
        swapped.append(" ".join(fields))
    (run / "run2_bits.txt").write_text("\n".join(swapped) + "\n")
    figures, time, pad, bits = load(run)
    with pytest.raises(eye_plot.PlotError, match="shut"):
        eye_plot.opening(time, pad, bits, figures)
    assert eye_plot.main(["--run", str(run), "--out", str(run / "eye.png")]) == 2
    assert not (run / "eye.png").exists()


@pytest.mark.parametrize("name", ["run2_eye.txt", "run2_pad.txt", "run2_bits.txt"])
def test_missing_file_fails(run, name, capsys):
    (run / name).unlink()
    assert eye_plot.main(["--run", str(run), "--out", str(run / "eye.png")]) == 2
    assert name in capsys.readouterr().err


@pytest.mark.parametrize("old, new", [
    ("time v(dq_rx)", "time v(dq_tx)"),
    ("3.000000000e-10 9.000000e-01", "3.000000000e-10 0.9 0.9"),
    ("3.000000000e-10 9.000000e-01", "3.000000000e-10 nan"),
    ("3.000000000e-10 9.000000e-01", "3.000000000e-10 volts"),
])
def test_garbled_pad_fails(run, old, new):
    edit(run / "run2_pad.txt", "0.000000000e+00 9.000000e-01", "3.000000000e-10 9.000000e-01")
    edit(run / "run2_pad.txt", old, new)
    with pytest.raises(eye_plot.PlotError):
        eye_plot.read_pad(run / "run2_pad.txt")


def test_pad_time_going_back_fails(run):
    (run / "run2_pad.txt").write_text("time v(dq_rx)\n2e-9 0.9\n1e-9 1.7\n")
    with pytest.raises(eye_plot.PlotError, match="back"):
        eye_plot.read_pad(run / "run2_pad.txt")


@pytest.mark.parametrize("old, new, match", [
    ("corner = tt\n", "", "missing corner"),
    ("vref_v = 1.3100", "vref_v = high", "no number"),
    ("first_bit = 8", "first_bit = 8.5", "whole"),
    ("last_bit = 39", "last_bit = 60", "past"),
    ("height_mv = 600.00", "height_mv", "name = value"),
    ("width_ps = 480.00", "width_ps = 480.00\nwidth_ps = 480.00", "twice"),
])
def test_bad_eye_file_fails(run, old, new, match):
    edit(run / "run2_eye.txt", old, new)
    with pytest.raises(eye_plot.PlotError, match=match):
        figures, time, pad, bits = load(run)
        eye_plot.opening(time, pad, bits, figures)


@pytest.mark.parametrize("old, new", [
    ("height_mv = 600.00", "height_mv = 300.00"),
    ("height_mv = 600.00", "height_mv = 602.00"),
    ("width_ps = 480.00", "width_ps = 240.00"),
    ("width_ps = 480.00", "width_ps = 20.00"),
])
def test_figures_that_disagree_with_the_pad_fail(run, old, new, capsys):
    edit(run / "run2_eye.txt", old, new)
    assert eye_plot.main(["--run", str(run), "--out", str(run / "eye.png")]) == 2
    assert "the lane printed" in capsys.readouterr().err


def test_one_level_fails(run):
    figures, time, pad, bits = load(run)
    with pytest.raises(eye_plot.PlotError, match="one level"):
        eye_plot.opening(time, pad, np.ones_like(bits), figures)


# captions

def test_overlay_needs_the_lane_caption(tmp_path, capsys):
    import pad_overlay
    shutil.copy(RUN / "run2_bits.txt", tmp_path)
    assert pad_overlay.main(["--run", str(tmp_path), "--out", str(tmp_path / "pad.png")]) == 2
    assert "run2_eye.txt" in capsys.readouterr().err
    assert pad_overlay.main(["--run", str(RUN), "--out", str(tmp_path / "pad.png")]) == 2
    assert "run2.txt" in capsys.readouterr().err
    assert not (tmp_path / "pad.png").exists()


def test_commit_and_command():
    import provenance
    assert re.fullmatch(r"[0-9a-f]{12}( with uncommitted changes)?", provenance.commit())
    line = provenance.command(ROOT / "model" / "channel.py", ["--plot", "a b.png", "--corner", "tt"])
    assert line == "model/channel.py --plot 'a b.png' --corner tt"


def test_commit_outside_a_repository_fails(tmp_path):
    import provenance
    with pytest.raises(provenance.ProvenanceError):
        provenance.commit(tmp_path)
