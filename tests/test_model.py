import math
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import model_bench  # noqa: E402
import neuron_model as model  # noqa: E402

CASES = os.path.join(HERE, "cases")


def blocks(**changes):
    """Round block figures near the test setting, so that each case can be worked by hand."""
    values = dict(
        ctot=400e-15, cfb=100e-15, vdd=1.8, vthr=0.7,
        isyn=30e-9, ileak=5e-9, ireset=60e-9,
        driver_ton=0.4e-6, driver_toff=0.1e-6,
        rise_offset=-27e-3, rise_delay=0.5e-6,
        fall_offset=17e-3, fall_delay=0.25e-6,
        noise=0.5e-3,
        steer_delay=0.15e-6, restore_delay=0.2e-6,
    )
    values.update(changes)
    return model.Blocks(**values)


# operation, worked by hand

def test_interval_at_reset_60():
    # t1 = 180 fC / 35 nA = 5.142857 us, t2 = 180 fC / 25 nA = 7.2 us,
    # ton term 0.6 (1 + 25/35) = 1.028571 us, toff term 0.3 (1 + 35/25) = 0.72 us
    assert model.interval(100e-15, 1.8, 25e-9, 35e-9, 0.6e-6, 0.3e-6) == pytest.approx(14.091429e-6, rel=1e-6)


def test_interval_at_reset_40_and_120():
    # 12 + 7.2 + 0.6 (1 + 25/15) + 0.3 (1 + 15/25) = 21.28 us
    assert model.interval(100e-15, 1.8, 25e-9, 15e-9, 0.6e-6, 0.3e-6) == pytest.approx(21.28e-6, rel=1e-6)
    # 1.894737 + 7.2 + 0.6 (1 + 25/95) + 0.3 (1 + 95/25) = 11.292632 us
    assert model.interval(100e-15, 1.8, 25e-9, 95e-9, 0.6e-6, 0.3e-6) == pytest.approx(11.292632e-6, rel=1e-6)


def test_interval_tells_ton_from_toff():
    # Swapping In and Ir leaves t1 + t2 alone but not the delay terms:
    # 7.2 + 5.142857 + 0.6 (1 + 35/25) + 0.3 (1 + 25/35) = 14.297143 us, against 14.091429 us.
    assert model.interval(100e-15, 1.8, 35e-9, 25e-9, 0.6e-6, 0.3e-6) == pytest.approx(14.297143e-6, rel=1e-6)
    # so does swapping ton and toff
    assert model.interval(100e-15, 1.8, 25e-9, 35e-9, 0.3e-6, 0.6e-6) == pytest.approx(14.297143e-6, rel=1e-6)


def test_interval_refuses_silent_and_latched_inputs():
    with pytest.raises(ValueError):
        model.interval(100e-15, 1.8, 0.0, 35e-9, 0.6e-6, 0.3e-6)
    with pytest.raises(ValueError):
        model.interval(100e-15, 1.8, 25e-9, -1e-9, 0.6e-6, 0.3e-6)


def test_kick_latency_and_membrane_minimum():
    assert model.kick(1.8, 100e-15, 400e-15) == pytest.approx(0.45)
    # 0.7 V x 400 fF / 25 nA = 11.2 us, plus ton
    assert model.latency(0.7, 400e-15, 25e-9, 0.5e-6) == pytest.approx(11.7e-6, rel=1e-9)
    # 0.7 - 0.45 - 95 nA x 0.3 us / 400 fF = 0.17875 V
    assert model.membrane_minimum(0.7, 0.45, 95e-9, 0.3e-6, 400e-15) == pytest.approx(0.17875, rel=1e-9)


def test_jitter_adds_both_crossings_in_quadrature():
    # 0.5 mV / 62.5 mV/us = 8 ns and 0.5 mV / 87.5 mV/us = 5.714 ns
    assert model.jitter(0.5e-3, 62.5e3, 87.5e3) == pytest.approx(9.8311e-9, rel=1e-4)
    assert model.jitter(0.5e-3, 87.5e3, 62.5e3) == pytest.approx(9.8311e-9, rel=1e-4)


# comparator

def test_threshold_error_is_offset_plus_delay_times_slope():
    # -27 mV + 0.5 us x 62.5 mV/us = 4.25 mV
    assert model.threshold_error(-27e-3, 0.5e-6, 62.5e3) == pytest.approx(4.25e-3, rel=1e-9)


def test_threshold_error_grows_with_the_slope():
    # -27 mV + 0.5 us x 250 mV/us = 98 mV, and -27 mV + 0.5 us x 12.5 mV/us = -20.75 mV
    assert model.threshold_error(-27e-3, 0.5e-6, 250e3) == pytest.approx(98e-3, rel=1e-9)
    assert model.threshold_error(-27e-3, 0.5e-6, 12.5e3) == pytest.approx(-20.75e-3, rel=1e-9)


def test_comparator_delays_from_the_vthr_crossings():
    neuron = blocks()
    # rising: 4.25 mV past vthr at 62.5 mV/us is 68 ns
    assert model.comparator_ton(neuron, 62.5e3) == pytest.approx(68e-9, rel=1e-9)
    # falling: decided 17 mV above vthr, 0.25 us late at 87.5 mV/us, so 0.25 us - 194.29 ns
    assert model.comparator_toff(neuron, 87.5e3) == pytest.approx(55.714e-9, rel=1e-4)


def test_figures_at_the_test_setting():
    figures = model.figures(blocks())
    assert figures["net_charging"] == pytest.approx(25e-9)
    assert figures["net_reset"] == pytest.approx(35e-9)
    assert figures["kick"] == pytest.approx(0.25)
    ton = 0.4e-6 + model.comparator_ton(blocks(), 25e-9 / 400e-15)
    toff = 0.1e-6 + model.comparator_toff(blocks(), 35e-9 / 400e-15)
    assert figures["ton"] == pytest.approx(ton)
    assert figures["interval"] == pytest.approx(model.interval(100e-15, 1.8, 25e-9, 35e-9, ton, toff))
    assert figures["jitter"] == pytest.approx(model.jitter(0.5e-3, 62.5e3, 87.5e3))


def test_figures_refuse_exactly_zero_currents_in_both_modes():
    # 30 - 5 = 25 nA exactly, so 25 nA of reset leaves exactly no net reset current
    for steer in (False, True):
        with pytest.raises(ValueError, match="never fires"):
            model.figures(blocks(), isyn=5e-9, steer=steer)
    with pytest.raises(ValueError, match="latches"):
        model.figures(blocks(), ireset=25e-9)
    # steered, the reset phase sees Irst + Ileak
    with pytest.raises(ValueError, match="latches"):
        model.figures(blocks(ileak=0.0), ireset=0.0, steer=True)
    assert model.rate_against_input(blocks(), [5e-9, 30e-9], ireset=25e-9) == [(5e-9, None), (30e-9, None)]
    assert model.rate_against_input(blocks(ileak=0.0), [0.0, 30e-9], ireset=0.0, steer=True) == [(0.0, None), (30e-9, None)]


def test_rate_against_input_rises_then_latches():
    rates = dict(model.rate_against_input(blocks(), [4e-9, 15e-9, 30e-9, 70e-9]))
    assert rates[4e-9] is None
    assert rates[70e-9] is None
    assert 0 < rates[15e-9] < rates[30e-9]
    assert rates[30e-9] == pytest.approx(1 / model.figures(blocks())["interval"])


# steering mode, worked by hand

def test_steered_interval_known_answer():
    # In = 25 nA, Irst + Ileak = 65 nA: 180 fC / 25 nA = 7.2 us, 180 fC / 65 nA = 2.769231 us, ton 0.6 us,
    # ts 0.3 (25/65) = 0.115385 us, toff 0.2 (1 + 65/25) = 0.72 us, late 0.1 (30/25) = 0.12 us
    assert model.steered_interval(100e-15, 1.8, 30e-9, 25e-9, 65e-9, 0.6e-6, 0.2e-6, 0.3e-6, 0.1e-6) == pytest.approx(
        11.524615e-6, rel=1e-6)
    # at 120 nA of reset: 7.2 + 1.44 + 0.6 + 0.06 + 1.2 + 0.12 us
    assert model.steered_interval(100e-15, 1.8, 30e-9, 25e-9, 125e-9, 0.6e-6, 0.2e-6, 0.3e-6, 0.1e-6) == pytest.approx(
        10.62e-6, rel=1e-6)


def test_steered_interval_tells_its_terms_apart():
    # ts and toff swapped: 0.2 (25/65) = 0.076923 and 0.3 (1 + 65/25) = 1.08 us
    assert model.steered_interval(100e-15, 1.8, 30e-9, 25e-9, 65e-9, 0.6e-6, 0.3e-6, 0.2e-6, 0.1e-6) == pytest.approx(
        11.846154e-6, rel=1e-6)
    # input back 50 ns before the reset lets go gives 60 ns back
    assert model.steered_interval(100e-15, 1.8, 30e-9, 25e-9, 65e-9, 0.6e-6, 0.2e-6, 0.3e-6, -0.05e-6) == pytest.approx(
        11.344615e-6, rel=1e-6)
    # the late input is made up at In, not lost at the leak's share: 0.1 x 30/25, not 0.1 x 5/25
    without_late = model.steered_interval(100e-15, 1.8, 30e-9, 25e-9, 65e-9, 0.6e-6, 0.2e-6, 0.3e-6, 0.0)
    assert 11.524615e-6 - without_late == pytest.approx(0.12e-6, rel=1e-6)


def test_steered_interval_refuses_silent_and_resetless_inputs():
    with pytest.raises(ValueError):
        model.steered_interval(100e-15, 1.8, 5e-9, 0.0, 65e-9, 0.6e-6, 0.2e-6, 0.3e-6, 0.1e-6)
    with pytest.raises(ValueError):
        model.steered_interval(100e-15, 1.8, 30e-9, 25e-9, 0.0, 0.6e-6, 0.2e-6, 0.3e-6, 0.1e-6)


def test_steered_membrane_minimum():
    # 0.7 - 0.45 - (65 nA x 0.2 us + 5 nA x 0.1 us) / 400 fF = 0.21625 V
    assert model.steered_membrane_minimum(0.7, 0.45, 65e-9, 0.2e-6, 5e-9, 0.1e-6, 400e-15) == pytest.approx(0.21625)
    # an input back early is left out
    assert model.steered_membrane_minimum(0.7, 0.45, 65e-9, 0.2e-6, 5e-9, -0.1e-6, 400e-15) == pytest.approx(0.2175)


def test_steered_figures_at_the_test_setting():
    figures = model.figures(blocks(), steer=True)
    assert figures["net_charging"] == pytest.approx(25e-9)
    assert figures["net_reset"] == pytest.approx(65e-9)
    assert figures["reset_time"] == pytest.approx(180e-15 / 65e-9)
    # ton 68 + 400 ns; ts 68 + 150 ns; toff 0.25 us - 17 mV / 162.5 mV/us + 100 ns = 245.385 ns;
    # restore 145.385 + 200 ns, so the input comes back 100 ns after the reset lets go
    assert figures["ton"] == pytest.approx(468e-9, rel=1e-6)
    assert figures["ts"] == pytest.approx(218e-9, rel=1e-6)
    assert figures["toff"] == pytest.approx(245.385e-9, rel=1e-5)
    assert figures["restore"] == pytest.approx(345.385e-9, rel=1e-5)
    assert figures["late"] == pytest.approx(100e-9, rel=1e-6)
    # 7.2 + 2.769231 + 0.468 + 0.218 (25/65) + 0.245385 (1 + 65/25) + 0.1 (30/25) us
    assert figures["interval"] == pytest.approx(11.524462e-6, rel=1e-6)
    assert figures["membrane_minimum"] == pytest.approx(0.208875, rel=1e-5)
    # the rising side is that of steer = 0
    plain = model.figures(blocks())
    assert figures["threshold_error"] == plain["threshold_error"]
    assert figures["latency"] == plain["latency"]


def test_steered_figures_need_the_steering_delays():
    with pytest.raises(TypeError):
        model.figures(blocks(steer_delay=None), steer=True)
    with pytest.raises(TypeError):
        model.figures(blocks(restore_delay=None), steer=True)
    assert model.figures(blocks(steer_delay=None, restore_delay=None))["interval"] > 0


def test_steered_rate_rises_past_the_latch():
    inputs = [15e-9, 30e-9, 70e-9, 150e-9]
    plain = dict(model.rate_against_input(blocks(), inputs))
    steered = dict(model.rate_against_input(blocks(), inputs, steer=True))
    assert plain[70e-9] is None and plain[150e-9] is None
    assert 0 < steered[15e-9] < steered[30e-9] < steered[70e-9] < steered[150e-9]
    assert steered[30e-9] == pytest.approx(1 / 11.524462e-6, rel=1e-6)


def test_threshold_error_against_input_grows_with_the_slope():
    errors = dict(model.threshold_error_against_input(blocks(), [30e-9, 105e-9]))
    assert errors[30e-9] == pytest.approx(4.25e-3, rel=1e-9)
    # four times the slope: -27 mV + 0.5 us x 250 mV/us
    assert errors[105e-9] == pytest.approx(98e-3, rel=1e-9)
    with pytest.raises(ValueError):
        model.threshold_error_against_input(blocks(), [5e-9])


# reading the block runs

def test_read_figures_takes_each_named_line():
    text = "Note: something\nerror_mv = 4.7\nedge_ns = 120\nmem_cross = 6.1e-06\n"
    assert model_bench.read_figures(text, ["error_mv", "edge_ns"], "ramp") == {"error_mv": 4.7, "edge_ns": 120.0}


def test_read_figures_fails_on_a_missing_line():
    with pytest.raises(model_bench.BenchError, match="printed no edge_ns"):
        model_bench.read_figures("error_mv = 4.7\n", ["error_mv", "edge_ns"], "ramp")


def test_read_figures_fails_on_a_garbled_value():
    with open(os.path.join(CASES, "garbled_model_log.txt")) as handle:
        text = handle.read()
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.read_figures(text, ["ton_ns"], "driver")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures(text, ["toff_ns"], "driver")


def write_table(folder, rows, header="v-sweep synapse leak reset"):
    path = os.path.join(folder, "mirrors.txt")
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(str(value) for value in row) + "\n")
    return path


def test_read_table_reads_the_mirror_sweep(tmp_path):
    path = write_table(tmp_path, [(0.1, 30e-9, 5e-9, 60e-9), (0.2, 30e-9, 5e-9, 61e-9), (0.3, 30e-9, 5e-9, 62e-9)])
    table = model_bench.read_table(path, "v-sweep")
    assert table["reset"] == [60e-9, 61e-9, 62e-9]


def test_read_table_fails_on_garbled_or_missing_input(tmp_path):
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.read_table(os.path.join(tmp_path, "absent.txt"), "v-sweep")
    path = write_table(tmp_path, [(0.1, 30e-9, 5e-9, 60e-9), (0.2, "3.0?e-08", 5e-9, 61e-9), (0.3, 30e-9, 5e-9, 62e-9)])
    with pytest.raises(model_bench.BenchError, match="not numeric"):
        model_bench.read_table(path, "v-sweep")
    path = write_table(tmp_path, [(0.1, 30e-9, 5e-9, 60e-9), (0.2, 30e-9, 5e-9), (0.3, 30e-9, 5e-9, 62e-9)])
    with pytest.raises(model_bench.BenchError, match="fields"):
        model_bench.read_table(path, "v-sweep")
    path = write_table(tmp_path, [(0.1, 30e-9, 5e-9, 60e-9), (0.2, "nan", 5e-9, 61e-9), (0.3, 30e-9, 5e-9, 62e-9)])
    with pytest.raises(model_bench.BenchError, match="not finite"):
        model_bench.read_table(path, "v-sweep")
    path = write_table(tmp_path, [(0.2, 30e-9, 5e-9, 60e-9), (0.1, 30e-9, 5e-9, 61e-9), (0.3, 30e-9, 5e-9, 62e-9)])
    with pytest.raises(model_bench.BenchError, match="does not rise"):
        model_bench.read_table(path, "v-sweep")


def test_harmonic_mean_of_a_linear_current():
    # I = 10 nA + 20 nA x v over 0 to 1 V takes ln(3) / 20 nA per farad, so the mean is 20 nA / ln 3
    axis = [index / 1000 for index in range(1001)]
    current = [10e-9 + 20e-9 * v for v in axis]
    assert model_bench.harmonic_mean(axis, current, 0.0, 1.0) == pytest.approx(20e-9 / math.log(3), rel=1e-5)
    # between points, with both ends interpolated
    assert model_bench.harmonic_mean(axis, current, 0.2505, 0.7505) == pytest.approx(
        10e-9 / math.log((10 + 20 * 0.7505) / (10 + 20 * 0.2505)), rel=1e-5)


def test_harmonic_mean_refuses_a_range_off_the_sweep_or_a_dead_current():
    axis = [0.1, 0.2, 0.3]
    with pytest.raises(model_bench.BenchError, match="outside"):
        model_bench.harmonic_mean(axis, [1e-9, 1e-9, 1e-9], 0.05, 0.2)
    with pytest.raises(model_bench.BenchError, match="zero"):
        model_bench.harmonic_mean(axis, [1e-9, 0.0, 1e-9], 0.1, 0.3)


def test_currents_over_swing_split_the_swing_at_vthr():
    # A reset sink of 40 nA + 40 nA/V against 25 nA of net input: over 0.7 to 1.15 V the net reset
    # current is 15 + 40 v nA, whose harmonic mean is 18 nA / ln(61/43).
    axis = [0.1 + index * 0.001 for index in range(1301)]
    table = {
        "v-sweep": axis,
        "synapse": [30e-9] * len(axis),
        "leak": [5e-9] * len(axis),
        "reset": [40e-9 + 40e-9 * v for v in axis],
    }
    currents = model_bench.currents_over_swing(table, 0.45)
    assert currents["net_charging"] == pytest.approx(25e-9, rel=1e-9)
    assert currents["net_reset"] == pytest.approx(18e-9 / math.log(61 / 43), rel=1e-5)
    assert currents["ireset"] == pytest.approx(18e-9 / math.log(86 / 68), rel=1e-5)


def test_build_blocks_keeps_the_net_currents_and_the_delays():
    currents = {"isyn": 30e-9, "ileak": 5e-9, "net_charging": 25e-9, "ireset": 61e-9, "net_reset": 36e-9}
    ramps = {"rise_error": 4.25e-3, "rise_slow_error": -27e-3, "fall_error": -4.875e-3, "fall_slow_error": 17e-3}
    neuron = model_bench.build_blocks(1.8, 400e-15, 100e-15, currents, ramps, (0.4e-6, 0.1e-6), 0.5e-3)
    assert model.net_charging_current(neuron.isyn, neuron.ileak) == pytest.approx(25e-9)
    assert model.net_reset_current(neuron.ireset, neuron.isyn, neuron.ileak) == pytest.approx(36e-9)
    # rising: 31.25 mV more at 62.5 than at 12.5 mV/us, so 0.625 us and -27 - 7.8125 mV
    assert neuron.rise_delay == pytest.approx(0.625e-6, rel=1e-9)
    assert neuron.rise_offset == pytest.approx(-34.8125e-3, rel=1e-9)
    # falling: 21.875 mV less at 90 than at 12.5 mV/us, so 0.28226 us and 17 + 3.528 mV
    assert neuron.fall_delay == pytest.approx(21.875e-3 / 77.5e3, rel=1e-9)
    assert neuron.fall_offset == pytest.approx(17e-3 + 21.875e-3 / 77.5e3 * 12.5e3, rel=1e-9)


def test_input_over_swing_adds_the_leak_back():
    # synapse_100 is 95 nA + 10 nA/V and the leak 5 nA, so over 0.25 to 0.7 V the net input is the
    # harmonic mean 4.5 nA / ln(102 / 97.5)
    axis = [0.1 + index * 0.001 for index in range(1301)]
    table = {
        "v-sweep": axis,
        "synapse_100": [100e-9 + 10e-9 * v for v in axis],
        "synapse_10": [10e-9] * len(axis),
        "leak": [5e-9] * len(axis),
    }
    assert model_bench.input_over_swing(table, "synapse_10", 0.45) == pytest.approx(10e-9, rel=1e-9)
    assert model_bench.input_over_swing(table, "synapse_100", 0.45) == pytest.approx(
        4.5e-9 / math.log(102 / 97.5) + 5e-9, rel=1e-5)


def test_steer_run_length_from_the_charge_balance():
    # 0.05 V x 400 fF / 25 nA + 1 us = 1.8 us to start, then 3.3 x (7.2 + 2.769231 + 4) us
    assert model_bench.steer_run_length(100e-15, 1.8, 400e-15, 25e-9, 65e-9) == pytest.approx(47.898462e-6, rel=1e-6)
    # a ten times weaker input takes about ten times as long
    assert model_bench.steer_run_length(100e-15, 1.8, 400e-15, 2.5e-9, 65e-9) == pytest.approx(
        8e-6 + 1e-6 + 3.3 * (72e-6 + 2.769231e-6 + 4e-6), rel=1e-6)


def test_steer_on_sets_the_one_steer_line():
    text = "* fixture\n.param cm0=1\n.param steer=0\nEsteer steer_source 0 vdd 0 {steer}\n"
    steered = model_bench.steer_on(text)
    assert ".param steer=1" in steered
    assert "steer=0" not in steered
    assert "{steer}" in steered
    with pytest.raises(model_bench.BenchError):
        model_bench.steer_on("* fixture\n.param cm0=1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.steer_on(text + ".param steer=0\n")


def test_steer_on_finds_the_line_of_the_real_fixture():
    assert ".param steer=1" in model_bench.steer_on(model_bench.fixture("* neuron"))


def spike_file(folder, starts, name="spikes.txt", supply=1.8, end=60e-6):
    """v(spike) high for 0.5 us after each start, on a 10 ns grid"""
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("time v(vdd) v(spike)\n")
        for index in range(int(round(end / 10e-9)) + 1):
            t = index * 10e-9
            high = any(start <= t < start + 0.5e-6 for start in starts)
            handle.write(f"{t:.9e} {supply:.6e} {supply if high else 0.0:.6e}\n")
    return path


def test_last_two_intervals_known_answer_in_both_orders(tmp_path):
    # spikes at 1, 12, 22.5 and 33.3 us: intervals 11, 10.5 and 10.8 us
    earlier, last = model_bench.last_two_intervals(spike_file(tmp_path, [1e-6, 12e-6, 22.5e-6, 33.3e-6]), "known")
    assert earlier == pytest.approx(10.5e-6, abs=20e-9)
    assert last == pytest.approx(10.8e-6, abs=20e-9)
    earlier, last = model_bench.last_two_intervals(spike_file(tmp_path, [1e-6, 12e-6, 22.8e-6, 33.3e-6]), "known")
    assert earlier == pytest.approx(10.8e-6, abs=20e-9)
    assert last == pytest.approx(10.5e-6, abs=20e-9)


def test_last_two_intervals_fail_on_few_spikes_or_bad_files(tmp_path):
    with pytest.raises(model_bench.measure.MeasurementError, match="4 spikes"):
        model_bench.last_two_intervals(spike_file(tmp_path, [1e-6, 12e-6, 22.5e-6]), "known")
    with pytest.raises(model_bench.measure.MeasurementError, match="missing"):
        model_bench.last_two_intervals(os.path.join(tmp_path, "absent.txt"), "known")
    garbled = tmp_path / "garbled.txt"
    with open(os.path.join(CASES, "garbled_wrdata.txt")) as handle:
        garbled.write_text(handle.read())
    with pytest.raises(model_bench.measure.MeasurementError):
        model_bench.last_two_intervals(str(garbled), "known")


def test_neuron_source_takes_the_neuron_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt neuron vdd vss vthr\n.ends\n")
    assert ".include" not in model_bench.neuron_source(str(netlist))


def test_neuron_source_refuses_a_netlist_without_the_neuron(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comparator vdd vss mem vthr icmp out\n.ends\n")
    with pytest.raises(model_bench.BenchError, match="must list neuron"):
        model_bench.neuron_source(str(netlist))


# model against the circuit

def test_interval_error_known_answer_and_sign():
    # 14.2 us against 14.0 us is 1.4286 % long, and the reverse 1.4085 % short
    assert model_bench.interval_error_pct(14.2e-6, 14.0e-6) == pytest.approx(1.428571, rel=1e-6)
    assert model_bench.interval_error_pct(14.0e-6, 14.2e-6) == pytest.approx(-1.408451, rel=1e-6)


def test_interval_error_refuses_a_missing_interval():
    with pytest.raises(model_bench.BenchError):
        model_bench.interval_error_pct(14.2e-6, 0.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.interval_error_pct(float("nan"), 14.0e-6)


# measurements inside the block decks, on sources with a known answer

def deck_runner(folder):
    header = folder / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* no cells\n")
    return model_bench.Runner(str(folder), str(header), str(netlist), None)


def run_control(folder, sources, control, names, stop="20u"):
    body = f"""
Vdd vdd 0 {{vdd}}
{sources}

.control
set num_threads=1
tran 1n {stop}
{control}
.endc"""
    text = deck_runner(folder).run("known", body, "known answer")
    return model_bench.read_figures(text, names, "known")


# mem ramps up at 100 mV/us to 1.15 V at 9 us and back down. out rises over 4.52 to 4.72 us, where
# mem passes 0.712 V at mid-supply, and falls over 13.43 to 13.73 us, where mem passes 0.692 V.
RAMPS = """Vthr vthr 0 0.7
Vmem mem 0 pwl(0 0.25 9u 1.15 18u 0.25)
Vout out 0 pwl(0 0 4.52u 0 4.72u {vdd} 13.43u {vdd} 13.73u 0)"""


def test_ramp_measures_read_each_edge(tmp_path):
    rise = run_control(tmp_path, RAMPS, model_bench.ramp_measures("rise"), ["error_mv", "edge_ns"])
    assert rise["error_mv"] == pytest.approx(12, abs=0.01)
    assert rise["edge_ns"] == pytest.approx(160, abs=0.1)
    fall = run_control(tmp_path, RAMPS, model_bench.ramp_measures("fall"), ["error_mv", "edge_ns"])
    assert fall["error_mv"] == pytest.approx(-8, abs=0.01)
    assert fall["edge_ns"] == pytest.approx(240, abs=0.1)


def test_ramp_measures_fail_when_out_never_crosses(tmp_path):
    sources = "Vthr vthr 0 0.7\nVmem mem 0 pwl(0 0.25 9u 1.15)\nVout out 0 0.1"
    with pytest.raises(model_bench.BenchError):
        run_control(tmp_path, sources, model_bench.ramp_measures("rise"), ["error_mv", "edge_ns"])


# in crosses mid-supply at 2.05 us and 8.05 us; the reset current ramps to 90 nA over 2.2 to 2.8 us,
# so it passes 30 nA at 2.4 us, and back over 8.2 to 8.5 us, passing 30 nA at 8.4 us
DELAYS = """Vin in 0 pwl(0 0 2u 0 2.1u {vdd} 8u {vdd} 8.1u 0)
Vreset_mem reset_mem 0 0
Ireset reset_mem 0 pwl(0 0 2.2u 0 2.8u 90n 8.2u 90n 8.5u 0)"""


def test_delay_measures_known_answer(tmp_path):
    delays = run_control(tmp_path, DELAYS, model_bench.delay_measures(30e-9), ["ton_ns", "toff_ns"], "12u")
    assert delays["ton_ns"] == pytest.approx(350, abs=0.5)
    assert delays["toff_ns"] == pytest.approx(350, abs=0.5)
    # at 60 nA the reset current is on at 2.6 us and off at 8.3 us
    delays = run_control(tmp_path, DELAYS, model_bench.delay_measures(60e-9), ["ton_ns", "toff_ns"], "12u")
    assert delays["ton_ns"] == pytest.approx(550, abs=0.5)
    assert delays["toff_ns"] == pytest.approx(250, abs=0.5)


def test_delay_measures_fail_when_the_reset_never_turns_on(tmp_path):
    with pytest.raises(model_bench.BenchError):
        run_control(tmp_path, DELAYS, model_bench.delay_measures(100e-9), ["ton_ns", "toff_ns"], "12u")


# in crosses mid-supply at 2.05 us and 8.05 us; the input into mem of 40 nA falls over 2.2 to 2.4 us,
# passing 20 nA at 2.3 us, and comes back over 8.3 to 8.7 us, passing 20 nA at 8.5 us
STEERING = """Vin in 0 pwl(0 0 2u 0 2.1u {vdd} 8u {vdd} 8.1u 0)
Vsteer_mem steer_mem 0 0
Isteer 0 steer_mem pwl(0 40n 2.2u 40n 2.4u 0 8.3u 0 8.7u 40n)"""


def test_steering_measures_known_answer(tmp_path):
    delays = run_control(tmp_path, STEERING, model_bench.steering_measures((1e-6, 1.9e-6), 8e-6),
                         ["steer_delay_ns", "restore_delay_ns"], "12u")
    assert delays["steer_delay_ns"] == pytest.approx(250, abs=0.5)
    assert delays["restore_delay_ns"] == pytest.approx(450, abs=0.5)


def test_steering_measures_take_half_of_the_input_before_the_edge(tmp_path):
    # the input comes back to 80 nA over 8.3 to 8.7 us, so it passes half of the 40 nA before the
    # edge at 8.4 us, not at 8.5 us, where half of its own end value lies
    sources = STEERING.replace("8.7u 40n", "8.7u 80n")
    delays = run_control(tmp_path, sources, model_bench.steering_measures((1e-6, 1.9e-6), 8e-6),
                         ["steer_delay_ns", "restore_delay_ns"], "12u")
    assert delays["steer_delay_ns"] == pytest.approx(250, abs=0.5)
    assert delays["restore_delay_ns"] == pytest.approx(350, abs=0.5)


def test_steering_measures_fail_when_the_input_never_returns_or_never_flows(tmp_path):
    never_back = STEERING.replace("8.7u 40n", "8.7u 0")
    with pytest.raises(model_bench.BenchError):
        run_control(tmp_path, never_back, model_bench.steering_measures((1e-6, 1.9e-6), 8e-6),
                    ["steer_delay_ns", "restore_delay_ns"], "12u")
    # an input that flows out of mem is no input
    reversed_input = STEERING.replace("Isteer 0 steer_mem", "Isteer steer_mem 0")
    with pytest.raises(model_bench.BenchError, match="no input"):
        run_control(tmp_path, reversed_input, model_bench.steering_measures((1e-6, 1.9e-6), 8e-6),
                    ["steer_delay_ns", "restore_delay_ns"], "12u")


def run_bisection(folder, sources):
    body = f"\n{sources}\n\n.control\nset num_threads=1\n{model_bench.trip_bisection()}\n.endc"
    text = deck_runner(folder).run("trip", body, "known trip")
    return model_bench.read_figures(text, ["trip_mv"], "trip")["trip_mv"]


def test_trip_bisection_finds_a_known_trip(tmp_path):
    # out rises through mid-supply exactly where mem passes trip
    for trip, expected_mv in ((0.7123, 12.3), (0.6518, -48.2)):
        sources = f"""Vdd vdd 0 {{vdd}}
Vmem mem 0 dc 0.7
Bout out 0 v = {{vdd}} / (1 + exp(-(v(mem) - {trip}) * 1000))"""
        assert run_bisection(tmp_path, sources) == pytest.approx(expected_mv, abs=1e-3)


def test_trip_bisection_fails_without_a_crossing(tmp_path):
    with pytest.raises(model_bench.BenchError, match="one side"):
        run_bisection(tmp_path, "Vdd vdd 0 {vdd}\nVmem mem 0 dc 0.7\nBout out 0 v = 0.2 * v(mem)")
    # without v(vdd) the comparison is never true, and the search runs to its upper end
    with pytest.raises(model_bench.BenchError):
        run_bisection(tmp_path, "Vmem mem 0 dc 0.7\nBout out 0 v = 1.8 / (1 + exp(-(v(mem) - 0.7123) * 1000))")
