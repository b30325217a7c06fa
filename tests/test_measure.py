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


def test_reset_sweep_known_answer(tmp_path):
    time = grid(80e-6, 2e-8)
    for sink, period in ((40, 20e-6), (60, 14e-6), (80, 12e-6), (120, 11e-6)):
        mem = [0.2 + 0.001 * sink if 30e-6 < t < 31e-6 else 0.5 for t in time]
        write(tmp_path, f"reset_{sink}.txt", {"time": time, "v(vdd)": [1.8] * len(time), "v(mem)": mem,
                                              "v(spike)": spike_train(time, period, 2e-6)})
    figures = measure.bench_reset_sweep(tmp_path)
    assert figures["interval_40_us"] == pytest.approx(20, rel=1e-3)
    assert figures["interval_120_us"] == pytest.approx(11, rel=1e-3)
    assert figures["mem_min_60_v"] == pytest.approx(0.26, abs=1e-6)
    assert figures["min_drop_pct"] == pytest.approx(1 / 12 * 100, rel=1e-3)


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


# kick

def kick_trace(folder, step, supply=1.8):
    time = grid(40e-6)
    edge = 20e-6
    fire = [0.0 if t < edge - 0.2e-6 else supply if t > edge + 0.2e-6 else supply * (t - edge + 0.2e-6) / 0.4e-6
            for t in time]
    mem = []
    for t in time:
        if t < edge - 0.2e-6:
            mem.append(0.2 + 62.5e3 * t)
        elif t > edge + 0.2e-6:
            mem.append(0.2 + 62.5e3 * edge + step - 87.5e3 * (t - edge))
        else:
            mem.append(0.2 + 62.5e3 * edge + step * (t - edge + 0.2e-6) / 0.4e-6)
    write(folder, "neuron.txt", {"time": time, "v(vdd)": [supply] * len(time), "v(mem)": mem,
                                 "v(spike)": spike_train(time, 14e-6, 6e-6), "v(xn.fire)": fire})


def test_kick_known_answer(tmp_path):
    kick_trace(tmp_path, 0.45)
    trace = measure.load(os.path.join(tmp_path, "neuron.txt"))
    assert measure.kick_share(trace, edge=1) == pytest.approx(0.25, abs=2e-3)
    kick_trace(tmp_path, 0.9)
    trace = measure.load(os.path.join(tmp_path, "neuron.txt"))
    assert measure.kick_share(trace, edge=1) == pytest.approx(0.5, abs=2e-3)


def test_kick_needs_its_fire_edge(tmp_path):
    kick_trace(tmp_path, 0.45)
    trace = measure.load(os.path.join(tmp_path, "neuron.txt"))
    with pytest.raises(measure.MeasurementError):
        measure.kick_share(trace, edge=2)


# power-up

def test_settle_takes_the_worse_start_in_either_order(tmp_path):
    time = grid(100e-6, 2e-8)
    release = [1.0 if t < 2e-6 else 0.0 for t in time]
    early = [3e-6, 17e-6, 32e-6, 46e-6, 60e-6, 74e-6]    # second interval 15 us against 14 us
    steady = [3e-6, 17e-6, 31e-6, 45e-6, 59e-6, 73e-6]
    for first, second in ((early, steady), (steady, early)):
        for start, spikes in ((0, first), (1, second)):
            spike = [1.8 if any(s <= t < s + 1e-6 for s in spikes) else 0.0 for t in time]
            write(tmp_path, f"powerup_{start}.txt", {"time": time, "v(vdd)": [1.8] * len(time),
                                                     "v(mem)": [0.5] * len(time), "v(spike)": spike,
                                                     "v(release)": release})
        assert measure.bench_powerup(tmp_path)["settle_pct"] == pytest.approx(100 / 14, rel=1e-3)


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


# bad input

def test_missing_file_fails(tmp_path):
    assert measure.main(["neuron", "--folder", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    with open(os.path.join(CASES, "garbled_wrdata.txt")) as source:
        text = source.read()
    with open(os.path.join(tmp_path, "threshold.txt"), "w") as handle:
        handle.write(text)
    assert measure.main(["threshold", "--folder", str(tmp_path)]) == 1


def test_truncated_row_fails(tmp_path):
    with open(os.path.join(tmp_path, "threshold.txt"), "w") as handle:
        handle.write("time v(vdd) v(mem) v(vthr) v(xn.cmp_out)\n0 1.8 0.2 0.7 0\n1e-6 1.8 0.3\n2e-6 1.8 0.4 0.7 0\n")
    assert measure.main(["threshold", "--folder", str(tmp_path)]) == 1
