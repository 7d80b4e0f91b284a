import argparse
import json
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

HERE = Path(__file__).resolve().parent
BEGIN = "<!-- begin: written by doc/results_table.py from a signoff run; do not edit by hand -->"
END = "<!-- end: written by doc/results_table.py -->"
ACCURACY_RUNS = {  # folder: corner, temperature
    "ss_cold_temp_-40": ("ss_cold", -40), "ss_cold_temp_27": ("ss_cold", 27), "ss_cold_temp_125": ("ss_cold", 125),
    "tt_temp_-40": ("tt", -40), "tt_temp_27": ("tt", 27), "tt_temp_125": ("tt", 125),
    "ff_hot_temp_-40": ("ff_hot", -40), "ff_hot_temp_27": ("ff_hot", 27), "ff_hot_temp_125": ("ff_hot", 125),
}


def fail(message):
    sys.exit(f"results_table: {message}")


def row_names(root):
    rows = []
    for name in ("signoff/hoats.limits.toml", "signoff/hoats.toml"):
        with open(root / name, "rb") as file:
            rows += tomllib.load(file).get("spec", [])
    return {row["about"]: row["name"] for row in rows}


def spec_table(out, names):
    lines = (out / "spec" / "table.md").read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst"):
        fail("spec/table.md has no table")
    table = ["| Row | Limit | Worst | Unit | Where | Status |", "|---|---|---|---|---|---|"]
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8 or cells[0] not in names:
            fail(f"unread line in spec/table.md: {line}")
        about, limit, worst, unit, where, _, _, status = cells
        table.append(f"| {names[about]} | {limit} | {worst or '-'} | {unit} | {where or '-'} | {status} |")
    return table


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        fail(f"no {name} in an accuracy log")
    return float(found[-1])


def operating_points(out):
    table = ["| Corner | Temp (C) | v (V) | vs (V) | vout (V) | Reference (V) | Error (%) | Overdrive (mV) | Buffer offset (mV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for folder, (corner, temp) in ACCURACY_RUNS.items():
        run = out / "spec" / "accuracy" / folder
        if not run.is_dir():
            fail(f"accuracy run {folder} is missing")
        log = (run / "command.log").read_text()
        deck_log = (run / "accuracy.log").read_text()
        values = [printed(deck_log, "channel_v"), printed(deck_log, "channel_vs"), printed(log, "vout_v"),
                  printed(log, "vt_ref_v"), printed(log, "error_pct"), printed(log, "overdrive_mv"), printed(log, "offset_mv")]
        table.append(f"| {corner} | {temp} | " + " | ".join(f"{value:.4g}" for value in values) + " |")
    return table


def slope(out):
    """Output slope at tt over the whole range, in mV/K."""
    cold = printed((out / "spec" / "accuracy" / "tt_temp_-40" / "command.log").read_text(), "vout_v")
    hot = printed((out / "spec" / "accuracy" / "tt_temp_125" / "command.log").read_text(), "vout_v")
    return 1000 * (hot - cold) / (125 - -40), cold, hot


def settle_times(out):
    times = []
    for bench in ("startup", "startup_slow"):
        for run in sorted((out / "spec" / bench).iterdir()):
            settle = printed((run / "run.log").read_text(), "settle_time_us")
            times.append(f"{bench} {run.name.replace('_temp_', ' at ')} {settle:.1f} us")
    return ", ".join(times)


def core_table(core):
    report_path = core / "report.json"
    if not report_path.exists():
        fail(f"{report_path} is missing")
    report = json.loads(report_path.read_text())
    checks = report["checks"]
    for name in ("drc", "lvs", "pex", "spec", "faults"):
        if name not in checks:
            fail(f"the core report has no {name} check")
    status = {(check, item["name"]): item["status"] for check in ("drc", "lvs") for item in checks[check]["items"]}
    rows = {item["name"]: item for item in checks["spec"]["items"]}
    figures = report["figures"]
    table = ["| Cell | DRC | LVS | Area (um2) | Wiring (fF) | Own row | Worst | Limit |", "|---|---|---|---|---|---|---|---|"]
    for cell, row in (("hoats_extractor", "extractor_vo_shift"), ("hoats_offset", "offset_shift"),
                      ("hoats_feedback", "feedback_mirror")):
        if row not in rows or f"{cell}.area_um2" not in figures:
            fail(f"the core report lacks {cell} or its row {row}")
        text = rows[row]["text"]
        worst, limit = re.match(r"(\S+ \S+) \((.*?)\)", text).groups()
        table.append(f"| {cell} | {status.get(('drc', cell), 'missing')} | {status.get(('lvs', cell), 'missing')} |"
                     f" {figures[f'{cell}.area_um2']:.0f} | {figures[f'{cell}.wiring_fF']:.0f} | {row} | {worst} |"
                     f" {limit} |")
    area = sum(figures[f"{cell}.area_um2"] for cell in ("hoats_extractor", "hoats_offset", "hoats_feedback"))
    table += ["", f"The drawn core covers {area:.0f} um2 in all, from signoff's area figures."]
    return report["verdict"], table, caught(checks["faults"])


def caught(check):
    return "; ".join(f"{item['name']} {'caught' if item['status'] == 'pass' else 'not caught'}"
                     for item in check["items"])


def bench_times(out):
    table = ["| Bench | Runs | Time (s) |", "|---|---|---|"]
    total = 0.0
    for bench in sorted(path for path in (out / "spec").iterdir() if path.is_dir()):
        seconds, runs = 0.0, 0
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            for stem in ("run.log", "command.log"):
                start, end = run / f"{stem}.cmd", run / stem
                if start.exists() and end.exists():
                    seconds += end.stat().st_mtime - start.stat().st_mtime
                    runs += 1
        if runs == 0:
            fail(f"bench {bench.name} left no log")
        total += seconds
        table.append(f"| {bench.name} | {runs} | {seconds:.0f} |")
    table.append(f"| all | | {total:.0f} |")
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="root of the clone that ran signoff")
    parser.add_argument("--readme", type=Path, default=HERE.parent / "README.md")
    args = parser.parse_args()

    out = args.run / "build" / "signoff" / "hoats"
    report_path = out / "report.json"
    if not report_path.exists():
        fail(f"{report_path} is missing")
    report = json.loads(report_path.read_text())
    spec = report["checks"].get("spec")
    if spec is None:
        fail("the report has no spec check")
    commit = subprocess.run(["git", "-C", str(args.run), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    stamp = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    verdict, core, faults = core_table(args.run / "build" / "signoff" / "hoats_core")
    per_kelvin, cold, hot = slope(out)
    text = [BEGIN, "",
            f"These figures come from `signoff run signoff/hoats_core.toml` and `signoff run signoff/hoats.toml` as run "
            f"by .ci/run in a fresh clone of commit {commit}, finished {stamp} on this machine, with the verdicts "
            f"SIGNOFF {verdict} and SIGNOFF {report['verdict']}.", "",
            "The drawn core cells (hoats_extractor, hoats_offset, hoats_feedback) are simulated as extracted from their "
            "layout with capacitance. The start-up and the buffer are not drawn and are simulated as schematics, so "
            "signoff reports each channel row as met on the schematic. No figure comes from the model, which is not "
            "built yet.", "",
            f"The output falls by {-per_kelvin:.3f} mV/K at tt, from {cold:.4f} V at -40 C to {hot:.4f} V at 125 C "
            "(accuracy bench, extracted core).", "",
            "Drawn cells, each with its own row at the three corners (signoff/hoats_core.toml), and the planted "
            f"layout fault ({faults}):", ""]
    text += core
    text += ["", "Channel rows (signoff/hoats.toml):", ""]
    text += spec_table(out, row_names(args.run))
    if "faults" not in report["checks"]:
        fail("the report has no faults check")
    text += ["", f"Planted circuit fault: {caught(report['checks']['faults'])}.", "",
             "Settle time from t0 into the 1% band, printed beside each start-up figure (negative where vout settles "
             f"before the supply passes 2.97 V): {settle_times(out)}."]
    text += ["", "Operating points from the accuracy bench of the same run (the reference is the tangent threshold "
             "of a lone unit at the extractor's density):", ""]
    text += operating_points(out)
    text += ["", f"Time of each bench in the same run, summed over its runs. The spec check took "
             f"{spec['seconds']:.0f} s of wall time.", ""]
    text += bench_times(out)
    text += ["", END]

    readme = args.readme.read_text()
    if BEGIN not in readme or END not in readme:
        fail("README has no markers for the results")
    head, rest = readme.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    args.readme.write_text(head + "\n".join(text) + tail)


if __name__ == "__main__":
    main()
