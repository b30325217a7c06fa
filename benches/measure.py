"""Figures of the neuron benches, read from the waveforms that each deck writes.

Each deck writes its saved vectors with ngspice's wrdata (one time column and
named columns) into the run folder. This script is the bench's post step: it
reads those files and prints the judged figures as 'name = value' lines.
"""

import argparse
import math
import os
import sys


class MeasurementError(Exception):
    pass


# waveform files

class Trace:
    def __init__(self, columns):
        self.columns = columns
        self.time = columns["time"]

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise MeasurementError(f"no vector {name} in the waveform file") from None


def load(path):
    if not os.path.exists(path):
        raise MeasurementError(f"missing waveform file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no waveform")
    names = lines[0]
    if names[0] != "time":
        raise MeasurementError(f"{path} does not start with a time column")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path} line {number} is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"{path} has a time column that does not rise")
    return Trace(columns)


# waveform primitives

def crossings(time, values, level, edge, start=None):
    """Times where values pass level, linearly interpolated; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if edge == "rise" and not (before < level <= after):
            continue
        if edge == "fall" and not (before > level >= after):
            continue
        share = (level - before) / (after - before)
        moment = time[index - 1] + share * (time[index] - time[index - 1])
        if start is None or moment >= start:
            found.append(moment)
    return found


def sample(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"time {at:.3e} s lies outside the run")
    for index in range(1, len(time)):
        if time[index] >= at:
            share = (at - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def window(time, values, start, end):
    """Points inside [start, end], with the two ends interpolated."""
    inner = [(t, v) for t, v in zip(time, values) if start < t < end]
    return [(start, sample(time, values, start))] + inner + [(end, sample(time, values, end))]


def integral(time, values, start, end):
    points = window(time, values, start, end)
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def highest(time, values, start, end):
    return max(v for _, v in window(time, values, start, end))


def lowest(time, values, start, end):
    return min(v for _, v in window(time, values, start, end))


def supply_of(trace):
    return trace["v(vdd)"][-1]


def spike_times(trace, start=None):
    return crossings(trace.time, trace["v(spike)"], supply_of(trace) / 2, "rise", start)


def need(times, count, what):
    if len(times) < count:
        raise MeasurementError(f"{what} needs {count} spikes and the run has {len(times)}")
    return times


# figures

def threshold_offset_mv(trace):
    """mem less vthr when the comparator output first crosses mid-supply rising."""
    cross = crossings(trace.time, trace["v(xn.cmp_out)"], supply_of(trace) / 2, "rise")
    if not cross:
        raise MeasurementError("the comparator output never crosses mid-supply")
    moment = cross[0]
    return 1000 * (sample(trace.time, trace["v(mem)"], moment) - sample(trace.time, trace["v(vthr)"], moment))


def supply_shift_mv(low, high, repeat):
    """Threshold at 1.98 V less that at 1.62 V; the repeat at 1.62 V must agree."""
    for trace, intended in ((low, 1.62), (high, 1.98), (repeat, 1.62)):
        seen = supply_of(trace)
        if abs(seen - intended) > 1e-3:
            raise MeasurementError(f"a supply run meant for {intended} V ran at {seen} V")
    first, second, again = (threshold_offset_mv(trace) for trace in (low, high, repeat))
    if abs(again - first) > 0.1:
        raise MeasurementError(f"the repeat at 1.62 V moved the threshold by {again - first:.3f} mV")
    return second - first


def supply_figures(trace, first, last):
    """Average power and peak supply current between two spikes."""
    spikes = need(spike_times(trace), last, "the supply window")
    start, end = spikes[first - 1], spikes[last - 1]
    current = [-value for value in trace["i(vdd)"]]
    charge = integral(trace.time, current, start, end)
    return {
        "average_uw": charge / (end - start) * supply_of(trace) * 1e6,
        "peak_ua": highest(trace.time, current, start, end) * 1e6,
        "charge": charge,
        "start": start,
        "end": end,
    }


def steady_interval_us(trace, first=2, last=None):
    spikes = spike_times(trace)
    last = last or len(spikes)
    need(spikes, max(last, first + 1), "the interval")
    return (spikes[last - 1] - spikes[first - 1]) / (last - first) * 1e6


def smallest_fall_pct(intervals):
    """Smallest fall of the interval between neighbouring reset currents, in %."""
    ordered = [intervals[sink] for sink in sorted(intervals)]
    if len(ordered) < 2:
        raise MeasurementError("the reset sweep needs two reset currents")
    return min((longer - shorter) / longer * 100 for longer, shorter in zip(ordered, ordered[1:]))


def kick_share(trace, edge=2, before=(1.5e-6, 0.8e-6), settle=20e-9):
    """Membrane step at the falling edge of fire over vdd.

    The reset ramp before the edge is extrapolated to the edge middle, and mem is read directly
    settle after it, once fire and the driven plates are down. Reading later would count the
    charge that the reset sink still takes while its cascode node recovers, for about 0.1 us.
    """
    supply = supply_of(trace)
    fire = trace["v(xn.fire)"]
    edges = crossings(trace.time, fire, supply / 2, "fall")
    if len(edges) < edge:
        raise MeasurementError(f"the kick needs falling edge {edge} of fire and the run has {len(edges)}")
    middle = edges[edge - 1]
    if sample(trace.time, fire, middle + settle) > 0.1 * supply:
        raise MeasurementError(f"fire is not down {settle * 1e9:.0f} ns after its falling edge")
    mem = trace["v(mem)"]
    t_a, t_b = middle - before[0], middle - before[1]
    v_a, v_b = sample(trace.time, mem, t_a), sample(trace.time, mem, t_b)
    earlier = v_b + (v_b - v_a) / (t_b - t_a) * (middle - t_b)
    return (earlier - sample(trace.time, mem, middle + settle)) / supply


def rising_kick_share(trace, before=(1.5e-6, 0.8e-6), after=(0.8e-6, 1.5e-6)):
    """Membrane step at the first rising edge of fire over vdd, ramps on both sides extrapolated.

    The rising edge is slow and overlaps the reset, so this is read only in a run without reset.
    """
    supply = supply_of(trace)
    edges = crossings(trace.time, trace["v(xn.fire)"], supply / 2, "rise")
    if not edges:
        raise MeasurementError("fire never rises")
    middle = edges[0]
    mem = trace["v(mem)"]

    def line_at(t_a, t_b):
        v_a, v_b = sample(trace.time, mem, t_a), sample(trace.time, mem, t_b)
        return v_b + (v_b - v_a) / (t_b - t_a) * (middle - t_b)

    return (line_at(middle + after[0], middle + after[1]) - line_at(middle - before[0], middle - before[1])) / supply


def decision_delays(trace, start, end):
    """ton and toff of every spike between start and end.

    ton runs from mem rising through vthr to fire rising through mid-supply, and toff from mem
    falling through vthr to fire falling through mid-supply.
    """
    half = supply_of(trace) / 2
    mem, threshold = trace["v(mem)"], trace["v(vthr)"]
    above = [m - t for m, t in zip(mem, threshold)]
    fire = trace["v(xn.fire)"]
    delays = {"ton": [], "toff": []}
    for name, edge in (("ton", "rise"), ("toff", "fall")):
        for crossing in crossings(trace.time, above, 0.0, edge, start):
            if crossing > end:
                break
            follow = crossings(trace.time, fire, half, edge, crossing)
            if not follow:
                raise MeasurementError(f"fire never follows the {edge} of mem through vthr at {crossing:.3e} s")
            delays[name].append(follow[0] - crossing)
    if not delays["ton"] or not delays["toff"]:
        raise MeasurementError("no spike between the marks to time ton and toff")
    return delays


def false_fires(trace):
    """fire excursions above a tenth of vdd before mem first reaches vthr."""
    level = 0.1 * supply_of(trace)
    mem, threshold = trace["v(mem)"], trace["v(vthr)"]
    reach = crossings(trace.time, [m - t for m, t in zip(mem, threshold)], 0.0, "rise")
    if not reach:
        raise MeasurementError("mem never reaches vthr")
    fire = trace["v(xn.fire)"]
    count = 1 if fire[0] > level else 0
    return count + len([t for t in crossings(trace.time, fire, level, "rise") if t < reach[0]])


def capacitance_ff(trace, current, voltage, step_at=1e-6, settle=0.3e-6):
    """Charge through a forcing source over a step of its node, less the steady current, in fF."""
    before = (step_at - settle, step_at)
    after = (step_at + settle, step_at + 2 * settle)
    if trace.time[-1] < after[1]:
        raise MeasurementError("the charge run ends before its step has settled")
    amps = trace[current]
    steady = (integral(trace.time, amps, *before) + integral(trace.time, amps, *after)) / (2 * settle)
    charge = integral(trace.time, amps, step_at, step_at + settle) - steady * settle
    swing = sample(trace.time, trace[voltage], before[1]) - sample(trace.time, trace[voltage], after[0])
    if abs(swing) < 1e-3:
        raise MeasurementError(f"{voltage} does not step in the charge run")
    return charge / swing * 1e15


def spike_count(trace, end=None):
    return len([t for t in spike_times(trace) if end is None or t < end])


def settle_pct(trace):
    """Interval from the second spike to the third against the fifth to the sixth, in %."""
    spikes = need(spike_times(trace), 6, "settling")
    early = spikes[2] - spikes[1]
    steady = spikes[5] - spikes[4]
    return abs(early - steady) / steady * 100


def step_time(trace, low, high):
    current = trace["@isyn[current]"]
    rise = crossings(trace.time, current, (low + high) / 2, "rise")
    if not rise:
        raise MeasurementError("the input never steps")
    return rise[0]


def release_time(trace):
    fall = crossings(trace.time, trace["v(release)"], 0.5, "fall")
    if not fall:
        raise MeasurementError("the membrane hold is never released")
    return fall[0]


# steering mode

STEER_INPUTS_NA = (10, 20, 30, 50, 80, 120, 150)
STEER_LATCH_INPUTS_NA = (300, 1000)


def last_intervals(trace, count=2):
    """The last count intervals between spikes, oldest first, in s."""
    spikes = need(spike_times(trace), count + 1, "the steady interval")
    tail = spikes[-(count + 1):]
    return [later - earlier for earlier, later in zip(tail, tail[1:])]


def rate_rises_pct(intervals):
    """Rise of the spike rate at each step of input, in %, from {input: interval}, inputs in rising order."""
    inputs = sorted(intervals)
    if len(inputs) < 2:
        raise MeasurementError("the rate needs two inputs")
    if any(intervals[current] <= 0 for current in inputs):
        raise MeasurementError("an interval is not positive")
    return {(low, high): (intervals[low] / intervals[high] - 1) * 100 for low, high in zip(inputs, inputs[1:])}


def fire_edges(trace):
    """Rising and falling crossings of fire through mid-supply."""
    fire = trace["v(xn.fire)"]
    level = supply_of(trace) / 2
    return crossings(trace.time, fire, level, "rise"), crossings(trace.time, fire, level, "fall")


def fire_cycles(trace):
    """Completed high phases of fire, as (rise, fall) pairs; a phase still high at the end is left out."""
    rises, falls = fire_edges(trace)
    cycles = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        if after:
            cycles.append((rise, after[0]))
    return cycles


# operating-range sweeps

RATE_INPUTS_NA = (5, 10, 15, 20, 30, 40, 50, 60, 70, 80, 100, 120, 130, 140, 150, 200, 300, 500, 1000)
CODE_PAIRS = tuple([(membrane, 10) for membrane in range(16)]
                   + [(7, feedback) for feedback in range(1, 16) if feedback != 10])
RATE_COLUMNS = ("corner", "reset_na", "steer", "input_na", "outcome", "interval_us", "spread_pct", "threshold_mv")
CODE_COLUMNS = ("corner", "reset_na", "vthr_v", "membrane", "feedback", "outcome", "interval_us", "kick_share",
                "mem_min_v", "mem_max_v", "threshold_mv", "valid")


def steady_threshold_mv(trace, start, end):
    """Mean of mem less vthr at each rising crossing of cmp_out through mid-supply in (start, end]."""
    cross = [t for t in crossings(trace.time, trace["v(xn.cmp_out)"], supply_of(trace) / 2, "rise", start)
             if start < t <= end]
    if not cross:
        raise MeasurementError("the comparator output never rises during steady firing")
    errors = [sample(trace.time, trace["v(mem)"], t) - sample(trace.time, trace["v(vthr)"], t) for t in cross]
    return 1000 * sum(errors) / len(errors)


def steady_kick_share(trace, edges=(2, 3, 4)):
    """Mean kick over the given falling edges of fire, each read as kick_share does.

    The reset ramp is taken from the high phase of fire, so at small feedback codes, where fire is high
    for about a microsecond, the ramp window shrinks to the later half of that phase.
    """
    rises, falls = fire_edges(trace)
    shares = []
    for edge in edges:
        if len(falls) < edge:
            raise MeasurementError(f"the kick needs falling edge {edge} of fire and the run has {len(falls)}")
        earlier = [t for t in rises if t < falls[edge - 1]]
        if not earlier:
            raise MeasurementError(f"falling edge {edge} of fire has no rising edge before it")
        high = falls[edge - 1] - earlier[-1]
        before = (min(1.5e-6, 0.5 * high), min(0.8e-6, 0.25 * high))
        shares.append(kick_share(trace, edge, before))
    return sum(shares) / len(shares)


def still(trace, watch, direction):
    """True if mem moved by less than 1 mV in direction (+1 up, -1 down) over the last watch of the run."""
    end = trace.time[-1]
    if end - watch < trace.time[0]:
        return False
    mem = trace["v(mem)"]
    return direction * (mem[-1] - sample(trace.time, mem, end - watch)) < 1e-3


def sweep_point(trace, wanted=5, watch=10e-6, regular_pct=5.0):
    """Outcome of one sweep point and, when it fires, its steady interval and threshold error.

    The first spike comes from the start condition and is left out, so wanted spikes give wanted - 2
    steady intervals. A run that ends with spike high and mem not falling over its last watch is
    latched, and one that ends with spike low and mem not rising is silent.
    """
    spikes = spike_times(trace)
    point = {"outcome": "no steady interval", "interval_us": None, "spread_pct": None, "threshold_mv": None,
             "spikes": spikes}
    if len(spikes) >= wanted:
        steady = spikes[1:wanted]
        intervals = [later - earlier for earlier, later in zip(steady, steady[1:])]
        spread = (max(intervals) - min(intervals)) / min(intervals) * 100
        point.update(outcome="fires" if spread <= regular_pct else "irregular",
                     interval_us=(steady[-1] - steady[0]) / len(intervals) * 1e6, spread_pct=spread)
        try:
            point["threshold_mv"] = steady_threshold_mv(trace, spikes[0], steady[-1])
        except MeasurementError:
            pass
        return point
    high = trace["v(spike)"][-1] > supply_of(trace) / 2
    edges = crossings(trace.time, trace["v(spike)"], supply_of(trace) / 2, "rise" if high else "fall")
    settled = trace.time[-1] - (edges[-1] if edges else trace.time[0]) >= watch
    if settled and high and still(trace, watch, -1):
        point["outcome"] = "latched"
    elif settled and not high and still(trace, watch, +1):
        point["outcome"] = "silent"
    return point


def shortest_input(intervals):
    """Input of the shortest steady interval, from {input: interval or None}; None if nothing fires."""
    measured = {current: interval for current, interval in intervals.items() if interval is not None}
    if not measured:
        return None
    return min(measured, key=lambda current: (measured[current], current))


def latch_input(outcomes):
    """Smallest input at which fire latches, from {input: outcome}; None if none latches."""
    latched = [current for current, outcome in outcomes.items() if outcome == "latched"]
    return min(latched) if latched else None


def code_verdict(outcome, kick, mem_min, threshold, supply):
    """Whether a code pair and threshold may be used: regular firing, mem above 0.1 V, vthr + kick below vdd - 0.3 V."""
    if outcome != "fires":
        return f"no ({outcome})"
    if kick is None or mem_min is None:
        return "not measured"
    faults = []
    if mem_min <= 0.1:
        faults.append("membrane minimum")
    if threshold + kick * supply >= supply - 0.3:
        faults.append("vthr + kick")
    return "no (" + " and ".join(faults) + ")" if faults else "yes"


def run_label(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasurementError(f"SIGNOFF_{name.upper()} is not set; run the bench through signoff sim --at {name}=...")
    return value


def mode_label():
    value = run_label("steer")
    try:
        steer = float(value)
    except ValueError:
        steer = None
    if steer not in (0, 1):
        raise MeasurementError(f"SIGNOFF_STEER is {value!r}, not 0 or 1")
    return int(steer)


def write_rows(path, columns, rows):
    def cell(value):
        if value is None:
            return ""
        return f"{value:.6g}" if isinstance(value, float) else str(value)

    with open(path, "w") as handle:
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(cell(row[name]) for name in columns) + "\n")


# benches

def bench_threshold(folder):
    return {"offset_mv": threshold_offset_mv(load(os.path.join(folder, "threshold.txt")))}


def bench_supply(folder):
    low, high, repeat = (load(os.path.join(folder, f"supply_{run}.txt")) for run in (1, 2, 3))
    return {"shift_mv": supply_shift_mv(low, high, repeat)}


def bench_power(folder):
    figures = supply_figures(load(os.path.join(folder, "power.txt")), 2, 7)
    return {"average_uw": figures["average_uw"], "peak_ua": figures["peak_ua"]}


def bench_reset_sweep(folder):
    figures, intervals, worst = {}, {}, {"ton": 0.0, "toff": 0.0}
    for sink in (40, 60, 80, 120):
        trace = load(os.path.join(folder, f"reset_{sink}.txt"))
        spikes = need(spike_times(trace), 4, f"the interval at {sink} nA")
        intervals[sink] = steady_interval_us(trace, 2, 4)
        figures[f"interval_{sink}_us"] = intervals[sink]
        figures[f"mem_min_{sink}_v"] = lowest(trace.time, trace["v(mem)"], spikes[1], spikes[3])
        delays = decision_delays(trace, spikes[0], spikes[3])
        for name in ("ton", "toff"):
            figures[f"{name}_{sink}_us"] = max(delays[name]) * 1e6
            worst[name] = max(worst[name], figures[f"{name}_{sink}_us"])
    figures["min_drop_pct"] = smallest_fall_pct(intervals)
    figures["mem_min_v"] = min(figures[f"mem_min_{sink}_v"] for sink in intervals)
    figures["ton_us"] = worst["ton"]
    figures["toff_us"] = worst["toff"]
    return figures


def bench_step(folder):
    trace = load(os.path.join(folder, "step.txt"))
    step = step_time(trace, 2e-9, 30e-9)
    after = spike_times(trace, step)
    if not after:
        raise MeasurementError("no spike after the step")
    return {"silent_spikes": spike_count(trace, step), "latency_us": (after[0] - step) * 1e6}


def bench_powerup(folder):
    figures, settles = {}, []
    for start in (0, 1):
        trace = load(os.path.join(folder, f"powerup_{start}.txt"))
        release = release_time(trace)
        spikes = need(spike_times(trace), 2, "the power-up peak")
        settles.append(settle_pct(trace))
        figures[f"settle_{start}_pct"] = settles[-1]
        figures[f"mem_release_{start}_v"] = sample(trace.time, trace["v(mem)"], release)
        figures[f"mem_peak_{start}_v"] = highest(trace.time, trace["v(mem)"], release, spikes[1])
        if start == 0:
            figures["false_fires"] = false_fires(trace)
    figures["settle_pct"] = max(settles)
    return figures


def bench_neuron(folder):
    trace = load(os.path.join(folder, "neuron.txt"))
    without_reset = load(os.path.join(folder, "neuron_no_reset.txt"))
    figures = {
        "spikes": spike_count(trace),
        "interval_us": steady_interval_us(trace),
        "kick_share": kick_share(trace),
        "kick_share_without_reset": rising_kick_share(without_reset),
    }
    figures["kick_disagreement"] = figures["kick_share"] - figures["kick_share_without_reset"]
    return figures


def bench_charge(folder):
    figures, shares = {}, {}
    for code in range(16):
        bits = f"{code:04b}"
        trace = load(os.path.join(folder, f"charge_{bits}.txt"))
        total = capacitance_ff(trace, "i(vmem)", "v(mem)")
        driven = -capacitance_ff(trace, "i(vfb_mem)", "v(fb_fire)")
        if total <= 0 or driven <= 0:
            raise MeasurementError(f"a capacitance at membrane code {bits} has the wrong sign")
        figures[f"ctot_{bits}_ff"] = total
        shares[code] = driven / total
        figures[f"share_{bits}"] = shares[code]
    figures["cfb_ff"] = driven
    figures["best_code"] = min(shares, key=lambda code: abs(shares[code] - 0.25))
    return figures


def bench_energy(folder):
    trace = load(os.path.join(folder, "energy.txt"))
    figures = supply_figures(trace, 2, 6)
    span = figures["end"] - figures["start"]
    supply = supply_of(trace)

    def mean_current(name):
        return integral(trace.time, trace[name], figures["start"], figures["end"]) / span

    # The synaptic output is taken equal to its diode current, within the mirror's gain error.
    synaptic = 2 * mean_current("@isyn[current]")
    references = sum(mean_current(f"@{name}[current]") for name in ("icmp", "istarve_p", "istarve_n", "ileak", "ireset"))
    intervals = 6 - 2
    return {
        "pj_per_spike": (figures["charge"] - synaptic * span) * supply / intervals * 1e12,
        "pj_per_spike_without_references": (figures["charge"] - (synaptic + references) * span) * supply / intervals * 1e12,
    }


def bench_steer_rate(folder):
    figures, intervals = {}, {}
    for current in STEER_INPUTS_NA:
        earlier, last = last_intervals(load(os.path.join(folder, f"steer_rate_{current}.txt")))
        intervals[current] = last
        figures[f"interval_{current}_us"] = last * 1e6
        figures[f"spread_{current}_pct"] = abs(last - earlier) / last * 100
    rises = rate_rises_pct(intervals)
    for (low, high), rise in rises.items():
        figures[f"rise_{low}_{high}_pct"] = rise
    figures["min_rise_pct"] = min(rises.values())
    figures["max_spread_pct"] = max(figures[f"spread_{current}_pct"] for current in STEER_INPUTS_NA)
    return figures


def bench_steer_latch(folder):
    figures = {}
    for current in STEER_LATCH_INPUTS_NA:
        cycles = fire_cycles(load(os.path.join(folder, f"steer_latch_{current}.txt")))
        figures[f"cycles_{current}"] = len(cycles)
        if cycles:
            figures[f"longest_high_{current}_us"] = max(fall - rise for rise, fall in cycles) * 1e6
    figures["min_cycles"] = min(figures[f"cycles_{current}"] for current in STEER_LATCH_INPUTS_NA)
    return figures


def bench_rate(folder):
    corner, reset, steer = os.environ.get("SIGNOFF_CORNER", ""), float(run_label("reset")), mode_label()
    figures, rows, intervals, outcomes = {}, [], {}, {}
    for current in RATE_INPUTS_NA:
        point = sweep_point(load(os.path.join(folder, f"rate_{current}.txt")))
        intervals[current], outcomes[current] = point["interval_us"], point["outcome"]
        rows.append({"corner": corner, "reset_na": reset, "steer": steer, "input_na": current, **point})
        if point["interval_us"] is not None:
            figures[f"interval_{current}_us"] = point["interval_us"]
        if point["threshold_mv"] is not None:
            figures[f"threshold_{current}_mv"] = point["threshold_mv"]
    write_rows(os.path.join(folder, "rate.csv"), RATE_COLUMNS, rows)
    shortest, latch = shortest_input(intervals), latch_input(outcomes)
    if shortest is not None:
        figures["shortest_input_na"] = shortest
    if latch is not None:
        figures["latch_input_na"] = latch
    for outcome in ("latched", "silent", "irregular", "no steady interval"):
        figures[outcome.replace(" ", "_") + "_points"] = list(outcomes.values()).count(outcome)
    return figures


def bench_codes(folder):
    corner, threshold = os.environ.get("SIGNOFF_CORNER", ""), float(run_label("threshold"))
    reset = float(run_label("reset"))
    figures, rows = {}, []
    for membrane, feedback in CODE_PAIRS:
        trace = load(os.path.join(folder, f"codes_{membrane}_{feedback}.txt"))
        point = sweep_point(trace)
        row = {"corner": corner, "reset_na": reset, "vthr_v": threshold, "membrane": f"{membrane:04b}", "feedback": f"{feedback:04b}",
               "kick_share": None, "mem_min_v": None, "mem_max_v": None, **point}
        if point["outcome"] in ("fires", "irregular"):
            spikes = point["spikes"]
            row["mem_min_v"] = lowest(trace.time, trace["v(mem)"], spikes[1], spikes[4])
            row["mem_max_v"] = highest(trace.time, trace["v(mem)"], spikes[1], spikes[4])
            try:
                row["kick_share"] = steady_kick_share(trace)
            except MeasurementError:
                pass
        row["valid"] = code_verdict(point["outcome"], row["kick_share"], row["mem_min_v"], threshold,
                                    supply_of(trace))
        rows.append(row)
        name = f"{membrane:04b}_{feedback:04b}"
        for key, figure in (("kick_share", f"kick_share_{name}"), ("mem_min_v", f"mem_min_{name}_v"),
                            ("mem_max_v", f"mem_max_{name}_v"), ("threshold_mv", f"threshold_{name}_mv")):
            if row[key] is not None:
                figures[figure] = row[key]
        figures[f"valid_{name}"] = 1 if row["valid"] == "yes" else 0
    write_rows(os.path.join(folder, "codes.csv"), CODE_COLUMNS, rows)
    return figures


BENCHES = {name[len("bench_"):]: function for name, function in globals().items() if name.startswith("bench_")}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(arguments)
    try:
        figures = BENCHES[options.bench](options.folder)
    except MeasurementError as error:
        print(f"{options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{options.bench}: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
