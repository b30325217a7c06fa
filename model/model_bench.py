"""Block runs of the neuron at the corner of the run, the model from them, and one run of the whole neuron."""

import argparse
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import neuron_model as model  # noqa: E402

VTHR = 0.7
ISYN = 30e-9
ILEAK = 5e-9
IRESET = 60e-9
# ramps for the static decision levels, as in the comparator ramp bench
SLOW_SLOPE = 12.5e3
# Input noise is integrated from about the firing rate, because slower noise
# moves both crossings of an interval alike, up to about 1/(2 x 0.5 us), the
# comparator's ramp delay, beyond which the decision averages it out.
NOISE_BAND = (50e3, 1e6)
NEURON_RUN = 100e-6
# steering mode: inputs of the circuit runs, with the synapse column of the mirror run for each
STEER_INPUTS = {10e-9: "synapse_10", 30e-9: "synapse", 100e-9: "synapse_100"}
STEER_START = 0.65


class BenchError(Exception):
    pass


# reading what ngspice wrote

def read_figures(text, names, source):
    """The named 'name = value' lines of a log; every name must be there and finite."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            found[match[1].lower()] = match[2]
    figures = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{source} printed no {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise BenchError(f"{source} printed {name} = {found[name]}, which is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{source} printed {name} = {found[name]}")
        figures[name] = value
    return figures


def read_table(path, scale):
    """Columns of a wrdata file whose first column is scale, which must rise."""
    if not os.path.exists(path):
        raise BenchError(f"missing table {path}")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 3:
        raise BenchError(f"{path} holds no table")
    names = rows[0]
    if names[0] != scale:
        raise BenchError(f"{path} starts with {names[0]}, not {scale}")
    columns = {name: [] for name in names}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(names):
            raise BenchError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number} is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    axis = columns[scale]
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise BenchError(f"{path} has a {scale} column that does not rise")
    return columns


def harmonic_mean(axis, values, low, high):
    """Mean current over a voltage range as the membrane sees it: the range over the mean of 1/I.

    A membrane that crosses low to high on a current I(v) takes C times the integral of dv/I, so this is
    the single current that gives the same time.
    """
    if not axis[0] <= low < high <= axis[-1]:
        raise BenchError(f"the range {low:.3f} to {high:.3f} V lies outside the sweep {axis[0]:.3f} to {axis[-1]:.3f} V")
    points = [(low, _interpolate(axis, values, low))]
    points += [(v, i) for v, i in zip(axis, values) if low < v < high]
    points += [(high, _interpolate(axis, values, high))]
    if any(current <= 0 for _, current in points):
        raise BenchError(f"the current falls to zero or below between {low:.3f} and {high:.3f} V")
    reciprocal = sum((v1 - v0) * (1 / i0 + 1 / i1) / 2 for (v0, i0), (v1, i1) in zip(points, points[1:]))
    return (high - low) / reciprocal


def _interpolate(axis, values, at):
    for index in range(1, len(axis)):
        if axis[index] >= at:
            share = (at - axis[index - 1]) / (axis[index] - axis[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


# running decks

class Runner:
    def __init__(self, folder, header, netlist, neuron_source):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.neuron_source = neuron_source

    def run(self, name, body, title):
        deck = os.path.join(self.folder, f"{name}.sp")
        log = os.path.join(self.folder, f"{name}.log")
        with open(deck, "w") as handle:
            handle.write(f"{title}\n")
            handle.write(f'.include "{self.header}"\n')
            handle.write(f'.include "{self.netlist}"\n')
            handle.write(body)
            handle.write("\n.end\n")
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT)
        with open(log) as handle:
            text = handle.read()
        failure = re.search(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*no such vector.*)$", text)
        if done.returncode != 0 or failure:
            reason = failure[0].strip() if failure else f"ngspice exited with {done.returncode}"
            raise BenchError(f"{name}: {reason} (see {log})")
        return text


def fixture(neuron_source):
    """The neuron's test fixture with the neuron taken from neuron_source in place of the schematic."""
    with open(os.path.join(ROOT, "benches", "fixture.spice")) as handle:
        text = handle.read()
    include = re.compile(r"(?im)^\.include\s+\S*cells/neuron\.spice\s*$")
    if not include.search(text):
        raise BenchError("benches/fixture.spice no longer includes cells/neuron.spice")
    return include.sub(lambda _: neuron_source, text)


def steer_on(text):
    """A fixture's text with its one steer = 0 line set to steer = 1."""
    mode = re.compile(r"(?im)^\.param\s+steer\s*=\s*0\s*$")
    if len(mode.findall(text)) != 1:
        raise BenchError("the fixture does not set steer = 0 in exactly one .param line")
    return mode.sub(".param steer=1", text)


def neuron_source(netlist):
    """The whole-neuron decks take the drawn neuron's flat extraction from the bench's netlist."""
    with open(netlist) as handle:
        if re.search(r"(?im)^\.subckt\s+neuron\s", handle.read()):
            return "* neuron from the bench's netlist"
    raise BenchError(f"{netlist} holds no neuron; the model bench must list neuron in its cell")


# block runs

def charge_run(runner):
    """Ctot of the whole mem net at membrane code 0110 and Cfb at feedback code 1010."""
    body = f"""{fixture(runner.neuron_source)}
.param ref_start=1
Vdd vdd 0 {{vdd}}
Isyn isyn 0 30n
Rsyn isyn 0 1T
Ireset vdd ireset 15n
Rreset vdd ireset 1T

* mem forced down over a kick with vthr raised to 1.2 V, so fire stays low
Vmem mem 0 PWL(0 0.7 1u 0.7 1.005u 0.25)
xfeedback_alone vdd 0 fb_mem fb_fire cf0 cf1 cf2 cf3 feedback_array
Vfb_mem fb_mem 0 0.7
Vfb_fire fb_fire 0 PWL(0 {{vdd}} 1u {{vdd}} 1.005u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(mem) v(fb_fire) i(vmem) i(vfb_mem)
alter vthr_source dc=1.2
tran 1n 1.6u
wrdata charge.txt v(vdd) v(mem) v(fb_fire) i(vmem) i(vfb_mem)
.endc"""
    runner.run("charge", body, "charge on the whole mem net at the test setting, and the driven feedback units")
    trace = measure.load(os.path.join(runner.folder, "charge.txt"))
    ctot = measure.capacitance_ff(trace, "i(vmem)", "v(mem)") * 1e-15
    cfb = -measure.capacitance_ff(trace, "i(vfb_mem)", "v(fb_fire)") * 1e-15
    if ctot <= 0 or cfb <= 0:
        raise BenchError(f"the charge run gives Ctot {ctot:.3g} F and Cfb {cfb:.3g} F")
    return ctot, cfb


def steering_load(steer):
    """Input steering on the spike driver's out1 as in the neuron, with its own synapse mirror into a
    membrane held at 0.7 V through the meter Vsteer_mem."""
    return f"""
* input steering on out1
Esteer steer_source 0 vdd 0 {steer}
Rsteer steer_source steer 1k
Isteer_input steer_isyn 0 {ISYN:.6e}
Rsteer_input steer_isyn 0 1T
xsteer_synapse vdd steer_isyn steer_synapse_out synapse_mirror
xsteering vdd 0 steer_synapse_out steer_mem steer out1 istarve_p input_steering
Vsteer_mem steer_mem 0 0.7"""


def synapse_copies():
    """One synapse mirror for each steering input, each through its own input steering at steer = 0
    onto its own meter from the swept membrane."""
    lines = []
    for amps, column in STEER_INPUTS.items():
        lines += [
            f"I{column} {column}_isyn 0 {amps:.6e}",
            f"R{column} {column}_isyn 0 1T",
            f"x{column} vdd {column}_isyn {column}_out synapse_mirror",
            f"x{column}_steering vdd 0 {column}_out {column}_mem 0 vdd istarve_p input_steering",
            f"V{column}_meter {column}_mem mem 0",
        ]
    return "\n".join(lines)


def mirror_run(runner):
    """The three mirrors' output currents over the membrane swing, each from its own reference.

    The synapse mirror is read through the input steering at steer = 0, at each input of the steering
    runs, so its column synapse is the test input of 30 nA.
    """
    meters = " ".join(f"v{column}_meter#branch" for column in STEER_INPUTS.values())
    columns = " ".join(STEER_INPUTS.values())
    synapse_currents = "\n".join(f"let {column} = i(v{column}_meter)" for column in STEER_INPUTS.values())
    body = f"""
Vdd vdd 0 {{vdd}}
Vfire fire 0 {{vdd}}
Vmem mem 0 0.7

* steering logic biased from a unit pfet diode on 10 nA, as in the spike driver
Istarve_p istarve_p 0 10n
Rstarve_p istarve_p 0 1T
Xbias_p istarve_p istarve_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

{synapse_copies()}

* leak and reset on their own meters
Vleak_meter mem leak_mem 0
Vreset_meter mem reset_mem 0
Ileak vdd ileak 5n
Rleak vdd ileak 1T
xleak 0 ileak leak_mem leak_sink
Ireset vdd ireset 15n
Rreset vdd ireset 1T
xreset 0 ireset fire reset_mem reset_sink

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd {meters} vleak_meter#branch vreset_meter#branch
op
let swing_end = v(vdd) - 0.2
dc Vmem 0.05 $&swing_end 0.005
{synapse_currents}
let leak = i(vleak_meter)
let reset = i(vreset_meter)
wrdata mirrors.txt {columns} leak reset
.endc"""
    runner.run("mirrors", body, "synapse mirror through the input steering, leak sink and reset sink over the membrane swing")
    table = read_table(os.path.join(runner.folder, "mirrors.txt"), "v-sweep")
    for name in (*STEER_INPUTS.values(), "leak", "reset"):
        if name not in table:
            raise BenchError(f"the mirror table has no column {name}")
    return table


def comparator_body(ctot, start, current, stop, offset_settle):
    return f"""
Vdd vdd 0 {{vdd}}
Icmp icmp 0 10n
Rcmp icmp 0 1T
Vthr_source thr_source 0 {VTHR}
Rthr thr_source vthr 10k

* membrane of the measured Ctot, held 5 us so that the first stage saturates as after a kick
Cmem mem 0 {ctot:.6e}
Imem 0 mem pwl(0 0 5u 0 5.1u {current:.6e})
Rmem mem 0 1T
.ic v(mem)={start}

xcmp vdd 0 mem vthr icmp out comparator
Istarve_p istarve_p 0 10n
Rstarve_p istarve_p 0 1T
Istarve_n vdd istarve_n 10n
Rstarve_n vdd istarve_n 1T
xdriver vdd 0 out fire spike istarve_p istarve_n out1 spike_driver
{steering_load(0)}

.control
set num_threads=1
save v(vdd) v(mem) v(vthr) v(out)
tran 10n {stop:.6e}
{offset_settle}
.endc"""


def ramp_measures(edge):
    """Control lines that print error_mv, mem less vthr where out crosses mid-supply on edge, and
    edge_ns, the 10 to 90 % time of out."""
    return "\n".join([
        "let half = v(vdd)[0] / 2",
        "let low = v(vdd)[0] / 10",
        "let high = v(vdd)[0] * 9 / 10",
        f"meas tran mem_cross find v(mem) when v(out)=$&half {edge}=1",
        f"meas tran vthr_cross find v(vthr) when v(out)=$&half {edge}=1",
        f"meas tran out_low when v(out)=$&low {edge}=1",
        f"meas tran out_high when v(out)=$&high {edge}=1",
        "let error_mv = (mem_cross - vthr_cross) * 1000",
        "let edge_ns = abs(out_high - out_low) * 1e9",
        'echo "error_mv = $&error_mv"',
        'echo "edge_ns = $&edge_ns"',
    ])


def comparator_runs(runner, ctot, rising, falling):
    """Decision levels and delays of the comparator with the spike driver as its load.

    Each ramp's error is mem less vthr when out crosses mid-supply. The slow ramps and the ramps at
    the corner's slopes give, on each edge, the static decision level and the delay beyond it.
    """
    figures = {}
    ramps = [
        ("rise", 0.25, ctot * rising, "rise"),
        ("rise_slow", 0.25, ctot * SLOW_SLOPE, "rise"),
        ("fall", 1.15, -ctot * falling, "fall"),
        ("fall_slow", 1.15, -ctot * SLOW_SLOPE, "fall"),
    ]
    for name, start, current, edge in ramps:
        stop = 5.1e-6 + 1.4 * abs(VTHR - start) * ctot / abs(current) + 2e-6
        text = runner.run(f"comparator_{name}", comparator_body(ctot, start, current, stop, ramp_measures(edge)),
                          f"comparator ramp, {name}, spike driver as load")
        measured = read_figures(text, ["error_mv", "edge_ns"], f"comparator_{name}")
        figures[f"{name}_error"] = measured["error_mv"] * 1e-3
        figures[f"{name}_edge"] = measured["edge_ns"] * 1e-9
    return figures


def delay_measures(current):
    """Control lines that print ton_ns and toff_ns, from in crossing mid-supply to the current drawn
    out of reset_mem through Vreset_mem passing current."""
    return "\n".join([
        "let half = v(vdd)[0] / 2",
        "let ireset = -i(vreset_mem)",
        "meas tran in_rise when v(in)=$&half rise=1",
        "meas tran in_fall when v(in)=$&half fall=1",
        f"meas tran reset_on when ireset={current:.6e} rise=1",
        f"meas tran reset_off when ireset={current:.6e} fall=1",
        "let ton_ns = (reset_on - in_rise) * 1e9",
        "let toff_ns = (reset_off - in_fall) * 1e9",
        'echo "ton_ns = $&ton_ns"',
        'echo "toff_ns = $&toff_ns"',
    ])


def driver_body(rise_edge, fall_edge, steer, control):
    """The spike driver into its fire load and the input steering on out1, fed by the comparator's own
    edges.

    The input stand-in ramps linearly over the 10 to 90 % time of the comparator output, scaled to the
    full swing, and is low until 2 us and high from 2 us to 8 us.
    """
    rise, fall = rise_edge / 0.8, fall_edge / 0.8
    return f"""
Vdd vdd 0 {{vdd}}
Vload vload 0 {{vdd}}
Vspike_supply vspike 0 {{vdd}}
Istarve_p istarve_p 0 10n
Rstarve_p istarve_p 0 1T
Istarve_n vdd istarve_n 10n
Rstarve_n vdd istarve_n 1T

* comparator output stand-in
Vin in 0 pwl(0 0 2u 0 {2e-6 + rise:.6e} {{vdd}} 8u {{vdd}} {8e-6 + fall:.6e} 0)
xdriver vdd 0 in fire spike istarve_p istarve_n out1 spike_driver
{steering_load(steer)}

* reset sink at 60 nA with mem held at 0.7 V
Ireset vload ireset 15n
Rreset vload ireset 1T
Vreset_mem reset_mem 0 0.7
xreset 0 ireset fire reset_mem reset_sink

* feedback array at code 1010 onto a membrane at code 0110
Rcf0 cf0 0 1k
Rcf1 cf1 vload 1k
Rcf2 cf2 0 1k
Rcf3 cf3 vload 1k
Rcm0 cm0 0 1k
Rcm1 cm1 vload 1k
Rcm2 cm2 vload 1k
Rcm3 cm3 0 1k
xfeedback vload 0 mem fire cf0 cf1 cf2 cf3 feedback_array
xmembrane 0 mem cm0 cm1 cm2 cm3 membrane_array
Vmem_hold mem_hold 0 0.7
Rmem_hold mem mem_hold 1G

xload spike 0 0 vspike vspike spike_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save vdd in fire vreset_mem#branch vsteer_mem#branch
tran 1n 12u
{control}
.endc"""


def driver_run(runner, rise_edge, fall_edge, reset_on_current):
    """ton and toff of the spike driver into its fire load at steer = 0, from the stand-in's mid-supply
    crossings to the reset current at half."""
    body = driver_body(rise_edge, fall_edge, 0, delay_measures(reset_on_current))
    text = runner.run("driver", body, "spike driver into its fire load, edges of the comparator output")
    measured = read_figures(text, ["ton_ns", "toff_ns"], "driver")
    return measured["ton_ns"] * 1e-9, measured["toff_ns"] * 1e-9


def steering_measures(quiet, restore_after):
    """Control lines that print steer_delay_ns and restore_delay_ns, from in crossing mid-supply to the
    current into mem through Vsteer_mem passing half its mean over the quiet window, falling and then
    rising again after restore_after."""
    start, end = quiet
    return "\n".join([
        "let half = v(vdd)[0] / 2",
        "let into_mem = i(vsteer_mem)",
        f"meas tran unsteered avg into_mem from={start:.6e} to={end:.6e}",
        "if unsteered <= 0",
        '  echo "error: no input reaches mem before the decision"',
        "end",
        "let halfway = unsteered / 2",
        "meas tran in_rise when v(in)=$&half rise=1",
        "meas tran in_fall when v(in)=$&half fall=1",
        "meas tran steered when into_mem=$&halfway fall=1",
        f"meas tran restored when into_mem=$&halfway rise=1 td={restore_after:.6e}",
        "let steer_delay_ns = (steered - in_rise) * 1e9",
        "let restore_delay_ns = (restored - in_fall) * 1e9",
        'echo "steer_delay_ns = $&steer_delay_ns"',
        'echo "restore_delay_ns = $&restore_delay_ns"',
    ])


def steering_run(runner, rise_edge, fall_edge, reset_on_current):
    """Delays of the input steering at steer = 1 with the spike driver that drives it, and the driver's
    own ton and toff in that mode."""
    control = delay_measures(reset_on_current) + "\n" + steering_measures((1e-6, 1.9e-6), 8e-6)
    body = driver_body(rise_edge, fall_edge, 1, control)
    text = runner.run("steering", body, "input steering at steer = 1 from the spike driver, edges of the comparator output")
    measured = read_figures(text, ["ton_ns", "toff_ns", "steer_delay_ns", "restore_delay_ns"], "steering")
    return {name[:-3]: value * 1e-9 for name, value in measured.items()}


def trip_bisection():
    """Control lines that bisect Vmem to where out crosses mid-supply, leave it in trip and print
    trip_mv, trip less VTHR.

    A search that ends at either end of its 150 mV span never saw out cross, so it prints an error,
    which the runner turns into a failure.
    """
    return "\n".join([
        f"set below = {VTHR - 0.15}",
        f"set above = {VTHR + 0.15}",
        "let step = 0",
        "while step < 24",
        "  let middle = ($below + $above) / 2",
        '  set middle = "$&middle"',
        "  alter Vmem dc = $middle",
        "  op",
        "  if v(out) > v(vdd) / 2",
        "    set above = $middle",
        "  else",
        "    set below = $middle",
        "  end",
        "  let step = $&step + 1",
        "end",
        "let trip = ($below + $above) / 2",
        f"let trip_mv = (trip - {VTHR}) * 1000",
        "if abs(trip_mv) > 149.9",
        '  echo "error: out stays on one side of mid-supply over the whole search"',
        "end",
        'echo "trip_mv = $&trip_mv"',
    ])


def noise_run(runner):
    """Comparator input noise at its static decision level, rms over NOISE_BAND.

    The membrane source is set where out sits at mid-supply, so that the gain from mem to out is at
    its height, and the noise is referred back to that source.
    """
    low, high = NOISE_BAND
    body = f"""
Vdd vdd 0 {{vdd}}
Icmp icmp 0 10n
Rcmp icmp 0 1T
Vthr_source thr_source 0 {VTHR}
Rthr thr_source vthr 10k
Vmem mem 0 dc {VTHR} ac 1
xcmp vdd 0 mem vthr icmp out comparator
Istarve_p istarve_p 0 10n
Rstarve_p istarve_p 0 1T
Istarve_n vdd istarve_n 10n
Rstarve_n vdd istarve_n 1T
xdriver vdd 0 out fire spike istarve_p istarve_n out1 spike_driver
{steering_load(0)}

.control
set num_threads=1

* Every operating point here needs gmin stepping, so the decision level is
* found by bisection rather than by a fine DC sweep, which took two minutes.
{trip_bisection()}
alter Vmem dc = $&trip
op
let out_v = v(out)
echo "out_v = $&out_v"
noise v(out) Vmem dec 20 {low:g} {high:g}
let noise_uv = inoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc"""
    text = runner.run("noise", body, "comparator input noise at its decision level")
    measured = read_figures(text, ["out_v", "trip_mv", "noise_uv"], "noise")
    return measured["noise_uv"] * 1e-6, measured["trip_mv"] * 1e-3


def neuron_run(runner):
    """Steady interval of the whole neuron at the test setting, from rest."""
    body = f"""{fixture(runner.neuron_source)}
.param ref_start=1
Vdd vdd 0 {{vdd}}
Isyn isyn 0 30n
Rsyn isyn 0 1T
Ireset vdd ireset 15n
Rreset vdd ireset 1T
.ic v(mem)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(mem) v(vthr) v(spike) v(xn.fire)
tran 5n {NEURON_RUN:.6e}
wrdata neuron.txt v(vdd) v(mem) v(vthr) v(spike) v(xn.fire)
.endc"""
    runner.run("neuron", body, "neuron at the test setting from rest")
    trace = measure.load(os.path.join(runner.folder, "neuron.txt"))
    spikes = measure.need(measure.spike_times(trace), 4, "the circuit interval")
    delays = measure.decision_delays(trace, spikes[0], spikes[-1])
    return {
        "interval": measure.steady_interval_us(trace) * 1e-6,
        "spikes": len(spikes),
        "ton": sum(delays["ton"]) / len(delays["ton"]),
        "toff": sum(delays["toff"]) / len(delays["toff"]),
        "membrane_minimum": measure.lowest(trace.time, trace["v(mem)"], spikes[1], spikes[-1]),
    }


def steer_run_length(cfb, vdd, ctot, net_charging, steered_reset):
    """From mem at STEER_START to the first spike, then three intervals and a margin, by the charge
    balance with 4 us of delays, which covers the overshoot's reset at 100 nA on the extraction."""
    estimate = cfb * vdd / net_charging + cfb * vdd / steered_reset + 4e-6
    return (VTHR - STEER_START) * ctot / net_charging + 1e-6 + 3.3 * estimate


def last_two_intervals(path, what):
    """The last two intervals between spikes in a wrdata file of v(vdd) and v(spike), which must hold
    four spikes or more, oldest first."""
    trace = measure.load(path)
    measure.need(measure.spike_times(trace), 4, what)
    return measure.last_intervals(trace, 2)


def steer_neuron_run(runner, isyn, length):
    """The last two intervals of the whole neuron at steer = 1, from mem at STEER_START."""
    label = f"steer_neuron_{isyn * 1e9:.0f}"
    body = f"""{steer_on(fixture(runner.neuron_source))}
.param ref_start=1
Vdd vdd 0 {{vdd}}
Isyn isyn 0 {isyn:.6e}
Rsyn isyn 0 1T
Ireset vdd ireset 15n
Rreset vdd ireset 1T
.ic v(mem)={STEER_START}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(spike)
tran 5n {length:.6e}
wrdata {label}.txt v(vdd) v(spike)
.endc"""
    runner.run(label, body, f"neuron at steer = 1 and {isyn * 1e9:.0f} nA of input")
    return last_two_intervals(os.path.join(runner.folder, f"{label}.txt"), f"the interval at {isyn * 1e9:.0f} nA")


# the model from the block figures

def currents_over_swing(table, kick_volts):
    """Input and leak over the integrating swing below vthr, reset over the reset swing above it."""
    axis = table["v-sweep"]
    below, above = (VTHR - kick_volts, VTHR), (VTHR, VTHR + kick_volts)
    net_in = [syn - leak for syn, leak in zip(table["synapse"], table["leak"])]
    net_reset = [reset - net for reset, net in zip(table["reset"], net_in)]
    return {
        "isyn": harmonic_mean(axis, table["synapse"], *below),
        "ileak": harmonic_mean(axis, table["leak"], *below),
        "net_charging": harmonic_mean(axis, net_in, *below),
        "ireset": harmonic_mean(axis, table["reset"], *above),
        "net_reset": harmonic_mean(axis, net_reset, *above),
    }


def input_over_swing(table, column, kick_volts):
    """The synaptic current of one column as the model takes it, the net charging current below vthr
    plus the leak."""
    axis = table["v-sweep"]
    below = (VTHR - kick_volts, VTHR)
    net_in = [syn - leak for syn, leak in zip(table[column], table["leak"])]
    return harmonic_mean(axis, net_in, *below) + harmonic_mean(axis, table["leak"], *below)


def build_blocks(vdd, ctot, cfb, currents, ramps, driver, noise, steering=(None, None)):
    """Block figures in the model's terms.

    The model takes In = Isyn - Ileak and Ir = Ireset - In, so Isyn keeps the net charging current of
    the swing below vthr, and Ireset is set so that Ir is the net reset current of the swing above it.
    """
    rising = model.slope(currents["net_charging"], ctot)
    falling = model.slope(currents["net_reset"], ctot)

    # offset and constant delay through the slow ramp and the corner's own
    rise_delay = (ramps["rise_error"] - ramps["rise_slow_error"]) / (rising - SLOW_SLOPE)
    fall_delay = (ramps["fall_slow_error"] - ramps["fall_error"]) / (falling - SLOW_SLOPE)
    return model.Blocks(
        ctot=ctot, cfb=cfb, vdd=vdd, vthr=VTHR,
        isyn=currents["net_charging"] + currents["ileak"],
        ileak=currents["ileak"],
        ireset=currents["net_reset"] + currents["net_charging"],
        driver_ton=driver[0], driver_toff=driver[1],
        rise_offset=ramps["rise_slow_error"] - rise_delay * SLOW_SLOPE,
        rise_delay=rise_delay,
        fall_offset=ramps["fall_slow_error"] + fall_delay * SLOW_SLOPE,
        fall_delay=fall_delay,
        noise=noise,
        steer_delay=steering[0],
        restore_delay=steering[1],
    )


def interval_error_pct(model_interval, circuit_interval):
    """The model's interval over the circuit's, less one, in %."""
    if not circuit_interval > 0 or not math.isfinite(model_interval):
        raise BenchError(f"no interval error from a model interval of {model_interval} s against {circuit_interval} s")
    return (model_interval - circuit_interval) / circuit_interval * 100


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(arguments)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: the run's setting is incomplete ({error})", file=sys.stderr)
        return 1

    try:
        runner = Runner(folder, header, netlist, neuron_source(netlist))
        ctot, cfb = charge_run(runner)
        kick_volts = model.kick(vdd, cfb, ctot)
        table = mirror_run(runner)
        currents = currents_over_swing(table, kick_volts)
        rising = model.slope(currents["net_charging"], ctot)
        falling = model.slope(currents["net_reset"], ctot)
        ramps = comparator_runs(runner, ctot, rising, falling)
        driver = driver_run(runner, ramps["rise_edge"], ramps["fall_edge"], currents["ireset"] / 2)
        steering = steering_run(runner, ramps["rise_edge"], ramps["fall_edge"], currents["ireset"] / 2)
        noise, noise_level = noise_run(runner)
        blocks = build_blocks(vdd, ctot, cfb, currents, ramps, driver, noise, (steering["steer_delay"], steering["restore_delay"]))
        figures = model.figures(blocks)
        circuit = neuron_run(runner)

        # steering mode, model and circuit at each input
        steered = {}
        for amps, column in STEER_INPUTS.items():
            isyn = input_over_swing(table, column, kick_volts)
            modelled = model.figures(blocks, isyn, steer=True)
            length = steer_run_length(cfb, vdd, ctot, modelled["net_charging"], modelled["net_reset"])
            steered[amps] = (isyn, modelled, steer_neuron_run(runner, amps, length))
        steered_test = steered[ISYN][1]
    except (BenchError, measure.MeasurementError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    printed = {
        "interval_error_pct": interval_error_pct(figures["interval"], circuit["interval"]),
        "interval_us": figures["interval"] * 1e6,
        "circuit_interval_us": circuit["interval"] * 1e6,
        "kick": figures["kick"],
        "latency_us": figures["latency"] * 1e6,
        "membrane_minimum_v": figures["membrane_minimum"],
        "threshold_error_mv": figures["threshold_error"] * 1e3,
        "jitter_ns": figures["jitter"] * 1e9,
        "reset_time_us": figures["reset_time"] * 1e6,
        "integrate_time_us": figures["integrate_time"] * 1e6,
        "ton_us": figures["ton"] * 1e6,
        "toff_us": figures["toff"] * 1e6,
        "ctot_ff": ctot * 1e15,
        "cfb_ff": cfb * 1e15,
        "isyn_na": currents["isyn"] * 1e9,
        "ileak_na": currents["ileak"] * 1e9,
        "ireset_na": currents["ireset"] * 1e9,
        "net_charging_na": currents["net_charging"] * 1e9,
        "net_reset_na": currents["net_reset"] * 1e9,
        "rise_offset_mv": blocks.rise_offset * 1e3,
        "rise_delay_us": blocks.rise_delay * 1e6,
        "fall_offset_mv": blocks.fall_offset * 1e3,
        "fall_delay_us": blocks.fall_delay * 1e6,
        "driver_ton_us": blocks.driver_ton * 1e6,
        "driver_toff_us": blocks.driver_toff * 1e6,
        "noise_uv": noise * 1e6,
        "noise_level_mv": noise_level * 1e3,
        "circuit_spikes": circuit["spikes"],
        "circuit_ton_us": circuit["ton"] * 1e6,
        "circuit_toff_us": circuit["toff"] * 1e6,
        "circuit_membrane_minimum_v": circuit["membrane_minimum"],
        "steer_interval_us": steered_test["interval"] * 1e6,
        "steer_reset_time_us": steered_test["reset_time"] * 1e6,
        "ts_us": steered_test["ts"] * 1e6,
        "restore_delay_us": steered_test["restore"] * 1e6,
        "steer_late_us": steered_test["late"] * 1e6,
        "steer_membrane_minimum_v": steered_test["membrane_minimum"],
        "steering_delay_us": blocks.steer_delay * 1e6,
        "steering_restore_delay_us": blocks.restore_delay * 1e6,
        "steering_driver_ton_us": steering["ton"] * 1e6,
        "steering_driver_toff_us": steering["toff"] * 1e6,
    }
    for amps, (isyn, modelled, (earlier, last)) in steered.items():
        label = f"{amps * 1e9:.0f}"
        printed[f"steer_interval_error_{label}_pct"] = interval_error_pct(modelled["interval"], last)
        printed[f"steer_interval_{label}_us"] = modelled["interval"] * 1e6
        printed[f"steer_circuit_interval_{label}_us"] = last * 1e6
        printed[f"steer_circuit_spread_{label}_pct"] = abs(last - earlier) / last * 100
        printed[f"steer_isyn_{label}_na"] = isyn * 1e9
    for name, value in printed.items():
        if not math.isfinite(value):
            print(f"model: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    low, high = NOISE_BAND
    print(f"note: jitter_ns is an estimate from the comparator's input noise in .noise, {low / 1e3:g} kHz to {high / 1e6:g} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
