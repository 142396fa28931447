import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
BURSTS = ROOT / "build" / "model" / "bursts" / "Vbursts_tb"


def write_table(path, time, *vectors):
    numpy.savetxt(path, numpy.column_stack([column for vector in vectors for column in (time, vector)]))


def edge(time, at, low, high, rise=2e-9):
    return low + (high - low) * numpy.clip((time - at) / rise, 0, 1)


# conveyor run of known figures: release 0.1 us after RDY, a spike of +0.1 V, a windup of -0.5 V that
# slews back at 10 uA onto a tail of -0.2 V and 0.25 us, and a 40 ns loop for the 10 mV Y step
RELEASE, SPIKE, DIP, TAIL, WINDUP, LOOP, SLEW = 0.6e-6, 0.1, -0.5, -0.2, 0.25e-6, 40e-9, 10e-6


def conveyor_table(path, ix=2e-6, gain_error=-1e-3, offset=20e-6):
    time = numpy.arange(0, 4.5e-6, 1e-9)
    enable = edge(time, 0.2e-6, 0, 3.3)
    ready = edge(time, 0.5e-6, 0, 3.3)
    gate = edge(time, RELEASE, 0, 0.8, rise=4e-9)
    y = 0.8 + edge(time, 3.5e-6, 0, 0.01)

    error = numpy.zeros_like(time)
    since = time - RELEASE
    rising = (since >= 0) & (since < 10e-9)
    error[rising] = SPIKE * since[rising] / 10e-9
    falling = (since >= 10e-9) & (since < 100e-9)
    error[falling] = SPIKE + (DIP - SPIKE) * (since[falling] - 10e-9) / 90e-9
    back = since >= 100e-9
    level = DIP
    for index in numpy.nonzero(back)[0]:
        error[index] = level
        target = TAIL * math.exp(-(since[index] - 100e-9) / WINDUP)
        level = min(level + SLEW / 5e-12 * 1e-9, target) if level < target else target
    step = time >= 3.5e-6
    error[step] += 0.01 * (1 - numpy.exp(-(time[step] - 3.5e-6) / LOOP))
    x = 0.8 + offset + error
    iz = numpy.full_like(time, ix * (1 + gain_error))
    write_table(path, time, enable, x, y, gate, ready, iz)


def test_conveyor_figures(tmp_path):
    conveyor_table(tmp_path / "conveyor.txt")
    figures = model.conveyor(tmp_path / "conveyor.txt", 2e-6)
    assert figures["t_release"] == pytest.approx(0.1e-6 + 1e-9, abs=3e-9)
    assert figures["x_spike"] == pytest.approx(SPIKE, abs=2e-3)
    assert figures["t_spike"] == pytest.approx(10e-9, abs=3e-9)
    assert figures["x_dip"] == pytest.approx(DIP, abs=2e-3)
    assert figures["t_dip"] == pytest.approx(100e-9, abs=3e-9)
    assert figures["i_slew"] == pytest.approx(SLEW, rel=0.05)
    assert figures["t_windup"] == pytest.approx(WINDUP, rel=0.03)
    assert figures["x_tail"] == pytest.approx(TAIL, rel=0.05)
    assert figures["t_loop"] == pytest.approx(LOOP, rel=0.05)
    assert figures["gain_error"] == pytest.approx(-1e-3, abs=1e-6)
    assert figures["offset"] == pytest.approx(20e-6, abs=4e-6)


def test_spike_and_windup_in_both_orders():
    # a spike up, then the larger windup down
    assert model.spike_and_windup(numpy.array([0, 0.1, 0.3, -0.2, -0.5, -0.1, 0])) == (2, 4)
    # the larger spike first, then the windup on the other side
    assert model.spike_and_windup(numpy.array([0, 0.2, 0.4, 0.1, -0.2, -0.1, 0])) == (2, 4)
    # a lone excursion: the spike is the release itself
    assert model.spike_and_windup(numpy.array([0, -0.3, -0.5, -0.2, 0])) == (0, 2)


def test_tail_fit_known_answer_and_sign():
    time = numpy.linspace(0, 1e-6, 201)
    amplitude, constant = model.tail_fit(time, -0.2 * numpy.exp(-time / 0.25e-6), 0, 1e-6)
    assert amplitude == pytest.approx(-0.2, rel=1e-6)
    assert constant == pytest.approx(0.25e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        model.tail_fit(time, 0.2 * numpy.cos(time / 0.1e-6), 0, 1e-6)
    with pytest.raises(MeasureError):
        model.tail_fit(time, 0.2 * numpy.exp(time / 0.25e-6), 0, 1e-6)


def test_reference_delay_and_swapped_edges(tmp_path):
    time = numpy.arange(0, 1e-6, 1e-9)
    write_table(tmp_path / "bias.txt", time, edge(time, 0.2e-6, 0, 3.3), edge(time, 0.37e-6, 0, 3.3), 0 * time)
    assert model.reference(tmp_path / "bias.txt")["t_ready"] == pytest.approx(0.17e-6, abs=1e-9)
    write_table(tmp_path / "swapped.txt", time, edge(time, 0.37e-6, 0, 3.3), edge(time, 0.2e-6, 0, 3.3), 0 * time)
    with pytest.raises(MeasureError):
        model.reference(tmp_path / "swapped.txt")


def test_zmirror_and_buffer_known_answers(tmp_path):
    time = numpy.arange(0, 3e-6, 0.5e-9)
    s = 10.2e3 * 1e-4 * (1 - numpy.exp(-numpy.clip(time - 1e-6, 0, None) / 8e-9))
    write_table(tmp_path / "zmirror.txt", time, s)
    figures = model.zmirror(tmp_path / "zmirror.txt", 1e-4)
    assert figures["rs"] == pytest.approx(10.2e3, rel=1e-3)
    assert figures["t_s"] == pytest.approx(8e-9, rel=0.1)

    # 1 V at 5 V/us until 50 mV short, then 10 ns to settle, 2 mV above the input
    inp = edge(time, 1e-6, 0, 1.0)
    ramp = numpy.clip((time - 1e-6) * 5e6, 0, 0.952)
    after = numpy.clip(time - 1e-6 - 0.952 / 5e6, 0, None)
    out = numpy.where(ramp < 0.952, ramp, 0.952 + 0.05 * (1 - numpy.exp(-after / 10e-9)))
    write_table(tmp_path / "buffer.txt", time, inp, out)
    figures = model.buffer(tmp_path / "buffer.txt")
    assert figures["slew"] == pytest.approx(5e6, rel=0.02)
    assert figures["t_buffer"] == pytest.approx(10e-9, rel=0.15)
    assert figures["offset_buffer"] == pytest.approx(2e-3, abs=1e-4)


def test_missing_and_garbled_tables(tmp_path):
    with pytest.raises(MeasureError):
        model.conveyor(tmp_path / "none.txt", 2e-6)
    with pytest.raises(MeasureError):
        model.buffer(CASES / "garbled_table.txt")
    with pytest.raises(MeasureError):
        model.extract(tmp_path, 2e-6)


def test_deck_takes_the_point_and_drops_cells_inc():
    text = model.deck(ROOT / "benches" / "wakeup.sp", "/h.spice", "/n.spice", {"vdd", "ix", "vy"})
    assert ".include /h.spice" in text and ".include /n.spice" in text
    assert "cells.inc" not in text
    assert ".param ten=200n" in text
    assert "vy=1.4" not in text


def test_command_without_signoff_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "Error" in result.stdout


def bursts(table, count=200):
    if not BURSTS.is_file():
        pytest.fail(f"{BURSTS} is not built (make model)")
    return subprocess.run([str(BURSTS), f"+params={table}", f"+bursts={count}", "+seed=7"],
                          capture_output=True, text=True)


def test_bursts_pass_with_the_committed_table():
    result = bursts(ROOT / "model" / "tt.params")
    assert result.returncode == 0, result.stdout
    assert "failures = 0" in result.stdout


def test_bursts_catch_a_slow_windup():
    # the committed table with the windup's time constant four times longer at 2 uA
    result = bursts(CASES / "model_slow_windup.params")
    assert result.returncode != 0
    assert "failures = 0" not in result.stdout and "miss:" in result.stdout


def test_cases_follow_the_committed_table(tmp_path):
    # both bad tables are made from model/tt.params by tests/cases/make_params.py
    sys.path.insert(0, str(CASES))
    import make_params

    make_params.main(tmp_path)
    for name in ("model_short_row.params", "model_slow_windup.params"):
        made = (tmp_path / name).read_text()
        assert made == (CASES / name).read_text(), f"{name} is stale: python3 tests/cases/make_params.py"


def test_bursts_refuse_a_short_table():
    result = bursts(CASES / "model_short_row.params")
    assert result.returncode != 0
    assert "numbers" in result.stdout + result.stderr
