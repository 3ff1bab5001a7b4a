import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402

UI = 500e-12
LANE = ("v(xlane.dq_rx)", "v(xlane.xrxdq.vref)", "v(xlane.dqs_t_rx)", "v(xlane.dqs_c_rx)")


def line_waves(bits, late_of, start=1e-9, probes=blocks.LAUNCH_PROBES):
    """A DQ idling low and then sending bits, each crossing late by late_of(index of the
    crossing, rising), and a strobe pair crossing midway between the nominal bit edges."""
    time = np.arange(0, start + (len(bits) + 3) * UI, 1e-12)
    data = np.full(len(time), 1.0)
    level = 0
    crossing = 0
    for k, bit in enumerate(bits):
        if bit != level:
            late = late_of(crossing, bit == 1)
            step = np.clip((time - start - k * UI - late + 25e-12) / 50e-12, 0, 1)
            data += 0.8 * step if bit else -0.8 * step
            crossing += 1
            level = bit
    strobe = np.full(len(time), -1.0)
    for k in range(len(bits) + 2):
        step = np.clip((time - start - k * UI - UI / 2 + 25e-12) / 50e-12, 0, 1)
        strobe += 2 * step if k % 2 == 0 else -2 * step
    dq, vref, strobe_t, strobe_c = probes
    return {"time": time, dq: data, vref: np.full(len(time), 1.4),
            strobe_t: 1.4 + strobe / 2, strobe_c: 1.4 - strobe / 2}


PREAMBLE = [1, 0, 1, 0, 1, 0]
PATTERN = [1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0]


def test_pattern_crossings():
    assert blocks.pattern_crossings(PREAMBLE + PATTERN, len(PREAMBLE)) == (6, 10)
    assert blocks.pattern_crossings([0, 0, 1, 1, 0], 2) == (0, 2)
    assert blocks.pattern_crossings([1, 1, 0], 0) == (0, 2)
    assert blocks.pattern_crossings([1, 1, 0], 0, idle=1) == (0, 1)
    with pytest.raises(blocks.BlockError, match="bad pattern"):
        blocks.pattern_crossings([1, 2, 0], 1)
    with pytest.raises(blocks.BlockError, match="preamble"):
        blocks.pattern_crossings([1, 0], 2)


@pytest.mark.parametrize("rise_ps,fall_ps", [(30.0, 10.0), (10.0, 30.0)])
def test_mean_of_unequal_edges(rise_ps, fall_ps):
    waves = line_waves(PATTERN * 2, lambda n, rising: (rise_ps if rising else fall_ps) * 1e-12)
    late, count = blocks.launch_offset(waves, 0.5e-9, 17e-9)
    assert count == 20
    assert late * 1e12 == pytest.approx((rise_ps + fall_ps) / 2, abs=0.2)


def test_preamble_left_out():
    waves = line_waves(PREAMBLE + PATTERN, lambda n, rising: (60e-12 if n < 6 else -20e-12), probes=LANE)
    skip, count = blocks.pattern_crossings(PREAMBLE + PATTERN, len(PREAMBLE))
    late, edges = blocks.launch_offset(waves, 0, 12.5e-9, probes=LANE, skip=skip, count=count)
    assert edges == 10
    assert late * 1e12 == pytest.approx(-20.0, abs=0.2)
    late, _ = blocks.launch_offset(waves, 0, 12.5e-9, probes=LANE)
    assert late * 1e12 == pytest.approx(10.0, abs=0.3)
    with pytest.raises(blocks.BlockError, match="counted"):
        blocks.launch_offset(waves, 0, 12.5e-9, probes=LANE, skip=skip, count=count + 1)


def write(path, waves, names):
    rows = np.column_stack([waves[name] for name in ["time", *names]])
    path.write_text(" ".join(["time", *names]) + "\n"
                    + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")
    return path


def test_launch_command_on_lane_probes(tmp_path, capsys):
    waves = line_waves(PREAMBLE + PATTERN, lambda n, rising: (60e-12 if n < 6 else 15e-12 if rising else 25e-12),
                       probes=LANE)
    path = write(tmp_path / "run1.txt", waves, LANE)
    bits = " ".join(str(bit) for bit in PREAMBLE + PATTERN)
    common = ["launch", "--wave", str(path), "--start", "0", "--stop", "12.5e-9", "--probes", *LANE]
    assert blocks.main([*common, "--bits", bits, "--preamble", "6"]) == 0
    out = capsys.readouterr().out
    assert "launch_offset_ps = 20.00" in out
    assert "launch_edges = 10" in out
    assert blocks.main([*common, "--bits", "1 0 x", "--preamble", "1"]) == 2
    assert blocks.main([*common[:-5], "--bits", bits, "--preamble", "6"]) == 2
