"""Tests of the clipping and overload recovery figures."""

import numpy as np
import pytest

from plevo_meas.clip import (
    clipping_current,
    hold_ratio,
    is_monotonic,
    main,
    output_at,
    pulse_output,
    recovery_time,
    recovery_within,
    small_signal_transimpedance,
    veb_max,
)
from plevo_meas.wrdata import MeasurementError

# A hard limit at 0.6 V on 5 kOhm falls 1 dB short where 5 kOhm times the current is 0.6 V times 10^(1/20).
LIMIT_VOLTS = 0.6
LIMIT_CLIP = LIMIT_VOLTS * 10 ** (1 / 20) / 5e3


def limiter(current, transimpedance=5e3, limit=LIMIT_VOLTS, offset=0.003, reversal=None):
    """Output of a channel that clips hard and, beyond reversal amperes, swings to the wrong rail."""
    output = offset + np.clip(transimpedance * current, -limit, limit)
    if reversal is not None:
        output = np.where(np.abs(current) > reversal, offset - 1.8 * np.sign(current), output)
    return output


def sweep(stop, step):
    count = int(round(abs(stop / step))) + 1
    return np.linspace(0, stop, count)


def test_small_signal_slope_ignores_offset():
    current = sweep(640e-6, 5e-6)
    assert small_signal_transimpedance(current, limiter(current), 40e-6) == pytest.approx(5e3)


def test_small_signal_needs_three_points():
    current = sweep(640e-6, 50e-6)
    with pytest.raises(MeasurementError, match="three"):
        small_signal_transimpedance(current, limiter(current), 40e-6)


@pytest.mark.parametrize("stop", [640e-6, -640e-6])
def test_clipping_current_of_hard_limit(stop):
    current = sweep(stop, 5e-6)
    assert clipping_current(current, limiter(current), 5e3) == pytest.approx(LIMIT_CLIP, rel=2e-3)


def test_clipping_current_follows_the_given_slope():
    current = sweep(640e-6, 5e-6)
    assert clipping_current(current, limiter(current), 2.5e3) == pytest.approx(2 * LIMIT_CLIP, rel=2e-3)
    with pytest.raises(MeasurementError, match="first sweep step"):
        clipping_current(current, limiter(current), 10e3)


def test_reversed_output_is_not_taken_for_gain():
    """Past the reversal the output's size is close to linear again, which a magnitude would miss."""
    current = sweep(640e-6, 5e-6)
    output = limiter(current, limit=2.0, reversal=350e-6)
    assert clipping_current(current, output, 5e3) == pytest.approx(350e-6, abs=5e-6)


def test_no_clipping_in_sweep_fails():
    current = sweep(100e-6, 5e-6)
    with pytest.raises(MeasurementError, match="never falls"):
        clipping_current(current, limiter(current), 5e3)


def test_sweep_not_from_zero_fails():
    current = sweep(640e-6, 5e-6) + 5e-6
    with pytest.raises(MeasurementError, match="not at zero"):
        clipping_current(current, limiter(current), 5e3)


@pytest.mark.parametrize("stop", [640e-6, -640e-6])
def test_output_at_is_signed_with_the_input(stop):
    current = sweep(stop, 5e-6)
    sign = np.sign(stop)
    output = limiter(current, reversal=300e-6)
    assert output_at(current, output, 2 * LIMIT_CLIP) == pytest.approx(LIMIT_VOLTS + sign * 0.003)
    assert output_at(current, output, 400e-6) == pytest.approx(-1.8 + sign * 0.003)
    with pytest.raises(MeasurementError, match="beyond"):
        output_at(current, output, 700e-6)


@pytest.mark.parametrize("stop", [640e-6, -640e-6])
def test_monotonic(stop):
    current = sweep(stop, 5e-6)
    assert is_monotonic(current, limiter(current))
    assert not is_monotonic(current, limiter(current, reversal=300e-6))

    # a slow sag of 5 mV in steps under 1 mV, then a wobble of 0.5 mV
    sagging = limiter(current) - np.sign(stop) * np.where(np.abs(current) > 500e-6, 0.005 * (np.abs(current) - 500e-6) / 140e-6, 0)
    assert not is_monotonic(current, sagging)
    wobbling = limiter(current) - np.sign(stop) * 0.0005 * (np.arange(len(current)) % 2)
    assert is_monotonic(current, wobbling)


def test_veb_max_takes_the_lower_base():
    tail = np.array([0.4, 1.6, 0.4])
    high = np.array([1.1, 2.5, 1.1])
    low = np.array([1.1, -0.9, 1.1])
    assert veb_max(high, low, tail) == pytest.approx(2.5)
    assert veb_max(low, high, tail) == pytest.approx(2.5)
    assert veb_max(high, high, tail) == pytest.approx(-0.7)


def recovery(tau=0.3e-6, start=-1.9, final=0.2, base=40e-6, peak=480e-6, end=10e-6, stop=25e-6):
    """Half full scale, a pulse from 5 us to end, then an exponential return from start to final."""
    release = end + 10e-9
    time = np.concatenate([np.linspace(0, end, int(round(end / 10e-9)) + 1),
                           np.linspace(release, stop, int(round((stop - release) / 10e-9)) + 1)])
    current = np.interp(time, [0, 1e-6, 5e-6, 5.01e-6, end, release], [0, base, base, peak, peak, base])
    after = np.clip(time - release, 0, None)
    output = np.where(time < release, start, final + (start - final) * np.exp(-after / tau))
    return time, current, output


def test_recovery_of_known_decay():
    time, current, output = recovery()
    expected = 0.3e-6 * np.log(2.1 / 0.002)
    assert recovery_time(time, current, output) == pytest.approx(expected, rel=1e-2)


def test_recovery_from_above():
    time, current, output = recovery(tau=0.6e-6, start=1.7)
    expected = 0.6e-6 * np.log(1.5 / 0.002)
    assert recovery_time(time, current, output) == pytest.approx(expected, rel=1e-2)


def test_pulse_output_is_taken_at_the_top():
    time, current, output = recovery(start=-1.9)
    output = np.where(time < 9e-6, 1.5, output)
    assert pulse_output(current, output) == pytest.approx(-1.9)
    with pytest.raises(MeasurementError, match="no overload pulse"):
        pulse_output(np.full_like(time, 40e-6), output)


def test_recovery_without_pulse_fails():
    time, _, output = recovery()
    with pytest.raises(MeasurementError, match="no overload pulse"):
        recovery_time(time, np.full_like(time, 40e-6), output)


def test_recovery_too_late_fails():
    time, current, output = recovery(tau=3e-6)
    with pytest.raises(MeasurementError, match="band"):
        recovery_time(time, current, output)


def folding(current, dips, offset=0.003):
    """Low range, flat at 0.45 V beyond full scale, with each (where, least) dip a triangle 40 uA wide."""
    magnitude = np.abs(current)
    change = np.minimum(5e3 * magnitude, 0.45)
    for where, least in dips:
        change = change - (0.45 - least) * np.clip(1 - np.abs(magnitude - where) / 20e-6, 0, None)
    return offset + np.sign(current) * change


@pytest.mark.parametrize("stop", [640e-6, -640e-6])
def test_hold_of_known_dip(stop):
    current = sweep(stop, 5e-6)
    assert hold_ratio(current, folding(current, [(300e-6, 0.18)]), 80e-6) == pytest.approx(0.18 / 0.4)


@pytest.mark.parametrize("dips", [[(200e-6, 0.3), (500e-6, 0.2)], [(200e-6, 0.2), (500e-6, 0.3)]])
def test_hold_takes_the_deeper_dip(dips):
    current = sweep(640e-6, 5e-6)
    assert hold_ratio(current, folding(current, dips), 80e-6) == pytest.approx(0.2 / 0.4)


def test_hold_reads_a_reversed_output_as_negative():
    current = sweep(640e-6, 5e-6)
    output = limiter(current, limit=0.45, reversal=550e-6)
    assert hold_ratio(current, output, 80e-6) == pytest.approx(-1.8 / 0.4)


def test_hold_window_ends_at_eight_times_full_scale():
    """High range on a 3 uA grid: the top, 64 uA, counts between sweep points, and a dip from 69 uA does not."""
    current = sweep(120e-6, 3e-6)
    falling = np.where(current <= 9e-6, 50e3 * current, 0.45 - 2e3 * (current - 9e-6))
    assert hold_ratio(current, 0.003 + falling, 8e-6) == pytest.approx((0.45 - 2e3 * 55e-6) / 0.4)
    beyond = np.minimum(50e3 * current, 0.45) - np.where(current >= 69e-6, 0.4, 0)
    assert hold_ratio(current, 0.003 + beyond, 8e-6) == pytest.approx(1.0)


def test_hold_fails_without_a_usable_sweep():
    current = sweep(600e-6, 5e-6)
    with pytest.raises(MeasurementError, match="short of"):
        hold_ratio(current, limiter(current), 80e-6)
    current = sweep(640e-6, 5e-6)
    with pytest.raises(MeasurementError, match="at full scale"):
        hold_ratio(current, 0.003 - limiter(current, offset=0), 80e-6)
    with pytest.raises(MeasurementError, match="not at zero"):
        hold_ratio(current + 5e-6, limiter(current), 80e-6)


def long_pulse(**arguments):
    """Half full scale, 8 times full scale from 5 to 35 us, then the run to 55 us."""
    return recovery(base=40e-6, peak=640e-6, end=35e-6, stop=55e-6, **arguments)


def test_recovery_within_a_fixed_band():
    """The band is 4 mV on a 0.2 V final output, twice the 1 % band of recovery_time."""
    time, current, output = long_pulse()
    assert recovery_within(time, current, output, 0.004) == pytest.approx(0.3e-6 * np.log(2.1 / 0.004), rel=1e-3)
    assert recovery_within(time, current, output, 0.008) == pytest.approx(0.3e-6 * np.log(2.1 / 0.008), rel=1e-3)


@pytest.mark.parametrize("start, final", [(1.7, -0.2), (-1.7, 0.6)])
def test_recovery_within_either_sign(start, final):
    time, current, output = long_pulse(tau=0.6e-6, start=start, final=final)
    expected = 0.6e-6 * np.log(abs(start - final) / 0.004)
    assert recovery_within(time, current, output, 0.004) == pytest.approx(expected, rel=1e-3)


def test_recovery_within_waits_for_a_late_excursion():
    time, current, output = long_pulse()
    late = output + np.where((time > 40e-6) & (time < 41e-6), 0.01, 0)
    assert recovery_within(time, current, late, 0.004) == pytest.approx(41e-6 - 35.01e-6, abs=20e-9)
    small = output + np.where((time > 40e-6) & (time < 41e-6), 0.003, 0)
    assert recovery_within(time, current, small, 0.004) == pytest.approx(0.3e-6 * np.log(2.1 / 0.004), rel=1e-3)


def test_recovery_within_fails_without_a_result():
    time, current, output = long_pulse()
    with pytest.raises(MeasurementError, match="no overload pulse"):
        recovery_within(time, np.full_like(time, 40e-6), output, 0.004)
    with pytest.raises(MeasurementError, match="holds the band"):
        recovery_within(*long_pulse(tau=3e-6), 0.004)
    with pytest.raises(MeasurementError, match="can't be held"):
        recovery_within(time, current, output, 0)


def sweep_file(path, stop, step, limit, collector_peak=1.0, veb_peak=1.0):
    current = sweep(stop, step)
    transimpedance = 50e3 if abs(stop) < 200e-6 else 5e3
    output = limiter(current, transimpedance=transimpedance, limit=limit, reversal=0.9 * abs(stop))
    tail = np.full_like(current, 0.4)
    first = np.where(np.arange(len(current)) == 7, 0.4 + collector_peak, 1.0)
    second = np.full_like(current, 1.0)
    inputs = np.full_like(current, 1.1)
    low_base = np.where(np.arange(len(current)) == 9, 0.4 - veb_peak, 1.1)
    np.savetxt(path, np.column_stack([current, output, first, second, tail, inputs, low_base]))


def recovery_file(path, base, peak, final, collector_peak=1.0, veb_peak=1.0):
    time, current, output = recovery(final=final, base=base, peak=peak)
    tail = np.full_like(time, 0.4)
    first = np.where(np.arange(len(time)) == 1200, 0.4 + collector_peak, 1.0)
    inputs = np.full_like(time, 1.1)
    low_base = np.where(np.arange(len(time)) == 1300, 0.4 - veb_peak, 1.1)
    np.savetxt(path, np.column_stack([time, current, output, first, np.full_like(time, 1.0), tail, low_base, inputs]))


def overload_file(path, base, peak, final, collector_peak=1.0):
    time, current, output = recovery(final=final, base=base, peak=peak, end=35e-6, stop=55e-6)
    tail = np.full_like(time, 0.4)
    second = np.where(np.arange(len(time)) == 3600, 0.4 + collector_peak, 1.0)
    np.savetxt(path, np.column_stack([time, current, output, np.full_like(time, 1.0), second, tail]))


def bench_files(folder, high_limit=1.2, high_final=0.2, vces=(1.0, 1.0), vebs=(1.0, 1.0), overload_vce=1.0,
                overload_peak=64e-6, overload_final=0.2):
    sweep_file(folder / "clip_high.txt", 120e-6, 2e-6, high_limit, vces[0], vebs[0])
    recovery_file(folder / "clip_recovery_high.txt", 4e-6, 96e-6, high_final, vces[1], vebs[1])
    overload_file(folder / "clip_overload_high.txt", 4e-6, overload_peak, overload_final, overload_vce)
    sweep_file(folder / "clip_low.txt", 640e-6, 5e-6, 0.7)
    recovery_file(folder / "clip_recovery_low.txt", 40e-6, 480e-6, 0.2)
    overload_file(folder / "clip_overload_low.txt", 40e-6, 640e-6, 0.2)


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_bench_figures(tmp_path, monkeypatch, capsys):
    bench_files(tmp_path)
    printed = run_main(tmp_path, monkeypatch, capsys)
    clip_high = 1.2 * 10 ** (1 / 20) / 50e3
    clip_low = 0.7 * 10 ** (1 / 20) / 5e3
    assert printed["clip_high_ua"] == pytest.approx(clip_high * 1e6, rel=1e-2)
    assert printed["clip_high_fs"] == pytest.approx(clip_high / 8e-6, rel=1e-2)
    assert printed["clip_low_ua"] == pytest.approx(clip_low * 1e6, rel=1e-2)
    assert printed["clip_low_fs"] == pytest.approx(clip_low / 80e-6, rel=1e-2)
    assert printed["vod_twice_high"] == pytest.approx(1.203, rel=1e-3)
    assert printed["vod_twice_low"] == pytest.approx(0.703, rel=1e-3)
    assert printed["monotonic_high"] == 0
    assert printed["overdrive_high"] == pytest.approx(96e-6 / clip_high, rel=1e-2)
    assert printed["overdrive_low"] == pytest.approx(480e-6 / clip_low, rel=1e-2)
    assert printed["recovery_low_us"] == pytest.approx(0.3 * np.log(2.1 / 0.002), rel=1e-2)
    assert printed["vod_pulse_low"] == pytest.approx(-1.9)
    assert printed["hold_high"] == pytest.approx(1.0)
    assert printed["hold_low"] == pytest.approx(-1.8 / 0.4)
    assert printed["recover_high_us"] == pytest.approx(0.3 * np.log(2.1 / 0.004), rel=1e-3)
    assert printed["recover_low_us"] == pytest.approx(0.3 * np.log(2.1 / 0.004), rel=1e-3)


@pytest.mark.parametrize("kind, values, largest", [("vce", (1.3, 0.9), 1.3), ("vce", (0.9, 1.3), 1.3),
                                                    ("veb", (2.7, 1.9), 2.7), ("veb", (1.9, 2.7), 2.7)])
def test_bench_takes_the_largest_voltage(tmp_path, monkeypatch, capsys, kind, values, largest):
    bench_files(tmp_path, **{f"{kind}s": values})
    printed = run_main(tmp_path, monkeypatch, capsys)
    assert printed[f"{kind}_max_high"] == pytest.approx(largest)
    assert printed[f"{kind}_max_low"] == pytest.approx(1.0)


@pytest.mark.parametrize("vces, overload_vce", [((1.4, 1.1), 0.9), ((1.1, 1.4), 0.9), ((0.9, 1.1), 1.4),
                                                 ((1.1, 0.9), 1.4), ((1.4, 0.9), 1.1), ((0.9, 1.4), 1.1)])
def test_overload_vce_takes_the_largest_of_three_runs(tmp_path, monkeypatch, capsys, vces, overload_vce):
    bench_files(tmp_path, vces=vces, overload_vce=overload_vce)
    printed = run_main(tmp_path, monkeypatch, capsys)
    assert printed["vce_over_high"] == pytest.approx(1.4)
    assert printed["vce_max_high"] == pytest.approx(max(vces))
    assert printed["vce_over_low"] == pytest.approx(1.0)


@pytest.mark.parametrize("change, message", [({"overload_peak": 96e-6}, "peaks at"),
                                             ({"overload_final": -0.2}, "after the long pulse")])
def test_bench_with_wrong_long_pulse_fails(tmp_path, monkeypatch, capsys, change, message):
    bench_files(tmp_path, **change)
    with pytest.raises(MeasurementError, match=message):
        run_main(tmp_path, monkeypatch, capsys)


def test_bench_with_wrong_final_value_fails(tmp_path, monkeypatch, capsys):
    bench_files(tmp_path, high_final=-0.2)
    with pytest.raises(MeasurementError, match="final output"):
        run_main(tmp_path, monkeypatch, capsys)


def test_bench_with_false_state_fails(tmp_path, monkeypatch, capsys):
    """A sweep whose output starts the wrong way, as from a false operating point."""
    bench_files(tmp_path)
    path = tmp_path / "clip_low.txt"
    table = np.loadtxt(path)
    table[1, 1] = -0.38
    np.savetxt(path, table)
    with pytest.raises(MeasurementError, match="small-signal"):
        run_main(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("name", ["clip_low.txt", "clip_overload_high.txt", "clip_overload_low.txt"])
def test_bench_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    bench_files(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        run_main(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("name", ["clip_recovery_high.txt", "clip_overload_low.txt"])
def test_bench_garbled_file_fails(tmp_path, monkeypatch, capsys, name):
    bench_files(tmp_path)
    path = tmp_path / name
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasurementError, match="unreadable"):
        run_main(tmp_path, monkeypatch, capsys)


def test_bench_with_a_column_missing_fails(tmp_path, monkeypatch, capsys):
    bench_files(tmp_path)
    path = tmp_path / "clip_overload_high.txt"
    np.savetxt(path, np.loadtxt(path)[:, :-1])
    with pytest.raises(MeasurementError, match="columns"):
        run_main(tmp_path, monkeypatch, capsys)
