import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_bench  # noqa: E402


def steering_control():
    """The measuring part of the steering block bench, without its save and write lines."""
    with open(os.path.join(ROOT, "benches", "blocks", "steering.sp")) as handle:
        text = handle.read()
    control = re.search(r"(?ms)^\.control\n(.*?)^\.endc", text)[1]
    return "\n".join(line for line in control.splitlines() if not re.match(r"\s*(save|wrdata)\b", line))


# in crosses mid-supply at 2.225 and 8.075 us; the input into mem falls from 30 nA to 0.3 nA over
# 2.5 to 2.6 us, through 15 nA at 2.5505 us, and comes back over 8.3 to 8.4 us, through 15 nA at
# 8.34949 us; the logic draws 25 nA over 2.5 to 2.6 us
SOURCES = """.param steer=1 input=30
Vin in 0 pwl(0 0 2u 0 2.45u 1.8 8u 1.8 8.15u 0)
Vdecided decided_bar 0 pwl(0 1.8 2.3u 1.8 2.4u 0 8.1u 0 8.2u 1.8)
Isyn isyn 0 30n
Risyn isyn 0 1T
Vmem mem 0 0
Iinput 0 mem pwl(0 30n 2.5u 30n 2.6u INPUT_LOW 8.3u INPUT_LOW 8.4u 30n)
Vsynapse_supply vsynapse 0 1.8
Isupply vsynapse 0 pwl(0 60n 2.5u 60n 2.55u 85n 2.6u 60n)"""


def run(folder, input_low="0.3n"):
    header = folder / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* no cells\n")
    runner = model_bench.Runner(str(folder), str(header), str(netlist), None)
    body = f"Vdd vdd 0 {{vdd}}\n{SOURCES.replace('INPUT_LOW', input_low)}\n\n.control\nset num_threads=1\n{steering_control()}\n.endc"
    text = runner.run("steering", body, "known answer for the steering bench's measurements")
    names = ["before_na", "during_pct", "steer_delay_ns", "logic_delay_ns", "restore_delay_ns", "logic_peak_na",
             "unsteered_pct"]
    return model_bench.read_figures(text, names, "steering")


def test_steering_bench_known_answer(tmp_path):
    figures = run(tmp_path)
    assert figures["before_na"] == pytest.approx(30, abs=0.01)
    assert figures["during_pct"] == pytest.approx(1.0, abs=0.01)
    assert figures["steer_delay_ns"] == pytest.approx(325.5, abs=0.5)
    assert figures["logic_delay_ns"] == pytest.approx(200.5, abs=0.5)
    assert figures["restore_delay_ns"] == pytest.approx(274.5, abs=0.5)
    assert figures["logic_peak_na"] == pytest.approx(25, abs=0.5)
    assert figures["unsteered_pct"] == pytest.approx(1.0, abs=0.01)


def test_steering_bench_share_follows_the_steered_current(tmp_path):
    assert run(tmp_path, "0.6n")["during_pct"] == pytest.approx(2.0, abs=0.01)


def test_steering_bench_fails_when_the_input_is_never_steered(tmp_path):
    with pytest.raises(model_bench.BenchError):
        run(tmp_path, "29n")
