import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from logic_waves import logic_wave as ramps

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SCRIPT = ROOT / "benches" / "tdc_post.py"
DECK = ROOT / "benches" / "tdc.sp"
spec = importlib.util.spec_from_file_location("tdc_post", SCRIPT)
tdc_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tdc_post)

VDD = 1.2
PERIOD = 4e-9
STEP = 10e-12
RAMP = 100e-12
FIRST_CLOCK = 1e-9
BUFFER = 110e-12
FIRST_STOP = 60.8e-9
STOP_PERIOD = 4.04e-9
# a 1.9 ns pulse after its 100 ps rise
STOP_HIGH = 2.0e-9
STOPS = 110
CLOCK_TO_Q = 100e-12
# the first stop comes 0.2 ns before the clock edge of this cycle
FIRST_SWEPT = 15
PS = 1e-12
# interleaved schedules that the module still reads, with a 1.5 ns stop pulse that ends before the next stop
THREE_SWEEPS = {"stop_period": 2.68e-9, "stops": 108, "stop_high": 1.6e-9}
TWO_SWEEPS = {"stop_period": 2.02e-9, "stops": 106, "stop_high": 1.6e-9}


def write_sweep(folder, rise, fall, stops=STOPS, stop_period=STOP_PERIOD, stop_high=STOP_HIGH, buffer=BUFFER,
                extra=None, lone=()):
    """The deck's waves for a line whose stages take rise to pull their output up and fall to pull it down, in s.

    rise and fall hold one value for all eight stages or one a stage. extra(k) delays the whole line by that much in
    clock cycle k, an eighth of it in each stage. lone holds (tap index, stop index) pairs whose sample is inverted, as
    a flip-flop read at its switching moment.
    """
    end = FIRST_STOP + 0.2e-9 + stops * stop_period + 1e-9
    time = np.arange(0, end, STEP)
    clocks = FIRST_CLOCK + PERIOD * np.arange(int((end - FIRST_CLOCK) / PERIOD) + 1)
    starts = FIRST_STOP + stop_period * np.arange(stops)
    columns = [time, ramps(time, clocks, clocks + PERIOD / 2), ramps(time, starts, starts + stop_high)]

    # line input and taps 1 to 8
    up, down = np.broadcast_to(rise, 8), np.broadcast_to(fall, 8)
    shift = np.array([extra(k) for k in range(len(clocks))]) / 8 if extra else 0
    rises, falls = clocks + buffer, clocks + buffer + PERIOD / 2
    line = [ramps(time, rises, falls)]
    for stage in range(8):
        rises, falls = falls + up[stage] + shift, rises + down[stage] + shift
        line.append(ramps(time, rises, falls, high=stage % 2 == 0))

    # flip-flops sample each tap at the stop's crossing
    # their outputs read low outside the time from clock-to-q to the stop's fall, so that a read at the wrong moment
    # finds no arrival
    latest = np.searchsorted(starts, time - RAMP / 2 - CLOCK_TO_Q, side="right") - 1
    since = time - starts[latest]
    valid = (latest >= 0) & (since >= RAMP / 2 + CLOCK_TO_Q) & (since < stop_high + RAMP / 2)
    for k, tap in enumerate(line[1:]):
        sampled = np.interp(starts + RAMP / 2, time, tap) > VDD / 2
        for index in (index for tap_index, index in lone if tap_index == k):
            sampled[index] ^= True
        columns.append(VDD * (valid & sampled[latest]))

    path = Path(folder) / "tdc_taps.txt"
    np.savetxt(path, np.column_stack(columns + line), header=" ".join(tdc_post.COLUMNS), comments="", fmt="%.7g")
    return path


def stretch(waves, name, factor):
    """Scale one column of a written sweep, as a net that never swings."""
    data = np.loadtxt(waves, skiprows=1)
    data[:, tdc_post.COLUMNS.index(name)] *= factor
    np.savetxt(waves, data, header=" ".join(tdc_post.COLUMNS), comments="", fmt="%.7g")


def figures_of(path):
    widths = tdc_post.bin_widths(tdc_post.read_waves(path))
    return widths, *tdc_post.figures(widths)


def codes_of(path):
    return tdc_post.code_widths(tdc_post.read_waves(path))


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def printed(done):
    return dict(line.split(" = ") for line in done.stdout.splitlines())


def check_window(stops=STOPS):
    """Clock cycles whose line input falls in the lock check window."""
    last = int((FIRST_STOP + (stops - 1) * STOP_PERIOD - FIRST_CLOCK - BUFFER) / PERIOD)
    return range(FIRST_SWEPT - tdc_post.CHECK_CYCLES, last + 1)


def test_columns():
    taps = [f"v(tap_q{k})" for k in range(8)]
    line = ["v(xdut.line)"] + [f"v(xdut.s_{k})" for k in range(1, 9)]
    assert tdc_post.COLUMNS == ["time", "v(clk)", "v(stop)"] + taps + line


def test_deck_schedule_forms_one_sweep(tmp_path):
    # the schedule written here is the deck's
    deck = DECK.read_text().splitlines()
    assert ".param tsweep=61n" in deck
    assert ".param stops=110" in deck
    assert ".param phase_step=40p" in deck
    assert "vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)" in deck
    assert "vstop stopsrc 0 pulse(0 {vdd} {tsweep - 0.2n} 100p 100p 1.9n {4n + phase_step})" in deck
    assert ".tran 10p {tsweep + stops*(4n + phase_step) + 1n} 0 {tmax}" in deck

    stops, phase, period, level, sweeps = tdc_post.stop_phases(
        tdc_post.read_waves(write_sweep(tmp_path, rise=560 * PS, fall=440 * PS)))
    assert sweeps == 1
    assert len(stops) == STOPS
    assert stops[0] == pytest.approx(60.85e-9, abs=1 * PS)
    assert stops[-1] == pytest.approx(501.21e-9, abs=1 * PS)

    # the first stop crosses 0.2 ns before the clock edge of cycle 15, and the lock check opens 5 cycles earlier and
    # ends in cycle 125, where the last stop comes
    assert FIRST_CLOCK + FIRST_SWEPT * PERIOD + RAMP / 2 - stops[0] == pytest.approx(0.2e-9, abs=1 * PS)
    assert check_window() == range(10, 126)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert level == pytest.approx(VDD / 2, abs=1e-3)
    # the phase steps 40 ps a stop, unwrapped past the clock edge that stop 5 meets
    assert phase == pytest.approx(3.8e-9 + 40 * PS * np.arange(STOPS), abs=1 * PS)


def test_three_sweeps_unwrap_each_sweep(tmp_path):
    stops, phase, period, level, sweeps = tdc_post.stop_phases(
        tdc_post.read_waves(write_sweep(tmp_path, rise=560 * PS, fall=440 * PS, **THREE_SWEEPS)))
    assert sweeps == 3
    assert len(stops) == THREE_SWEEPS["stops"]
    # each sweep's phase steps 40 ps a stop, the first sweep's unwrapped past the next clock edge
    for first, start in enumerate([3.8e-9, 2.48e-9, 1.16e-9]):
        assert phase[first::3] == pytest.approx(start + 40 * PS * np.arange(36), abs=1 * PS)


# the sweep's stops lie on a 40 ps grid of phases from -0.2 to 3.88 ns, and an arrival reads in the middle of its
# step. with whole 40 ps stages and a 110 ps buffer every arrival lies 30 ps into a step and reads 10 ps early, so
# every bin reads true. tap 8's rising arrival at 4.11 ns reads at 0.1 ns, and bin 7 pairs across the wrap.

def test_known_bins(tmp_path):
    widths, lsb, dnl = figures_of(write_sweep(tmp_path, rise=560 * PS, fall=440 * PS))
    assert widths == pytest.approx(np.array([560, 440, 560, 440, 560, 440, 560]) * PS, abs=1 * PS)
    assert lsb == pytest.approx(508.571 * PS, abs=0.5 * PS)
    assert dnl == pytest.approx(0.1348, abs=1e-3)


def test_unequal_bins_other_order(tmp_path):
    widths, lsb, dnl = figures_of(write_sweep(tmp_path, rise=440 * PS, fall=560 * PS))
    assert widths == pytest.approx(np.array([440, 560, 440, 560, 440, 560, 440]) * PS, abs=1 * PS)
    assert lsb == pytest.approx(491.429 * PS, abs=0.5 * PS)
    assert dnl == pytest.approx(0.1395, abs=1e-3)


def test_known_code_bins(tmp_path):
    # the falling edge reaches tap 1 at 2.67 ns, 560 ps after the rising edge reaches tap 4, and tap 4 at 4.11 ns,
    # which reads at 0.1 ns
    codes, period = codes_of(write_sweep(tmp_path, rise=560 * PS, fall=440 * PS))
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert codes == pytest.approx(np.array([440, 560, 440, 560, 560, 440, 560, 440]) * PS, abs=1 * PS)
    assert tdc_post.code_dnl(codes, period) == pytest.approx(0.12, abs=1e-3)


def test_code_bins_other_order(tmp_path):
    codes, period = codes_of(write_sweep(tmp_path, rise=440 * PS, fall=560 * PS))
    assert codes == pytest.approx(np.array([560, 440, 560, 440, 440, 560, 440, 560]) * PS, abs=1 * PS)
    assert tdc_post.code_dnl(codes, period) == pytest.approx(0.12, abs=1e-3)


# with a 390 ps buffer tap 7 switches at 3.83 ns, where the sweep's first and last stops both read it. with a 350 ps
# buffer and 101 stops the sweep ends at the phase it began at, and tap 7 switches at 3.79 ns in its last step. with
# three sweeps, 104 stops leave sweeps of 35, 35 and 34 stops, the first and the third ending where the next begins,
# and tap 5 to the second sweep alone, and with a 390 ps buffer the second and the first sweep both read tap 7.

@pytest.mark.parametrize("buffer, schedule", [
    (390 * PS, {}),
    (350 * PS, {"stops": 101}),
    (110 * PS, {**THREE_SWEEPS, "stops": 104}),
    (390 * PS, THREE_SWEEPS),
], ids=["overlap", "end_meets_start", "three_sweeps_end_to_end", "three_sweeps_overlap"])
def test_bins_near_the_wrap(tmp_path, buffer, schedule):
    widths, lsb, dnl = figures_of(write_sweep(tmp_path, rise=560 * PS, fall=440 * PS, buffer=buffer, **schedule))
    assert widths == pytest.approx(np.array([560, 440, 560, 440, 560, 440, 560]) * PS, abs=1 * PS)


# three sweeps place an arrival in the middle of their 40 ps step. 2.68 ns is 67 steps, so they share one grid, and
# with whole 40 ps stages and a 110 ps buffer every arrival reads 10 ps early whichever sweep finds it. the first
# sweep covers phases from -0.2 to 1.2 ns, the third from 1.16 to 2.56 ns and the second from 2.48 to 3.88 ns. bins
# that run from one sweep into another read true like the rest.
# at 2.02 ns the odd stops' steps lie 20 ps from the even ones'. the even sweep (phases from -0.2 ns) then reads every
# arrival 10 ps early and the odd sweep (from 1.82 ns) 10 ps late. bin 3 runs from the even sweep into the odd one and
# reads 20 ps wide, and bin 7 runs from the odd sweep round to tap 8 at the start of the even one and reads 20 ps
# narrow, as do codes 3 and 0.

@pytest.mark.parametrize("schedule, rise, fall, sweeps, bins, codes", [
    (THREE_SWEEPS, 560, 440, 3, [560, 440, 560, 440, 560, 440, 560], [440, 560, 440, 560, 560, 440, 560, 440]),
    (THREE_SWEEPS, 440, 560, 3, [440, 560, 440, 560, 440, 560, 440], [560, 440, 560, 440, 440, 560, 440, 560]),
    (TWO_SWEEPS, 560, 440, 2, [560, 440, 580, 440, 560, 440, 540], [440, 560, 440, 580, 560, 440, 560, 420]),
], ids=["three_sweeps", "three_sweeps_other_order", "two_sweeps"])
def test_interleaved_sweeps(tmp_path, schedule, rise, fall, sweeps, bins, codes):
    waves = tdc_post.read_waves(write_sweep(tmp_path, rise=rise * PS, fall=fall * PS, **schedule))
    assert tdc_post.stop_phases(waves)[4] == sweeps
    assert tdc_post.bin_widths(waves) == pytest.approx(np.array(bins) * PS, abs=1 * PS)
    assert tdc_post.code_widths(waves)[0] == pytest.approx(np.array(codes) * PS, abs=1 * PS)


@pytest.mark.parametrize("stop_period, message", [
    (2.2e-9, "stops 2.200 ns apart never return near the same clock phase"),
    (2.5e-9, "no arrival"),
], ids=["never_returns", "never_steps"])
def test_unswept_stops_fail(tmp_path, stop_period, message):
    # 2.5 ns returns to the same phase after eight stops exactly, so that each of the eight sweeps stands still
    write_sweep(tmp_path, rise=560 * PS, fall=440 * PS, stop_period=stop_period)
    done = run(tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert "lsb_ps" not in done.stdout


def test_short_line_widens_codes_zero_and_four(tmp_path):
    # equal stages of 480 ps leave T/2 - 3 tau = 560 ps to codes 4 and 0, which the tap bins never see
    write_sweep(tmp_path, rise=480 * PS, fall=480 * PS)
    codes, period = codes_of(tmp_path / "tdc_taps.txt")
    assert codes == pytest.approx(np.array([560, 480, 480, 480, 560, 480, 480, 480]) * PS, abs=1 * PS)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert figures["lock_error_ps"] == "-160.0"
    assert figures["lsb_ps"] == "480.00"
    assert figures["tap_dnl_lsb"] == "0.0000"
    assert figures["code_dnl_lsb"] == "0.1200"
    assert figures["dnl_lsb"] == "0.1200"


@pytest.mark.parametrize("lone", [{(5, 61)}, {(1, 59)}], ids=["high_before_edge", "low_after_edge"])
def test_lone_sample_is_not_an_arrival(tmp_path, lone):
    # stop 61 reads tap 6 high at 2.24 ns, 0.99 ns before the rising edge reaches it, and stop 59 reads tap 2 low at
    # 2.16 ns, 1.01 ns after
    widths, lsb, dnl = figures_of(write_sweep(tmp_path, rise=520 * PS, fall=520 * PS, lone=lone))
    assert widths == pytest.approx(np.full(7, 520 * PS), abs=1 * PS)
    codes, period = codes_of(tmp_path / "tdc_taps.txt")
    assert codes == pytest.approx(np.array([440, 520, 520, 520, 440, 520, 520, 520]) * PS, abs=1 * PS)


def test_worst_bin_either_side():
    # wide bin last, then narrow bin last
    wide = np.array([500, 500, 450, 500, 500, 500, 650]) * PS
    narrow = np.array([600, 500, 500, 500, 500, 500, 350]) * PS
    assert tdc_post.figures(wide)[1] == pytest.approx(650 / (3600 / 7) - 1)
    assert tdc_post.figures(narrow)[1] == pytest.approx(1 - 350 / (3450 / 7))


def test_main_prints_figures(tmp_path):
    write_sweep(tmp_path, rise=560 * PS, fall=440 * PS)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert figures["lock_error_ps"] == "0.0"
    assert figures["lock_swing_ps"] == "0.0"
    bins = [figures[f"bin{k}_ps"] for k in range(1, 8)]
    codes = [figures[f"code{k}_ps"] for k in range(8)]
    assert bins == ["560.0", "440.0", "560.0", "440.0", "560.0", "440.0", "560.0"]
    assert codes == ["440.0", "560.0", "440.0", "560.0", "560.0", "440.0", "560.0", "440.0"]
    assert figures["lsb_ps"] == "508.57"
    assert figures["tap_dnl_lsb"] == "0.1348"
    assert figures["code_dnl_lsb"] == "0.1200"
    assert figures["dnl_lsb"] == "0.1348"


# graded stages, so that a swap of stages or of edges moves every value
UP = np.array([540, 545, 550, 555, 560, 565, 570, 575]) * PS
DOWN = np.array([420, 425, 430, 435, 440, 445, 450, 455]) * PS


@pytest.mark.parametrize("rise, fall", [(UP, DOWN), (DOWN, UP)], ids=["slow_pull_up", "slow_pull_down"])
def test_stage_delays_rising_and_falling(tmp_path, rise, fall):
    write_sweep(tmp_path, rise=rise, fall=fall)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    # a rising input makes a stage pull its output down
    assert [float(figures[f"stage{k}_rise_ps"]) for k in range(1, 9)] == pytest.approx(fall / PS, abs=0.05)
    assert [float(figures[f"stage{k}_fall_ps"]) for k in range(1, 9)] == pytest.approx(rise / PS, abs=0.05)
    assert figures["lock_error_ps"] == "-20.0"


@pytest.mark.parametrize("rise, offset", [(570 * PS, 40.0), (540 * PS, -80.0)], ids=["long", "short"])
def test_settled_swing_passes(tmp_path, rise, offset):
    window = check_window()

    def extra(k):
        # 300 ps short up to the check window, then 120 ps either side of the lock point on alternate cycles, out of
        # the quiet band so that the line must pass its mean, and 30 ps from the first stop on
        if k < window.start:
            return -300 * PS
        size = 120 * PS if k < FIRST_SWEPT else 30 * PS
        return size if k % 2 else -size

    write_sweep(tmp_path, rise=rise, fall=440 * PS, extra=extra)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    # the five cycles before the first stop take 120 ps off once over the window, and the sweep's 103 cycles, odd in
    # number, add 30 ps once
    assert float(figures["lock_error_ps"]) == pytest.approx(offset - 90 / len(window), abs=0.06)
    assert figures["lock_swing_ps"] == "240.0"
    assert figures["stage_swing_ps"] == "7.50"
    rising = [float(figures[f"stage{k}_rise_ps"]) for k in range(1, 9)]
    falling = [float(figures[f"stage{k}_fall_ps"]) for k in range(1, 9)]
    assert rising == pytest.approx(np.full(8, 440), abs=0.2)
    assert falling == pytest.approx(np.full(8, rise / PS), abs=0.2)
    assert "dnl_lsb" in figures


def test_line_still_approaching_fails(tmp_path):
    # 350 ps short at the start of the check window, closing to the period at its end, 175 ps either side of the
    # mean. the line passes its mean once, past the middle of the window
    window = check_window()
    write_sweep(tmp_path, rise=560 * PS, fall=440 * PS,
                extra=lambda k: -350 * PS * min(1, max(0, (window.stop - 1 - k) / (len(window) - 1))))
    done = run(tmp_path)
    assert done.returncode != 0
    assert "not settled: eight stages swing by 350 ps and pass their mean 1 times" in done.stderr
    assert "first at cycle 61 of 116" in done.stderr
    assert "lsb_ps" not in done.stdout


def test_slow_drift_within_quiet_band_passes(tmp_path):
    # 150 ps slower over the check window, 75 ps either side of the mean. from the first stop at cycle 15 to the
    # window's end the line slows by 150 ps * 110 / 115, 17.93 ps a stage
    window = check_window()
    write_sweep(tmp_path, rise=560 * PS, fall=440 * PS,
                extra=lambda k: 150 * PS * min(1, max(0, (k - window.start) / (len(window) - 1))))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert figures["lock_error_ps"] == "75.0"
    assert figures["lock_swing_ps"] == "150.0"
    assert figures["stage_swing_ps"] == "17.93"
    assert "dnl_lsb" in figures


@pytest.mark.parametrize("rise, fall", [(560 * PS, 515 * PS), (485 * PS, 440 * PS)], ids=["long", "short"])
def test_false_lock_fails(tmp_path, rise, fall):
    # eight stages 7.5% off the period
    write_sweep(tmp_path, rise=rise, fall=fall)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "not locked" in done.stderr
    assert "lsb_ps" not in done.stdout


@pytest.mark.parametrize("stops, message", [(40, "no arrival"), (3, "fewer than four stop edges")])
def test_short_sweep_fails(tmp_path, stops, message):
    with pytest.raises(ValueError, match=message):
        figures_of(write_sweep(tmp_path, rise=560 * PS, fall=440 * PS, stops=stops))


@pytest.mark.parametrize("name, message", [
    ("v(stop)", "stop swings only"),
    ("v(clk)", "fewer than three clock edges"),
    ("v(xdut.line)", "only 0 edges"),
    ("v(xdut.s_8)", "only 0 edges"),
    ("v(tap_q3)", "no arrival at tap 4"),
])
def test_dead_net_fails(tmp_path, name, message):
    stretch(write_sweep(tmp_path, rise=560 * PS, fall=440 * PS), name, 0.3)
    done = run(tmp_path)
    assert done.returncode != 0
    assert message in done.stderr


@pytest.mark.parametrize("name, garbled", [("v(tap_q3)", "v(tap_x3)"), ("v(xdut.s_4)", "v(xdut.s_9)")])
def test_garbled_header_fails(tmp_path, name, garbled):
    path = write_sweep(tmp_path, rise=560 * PS, fall=440 * PS)
    path.write_text(path.read_text().replace(name, garbled, 1))
    with pytest.raises(ValueError, match="columns"):
        tdc_post.read_waves(path)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "columns" in done.stderr


def test_truncated_file_fails(tmp_path):
    path = write_sweep(tmp_path, rise=560 * PS, fall=440 * PS)
    path.write_text("\n".join(path.read_text().split("\n")[:50]) + "\n1.0e-9 0.5\n")
    with pytest.raises(ValueError):
        tdc_post.read_waves(path)


def test_missing_file_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "tdc_taps.txt" in done.stderr
