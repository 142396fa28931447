import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def write_complex(path, frequency, *vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, vector.real, vector.imag]
    numpy.savetxt(path, numpy.column_stack(columns))


def two_pole_probe(tmp_path, dc_gain, pole1, pole2, source_ohm=1e3, load_farad=1e-12):
    """Tables of both injections for a Thevenin amplifier -A with output resistance source_ohm into a gate load."""
    frequency = numpy.logspace(2, 9, 561)
    s = 2j * math.pi * frequency
    gain = dc_gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))
    source, load = source_ohm + 0 * s, 1 / (s * load_farad)

    # voltage run: forward side b = a + 1, the load draws b / load through the source impedance
    forward = 1 / (1 + gain + source / load)
    returned = forward - 1
    # current run: 1 A into the joint, i leaves into the return side
    node = 1 / ((1 + gain) / source + 1 / load)
    current = node * (1 + gain) / source
    write_complex(tmp_path / "voltage.txt", frequency, returned, forward)
    write_complex(tmp_path / "current.txt", frequency, current)
    true_loop = gain * load / (load + source)
    return frequency, true_loop


def analytic_margin(frequency, loop):
    magnitude = numpy.abs(loop)
    index = numpy.nonzero(magnitude < 1)[0][0]
    return 180 + math.degrees(numpy.unwrap(numpy.angle(loop))[index])


@pytest.mark.parametrize("pole2", [3e6, 10e6, 40e6])
def test_phase_margin_of_a_known_two_pole_loop(tmp_path, pole2):
    frequency, loop = two_pole_probe(tmp_path, 1e4, 1e3, pole2)
    found, crossover = measure.phase_margin(*measure.loop_gain(tmp_path / "voltage.txt", tmp_path / "current.txt"))
    # |T| = 1 near sqrt(A0 p1 p2) for A0 p1 >> p2, where the margin is atan(p2 / fc)
    expected = analytic_margin(frequency, loop)
    assert found == pytest.approx(expected, abs=1.0)
    assert 10 < found < 90
    assert crossover == pytest.approx(frequency[numpy.nonzero(numpy.abs(loop) < 1)[0][0]], rel=0.05)


def test_two_injections_remove_the_loading(tmp_path):
    # a heavy load: the voltage injection alone would read a different margin
    frequency, loop = two_pole_probe(tmp_path, 1e4, 1e3, 10e6, source_ohm=20e3, load_farad=5e-12)
    found, _ = measure.phase_margin(*measure.loop_gain(tmp_path / "voltage.txt", tmp_path / "current.txt"))
    assert found == pytest.approx(analytic_margin(frequency, loop), abs=1.0)


def test_swapped_voltage_columns_do_not_pass_for_a_loop(tmp_path):
    two_pole_probe(tmp_path, 1e4, 1e3, 10e6)
    data = numpy.loadtxt(tmp_path / "voltage.txt")
    numpy.savetxt(tmp_path / "swapped.txt", data[:, [3, 4, 5, 0, 1, 2]])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(*measure.loop_gain(tmp_path / "swapped.txt", tmp_path / "current.txt"))


def test_positive_feedback_is_no_margin(tmp_path):
    # the same two-pole loop with its sign turned: 180 degrees at low frequency
    frequency = numpy.logspace(3, 9, 241)
    s = 2j * math.pi * frequency
    loop = -1e4 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 10e6)))
    with pytest.raises(measure.MeasureError, match="not negative feedback"):
        measure.phase_margin(frequency, loop)


def three_poles_at_1mhz(gain):
    frequency = numpy.logspace(3, 9, 241)
    s = 2j * math.pi * frequency
    return frequency, gain / (1 + s / (2 * math.pi * 1e6)) ** 3


def test_margin_outside_zero_to_180_fails():
    # three poles at 1 MHz with a gain of 100: the phase passes -180 degrees well before the crossing
    with pytest.raises(measure.MeasureError, match="outside 0 to 180"):
        measure.phase_margin(*three_poles_at_1mhz(100))


def test_margin_of_the_same_loop_with_less_gain_is_positive():
    margin, crossover = measure.phase_margin(*three_poles_at_1mhz(2))
    # |T| = 1 where (f/1 MHz)^2 = 2^(2/3) - 1, about 0.766 MHz, where three poles take 112.5 degrees
    assert crossover == pytest.approx(0.766e6, rel=0.02)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(0.766)), abs=0.5)


def test_margin_needs_a_crossing():
    frequency = numpy.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 10 * numpy.ones(31, complex))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 0.5 * numpy.ones(31, complex))


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", 2)
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "garbled_table.txt", 6)
    (tmp_path / "short.txt").write_text("1 2 3\n4 5 6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "short.txt", 2)


def first_order(rising, tau=100e-9, start=200e-9, final=0.5):
    time = numpy.linspace(0, 3e-6, 30001)
    step = numpy.where(time < start, 0.0, 1 - numpy.exp(-(time - start) / tau))
    value = final * step if rising else final * (2 - step)
    return time, value, start, tau


@pytest.mark.parametrize("rising", [True, False])
def test_settling_of_a_first_order_step(rising):
    time, value, start, tau = first_order(rising)
    found = measure.settling_time(time, value, start, 0.01)
    expected = tau * math.log(100)
    assert found == pytest.approx(expected, rel=0.01)


def test_settling_counts_the_last_exit_of_a_ringing_response():
    time = numpy.linspace(0, 5e-6, 50001)
    value = 1 - numpy.exp(-time / 300e-9) * numpy.cos(2 * math.pi * 5e6 * time)
    found = measure.settling_time(time, value, 0.0, 0.01)
    # the envelope leaves the band at 300 ns x ln 100
    assert 1.2e-6 < found <= 300e-9 * math.log(100) + 1e-9


def test_settling_measures_from_the_start_given():
    time, value, start, tau = first_order(True)
    assert measure.settling_time(time, value, 0.0, 0.01) == pytest.approx(start + tau * math.log(100), rel=0.01)


def test_unsettled_or_empty_runs_fail():
    time = numpy.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, numpy.sin(2 * math.pi * 10e6 * time) + 0.1, 0.0, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, numpy.zeros(101), 0.0, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, numpy.ones(101), 2e-6, 0.01)


def test_transfer_errors_pick_the_worst_point_either_way():
    currents = numpy.array([2e-6, 5e-6, 10e-6, 20e-6, 50e-6, 100e-6])
    outputs = currents * 10e3 * numpy.array([1.00, 1.01, 1.00, 1.00, 1.00, 0.98])
    error, linearity = measure.transfer_errors(currents, outputs)
    assert error == pytest.approx(2.0, rel=1e-6)
    assert linearity == pytest.approx(2.0, rel=1e-6)
    error, linearity = measure.transfer_errors(currents[::-1], outputs[::-1])
    assert error == pytest.approx(2.0, rel=1e-6)
    outputs = currents * 10e3 * numpy.array([0.99, 1.00, 1.00, 1.00, 1.02, 1.02])
    error, linearity = measure.transfer_errors(currents, outputs)
    assert error == pytest.approx(2.0, rel=1e-6)
    assert linearity == pytest.approx(100 * (0.99 / 1.02 - 1) * -1, rel=1e-6)


def test_transfer_needs_its_reference_point():
    with pytest.raises(measure.MeasureError):
        measure.transfer_errors([2e-6, 5e-6], [0.02, 0.05])
    with pytest.raises(measure.MeasureError):
        measure.transfer_errors([2e-6, 50e-6], [0.02])


def test_worst_keeps_the_sign_and_takes_either_order():
    assert measure.worst([0.5, -2.0, 1.5]) == -2.0
    assert measure.worst([1.5, -2.0, 0.5]) == -2.0
    assert measure.worst([3.0, -2.0]) == 3.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_start_up_in_every_window():
    time = numpy.linspace(0, 30e-6, 3001)
    current = numpy.where((time > 2e-6) & (time < 10e-6) | (time > 20e-6), 5e-6, 0.0)
    assert measure.started(time, current, [(1e-6, 10e-6), (15e-6, 30e-6)], 10e-6, 1e-6) == 1
    stuck = numpy.where(time > 20e-6, 5e-6, 0.0)
    assert measure.started(time, stuck, [(1e-6, 10e-6), (15e-6, 30e-6)], 10e-6, 1e-6) == 0
    low = numpy.where(time > 20e-6, 5e-6, 4e-6)
    assert measure.started(time, low, [(1e-6, 10e-6), (15e-6, 30e-6)], 10e-6, 1e-6) == 0
    with pytest.raises(measure.MeasureError):
        measure.started(time, current, [(1e-6, 40e-6)], 10e-6, 1e-6)


def test_a_late_start_is_no_start():
    # 1 us after the first window opens and 5 us after the second, against 2 us allowed
    time = numpy.linspace(0, 30e-6, 3001)
    current = numpy.where((time > 2e-6) & (time < 10e-6) | (time > 20e-6), 5e-6, 0.0)
    assert measure.started(time, current, [(1e-6, 10e-6), (15e-6, 30e-6)], 2e-6, 1e-6) == 0
    assert measure.started(time, current, [(1e-6, 10e-6), (19e-6, 30e-6)], 2e-6, 1e-6) == 1
    assert measure.started(time, current, [(1e-6, 10e-6), (19e-6, 30e-6)], 0.5e-6, 1e-6) == 0
    with pytest.raises(measure.MeasureError):
        measure.started(time, current, [(1e-6, 10e-6)], 0, 1e-6)


def test_a_reference_stuck_low_is_no_start():
    # 1 pA of leakage reaches 90 % of its own final value at once, but not the least current
    time = numpy.linspace(0, 30e-6, 3001)
    leak = numpy.full_like(time, 1e-12)
    assert measure.started(time, leak, [(1e-6, 10e-6)], 2e-6, 2.5e-6) == 0
    assert measure.started(time, leak * 5e6, [(1e-6, 10e-6)], 2e-6, 2.5e-6) == 1
    with pytest.raises(measure.MeasureError):
        measure.started(time, leak, [(1e-6, 10e-6)], 2e-6, 0)


def test_largest_value_while_the_flag_is_high():
    value = numpy.array([5.0, 1.0, -2.0, 3.0, 9.0])
    flag = numpy.array([0.0, 3.3, 3.3, 3.3, 0.0])
    assert measure.largest_while(value, flag, 1.65) == 3.0
    assert measure.largest_while(value[::-1], flag[::-1], 1.65) == 3.0
    assert measure.largest_while(-value, flag, 1.65) == 2.0
    with pytest.raises(measure.MeasureError):
        measure.largest_while(value, numpy.zeros(5), 1.65)


def test_one_value_file(tmp_path):
    good = tmp_path / "static.txt"
    good.write_text("0.99884\n")
    assert measure.read_value(good) == pytest.approx(0.99884)
    for text in ["", "0.9 1.0\n", "nan\n", "out = 0.9\n"]:
        good.write_text(text)
        with pytest.raises(measure.MeasureError):
            measure.read_value(good)
    with pytest.raises(measure.MeasureError):
        measure.read_value(tmp_path / "absent.txt")


def startup_waves():
    # supply up at 1 us, enable low from 10 to 15 us, reference 0.2 us late each time
    time = numpy.linspace(0, 30e-6, 3001)
    supply = numpy.clip(time / 1e-6, 0, 1) * 3.3
    enable = numpy.where((time > 10e-6) & (time < 15e-6), 0.0, supply)
    on = (time > 1.2e-6) & (time < 10e-6) | (time > 15.2e-6)
    return time, supply, enable, on, numpy.where(on, 5e-6, 0.0), numpy.where(on, supply, 0.0)


def test_startup_command_line(tmp_path, capsys):
    # X 1 V below VDD while ready
    time, supply, enable, on, current, ready = startup_waves()
    x = numpy.where(on, supply - 1.0, supply + 0.5)
    out = numpy.where(on, 0.98, 0.0)
    numpy.savetxt(tmp_path / "startup.txt", numpy.column_stack(
        [column for vector in (current, enable, supply, x, out, ready) for column in (time, vector)]))
    (tmp_path / "static.txt").write_text("1.0\n")
    arguments = ["startup", str(tmp_path / "startup.txt"), str(tmp_path / "static.txt")]
    assert measure.main(arguments + ["0.5", "2.5"]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[0] == "started = 1" and lines[1] == "windows = 2"
    assert float(lines[2].split("=")[1]) == pytest.approx(-1000, abs=1)
    assert float(lines[3].split("=")[1]) == pytest.approx(2.0, abs=1e-6)
    assert measure.main(arguments + ["0.1", "2.5"]) == 0
    assert capsys.readouterr().out.startswith("started = 0")
    # a reference that never starts: no RDY, so no level of X after it, and no start
    numpy.savetxt(tmp_path / "startup.txt", numpy.column_stack(
        [column for vector in (0 * current, enable, supply, x, out, 0 * ready) for column in (time, vector)]))
    assert measure.main(arguments + ["0.5", "2.5"]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("started = 0") and "x_over_vdd_mv" not in printed and "RDY never rose" in printed
    (tmp_path / "static.txt").write_text("garbled\n")
    assert measure.main(arguments + ["0.5", "2.5"]) == 1


def test_end_error_known_answers_either_way():
    # 1 % low and 1 % high read alike; a ratio taken the wrong way up reads 1.0101 %, not 1 %
    assert measure.end_error_pct(0.99, 1.0) == pytest.approx(1.0, rel=1e-9)
    assert measure.end_error_pct(1.01, 1.0) == pytest.approx(1.0, rel=1e-9)
    assert measure.end_error_pct(1.0, 0.99) == pytest.approx(100 / 99, rel=1e-9)
    # half and twice the static value: 50 % and 100 %, so a factor of 2 cannot pass
    assert measure.end_error_pct(0.5, 1.0) == pytest.approx(50.0, rel=1e-9)
    assert measure.end_error_pct(1.0, 0.5) == pytest.approx(100.0, rel=1e-9)
    # an output with its sign turned is 200 % off
    assert measure.end_error_pct(-1.0, 1.0) == pytest.approx(200.0, rel=1e-9)
    assert measure.end_error_pct(3.0, 3.0) == 0.0


def test_end_error_refuses_a_static_value_that_is_not_positive():
    for static in [0.0, -1.0, math.nan, math.inf]:
        with pytest.raises(measure.MeasureError):
            measure.end_error_pct(1.0, static)
    with pytest.raises(measure.MeasureError):
        measure.end_error_pct(math.nan, 1.0)


def test_startup_command_line_judges_out_at_its_end(tmp_path, capsys):
    # OUT ends 0.5 % above the static value of 2 V; a missing, garbled, zero or negative static value fails
    time, supply, enable, on, current, ready = startup_waves()
    out = numpy.where(on, 2.0, 0.0)
    out[-1] = 2.01
    table = tmp_path / "startup.txt"
    numpy.savetxt(table, numpy.column_stack(
        [column for vector in (current, enable, supply, supply - 1.0, out, ready) for column in (time, vector)]))
    static = tmp_path / "static.txt"
    static.write_text("2.0\n")
    arguments = ["startup", str(table), str(static), "0.5", "2.5"]
    assert measure.main(arguments) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n") if " = " in line)
    assert float(figures["out_end_pct"]) == pytest.approx(0.5, rel=1e-5)
    static.write_text("1.0\n")
    assert measure.main(arguments) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n") if " = " in line)
    assert float(figures["out_end_pct"]) == pytest.approx(101.0, rel=1e-5)
    for text in ["0\n", "-2.0\n", "2.0 2.0\n", "two\n"]:
        static.write_text(text)
        assert measure.main(arguments) == 1
        assert "Error:" in capsys.readouterr().out
    static.unlink()
    assert measure.main(arguments) == 1
    assert "Error:" in capsys.readouterr().out
    # a table that lacks the column of OUT
    static.write_text("2.0\n")
    numpy.savetxt(table, numpy.column_stack([time, current] * 5))
    assert measure.main(arguments) == 1


def test_command_line_prints_figures_and_fails_on_bad_input(tmp_path, capsys):
    table = tmp_path / "transfer.txt"
    table.write_text("# ix out\n2e-6 0.0202\n50e-6 0.5\n100e-6 1.0\n")
    assert measure.main(["transfer", str(table)]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["err_pct = 1", "lin_pct = 1"]
    assert measure.main(["transfer", str(tmp_path / "absent.txt")]) == 1
    assert "Error:" in capsys.readouterr().out
    assert measure.main(["bogus"]) == 1


def write_low_range(tmp_path, factors):
    currents = numpy.array([0.4e-6, 1e-6, 2e-6, 4e-6, 10e-6, 20e-6])
    table = tmp_path / "transfer.txt"
    numpy.savetxt(table, numpy.column_stack([currents, currents * 50e3 * numpy.array(factors)]), header="ix out")
    return table


def test_transfer_of_the_low_range_against_its_own_nominal(tmp_path, capsys):
    # 2 % low at 0.4 uA and 1 % high at 10 uA, the reference point of linearity
    table = write_low_range(tmp_path, [0.98, 1.0, 1.0, 1.0, 1.01, 1.0])
    nominal = tmp_path / "transfer_nominal.txt"
    nominal.write_text("50000 1e-05\n")
    assert measure.main(["transfer", str(table), str(nominal)]) == 0
    error, linearity = (float(line.split("=")[1]) for line in capsys.readouterr().out.split("\n")[:2])
    assert error == pytest.approx(2.0, rel=1e-4)
    assert linearity == pytest.approx(100 * (1 - 0.98 / 1.01), rel=1e-4)
    # the first range's nominal on the same table: no point at 50 uA
    assert measure.main(["transfer", str(table)]) == 1
    capsys.readouterr()
    # half the nominal resistance doubles the gain against it
    nominal.write_text("25000 1e-05\n")
    assert measure.main(["transfer", str(table), str(nominal)]) == 0
    assert float(capsys.readouterr().out.split("\n")[0].split("=")[1]) == pytest.approx(102.0, rel=1e-4)


def test_transfer_with_a_turned_sign_misses_by_far(tmp_path, capsys):
    table = write_low_range(tmp_path, [-1.0] * 6)
    nominal = tmp_path / "transfer_nominal.txt"
    nominal.write_text("50000 1e-05\n")
    assert measure.main(["transfer", str(table), str(nominal)]) == 0
    error, linearity = (float(line.split("=")[1]) for line in capsys.readouterr().out.split("\n")[:2])
    assert error == pytest.approx(200.0, rel=1e-6)
    assert linearity == pytest.approx(0.0, abs=1e-9)


def test_transfer_fails_on_a_missing_or_garbled_nominal(tmp_path, capsys):
    table = write_low_range(tmp_path, [1.0] * 6)
    nominal = tmp_path / "transfer_nominal.txt"
    assert measure.main(["transfer", str(table), str(nominal)]) == 1
    for text in ["", "50000\n", "50000 1e-05 3\n", "50000 ten\n", "nan 1e-05\n", "-50000 1e-05\n", "50000 0\n"]:
        nominal.write_text(text)
        assert measure.main(["transfer", str(table), str(nominal)]) == 1
    # a reference current that the table does not hold
    nominal.write_text("50000 5e-05\n")
    assert measure.main(["transfer", str(table), str(nominal)]) == 1
    assert "Error:" in capsys.readouterr().out


def test_enabled_windows_follow_the_supply_and_enable():
    time = numpy.linspace(0, 40e-6, 4001)
    supply = numpy.clip(time / 10e-6, 0, 1) * 3.3
    enable = numpy.where((time > 20e-6) & (time < 30e-6), 0.0, supply)
    windows = measure.enabled_windows(time, enable, supply)
    assert len(windows) == 2
    assert windows[0][0] == pytest.approx(9e-6, abs=0.05e-6)
    assert windows[0][1] == pytest.approx(20e-6, abs=0.05e-6)
    assert windows[1][0] == pytest.approx(30e-6, abs=0.05e-6)
    assert windows[1][1] == pytest.approx(40e-6)
    with pytest.raises(measure.MeasureError):
        measure.enabled_windows(time, numpy.zeros_like(time), supply)


def ready_edges(enable_at, ready_at):
    time = numpy.linspace(0, 2e-6, 2001)
    enable = 3.3 * numpy.clip((time - enable_at) / 2e-9, 0, 1)
    ready = 3.3 * numpy.clip((time - ready_at) / 2e-9, 0, 1)
    return time, enable, ready


def test_ready_time_known_answer():
    delay, rose = measure.ready_time(*ready_edges(0.2e-6, 0.37e-6))
    assert rose and delay == pytest.approx(0.17e-6, abs=2e-9)


def test_ready_time_without_rdy_is_the_run_after_en():
    time, enable, _ = ready_edges(0.2e-6, 0.37e-6)
    delay, rose = measure.ready_time(time, enable, 0 * time)
    assert not rose and delay == pytest.approx(1.8e-6, abs=2e-9)


def test_ready_time_refuses_swapped_and_missing_edges():
    with pytest.raises(measure.MeasureError):
        measure.ready_time(*ready_edges(0.37e-6, 0.2e-6))
    time, _, ready = ready_edges(0.2e-6, 0.37e-6)
    with pytest.raises(measure.MeasureError):
        measure.ready_time(time, 0 * time, ready)
    assert measure.main(["ready", str(CASES / "garbled_table.txt")]) == 1
