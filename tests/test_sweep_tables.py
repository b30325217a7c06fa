import csv
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sweep_tables  # noqa: E402

measure = sweep_tables.measure

RATE_HEADER = ",".join(measure.RATE_COLUMNS)


def write_run(out, bench, run, text):
    folder = out / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / f"{bench}.csv").write_text(text)


def rate_rows(corner, reset, points):
    """one run of the rate bench as the post step writes it, from (input, outcome, interval, threshold)"""
    return RATE_HEADER + "\n" + "".join(f"{corner},{reset},{current},{outcome},{interval},0.3,{threshold}\n"
                                        for current, outcome, interval, threshold in points)


def read_rows(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


# rate

def test_rate_tables_known_answer(tmp_path, monkeypatch):
    out = tmp_path / "rate"
    # out of order, as the runs finish
    write_run(out, "rate", "tt_reset_120", rate_rows("tt", 120, [
        (30, "fires", 9.5, -3.2), (5, "silent", "", ""), (60, "fires", 8.1, 22.6), (130, "latched", "", "")]))
    write_run(out, "rate", "ff_hot_reset_60", rate_rows("ff_hot", 60, [(30, "fires", 13.0, 1.4)]))
    write_run(out, "rate", "tt_reset_60", rate_rows("tt", 60, [
        (70, "latched", "", ""), (30, "fires", 13.84, 4.4), (5, "silent", "", ""), (60, "irregular", 12.2, 30.1),
        (80, "latched", "", "")]))
    monkeypatch.setattr(sys, "argv", ["sweep_tables.py", "rate", str(out)])
    sweep_tables.main()

    table = (tmp_path / "rate.md").read_text().splitlines()
    assert "| input (nA) | tt, 60 nA | tt, 120 nA | ff_hot, 60 nA |" in table
    assert "| 30 | 13.8 | 9.5 | 13.0 |" in table
    assert "| 60 | 12.2 (irregular) | 8.1 | not run |" in table
    assert "| 70 | latched | not run | not run |" in table
    assert "| 60 | 30 (irregular) | 23 | not run |" in table
    assert "| 30 | 4 | -3 | 1 |" in table
    # the irregular point at 60 nA is shorter, but it has no steady interval
    summary = read_rows(tmp_path / "rate_summary.csv")
    assert [(row["corner"], row["reset_na"], row["shortest_input_na"], row["shortest_interval_us"],
             row["latch_input_na"]) for row in summary] == [
        ("tt", "60", "30", "13.8", "70"), ("tt", "120", "60", "8.1", "130"), ("ff_hot", "60", "30", "13.0", "")]
    rows = read_rows(tmp_path / "rate.csv")
    assert [(row["corner"], row["reset_na"], row["input_na"]) for row in rows][:3] == [
        ("tt", "60", "5"), ("tt", "60", "30"), ("tt", "60", "60")]


def test_rate_summary_takes_the_shortest_interval_in_either_order():
    for shorter, expected in ((20, "20"), (40, "40")):
        text = rate_rows("tt", 60, [(current, "fires", 12.0 if current == shorter else 12.5, 0)
                                    for current in (20, 30, 40)])
        _, summary = sweep_tables.rate_tables(list(csv.DictReader(text.splitlines())))
        assert summary[0]["shortest_input_na"] == expected
        assert summary[0]["shortest_interval_us"] == "12.0"


def test_rate_tables_without_runs_fail(tmp_path):
    with pytest.raises(SystemExit, match="no rate.csv"):
        sweep_tables.gather(str(tmp_path / "rate"), "rate")


def test_rate_tables_on_a_garbled_interval_fail():
    text = rate_rows("tt", 60, [(30, "fires", "1.38?e1", 4)])
    with pytest.raises(ValueError):
        sweep_tables.rate_tables(list(csv.DictReader(text.splitlines())))


# codes

def code_rows(thresholds=(0.8, 0.6, 0.7), left_out=()):
    """every code pair at each threshold: interval 10 us + 10 x vthr, kick 0.25, valid up to 0.7 V"""
    rows = []
    for threshold in thresholds:
        for membrane, feedback in measure.CODE_PAIRS:
            if (membrane, feedback, threshold) in left_out:
                continue
            rows.append({"corner": "tt", "reset_na": "60", "vthr_v": f"{threshold:g}", "membrane": f"{membrane:04b}",
                         "feedback": f"{feedback:04b}", "outcome": "fires", "interval_us": f"{10 + 10 * threshold:g}",
                         "kick_share": "0.25", "mem_min_v": f"{threshold - 0.45:g}", "mem_max_v": f"{threshold + 0.45:g}",
                         "threshold_mv": "4", "valid": "yes" if threshold < 0.75 else "no (vthr + kick)"})
    return rows


def test_codes_tables_known_answer():
    table = sweep_tables.codes_tables(code_rows())
    assert "### tt, reset 60 nA, vthr 0.6 V" in table
    assert "| 0111 | 1010 | fires | 16.0 | 0.250 | 0.150 | 1.050 | 4 | yes |" in table
    assert "| 0111 | 1010 | fires | 18.0 | 0.250 | 0.350 | 1.250 | 4 | no (vthr + kick) |" in table
    # the summary shows the middle threshold and lists the thresholds where the pair is valid
    assert any(line.startswith("| membrane | feedback | interval at 0.7 V (us) | kick at 0.7 V | "
                               "mem minimum at 0.6 / 0.7 / 0.8 V |") for line in table)
    assert ("| 0111 | 1010 | 17.0 | 0.250 | 0.150 / 0.250 / 0.350 | 1.050 / 1.150 / 1.250 | 4 / 4 / 4 | 0.6, 0.7 |"
            in table)


def test_codes_tables_with_a_missing_pair_fail():
    with pytest.raises(SystemExit, match="0111 0101"):
        sweep_tables.codes_tables(code_rows(left_out=[(7, 5, 0.6)]))
