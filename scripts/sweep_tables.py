"""Tables of the rate and codes sweeps, gathered from the post step's CSV file in every run folder."""

import argparse
import csv
import glob
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def gather(folder, bench):
    paths = sorted(glob.glob(os.path.join(folder, "**", "spec", bench, "*", f"{bench}.csv"), recursive=True))
    if not paths:
        raise SystemExit(f"no {bench}.csv under {folder}; did every run's post step finish?")
    rows = []
    for path in paths:
        with open(path) as handle:
            rows.extend(csv.DictReader(handle))
    return rows


def corner_order(row):
    return CORNERS.index(row["corner"]) if row["corner"] in CORNERS else len(CORNERS)


def number(text):
    return float(text) if text else None


def shown(text, form=".1f"):
    return format(float(text), form) if text else "–"


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def rate_tables(rows):
    rows.sort(key=lambda row: (corner_order(row), float(row["reset_na"]), float(row["input_na"])))
    runs = list(dict.fromkeys((row["corner"], row["reset_na"]) for row in rows))
    points = {(row["corner"], row["reset_na"], row["input_na"]): row for row in rows}
    inputs = sorted(dict.fromkeys(row["input_na"] for row in rows), key=float)
    header = "| input (nA) | " + " | ".join(f"{corner}, {float(reset):g} nA" for corner, reset in runs) + " |"
    rule = "|---|" + "---|" * len(runs)

    def cell(point, key, form):
        if point is None:
            return "not run"
        if point["outcome"] in ("fires", "irregular"):
            text = shown(point[key], form)
            return text if point["outcome"] == "fires" else f"{text} (irregular)"
        return point["outcome"]

    lines = ["### steady interval (us) at each corner and reset current", "", header, rule]
    for current in inputs:
        lines.append(f"| {float(current):g} | "
                     + " | ".join(cell(points.get(run + (current,)), "interval_us", ".1f") for run in runs) + " |")
    lines += ["", "### threshold error (mV) at each corner and reset current", "", header, rule]
    for current in inputs:
        lines.append(f"| {float(current):g} | "
                     + " | ".join(cell(points.get(run + (current,)), "threshold_mv", ".0f") for run in runs) + " |")

    summary = []
    for corner, reset in runs:
        here = [row for row in rows if (row["corner"], row["reset_na"]) == (corner, reset)]
        intervals = {float(row["input_na"]): number(row["interval_us"]) for row in here if row["outcome"] == "fires"}
        shortest = measure.shortest_input(intervals)
        latch = measure.latch_input({float(row["input_na"]): row["outcome"] for row in here})
        summary.append({"corner": corner, "reset_na": f"{float(reset):g}",
                        "shortest_input_na": "" if shortest is None else f"{shortest:g}",
                        "shortest_interval_us": "" if shortest is None else f"{intervals[shortest]:.1f}",
                        "latch_input_na": "" if latch is None else f"{latch:g}"})
    lines += ["", "### shortest interval and latch", "",
              "| corner | reset (nA) | input of the shortest interval (nA) | shortest interval (us) | smallest latching input (nA) |",
              "|---|---|---|---|---|"]
    for entry in summary:
        lines.append(f"| {entry['corner']} | {entry['reset_na']} | {entry['shortest_input_na'] or 'none fires'} | "
                     f"{entry['shortest_interval_us'] or '–'} | {entry['latch_input_na'] or 'none in the sweep'} |")
    return lines, summary


def codes_tables(rows):
    order = {f"{m:04b}_{f:04b}": index for index, (m, f) in enumerate(measure.CODE_PAIRS)}
    rows.sort(key=lambda row: (corner_order(row), float(row["reset_na"]), float(row["vthr_v"]),
                               order[f"{row['membrane']}_{row['feedback']}"]))
    lines = []
    for corner, reset, threshold in dict.fromkeys((row["corner"], row["reset_na"], row["vthr_v"]) for row in rows):
        lines += [f"### {corner}, reset {float(reset):g} nA, vthr {float(threshold):g} V", "",
                  "| membrane | feedback | outcome | interval (us) | kick (share of vdd) | mem minimum (V) | mem maximum (V) | threshold error (mV) | valid |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            if (row["corner"], row["reset_na"], row["vthr_v"]) != (corner, reset, threshold):
                continue
            lines.append(f"| {row['membrane']} | {row['feedback']} | {row['outcome']} | {shown(row['interval_us'])} | "
                         f"{shown(row['kick_share'], '.3f')} | {shown(row['mem_min_v'], '.3f')} | {shown(row['mem_max_v'], '.3f')} | "
                         f"{shown(row['threshold_mv'], '.0f')} | {row['valid']} |")
        lines.append("")
    for corner, reset in dict.fromkeys((row["corner"], row["reset_na"]) for row in rows):
        here = [row for row in rows if (row["corner"], row["reset_na"]) == (corner, reset)]
        thresholds = list(dict.fromkeys(row["vthr_v"] for row in here))
        middle = thresholds[len(thresholds) // 2]
        labels = " / ".join(f"{float(t):g}" for t in thresholds)
        lines += [f"### {corner}, reset {float(reset):g} nA, every threshold", "",
                  f"| membrane | feedback | interval at {float(middle):g} V (us) | kick at {float(middle):g} V | "
                  f"mem minimum at {labels} V | mem maximum at {labels} V | threshold error at {labels} V (mV) | valid at (V) |",
                  "|---|---|---|---|---|---|---|---|"]
        for membrane, feedback in measure.CODE_PAIRS:
            points = [next((row for row in here if row["vthr_v"] == t and row["membrane"] == f"{membrane:04b}"
                            and row["feedback"] == f"{feedback:04b}"), None) for t in thresholds]
            if None in points:
                raise SystemExit(f"{corner} at {float(reset):g} nA has no run of {membrane:04b} {feedback:04b} "
                                 f"at every threshold")
            centre = points[len(points) // 2]
            valid = ", ".join(f"{float(t):g}" for t, point in zip(thresholds, points) if point["valid"] == "yes")
            lines.append(f"| {membrane:04b} | {feedback:04b} | {shown(centre['interval_us'])} | "
                         f"{shown(centre['kick_share'], '.3f')} | "
                         + " / ".join(shown(point["mem_min_v"], ".3f") for point in points) + " | "
                         + " / ".join(shown(point["mem_max_v"], ".3f") for point in points) + " | "
                         + " / ".join(shown(point["threshold_mv"], ".0f") for point in points) + f" | {valid or 'none'} |")
        lines.append("")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("rate", "codes"))
    parser.add_argument("folder", help="the --out folder of signoff sim")
    options = parser.parse_args()
    rows = gather(options.folder, options.bench)
    base = os.path.dirname(os.path.normpath(options.folder)) or "."
    if options.bench == "rate":
        lines, summary = rate_tables(rows)
        write_csv(os.path.join(base, "rate.csv"), measure.RATE_COLUMNS, rows)
        write_csv(os.path.join(base, "rate_summary.csv"), list(summary[0]), summary)
    else:
        lines = codes_tables(rows)
        write_csv(os.path.join(base, "codes.csv"), measure.CODE_COLUMNS, rows)
    with open(os.path.join(base, f"{options.bench}.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
