"""Runs the long records outside CI and writes them as Markdown into runs/."""
import argparse
import csv
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CROSSING_BENCHES = ["accuracy", "line", "startup", "startup_slow", "stability", "core_step"]
MISMATCH_POINTS = [("tt", None), ("ff_hot", "temp=125")]
SAMPLES = 300
LIMIT_PCT = 4.0


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def simulate(arguments, out, jobs):
    command = ["signoff", "sim", *arguments, "-j", str(jobs), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "sim.log").parent.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(done.stdout + done.stderr)
    if not (out / "spec" / "values.csv").exists():
        sys.exit(f"record: {' '.join(command)} gave no values, see {out / 'sim.log'}")
    return " ".join(command[:-2]), done.returncode


def read_values(out):
    path = out / "spec" / "values.csv"
    if not path.exists():
        sys.exit(f"record: {path} is missing")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def netlists(rows):
    kinds = sorted({row["netlist"] for row in rows})
    if not kinds:
        sys.exit("record: the run gave no values")
    return "_".join(kinds)


def header(title, command, rows):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return [f"# {title}", "",
            f"Made by runs/record.py on {stamp} from commit {commit()}, netlist: {netlists(rows)}.", "",
            f"Command: `{command}`", ""]


# CROSSINGS

def crossings(jobs):
    out = ROOT / "build" / "records" / "crossings"
    command, status = simulate(["runs/crossings.toml", *CROSSING_BENCHES], out, jobs)
    rows = read_values(out)
    label = netlists(rows)
    config = tomllib.loads((ROOT / "runs" / "crossings.toml").read_text())
    limits = {spec["name"]: ("max", spec["max"]) if "max" in spec else ("min", spec["min"]) for spec in config["spec"]}
    corners = [corner["name"] for corner in config["corner"]]
    table = {(row["row"], row["where"]): float(row["value"]) for row in rows}
    lines = header(f"Crossing corners, {label}", command, rows)
    lines += ["| Corner | " + " | ".join(limits) + " |", "|---" * (len(limits) + 1) + "|"]
    lines += ["| limit | " + " | ".join(f"{kind} {bound:g}" for kind, bound in limits.values()) + " |"]
    misses = []
    for corner in corners:
        cells = []
        for name, (kind, bound) in limits.items():
            value = table.get((name, corner))
            if value is None:
                cells.append("no figure")
                misses.append(f"{name} at {corner}: no figure")
            elif (value <= bound) if kind == "max" else (value >= bound):
                cells.append(f"{value:.4g}")
            else:
                cells.append(f"{value:.4g} (missed)")
                misses.append(f"{name} at {corner}: {value:.4g} against {kind} {bound:g}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", "Missed: " + ("; ".join(misses) if misses else "none") + f". signoff sim exited with {status}."]
    target = ROOT / "runs" / f"crossings_{label}.md"
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target}")


# MISMATCH

def printed(log):
    values = dict(re.findall(r"^(\w+) = (\S+)\s*$", log.read_text(), re.M))
    try:
        return {name: float(values[name]) for name in ("vout_v", "vt_ref_v", "offset_mv")}
    except (KeyError, ValueError):
        sys.exit(f"record: {log} lacks a figure")


def mismatch(jobs):
    first_rows = None
    commands = []
    results = []
    for corner, at in MISMATCH_POINTS:
        out = ROOT / "build" / "records" / f"mismatch_{corner}"
        arguments = ["signoff/hoats.toml", "accuracy", "--corner", corner, "--samples", str(SAMPLES)]
        if at:
            arguments += ["--at", at]
        command, status = simulate(arguments, out, jobs)
        commands.append(command + ("" if status == 0 else f" (exited with {status})"))
        rows = read_values(out)
        logs = sorted((out / "spec" / "accuracy").glob("*_sample_*/command.log"))
        if len(logs) != SAMPLES:
            sys.exit(f"record: {len(logs)} of {SAMPLES} samples at {corner} printed a log")
        figures = [printed(log) for log in logs]
        vout = np.array([figure["vout_v"] for figure in figures])
        reference = np.array([figure["vt_ref_v"] for figure in figures])
        offset = np.array([figure["offset_mv"] for figure in figures])
        error = 100 * (vout - reference) / reference
        results.append((corner + (f" {at.replace('=', ' ')} C" if at else " 27 C"), error, vout, offset))
        if first_rows is None:
            first_rows = rows
    label = netlists(first_rows)
    text = header(f"Accuracy over {SAMPLES} mismatch samples, {label}", " and ".join(commands), first_rows)
    text += ["| Point | Mean error (%) | Sigma error (%) | Worst error (%) | abs(mean) + 3 sigma (%) | Against 4% |"
             " Sigma vout (mV) | Sigma buffer offset (mV) |", "|---|---|---|---|---|---|---|---|"]
    for point, error, vout, offset in results:
        spread = abs(error.mean()) + 3 * error.std(ddof=1)
        text.append(f"| {point} | {error.mean():+.3f} | {error.std(ddof=1):.3f} | {np.abs(error).max():.3f} |"
                    f" {spread:.3f} | {'met' if spread <= LIMIT_PCT else 'missed'} | {1000 * vout.std(ddof=1):.2f} |"
                    f" {offset.std(ddof=1):.2f} |")
    text += ["", "The error is (vout - reference) / reference with its sign, and the worst error is its largest"
             " magnitude. Sigma of vout and of the buffer offset are taken over the samples."]
    target = ROOT / "runs" / f"mismatch_300_{label}.md"
    target.write_text("\n".join(text) + "\n")
    print(f"wrote {target}")


# EXTRACTED AGAINST SCHEMATIC

def compare(jobs):
    benches = ["idd", "stability", "psrr", "core_step", "startup"]
    runs = {}
    commands = []
    for netlist, flags in (("schematic", ["--schematic"]), ("extracted", [])):
        out = ROOT / "build" / "records" / f"compare_{netlist}"
        command, status = simulate(["signoff/hoats.toml", *benches, *flags], out, jobs)
        commands.append(command + ("" if status == 0 else f" (exited with {status})"))
        runs[netlist] = read_values(out)
    label = netlists(runs["extracted"])
    if label == "schematic":
        sys.exit("record: the configuration gives no extracted netlist yet")
    text = header("Extracted core against the schematic", " and ".join(commands), runs["schematic"] + runs["extracted"])
    text += ["| Row | Where | Schematic | Extracted | Unit |", "|---|---|---|---|---|"]
    schematic = {(row["row"], row["where"]): row for row in runs["schematic"]}
    for row in runs["extracted"]:
        before = schematic.get((row["row"], row["where"]))
        first = f"{float(before['value']):.4g}" if before else "no figure"
        text.append(f"| {row['row']} | {row['where']} | {first} | {float(row['value']):.4g} | {row['unit']} |")
    target = ROOT / "runs" / "extracted_against_schematic.md"
    target.write_text("\n".join(text) + "\n")
    print(f"wrote {target}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["crossings", "mismatch", "compare"])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args()
    {"crossings": crossings, "mismatch": mismatch, "compare": compare}[options.record](options.jobs)


if __name__ == "__main__":
    main()
