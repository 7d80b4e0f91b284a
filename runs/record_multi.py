"""Runs the multi-site version's long records outside CI and writes them as Markdown into runs/."""
import argparse
import datetime
import re
import sys

import numpy as np

from record import ROOT, SAMPLES, commit, crossing_table, netlists, sample_runs, simulate

CROSSINGS = ROOT / "runs" / "crossings_multi.toml"
CROSSING_BENCHES = ["site_accuracy", "mux_step", "multi_startup", "multi_startup_slow", "power_up", "route_coupling"]
MISMATCH_POINTS = [("tt", None), ("ff_hot", "temp=125")]
SELECTIONS = range(5)
CORE_NAMES = ["site 0", "site 1", "site 2", "site 3", "hub"]
LIMIT_PCT = 4.0


def header(title, command, label, source):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    cells = {"extracted": "the five drawn leaves extracted from their layouts (capacitance only), the filter, level"
                          " shifter and alive leaves as schematics",
             "schematic": "every cell as its schematic"}[label]
    return [f"# {title}", "", f"Made by runs/record_multi.py on {stamp} from commit {source}. Netlists: {cells}.", "",
            f"Command: `{command}`", ""]


# CROSSINGS

def crossings(jobs):
    source = commit()
    out = ROOT / "build" / "records" / "crossings_multi"
    command, status = simulate([str(CROSSINGS.relative_to(ROOT)), *CROSSING_BENCHES], out, jobs)
    label = netlists(out)
    lines = header(f"Multi-site crossing corners, {label}", command, label, source)
    lines += ["vccd sits at 1.62 V where vdd is 2.97 V and at 1.98 V where vdd is 3.63 V.", ""]
    lines += crossing_table(CROSSINGS, out, status)
    target = ROOT / "runs" / f"crossings_multi_{label}.md"
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target}")


# MISMATCH

def selections(log):
    """vout and reference threshold of every selection, as printed by one sample of site_accuracy."""
    values = dict(re.findall(r"^(\w+) = (\S+)\s*$", log.read_text(), re.M))
    try:
        return np.array([[float(values[f"selection{k}_{name}"]) for name in ("vout_v", "vt_ref_v")]
                         for k in SELECTIONS])
    except (KeyError, ValueError):
        sys.exit(f"record: {log} lacks a selection's figure")


def mismatch(jobs):
    source = commit()
    command, label, runs = sample_runs("signoff/hoats_multi.toml", "site_accuracy", MISMATCH_POINTS, "site_mismatch",
                                       jobs)
    results = []
    for point, logs in runs:
        figures = np.array([selections(log) for log in logs])  # sample, selection, (vout, reference)
        error = 100 * (figures[:, :, 0] - figures[:, :, 1]) / figures[:, :, 1]
        results.append((point, error, figures[:, :, 0]))
    text = header(f"Site accuracy through the mux over {SAMPLES} mismatch samples, {label}", command, label,
                  source)
    text += ["Each sample reads the five cores through the mux, one selection at a time, each against the reference"
             " threshold at its own source voltage. The error is (vout - reference) / reference with its sign.", "",
             "| Point | Worst core: mean abs error (%) | Sigma (%) | Worst sample (%) | mean + 3 sigma (%) | Against 4% |",
             "|---|---|---|---|---|---|"]
    for point, error, _ in results:
        worst = np.abs(error).max(axis=1)
        spread = worst.mean() + 3 * worst.std(ddof=1)
        text.append(f"| {point} | {worst.mean():.3f} | {worst.std(ddof=1):.3f} | {worst.max():.3f} | {spread:.3f} |"
                    f" {'met' if spread <= LIMIT_PCT else 'missed'} |")
    text += ["", "Each core's own error, mean and sigma over the samples (%):", "",
             "| Point | " + " | ".join(CORE_NAMES) + " |", "|---" * (len(CORE_NAMES) + 1) + "|"]
    for point, error, _ in results:
        text.append(f"| {point} | " + " | ".join(f"{column.mean():+.3f} +/- {column.std(ddof=1):.3f}"
                                                  for column in error.T) + " |")
    text += ["", "Spread between the cores of one sample, the highest vout less the lowest, which each core's own trim"
             " offset removes:", "", "| Point | Mean (mV) | Sigma (mV) | Worst sample (mV) |", "|---|---|---|---|"]
    for point, _, vout in results:
        spread = 1000 * (vout.max(axis=1) - vout.min(axis=1))
        text.append(f"| {point} | {spread.mean():.2f} | {spread.std(ddof=1):.2f} | {spread.max():.2f} |")
    target = ROOT / "runs" / f"site_mismatch_300_{label}.md"
    target.write_text("\n".join(text) + "\n")
    print(f"wrote {target}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["crossings", "mismatch"])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args()
    {"crossings": crossings, "mismatch": mismatch}[options.record](options.jobs)


if __name__ == "__main__":
    main()
