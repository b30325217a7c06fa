import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write(folder, name, columns):
    names = list(columns)
    rows = zip(*(columns[key] for key in names))
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def garble(folder, name):
    with open(os.path.join(CASES, "garbled_wrdata.txt")) as source, open(os.path.join(folder, name), "w") as handle:
        handle.write(source.read())


def grid(end, step=1e-8):
    return [index * step for index in range(int(round(end / step)) + 1)]


def spike_train(time, period, first, width=1e-6, supply=1.8):
    """spike high for width after each first + k * period"""
    return [supply if t >= first and (t - first) % period < width else 0.0 for t in time]


# primitives

def test_crossings_tell_rise_from_fall():
    time = [0, 1, 2, 3, 4]
    values = [0, 2, 0, 2, 0]
    assert measure.crossings(time, values, 1, "rise") == [0.5, 2.5]
    assert measure.crossings(time, values, 1, "fall") == [1.5, 3.5]


def test_integral_of_a_known_ramp():
    time = grid(1e-6)
    values = [t * 1e6 for t in time]
    assert measure.integral(time, values, 0, 1e-6) == pytest.approx(0.5e-6, rel=1e-6)


# threshold

def threshold_trace(folder, crossing, supply=1.8, name="threshold.txt"):
    time = grid(12e-6)
    mem = [0.25 + 62.5e3 * t for t in time]
    out = [supply if t >= crossing else 0.0 for t in time]
    write(folder, name, {"time": time, "v(vdd)": [supply] * len(time), "v(mem)": mem,
                         "v(vthr)": [0.7] * len(time), "v(xn.cmp_out)": out})


def test_threshold_offset_known_answer_and_sign(tmp_path):
    # mem passes 0.7 V at 7.2 us; 0.32 us later it is 20 mV above
    threshold_trace(tmp_path, 7.52e-6)
    assert measure.bench_threshold(tmp_path)["offset_mv"] == pytest.approx(20, abs=0.5)
    threshold_trace(tmp_path, 6.88e-6)
    assert measure.bench_threshold(tmp_path)["offset_mv"] == pytest.approx(-20, abs=0.5)


def test_threshold_takes_the_first_rising_crossing(tmp_path):
    threshold_trace(tmp_path, 7.52e-6)
    path = os.path.join(tmp_path, "threshold.txt")
    trace = measure.load(path)
    # a falling edge at 9 us and a second rising one at 10 us, where mem is far higher
    out = [1.8 if 7.52e-6 <= t < 9e-6 or t >= 10e-6 else 0.0 for t in trace.time]
    write(tmp_path, "threshold.txt", {"time": trace.time, "v(vdd)": trace["v(vdd)"], "v(mem)": trace["v(mem)"],
                                      "v(vthr)": trace["v(vthr)"], "v(xn.cmp_out)": out})
    assert measure.bench_threshold(tmp_path)["offset_mv"] == pytest.approx(20, abs=0.5)


def test_threshold_without_a_crossing_fails(tmp_path):
    threshold_trace(tmp_path, 20e-6)
    with pytest.raises(measure.MeasurementError):
        measure.bench_threshold(tmp_path)


# supply shift

def test_supply_shift_known_answer(tmp_path):
    threshold_trace(tmp_path, 7.52e-6, 1.62, "supply_1.txt")
    threshold_trace(tmp_path, 7.60e-6, 1.98, "supply_2.txt")
    threshold_trace(tmp_path, 7.52e-6, 1.62, "supply_3.txt")
    assert measure.bench_supply(tmp_path)["shift_mv"] == pytest.approx(5, abs=0.2)


def test_supply_shift_sign_follows_the_order(tmp_path):
    threshold_trace(tmp_path, 7.60e-6, 1.62, "supply_1.txt")
    threshold_trace(tmp_path, 7.52e-6, 1.98, "supply_2.txt")
    threshold_trace(tmp_path, 7.60e-6, 1.62, "supply_3.txt")
    assert measure.bench_supply(tmp_path)["shift_mv"] == pytest.approx(-5, abs=0.2)


def test_supply_run_at_the_wrong_supply_fails(tmp_path):
    threshold_trace(tmp_path, 7.52e-6, 1.62, "supply_1.txt")
    threshold_trace(tmp_path, 7.60e-6, 1.62, "supply_2.txt")
    threshold_trace(tmp_path, 7.52e-6, 1.62, "supply_3.txt")
    with pytest.raises(measure.MeasurementError):
        measure.bench_supply(tmp_path)


def test_supply_repeat_that_moves_fails(tmp_path):
    threshold_trace(tmp_path, 7.52e-6, 1.62, "supply_1.txt")
    threshold_trace(tmp_path, 7.60e-6, 1.98, "supply_2.txt")
    threshold_trace(tmp_path, 7.56e-6, 1.62, "supply_3.txt")
    with pytest.raises(measure.MeasurementError):
        measure.bench_supply(tmp_path)


# power

def test_power_and_peak_known_answer(tmp_path):
    time = grid(100e-6, 2e-8)
    spike = spike_train(time, 10e-6, 5e-6)
    # 200 nA steady with a 1 us pulse of 1 uA at every spike
    current = [-(1e-6 if s > 0 else 200e-9) for s in spike]
    write(tmp_path, "power.txt", {"time": time, "v(vdd)": [1.8] * len(time), "v(spike)": spike, "i(vdd)": current})
    figures = measure.bench_power(tmp_path)
    assert figures["peak_ua"] == pytest.approx(1.0, rel=1e-3)
    # one tenth of the time at 1 uA
    assert figures["average_uw"] == pytest.approx(1.8 * 0.28, rel=1e-2)


def test_peak_current_takes_the_larger_peak_in_either_order(tmp_path):
    time = grid(100e-6, 2e-8)
    spike = spike_train(time, 10e-6, 5e-6)
    for first, second in ((1.3e-6, 0.9e-6), (0.9e-6, 1.3e-6)):
        current = [-200e-9] * len(time)
        for moment, peak in ((25.5e-6, first), (45.5e-6, second)):
            index = min(range(len(time)), key=lambda i: abs(time[i] - moment))
            current[index] = -peak
        write(tmp_path, "power.txt", {"time": time, "v(vdd)": [1.8] * len(time), "v(spike)": spike, "i(vdd)": current})
        assert measure.bench_power(tmp_path)["peak_ua"] == pytest.approx(1.3, rel=1e-6)


def test_power_with_too_few_spikes_fails(tmp_path):
    time = grid(100e-6, 2e-8)
    spike = spike_train(time, 30e-6, 5e-6)
    write(tmp_path, "power.txt", {"time": time, "v(vdd)": [1.8] * len(time), "v(spike)": spike,
                                  "i(vdd)": [-1e-7] * len(time)})
    with pytest.raises(measure.MeasurementError):
        measure.bench_power(tmp_path)


# reset sweep

def test_smallest_fall_picks_the_worst_in_either_order():
    intervals = {40: 21.3, 60: 14.1, 80: 12.3, 120: 11.3}
    expected = (12.3 - 11.3) / 12.3 * 100
    assert measure.smallest_fall_pct(intervals) == pytest.approx(expected)
    reordered = dict(reversed(list(intervals.items())))
    assert measure.smallest_fall_pct(reordered) == pytest.approx(expected)
    worst_first = {40: 21.3, 60: 21.0, 80: 12.3, 120: 11.3}
    assert measure.smallest_fall_pct(worst_first) == pytest.approx(0.3 / 21.3 * 100)


def test_interval_that_rises_with_reset_is_negative():
    assert measure.smallest_fall_pct({40: 20.0, 60: 14.0, 80: 12.0, 120: 12.6}) == pytest.approx(-5)


def cycle_columns(time, period, first, ton=0.5e-6, toff=0.3e-6, high=5e-6, dips=(), raised=(), supply=1.8):
    """Firing neuron: fire and spike rise at first + k * period and stay high for high; mem is above
    vthr from ton before each rise to toff before each fall, and over each (start, end) raised, and
    dips to each (time, level) given"""
    fire, mem = [], []
    for t in time:
        k = math.floor((t - first + ton) / period) if t >= first - ton else -1
        rise = first + k * period
        firing = k >= 0 and rise <= t < rise + high
        above = k >= 0 and rise - ton <= t < rise + high - toff
        fire.append(supply if firing else 0.0)
        mem.append(0.8 if above or any(start <= t < end for start, end in raised) else 0.6)
    for moment, level in dips:
        index = min(range(len(time)), key=lambda i: abs(time[i] - moment))
        mem[index] = level
    return {"time": time, "v(vdd)": [supply] * len(time), "v(mem)": mem, "v(vthr)": [0.7] * len(time),
            "v(spike)": fire, "v(xn.fire)": fire}


def write_sweep(folder, dips_at_60=(), raised_at_60=(), toffs=(0.9e-6, 0.3e-6, 0.3e-6, 0.2e-6)):
    time = grid(80e-6, 1e-8)
    for sink, period, toff in zip((40, 60, 80, 120), (20e-6, 14e-6, 12e-6, 11e-6), toffs):
        dips, raised = (dips_at_60, raised_at_60) if sink == 60 else ((), ())
        write(folder, f"reset_{sink}.txt", cycle_columns(time, period, 2e-6, toff=toff, dips=dips, raised=raised))


def test_reset_sweep_known_answer(tmp_path):
    write_sweep(tmp_path, dips_at_60=((23e-6, 0.26),))
    figures = measure.bench_reset_sweep(tmp_path)
    assert figures["interval_40_us"] == pytest.approx(20, rel=1e-3)
    assert figures["interval_120_us"] == pytest.approx(11, rel=1e-3)
    assert figures["mem_min_60_v"] == pytest.approx(0.26, abs=1e-6)
    assert figures["min_drop_pct"] == pytest.approx(1 / 12 * 100, rel=1e-3)
    assert figures["ton_60_us"] == pytest.approx(0.5, abs=0.02)
    assert figures["toff_60_us"] == pytest.approx(0.3, abs=0.02)
    assert figures["toff_us"] == pytest.approx(0.9, abs=0.02)
    assert figures["toff_120_us"] == pytest.approx(0.2, abs=0.02)


def test_membrane_minimum_takes_the_deeper_dip_in_either_order(tmp_path):
    for dips in (((23e-6, 0.26), (37e-6, 0.21)), ((23e-6, 0.21), (37e-6, 0.26))):
        write_sweep(tmp_path, dips_at_60=dips)
        figures = measure.bench_reset_sweep(tmp_path)
        assert figures["mem_min_60_v"] == pytest.approx(0.21, abs=1e-6)
        assert figures["mem_min_v"] == pytest.approx(0.21, abs=1e-6)


def test_decision_delays_tell_the_edges_apart(tmp_path):
    time = grid(40e-6, 1e-8)
    columns = cycle_columns(time, 14e-6, 2e-6, ton=0.6e-6, toff=0.2e-6)
    write(tmp_path, "cycle.txt", columns)
    trace = measure.load(os.path.join(tmp_path, "cycle.txt"))
    delays = measure.decision_delays(trace, 0, 40e-6)
    assert delays["ton"] == pytest.approx([0.6e-6] * 3, abs=2e-8)
    assert delays["toff"] == pytest.approx([0.2e-6] * 3, abs=2e-8)


def test_decision_delays_take_the_slowest_spike_in_either_order(tmp_path):
    # at 60 nA fire rises at 2, 16, 30 and 44 us; mem passes vthr 0.8 us before the second or the
    # fourth rise and 0.5 us before the others
    for window in ((15.2e-6, 15.5e-6), (43.2e-6, 43.5e-6)):
        write_sweep(tmp_path, raised_at_60=(window,))
        figures = measure.bench_reset_sweep(tmp_path)
        assert figures["ton_60_us"] == pytest.approx(0.8, abs=0.02)
        assert figures["ton_40_us"] == pytest.approx(0.5, abs=0.02)
        assert figures["ton_us"] == pytest.approx(0.8, abs=0.02)


def test_decision_delays_take_the_slowest_reset_in_either_order(tmp_path):
    write_sweep(tmp_path, toffs=(0.2e-6, 0.3e-6, 0.3e-6, 0.9e-6))
    figures = measure.bench_reset_sweep(tmp_path)
    assert figures["toff_40_us"] == pytest.approx(0.2, abs=0.02)
    assert figures["toff_us"] == pytest.approx(0.9, abs=0.02)


def test_decision_delays_fail_without_a_following_edge_or_a_spike(tmp_path):
    time = grid(40e-6, 1e-8)
    columns = cycle_columns(time, 14e-6, 2e-6)
    # fire falls at 20 us, before mem falls through vthr at 20.7 us, and never rises again
    columns["v(xn.fire)"] = [value if t < 20e-6 else 0.0 for t, value in zip(time, columns["v(xn.fire)"])]
    write(tmp_path, "cycle.txt", columns)
    trace = measure.load(os.path.join(tmp_path, "cycle.txt"))
    with pytest.raises(measure.MeasurementError, match="never follows"):
        measure.decision_delays(trace, 0, 40e-6)
    with pytest.raises(measure.MeasurementError, match="no spike"):
        measure.decision_delays(trace, 8e-6, 14e-6)


def test_reset_sweep_with_a_missing_reset_fails(tmp_path):
    write_sweep(tmp_path)
    os.remove(os.path.join(tmp_path, "reset_80.txt"))
    assert measure.main(["reset_sweep", "--folder", str(tmp_path)]) == 1


def test_reset_sweep_with_a_garbled_file_fails(tmp_path):
    write_sweep(tmp_path)
    garble(tmp_path, "reset_120.txt")
    assert measure.main(["reset_sweep", "--folder", str(tmp_path)]) == 1


# step

def test_step_counts_silence_and_latency(tmp_path):
    time = grid(125e-6, 2e-8)
    current = [2e-9 if t < 100e-6 else 30e-9 for t in time]
    spike = [1.8 if 50e-6 <= t < 51e-6 or 112e-6 <= t < 113e-6 else 0.0 for t in time]
    write(tmp_path, "step.txt", {"time": time, "v(vdd)": [1.8] * len(time), "v(spike)": spike,
                                 "@isyn[current]": current})
    figures = measure.bench_step(tmp_path)
    assert figures["silent_spikes"] == 1
    assert figures["latency_us"] == pytest.approx(12, abs=0.05)


def test_step_without_its_file_fails(tmp_path):
    assert measure.main(["step", "--folder", str(tmp_path)]) == 1


def test_step_with_a_garbled_file_fails(tmp_path):
    garble(tmp_path, "step.txt")
    assert measure.main(["step", "--folder", str(tmp_path)]) == 1


def test_step_without_the_input_vector_fails(tmp_path):
    time = grid(125e-6, 2e-8)
    write(tmp_path, "step.txt", {"time": time, "v(vdd)": [1.8] * len(time), "v(spike)": [0.0] * len(time)})
    assert measure.main(["step", "--folder", str(tmp_path)]) == 1


# kick

def kick_trace(folder, step, supply=1.8, name="neuron.txt", falling_ns=5.0):
    """fire high from 10 us to 20 us; mem ramps up at 62.5 mV/us, down at 87.5 mV/us while fire
    is high, and falls by step with the falling edge of fire"""
    time = grid(40e-6, 1e-9 if falling_ns < 50 else 1e-8)
    rise, fall = 10e-6, 20e-6
    edge = falling_ns * 1e-9
    fire, mem = [], []
    for t in time:
        if t < rise:
            fire.append(0.0)
            mem.append(0.2 + 62.5e3 * t)
        elif t < fall:
            fire.append(supply)
            mem.append(0.2 + 62.5e3 * rise + 0.45 - 87.5e3 * (t - rise))
        else:
            share = min(1.0, (t - fall) / edge)
            fire.append(supply * (1 - share))
            mem.append(0.2 + 62.5e3 * rise + 0.45 - 87.5e3 * (fall - rise) - step * share
                       + 62.5e3 * (t - fall))
    write(folder, name, {"time": time, "v(vdd)": [supply] * len(time), "v(mem)": mem,
                         "v(spike)": spike_train(time, 14e-6, 6e-6), "v(xn.fire)": fire})


def test_kick_known_answer_at_the_falling_edge(tmp_path):
    for step, share in ((0.45, 0.25), (0.9, 0.5)):
        kick_trace(tmp_path, step)
        trace = measure.load(os.path.join(tmp_path, "neuron.txt"))
        # read from the edge middle at 2.5 ns to 20 ns later, while the ramps move on both sides
        drift = (87.5e3 * 2.5e-9 + 62.5e3 * 22.5e-9) / 1.8
        assert measure.kick_share(trace, edge=1) == pytest.approx(share - drift, abs=1e-4)


def test_kick_is_a_step_down_and_not_the_rising_step(tmp_path):
    kick_trace(tmp_path, -0.45)
    trace = measure.load(os.path.join(tmp_path, "neuron.txt"))
    assert measure.kick_share(trace, edge=1) < 0


def test_kick_needs_its_fire_edge(tmp_path):
    kick_trace(tmp_path, 0.45)
    trace = measure.load(os.path.join(tmp_path, "neuron.txt"))
    with pytest.raises(measure.MeasurementError):
        measure.kick_share(trace, edge=2)


def test_kick_on_a_slow_falling_edge_fails(tmp_path):
    kick_trace(tmp_path, 0.45, falling_ns=200)
    trace = measure.load(os.path.join(tmp_path, "neuron.txt"))
    with pytest.raises(measure.MeasurementError):
        measure.kick_share(trace, edge=1)


def rising_trace(folder, step, supply=1.8):
    """fire rises over 0.4 us at 20 us and mem steps up with it, no reset"""
    time = grid(40e-6)
    edge = 20e-6
    fire = [0.0 if t < edge - 0.2e-6 else supply if t > edge + 0.2e-6 else supply * (t - edge + 0.2e-6) / 0.4e-6
            for t in time]
    mem = [0.2 + 25e3 * t + step * min(1.0, max(0.0, (t - edge + 0.2e-6) / 0.4e-6)) for t in time]
    write(folder, "neuron_no_reset.txt", {"time": time, "v(vdd)": [supply] * len(time), "v(mem)": mem,
                                          "v(spike)": [0.0] * len(time), "v(xn.fire)": fire})


def test_rising_kick_known_answer(tmp_path):
    rising_trace(tmp_path, 0.45)
    trace = measure.load(os.path.join(tmp_path, "neuron_no_reset.txt"))
    assert measure.rising_kick_share(trace) == pytest.approx(0.25, abs=1e-4)
    rising_trace(tmp_path, 0.9)
    trace = measure.load(os.path.join(tmp_path, "neuron_no_reset.txt"))
    assert measure.rising_kick_share(trace) == pytest.approx(0.5, abs=1e-4)


def neuron_trace(folder, step=0.45):
    """spikes every 14 us from 6 us with fire high for 5 us; mem falls from 1.15 V to 0.7 V while fire
    is high, steps down by step with the falling edge and ramps back to 0.7 V"""
    time = grid(100e-6, 1e-8)
    spike = spike_train(time, 14e-6, 6e-6)
    fire = []
    mem = []
    for t in time:
        phase = (t - 6e-6) % 14e-6 if t >= 6e-6 else None
        high = phase is not None and phase < 5e-6
        fire.append(1.8 if high else 0.0)
        if phase is None:
            mem.append(0.25 + 0.075e6 * t)
        elif high:
            mem.append(1.15 - 0.09e6 * phase)
        else:
            mem.append(0.7 - step + step / 9e-6 * (phase - 5e-6))
    write(folder, "neuron.txt", {"time": time, "v(vdd)": [1.8] * len(time), "v(mem)": mem,
                                 "v(spike)": spike, "v(xn.fire)": fire})


def test_neuron_known_answer(tmp_path):
    neuron_trace(tmp_path)
    rising_trace(tmp_path, 0.45)
    figures = measure.bench_neuron(tmp_path)
    # spikes at 6, 20, 34, 48, 62, 76 and 90 us
    assert figures["spikes"] == 7
    assert figures["interval_us"] == pytest.approx(14, rel=1e-3)
    assert figures["kick_share_without_reset"] == pytest.approx(0.25, abs=1e-3)


def test_kick_disagreement_is_the_falling_kick_less_the_rising_one(tmp_path):
    for falling, rising, disagreement in ((0.45, 0.36, 0.05), (0.36, 0.45, -0.05)):
        neuron_trace(tmp_path, falling)
        rising_trace(tmp_path, rising)
        figures = measure.bench_neuron(tmp_path)
        assert figures["kick_share"] == pytest.approx(falling / 1.8, abs=1e-3)
        assert figures["kick_disagreement"] == pytest.approx(disagreement, abs=1e-3)


def test_rising_kick_of_a_negative_step_is_negative(tmp_path):
    rising_trace(tmp_path, -0.45)
    trace = measure.load(os.path.join(tmp_path, "neuron_no_reset.txt"))
    assert measure.rising_kick_share(trace) == pytest.approx(-0.25, abs=1e-4)


def test_rising_kick_without_a_rising_edge_fails(tmp_path):
    time = grid(40e-6)
    write(tmp_path, "neuron_no_reset.txt", {"time": time, "v(vdd)": [1.8] * len(time),
                                            "v(mem)": [0.2 + 25e3 * t for t in time],
                                            "v(spike)": [0.0] * len(time), "v(xn.fire)": [0.0] * len(time)})
    trace = measure.load(os.path.join(tmp_path, "neuron_no_reset.txt"))
    with pytest.raises(measure.MeasurementError, match="never rises"):
        measure.rising_kick_share(trace)


def test_neuron_with_a_garbled_run_without_reset_fails(tmp_path):
    neuron_trace(tmp_path)
    garble(tmp_path, "neuron_no_reset.txt")
    assert measure.main(["neuron", "--folder", str(tmp_path)]) == 1


def test_neuron_without_its_run_without_reset_fails(tmp_path):
    kick_trace(tmp_path, 0.45)
    assert measure.main(["neuron", "--folder", str(tmp_path)]) == 1


# power-up

def powerup_columns(time, spikes, release_at=2e-6, mem_at_release=0.5, peak=None, runts=()):
    """spike and fire high for 1 us at each spike; mem 0 V before the hold is released, then a slow
    ramp that passes vthr at 80 % of the way to the first spike; fire runts of 0.3 V at the times given"""
    fire = [1.8 if any(s <= t < s + 1e-6 for s in spikes) else 0.0 for t in time]
    for runt in runts:
        fire = [0.3 if runt <= t < runt + 0.5e-6 else value for t, value in zip(time, fire)]
    mem = []
    for t in time:
        if t < release_at + 0.1e-6:
            mem.append(mem_at_release)
        elif t < spikes[0]:
            mem.append(0.3 + 0.5 * (t - release_at) / (spikes[0] - release_at))
        else:
            mem.append(0.5)
    if peak is not None:
        moment, level = peak
        index = min(range(len(time)), key=lambda i: abs(time[i] - moment))
        mem[index] = level
    return {"time": time, "v(vdd)": [1.8] * len(time), "v(mem)": mem, "v(vthr)": [0.7] * len(time),
            "v(spike)": fire, "v(xn.fire)": fire, "v(release)": [1.0 if t < release_at else 0.0 for t in time]}


STEADY = [5e-6, 19e-6, 33e-6, 47e-6, 61e-6, 75e-6]


def test_settle_takes_the_worse_start_in_either_order(tmp_path):
    time = grid(100e-6, 2e-8)
    early = [5e-6, 19e-6, 34e-6, 48e-6, 62e-6, 76e-6]    # second interval 15 us against 14 us
    for first, second in ((early, STEADY), (STEADY, early)):
        for start, spikes in ((0, first), (1, second)):
            write(tmp_path, f"powerup_{start}.txt", powerup_columns(time, spikes))
        assert measure.bench_powerup(tmp_path)["settle_pct"] == pytest.approx(100 / 14, rel=1e-3)


def test_powerup_release_and_peak_known_answer(tmp_path):
    time = grid(100e-6, 2e-8)
    write(tmp_path, "powerup_0.txt", powerup_columns(time, STEADY, mem_at_release=0.0))
    write(tmp_path, "powerup_1.txt", powerup_columns(time, STEADY, mem_at_release=1.75, peak=(10e-6, 1.9)))
    figures = measure.bench_powerup(tmp_path)
    assert figures["mem_release_0_v"] == pytest.approx(0.0, abs=1e-3)
    assert figures["mem_release_1_v"] == pytest.approx(1.75, abs=1e-3)
    assert figures["mem_peak_1_v"] == pytest.approx(1.9, abs=1e-6)
    assert figures["false_fires"] == 0


def test_false_fires_count_runts_before_mem_reaches_vthr(tmp_path):
    time = grid(100e-6, 2e-8)
    # two runts before the first crossing at 5 us; the one at 12 us comes after it
    write(tmp_path, "powerup_0.txt", powerup_columns(time, STEADY, mem_at_release=0.0, runts=(1e-6, 3e-6, 12e-6)))
    write(tmp_path, "powerup_1.txt", powerup_columns(time, STEADY, mem_at_release=1.75))
    assert measure.bench_powerup(tmp_path)["false_fires"] == 2


def test_release_time_known_answer(tmp_path):
    time = grid(100e-6, 2e-8)
    write(tmp_path, "powerup_0.txt", powerup_columns(time, STEADY, release_at=3e-6))
    trace = measure.load(os.path.join(tmp_path, "powerup_0.txt"))
    # the hold falls between the points at 2.98 and 3 us
    assert measure.release_time(trace) == pytest.approx(2.99e-6, abs=1e-9)


def test_release_time_without_a_release_fails(tmp_path):
    time = grid(100e-6, 2e-8)
    columns = powerup_columns(time, STEADY)
    columns["v(release)"] = [1.0] * len(time)
    write(tmp_path, "powerup_0.txt", columns)
    with pytest.raises(measure.MeasurementError, match="never released"):
        measure.release_time(measure.load(os.path.join(tmp_path, "powerup_0.txt")))
    del columns["v(release)"]
    write(tmp_path, "powerup_0.txt", columns)
    with pytest.raises(measure.MeasurementError, match="no vector"):
        measure.release_time(measure.load(os.path.join(tmp_path, "powerup_0.txt")))


def test_false_fires_without_a_threshold_crossing_fails(tmp_path):
    time = grid(100e-6, 2e-8)
    columns = powerup_columns(time, STEADY)
    # mem never rises above 0.8 V
    columns["v(vthr)"] = [1.5] * len(time)
    write(tmp_path, "powerup_0.txt", columns)
    with pytest.raises(measure.MeasurementError, match="never reaches"):
        measure.false_fires(measure.load(os.path.join(tmp_path, "powerup_0.txt")))
    del columns["v(xn.fire)"]
    columns["v(vthr)"] = [0.7] * len(time)
    write(tmp_path, "powerup_0.txt", columns)
    with pytest.raises(measure.MeasurementError, match="no vector"):
        measure.false_fires(measure.load(os.path.join(tmp_path, "powerup_0.txt")))


def test_a_fire_excursion_read_as_nan_fails(tmp_path):
    time = grid(100e-6, 2e-8)
    write(tmp_path, "powerup_0.txt", powerup_columns(time, STEADY, runts=(1e-6,)))
    path = os.path.join(tmp_path, "powerup_0.txt")
    with open(path) as handle:
        lines = handle.read().splitlines()
    fields = lines[60].split()
    fields[-2] = "nan"
    lines[60] = " ".join(fields)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError, match="not finite"):
        measure.load(path)


def test_powerup_with_a_missing_start_fails(tmp_path):
    time = grid(100e-6, 2e-8)
    write(tmp_path, "powerup_0.txt", powerup_columns(time, STEADY))
    assert measure.main(["powerup", "--folder", str(tmp_path)]) == 1


def test_powerup_with_a_garbled_file_fails(tmp_path):
    time = grid(100e-6, 2e-8)
    write(tmp_path, "powerup_0.txt", powerup_columns(time, STEADY))
    garble(tmp_path, "powerup_1.txt")
    assert measure.main(["powerup", "--folder", str(tmp_path)]) == 1


# charge

def charge_columns(time, total_ff, driven_ff, supply=1.8, leak=25e-9):
    """mem forced from 0.7 V to 0.25 V and fire from vdd to 0 V at 1 us over 5 ns, with a steady
    current on the mem source"""
    share = [min(1.0, max(0.0, (t - 1e-6) / 5e-9)) for t in time]
    current_mem, current_fb = [], []
    for index in range(len(time)):
        slope = (share[index] - share[index - 1]) / (time[index] - time[index - 1]) if index else 0.0
        current_mem.append(total_ff * 1e-15 * 0.45 * slope + leak)
        current_fb.append(-driven_ff * 1e-15 * supply * slope)
    return {"time": time, "v(vdd)": [supply] * len(time), "v(mem)": [0.7 - 0.45 * x for x in share],
            "v(fb_fire)": [supply * (1 - x) for x in share], "i(vmem)": current_mem, "i(vfb_mem)": current_fb}


def write_charge_runs(folder, driven_ff=100.0, step_ff=20.0):
    time = grid(1.6e-6, 1e-9)
    for code in range(16):
        write(folder, f"charge_{code:04b}.txt", charge_columns(time, 240 + step_ff * code, driven_ff))


def test_charge_known_answer_and_best_code(tmp_path):
    write_charge_runs(tmp_path)
    figures = measure.bench_charge(tmp_path)
    assert figures["ctot_0000_ff"] == pytest.approx(240, rel=1e-3)
    assert figures["ctot_1000_ff"] == pytest.approx(400, rel=1e-3)
    assert figures["cfb_ff"] == pytest.approx(100, rel=1e-3)
    assert figures["share_1000"] == pytest.approx(0.25, rel=1e-3)
    assert figures["best_code"] == 8
    write_charge_runs(tmp_path, driven_ff=120.0)
    assert measure.bench_charge(tmp_path)["best_code"] == 12


def test_charge_with_the_feedback_sign_swapped_fails(tmp_path):
    write_charge_runs(tmp_path, driven_ff=-100.0)
    assert measure.main(["charge", "--folder", str(tmp_path)]) == 1


def test_charge_with_a_missing_code_fails(tmp_path):
    write_charge_runs(tmp_path)
    os.remove(os.path.join(tmp_path, "charge_0111.txt"))
    assert measure.main(["charge", "--folder", str(tmp_path)]) == 1


# energy

def test_energy_removes_synaptic_and_reference_charge(tmp_path):
    time = grid(80e-6, 2e-8)
    spike = spike_train(time, 10e-6, 5e-6)
    columns = {"time": time, "v(vdd)": [2.0] * len(time), "v(spike)": spike,
               "i(vdd)": [-(60e-9 + 45e-9 + 100e-9)] * len(time),
               "@isyn[current]": [30e-9] * len(time)}
    for name, value in (("icmp", 10e-9), ("istarve_p", 10e-9), ("istarve_n", 10e-9), ("ileak", 5e-9),
                        ("ireset", 10e-9)):
        columns[f"@{name}[current]"] = [value] * len(time)
    write(tmp_path, "energy.txt", columns)
    figures = measure.bench_energy(tmp_path)
    # 145 nA for 10 us at 2 V is 2.9 pJ; without references, 100 nA gives 2 pJ
    assert figures["pj_per_spike"] == pytest.approx(2.9, rel=1e-3)
    assert figures["pj_per_spike_without_references"] == pytest.approx(2.0, rel=1e-3)


def test_energy_without_its_file_fails(tmp_path):
    assert measure.main(["energy", "--folder", str(tmp_path)]) == 1


def test_energy_without_a_reference_current_fails(tmp_path):
    time = grid(80e-6, 2e-8)
    write(tmp_path, "energy.txt", {"time": time, "v(vdd)": [2.0] * len(time),
                                   "v(spike)": spike_train(time, 10e-6, 5e-6), "i(vdd)": [-2e-7] * len(time),
                                   "@isyn[current]": [30e-9] * len(time)})
    assert measure.main(["energy", "--folder", str(tmp_path)]) == 1


# bad input

def test_missing_file_fails(tmp_path):
    assert measure.main(["neuron", "--folder", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    garble(tmp_path, "threshold.txt")
    assert measure.main(["threshold", "--folder", str(tmp_path)]) == 1


def test_truncated_row_fails(tmp_path):
    with open(os.path.join(tmp_path, "threshold.txt"), "w") as handle:
        handle.write("time v(vdd) v(mem) v(vthr) v(xn.cmp_out)\n0 1.8 0.2 0.7 0\n1e-6 1.8 0.3\n2e-6 1.8 0.4 0.7 0\n")
    assert measure.main(["threshold", "--folder", str(tmp_path)]) == 1


# operating-range sweeps

def firing_columns(time, period, first=3e-6, high=2e-6, offset_mv=20.0, kick=0.45, slope=62.5e3,
                   supply=1.8, vthr=0.7):
    """spike and fire high for high from each first + k * period; cmp_out rises 0.3 us before each
    spike, where mem is vthr + offset; mem ramps at slope while fire is low and steps by kick at the
    falling edge of fire"""
    offset = offset_mv / 1000
    fire, mem, out = [], [], []
    for t in time:
        k = math.floor((t - first) / period)
        rise = first + k * period
        firing = k >= 0 and t < rise + high
        following = rise + period if k >= 0 else first
        low = vthr + offset + slope * (t - following + 0.3e-6)
        if firing:
            fall = rise + high
            mem.append(vthr + offset + slope * (fall - following + 0.3e-6) + kick + 30e3 * (fall - t))
        else:
            mem.append(low)
        fire.append(supply if firing else 0.0)
        out.append(supply if following - 0.3e-6 <= t or firing and t < rise + high - 0.2e-6 else 0.0)
    return {"time": time, "v(vdd)": [supply] * len(time), "v(mem)": mem, "v(vthr)": [vthr] * len(time),
            "v(spike)": fire, "v(xn.fire)": fire, "v(xn.cmp_out)": out}


def sweep_trace(folder, name="point.txt", **options):
    columns = firing_columns(grid(options.pop("end", 70e-6), options.pop("step", 1e-8)), **options)
    write(folder, name, columns)
    return measure.load(os.path.join(folder, name))


def test_sweep_point_known_answer(tmp_path):
    for period, offset in ((14e-6, 20.0), (7e-6, -20.0)):
        point = measure.sweep_point(sweep_trace(tmp_path, period=period, offset_mv=offset))
        assert point["outcome"] == "fires"
        assert point["interval_us"] == pytest.approx(period * 1e6, rel=1e-3)
        assert point["threshold_mv"] == pytest.approx(offset, abs=0.5)


def test_sweep_point_leaves_out_the_first_spike(tmp_path):
    columns = firing_columns(grid(70e-6), 14e-6, first=8e-6)
    # an early first spike at 1 us, 7 us before the steady train
    columns["v(spike)"] = [1.8 if 1e-6 <= t < 2e-6 else value for t, value in zip(columns["time"], columns["v(spike)"])]
    write(tmp_path, "point.txt", columns)
    point = measure.sweep_point(measure.load(os.path.join(tmp_path, "point.txt")))
    assert point["interval_us"] == pytest.approx(14, rel=1e-3)


def test_sweep_point_with_unequal_intervals_is_irregular(tmp_path):
    columns = firing_columns(grid(70e-6), 14e-6)
    # the fifth spike comes 4 us late
    columns["v(spike)"] = [0.0 if 59e-6 <= t < 61e-6 else 1.8 if 63e-6 <= t < 65e-6 else value
                           for t, value in zip(columns["time"], columns["v(spike)"])]
    write(tmp_path, "point.txt", columns)
    point = measure.sweep_point(measure.load(os.path.join(tmp_path, "point.txt")))
    assert point["outcome"] == "irregular"
    assert point["interval_us"] == pytest.approx(46 / 3, rel=1e-3)


def still_columns(time, spike_from, mem_slope, supply=1.8):
    """a single spike from spike_from to the end (None: no spike), mem moving at mem_slope"""
    spike = [supply if spike_from is not None and t >= spike_from else 0.0 for t in time]
    return {"time": time, "v(vdd)": [supply] * len(time), "v(mem)": [1.2 + mem_slope * t for t in time],
            "v(vthr)": [0.7] * len(time), "v(spike)": spike, "v(xn.fire)": spike,
            "v(xn.cmp_out)": spike}


def test_latched_and_silent_need_a_still_membrane(tmp_path):
    time = grid(20e-6)
    cases = (
        (1e-6, 0.0, "latched"),
        (1e-6, -5e3, "no steady interval"),     # falling 50 mV in 10 us, so the reset still runs
        (None, 0.0, "silent"),
        (None, 5e3, "no steady interval"),      # rising 50 mV in 10 us, so it will fire
        (15e-6, 0.0, "no steady interval"),     # spike rose too late to judge
    )
    for spike_from, slope, outcome in cases:
        write(tmp_path, "point.txt", still_columns(time, spike_from, slope))
        assert measure.sweep_point(measure.load(os.path.join(tmp_path, "point.txt")))["outcome"] == outcome


def test_shortest_input_in_either_order():
    assert measure.shortest_input({10: 38.0, 50: 9.0, 100: 11.0, 150: None}) == 50
    assert measure.shortest_input({10: 38.0, 50: 11.0, 100: 9.0, 150: None}) == 100
    assert measure.shortest_input({100: 9.0, 50: 11.0, 10: 38.0}) == 100
    assert measure.shortest_input({5: None}) is None


def test_latch_input_is_the_smallest_latching_input_in_either_order():
    outcomes = {60: "fires", 70: "latched", 80: "latched", 5: "silent"}
    assert measure.latch_input(outcomes) == 70
    assert measure.latch_input(dict(reversed(list(outcomes.items())))) == 70
    assert measure.latch_input({60: "fires", 5: "silent"}) is None


def write_rate(folder, step=2e-8):
    for current in measure.RATE_INPUTS_NA:
        if current <= 5:
            columns = still_columns(grid(13e-6, step), None, 0.0)
        elif current >= 70:
            columns = still_columns(grid(14e-6, step), 1e-6, 0.0)
        else:
            # shortest at 40 nA
            columns = firing_columns(grid(70e-6, step), (10 + abs(current - 40) / 10) * 1e-6, high=1e-6)
        write(folder, f"rate_{current}.txt", columns)


def write_steered_rate(folder, step=2e-8):
    """every input above 5 nA fires, 20 us at 10 nA falling to 6 us at 300 nA and rising again beyond"""
    intervals = {10: 20, 15: 17, 20: 15, 30: 13, 40: 12, 50: 11, 60: 10.5, 70: 10, 80: 9.5, 100: 9, 120: 8.5,
                 130: 8, 140: 7.5, 150: 7, 200: 6.5, 300: 6, 500: 6.4, 1000: 7.2}
    for current in measure.RATE_INPUTS_NA:
        if current <= 5:
            columns = still_columns(grid(13e-6, step), None, 0.0)
        else:
            columns = firing_columns(grid(6 * intervals[current] * 1e-6, step), intervals[current] * 1e-6, high=1e-6)
        write(folder, f"rate_{current}.txt", columns)


def rate_rows(folder):
    with open(os.path.join(folder, "rate.csv")) as handle:
        return handle.read().splitlines()


def test_rate_known_answer(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RESET", "60")
    monkeypatch.setenv("SIGNOFF_STEER", "0")
    write_rate(tmp_path)
    figures = measure.bench_rate(tmp_path)
    assert figures["interval_40_us"] == pytest.approx(10, rel=1e-3)
    assert figures["interval_10_us"] == pytest.approx(13, rel=1e-3)
    # within a 20 ns grid step at 62.5 mV/us
    assert figures["threshold_20_mv"] == pytest.approx(20, abs=1.5)
    assert figures["shortest_input_na"] == 40
    assert figures["latch_input_na"] == 70
    assert figures["latched_points"] == 11
    assert figures["silent_points"] == 1
    assert "interval_5_us" not in figures and "interval_70_us" not in figures
    rows = rate_rows(tmp_path)
    assert rows[0].split(",") == list(measure.RATE_COLUMNS)
    assert rows[1].split(",")[1:7] == ["60", "0", "5", "silent", "", ""]
    assert rows[-1].split(",")[1:5] == ["60", "0", "1000", "latched"]


def test_rate_in_steering_mode_known_answer(tmp_path, monkeypatch):
    # signoff names the swept value as it formats the run folder
    monkeypatch.setenv("SIGNOFF_RESET", "120.0")
    monkeypatch.setenv("SIGNOFF_STEER", "1.0")
    write_steered_rate(tmp_path)
    figures = measure.bench_rate(tmp_path)
    assert figures["interval_10_us"] == pytest.approx(20, rel=1e-3)
    assert figures["interval_300_us"] == pytest.approx(6, rel=1e-3)
    assert figures["interval_1000_us"] == pytest.approx(7.2, rel=1e-3)
    assert figures["shortest_input_na"] == 300
    assert "latch_input_na" not in figures
    assert figures["latched_points"] == 0 and figures["silent_points"] == 1
    rows = rate_rows(tmp_path)
    assert rows[-1].split(",")[1:6] == ["120", "1", "1000", "fires", "7.2"]


def test_rate_with_a_missing_or_garbled_point_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RESET", "60")
    monkeypatch.setenv("SIGNOFF_STEER", "0")
    write_rate(tmp_path)
    os.remove(os.path.join(tmp_path, "rate_30.txt"))
    assert measure.main(["rate", "--folder", str(tmp_path)]) == 1
    write_rate(tmp_path)
    garble(tmp_path, "rate_100.txt")
    assert measure.main(["rate", "--folder", str(tmp_path)]) == 1
    write_rate(tmp_path)
    os.remove(os.path.join(tmp_path, "rate_1000.txt"))
    assert measure.main(["rate", "--folder", str(tmp_path)]) == 1


def test_rate_without_its_reset_setting_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_RESET", raising=False)
    monkeypatch.setenv("SIGNOFF_STEER", "0")
    write_rate(tmp_path)
    assert measure.main(["rate", "--folder", str(tmp_path)]) == 1


def test_rate_without_a_steering_mode_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RESET", "60")
    write_rate(tmp_path)
    monkeypatch.delenv("SIGNOFF_STEER", raising=False)
    assert measure.main(["rate", "--folder", str(tmp_path)]) == 1
    for garbled in ("2", "on", ""):
        monkeypatch.setenv("SIGNOFF_STEER", garbled)
        assert measure.main(["rate", "--folder", str(tmp_path)]) == 1
    monkeypatch.setenv("SIGNOFF_STEER", "1")
    assert measure.main(["rate", "--folder", str(tmp_path)]) == 0
    assert rate_rows(tmp_path)[1].split(",")[2] == "1"


def test_steady_kick_on_a_short_high_phase(tmp_path):
    for kick, share in ((0.045, 0.025), (0.09, 0.05)):
        trace = sweep_trace(tmp_path, period=3e-6, high=1.2e-6, kick=kick, end=20e-6)
        assert measure.steady_kick_share(trace) == pytest.approx(share, abs=1e-3)


def test_steady_kick_reads_the_falling_edge(tmp_path):
    trace = sweep_trace(tmp_path, period=14e-6, kick=0.45)
    assert measure.steady_kick_share(trace) == pytest.approx(0.25, abs=1e-3)
    trace = sweep_trace(tmp_path, period=14e-6, kick=-0.45)
    assert measure.steady_kick_share(trace) < 0


def test_steady_kick_with_too_few_edges_or_no_fire_fails(tmp_path):
    # falling edges of fire at 5, 19 and 33 us only
    trace = sweep_trace(tmp_path, period=14e-6, end=40e-6)
    with pytest.raises(measure.MeasurementError, match="falling edge 4"):
        measure.steady_kick_share(trace)
    columns = firing_columns(grid(70e-6), 14e-6)
    del columns["v(xn.fire)"]
    write(tmp_path, "point.txt", columns)
    with pytest.raises(measure.MeasurementError, match="no vector"):
        measure.steady_kick_share(measure.load(os.path.join(tmp_path, "point.txt")))


def test_code_verdict():
    assert measure.code_verdict("fires", 0.25, 0.2, 0.7, 1.8) == "yes"
    assert measure.code_verdict("fires", 0.25, 0.09, 0.7, 1.8) == "no (membrane minimum)"
    # 0.9 V + 0.36 * 1.8 V = 1.548 V, over 1.5 V
    assert measure.code_verdict("fires", 0.36, 0.2, 0.9, 1.8) == "no (vthr + kick)"
    assert measure.code_verdict("fires", 0.36, 0.05, 0.9, 1.8) == "no (membrane minimum and vthr + kick)"
    assert measure.code_verdict("latched", None, None, 0.7, 1.8) == "no (latched)"
    assert measure.code_verdict("fires", None, 0.2, 0.7, 1.8) == "not measured"


def write_codes(folder):
    for membrane, feedback in measure.CODE_PAIRS:
        kick = 1.8 * feedback / (10 + 2 * membrane + 10) / 2
        columns = firing_columns(grid(70e-6, 2e-8), 14e-6, kick=kick)
        write(folder, f"codes_{membrane}_{feedback}.txt", columns)


def test_codes_known_answer(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_THRESHOLD", "0.7")
    monkeypatch.setenv("SIGNOFF_RESET", "60")
    write_codes(tmp_path)
    figures = measure.bench_codes(tmp_path)
    # membrane 0111 at feedback 1010: kick 0.9 * 10 / 34 V
    assert figures["kick_share_0111_1010"] == pytest.approx(0.5 * 10 / 34, abs=1e-3)
    assert figures["kick_share_0111_0101"] == pytest.approx(0.5 * 5 / 34, abs=1e-3)
    assert figures["threshold_0111_1010_mv"] == pytest.approx(20, abs=1.5)
    assert figures["mem_min_0111_1010_v"] < figures["mem_max_0111_1010_v"]
    assert len([name for name in figures if name.startswith("valid_")]) == 30
    with open(os.path.join(tmp_path, "codes.csv")) as handle:
        assert len(handle.read().splitlines()) == 31


def test_codes_with_a_missing_pair_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_THRESHOLD", "0.7")
    monkeypatch.setenv("SIGNOFF_RESET", "60")
    write_codes(tmp_path)
    os.remove(os.path.join(tmp_path, "codes_0_10.txt"))
    assert measure.main(["codes", "--folder", str(tmp_path)]) == 1


# steering mode

def steer_train(folder, name, period, first=1e-6, end=None, high=0.5e-6, latch_at=None, supply=1.8):
    """spike and fire high for high after each first + k * period; fire stays high from latch_at"""
    end = end or first + 3.5 * period
    time = grid(end, 2e-8)
    spike = spike_train(time, period, first, high, supply)
    fire = [supply if (latch_at is not None and t >= latch_at) else value for t, value in zip(time, spike)]
    write(folder, name, {"time": time, "v(vdd)": [supply] * len(time), "v(spike)": spike, "v(xn.fire)": fire})


def test_rate_rises_known_answer_and_sign():
    rises = measure.rate_rises_pct({10: 40e-6, 20: 20e-6, 30: 21e-6})
    assert rises[(10, 20)] == pytest.approx(100.0)
    assert rises[(20, 30)] == pytest.approx(20 / 21 * 100 - 100)
    assert rises[(20, 30)] < 0


def test_rate_rises_order_inputs_by_current_in_either_order():
    forward = measure.rate_rises_pct({10: 40e-6, 20: 20e-6})
    backward = measure.rate_rises_pct({20: 20e-6, 10: 40e-6})
    assert forward == backward == {(10, 20): pytest.approx(100.0)}


def test_rate_rises_refuse_one_input_or_a_zero_interval():
    with pytest.raises(measure.MeasurementError):
        measure.rate_rises_pct({10: 40e-6})
    with pytest.raises(measure.MeasurementError):
        measure.rate_rises_pct({10: 40e-6, 20: 0.0})


def test_steer_rate_takes_the_smallest_rise(tmp_path):
    periods = {10: 40e-6, 20: 16e-6, 30: 11e-6, 50: 8e-6, 80: 6e-6, 120: 5.5e-6, 150: 5e-6}
    for current, period in periods.items():
        steer_train(tmp_path, f"steer_rate_{current}.txt", period)
    figures = measure.bench_steer_rate(tmp_path)
    assert figures["interval_150_us"] == pytest.approx(5.0, abs=0.03)
    assert figures["rise_120_150_pct"] == pytest.approx(10.0, abs=1.0)
    assert figures["min_rise_pct"] == pytest.approx(10.0, abs=1.0)
    assert figures["max_spread_pct"] < 0.5


def test_steer_rate_with_a_missing_or_garbled_point_fails(tmp_path):
    for current in measure.STEER_INPUTS_NA:
        steer_train(tmp_path, f"steer_rate_{current}.txt", 5e-6)
    os.remove(os.path.join(tmp_path, "steer_rate_80.txt"))
    with pytest.raises(measure.MeasurementError):
        measure.bench_steer_rate(tmp_path)
    garble(tmp_path, "steer_rate_80.txt")
    with pytest.raises(measure.MeasurementError):
        measure.bench_steer_rate(tmp_path)


def test_steer_rate_needs_three_spikes(tmp_path):
    for current in measure.STEER_INPUTS_NA:
        steer_train(tmp_path, f"steer_rate_{current}.txt", 5e-6)
    steer_train(tmp_path, "steer_rate_10.txt", 40e-6, end=50e-6)
    with pytest.raises(measure.MeasurementError, match="needs 3 spikes"):
        measure.bench_steer_rate(tmp_path)


def test_fire_cycles_count_only_phases_that_end(tmp_path):
    # fire rises at 1, 7 and 13 us and stays high from 13 us on
    steer_train(tmp_path, "cycles.txt", 6e-6, end=30e-6, high=2e-6, latch_at=13e-6)
    cycles = measure.fire_cycles(measure.load(os.path.join(tmp_path, "cycles.txt")))
    assert len(cycles) == 2
    assert cycles[1][1] - cycles[1][0] == pytest.approx(2e-6, abs=5e-8)


def test_steer_latch_takes_the_fewer_cycles_in_either_order(tmp_path):
    steer_train(tmp_path, "steer_latch_300.txt", 6e-6, end=40e-6, high=3e-6)
    steer_train(tmp_path, "steer_latch_1000.txt", 6e-6, end=40e-6, high=3e-6, latch_at=13e-6)
    figures = measure.bench_steer_latch(tmp_path)
    assert figures["cycles_300"] == 7 and figures["cycles_1000"] == 2 and figures["min_cycles"] == 2
    steer_train(tmp_path, "steer_latch_300.txt", 6e-6, end=40e-6, high=3e-6, latch_at=13e-6)
    steer_train(tmp_path, "steer_latch_1000.txt", 6e-6, end=40e-6, high=3e-6)
    assert measure.bench_steer_latch(tmp_path)["min_cycles"] == 2
    assert measure.bench_steer_latch(tmp_path)["longest_high_1000_us"] == pytest.approx(3.0, abs=0.05)


def test_steer_latch_without_fire_or_a_file_fails(tmp_path):
    steer_train(tmp_path, "steer_latch_300.txt", 6e-6, end=40e-6)
    with pytest.raises(measure.MeasurementError):
        measure.bench_steer_latch(tmp_path)
    garble(tmp_path, "steer_latch_1000.txt")
    with pytest.raises(measure.MeasurementError):
        measure.bench_steer_latch(tmp_path)
