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
SHEET_BEGIN = ".. begin: written by doc/results_table.py from a signoff run; do not edit by hand"
SHEET_END = ".. end: written by doc/results_table.py"
MULTI_BEGIN = ".. begin: multi-site results, written by doc/results_table.py from a signoff run; do not edit by hand"
MULTI_END = ".. end: multi-site results, written by doc/results_table.py"
CORNERS = ("tt", "ss_cold", "ff_hot")
MODEL_FIGURES = ("temp_error_c", "trim_error_c", "noise_uv", "trim_noise_uv", "noise_3sigma_c", "match_mv",
                 "model_slope_mv_k", "q4_drain_at_v_pct")
SHEET_ROWS = {  # row: parameter, condition, source
    "extraction_tt": ("Output against the reference threshold", "tt, 27 C, before trim", "extracted"),
    "extraction": ("Output against the reference threshold", "every corner, -40, 27 and 125 C, before trim",
                   "extracted"),
    "extraction_mismatch": ("Output against the reference threshold", "tt, 10 mismatch samples", "extracted"),
    "extraction_2pct": ("Output against the reference threshold, tight target", "every corner and temperature",
                        "extracted"),
    "line_regulation": ("Output change", "2.97 to 3.63 V, every corner", "extracted"),
    "supply_current": ("Supply current", "tt, 3.3 V, 27 C, switch clocked", "extracted"),
    "psrr_1mhz": ("Supply rejection", "1 MHz, every corner", "extracted"),
    "psrr_band": ("Lowest supply rejection", "10 Hz to 10 MHz, every corner", "extracted"),
    "startup": ("Output error 20 us after a 10 us ramp passes 2.97 V", "every corner", "extracted"),
    "startup_slow_cold": ("Output error 20 us after a 1 ms ramp passes 2.97 V", "-40 C, every corner", "extracted"),
    "buffer_phase_margin": ("Buffer phase margin", "switch and 2 pF, every corner", "extracted"),
    "core_damping": ("Core ring 5 us after a 50 mV supply step", "every corner", "extracted"),
    "model_temp_error": ("Temperature error after the trim, with noise", "-40 to 125 C, every corner", "model"),
    "model_temp_error_mismatch": ("Temperature error after the trim, with noise",
                                  "-40 to 125 C, 5 mismatch samples at each corner", "model"),
    "model_match": ("Model against the transistors", "vout, -40 to 125 C, every corner",
                    "model against extracted"),
    "reading_noise": ("Output noise, one reading", "1 Hz to 1 GHz with kT/C of 2 pF, worst over -40 to 125 C, "
                      "every corner", ".noise estimate, extracted"),
    "off_current": ("Supply current with en low", "30 to 50 us after en falls, every corner", "extracted"),
    "wake_up": ("Output error 20 us after en rises", "from the off state, every corner", "extracted"),
    "pulse_100ns": ("Output error 20 us after a 100 ns pulse low on en", "every corner", "extracted"),
    "pulse_2us": ("Output error 20 us after a 2 us pulse low on en", "every corner", "extracted"),
}
AREA_TARGET = 12000  # um2, the plan's allowance for the drawn channel
LEAF_ROWS = (("hoats_extractor", "extractor_vo_shift"), ("hoats_offset", "offset_shift"),
             ("hoats_feedback", "feedback_mirror"), ("hoats_startup", "startup_release"),
             ("hoats_startup", "startup_fire"), ("hoats_buffer", "buffer_offset"))
ACCURACY_RUNS = {  # folder: corner, temperature
    "ss_cold_temp_-40": ("ss_cold", -40), "ss_cold_temp_27": ("ss_cold", 27), "ss_cold_temp_125": ("ss_cold", 125),
    "tt_temp_-40": ("tt", -40), "tt_temp_27": ("tt", 27), "tt_temp_125": ("tt", 125),
    "ff_hot_temp_-40": ("ff_hot", -40), "ff_hot_temp_27": ("ff_hot", 27), "ff_hot_temp_125": ("ff_hot", 125),
}


def fail(message):
    sys.exit(f"results_table: {message}")


def row_names(root, files=("signoff/hoats.limits.toml", "signoff/hoats.toml")):
    rows = []
    for name in files:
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
    for bench in ("startup", "startup_slow", "wake_up"):
        for run in sorted((out / "spec" / bench).iterdir()):
            settle = printed((run / "run.log").read_text(), "settle_time_us")
            times.append(f"{bench} {run.name.replace('_temp_', ' at ')} {settle:.1f} us")
    return ", ".join(times)


def model_figures(out):
    figures = {}
    for corner in CORNERS:
        log = out / "spec" / "model" / corner / "command.log"
        if not log.exists():
            fail(f"{log} is missing")
        text = log.read_text()
        figures[corner] = {name: printed(text, name) for name in MODEL_FIGURES}
    return figures


def model_table(figures):
    table = ["| Corner | Temp error (C) | Without noise (C) | Noise, one reading (uV rms) | Noise, trim mean (uV rms) |"
             " Noise with trim, 3 sigma (K) | Model - transistors (mV) | Model slope (mV/K) | Q4 drain at v (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, values in figures.items():
        table.append(f"| {corner} | " + " | ".join(f"{values[name]:.4g}" for name in MODEL_FIGURES) + " |")
    return table


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines


def sheet(out, names, per_kelvin, cold, hot, models, area, macro, commit, stamp):
    lines = (out / "spec" / "table.md").read_text().splitlines()
    rows = []
    for line in lines[2:]:
        about, limit, worst, unit, where, _, _, status = [cell.strip() for cell in line.strip("|").split("|")]
        name = names[about]
        if name not in SHEET_ROWS:
            fail(f"row {name} has no datasheet line")
        parameter, condition, source = SHEET_ROWS[name]
        rows.append([parameter, condition, f"{worst or '-'} {unit}".strip() + (f" ({where})" if where else ""),
                     limit, source, status])
    worst_trim = max(models.values(), key=lambda values: values["trim_noise_uv"])
    rows += [["Output slope", "tt, -40 to 125 C", f"{per_kelvin:.3f} mV/K", "-", "extracted", "printed"],
             ["Output", "tt, -40 C and 125 C", f"{cold:.4f} V and {hot:.4f} V", "-", "extracted", "printed"],
             ["Output noise, trim mean", "16 readings 10 us apart at 27 C, kT/C of 2 pF included, every corner",
              f"{worst_trim['trim_noise_uv']:.0f} uV rms", "-", ".noise estimate, extracted", "printed"],
             ["Output against the reference threshold", "whole macro, every corner, -40, 27 and 125 C, before trim",
              f"{macro[0]}", "4 %", "macro, extracted", "met" if macro[2] == "pass" else "missed"],
             ["Drawn area", "five leaves", f"{area:.0f} um2", "-", "layout", "printed"],
             ["Macro outline", "hoats", f"{macro[1]:.0f} um2", f"{AREA_TARGET} um2 target", "layout",
              "met, printed" if macro[1] <= AREA_TARGET else "missed, printed"]]
    text = [f"From `signoff run signoff/hoats_core.toml`, `signoff run signoff/hoats.toml` and `signoff run "
            f"signoff/hoats_macro.toml` in .ci/run on a fresh clone of commit {commit}, finished {stamp}. The worst "
            "value of each row is given with where it occurred. The status is signoff's own.", ""]
    return text + rst_table(["Parameter", "Condition", "Worst", "Limit", "Source", "Status"], rows)


def load_report(folder, checks):
    path = folder / "report.json"
    if not path.exists():
        fail(f"{path} is missing")
    report = json.loads(path.read_text())
    for name in checks:
        if name not in report["checks"]:
            fail(f"{path} has no {name} check")
    return report


def worst_and_limit(text):
    found = re.match(r"(\S+ \S+) \((.*?)\)", text)
    if not found:
        fail(f"unread row text: {text}")
    return found.groups()


def core_table(core):
    report = load_report(core, ("drc", "lvs", "pex", "spec", "faults"))
    checks = report["checks"]
    status = {(check, item["name"]): item["status"] for check in ("drc", "lvs") for item in checks[check]["items"]}
    rows = {item["name"]: item for item in checks["spec"]["items"]}
    figures = report["figures"]
    table = ["| Cell | DRC | LVS | Area (um2) | Wiring (fF) | Own row | Worst | Limit |", "|---|---|---|---|---|---|---|---|"]
    for cell, row in LEAF_ROWS:
        if row not in rows or f"{cell}.area_um2" not in figures:
            fail(f"the core report lacks {cell} or its row {row}")
        worst, limit = worst_and_limit(rows[row]["text"])
        table.append(f"| {cell} | {status.get(('drc', cell), 'missing')} | {status.get(('lvs', cell), 'missing')} |"
                     f" {figures[f'{cell}.area_um2']:.0f} | {figures[f'{cell}.wiring_fF']:.0f} | {row} | {worst} |"
                     f" {limit} |")
    area = sum(figures[f"{cell}.area_um2"] for cell in dict(LEAF_ROWS))
    table += ["", f"The five leaves cover {area:.0f} um2 in all, from signoff's area figures."]
    return report["verdict"], table, caught(checks["faults"]), area


def macro_table(folder):
    report = load_report(folder, ("drc", "lvs", "lef", "pex", "spec", "faults"))
    checks = report["checks"]
    rows = {item["name"]: item for item in checks["spec"]["items"]}
    figures = report["figures"]
    if "macro_extraction" not in rows or "hoats.area_um2" not in figures:
        fail("the macro report lacks its row or its area")
    worst, limit = worst_and_limit(rows["macro_extraction"]["text"])
    table = ["| Check | Result |", "|---|---|"]
    table += [f"| {name.upper() if name != 'lef' else 'LEF'} | {checks[name]['status']} |" for name in ("drc", "lvs", "lef")]
    table += [f"| Area | {figures['hoats.area_um2']:.0f} um2 (target at most {AREA_TARGET}, printed only) |",
              f"| Wiring | {figures['hoats.wiring_fF']:.0f} fF, leaves and the wiring between them |",
              f"| macro_extraction | {worst} ({limit}), {rows['macro_extraction']['status']} |"]
    return (report["verdict"], table, caught(checks["faults"]),
            (worst, figures["hoats.area_um2"], rows["macro_extraction"]["status"]))


def multi_rows(folder, names):
    """Rows of the multi-site version, for the README and for the datasheet."""
    report = load_report(folder, ("spec", "faults"))
    table = spec_table(folder, names)
    lines = (folder / "spec" / "table.md").read_text().splitlines()
    sheet_rows = []
    for line in lines[2:]:
        about, limit, worst, unit, where, _, _, status = [cell.strip() for cell in line.strip("|").split("|")]
        sheet_rows.append([about, f"{worst or '-'} {unit}".strip() + (f" ({where})" if where else ""), limit, status])
    return report["verdict"], table, caught(report["checks"]["faults"]), sheet_rows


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
    parser.add_argument("--datasheet", type=Path, default=HERE / "datasheet.rst")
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

    verdict, core, faults, area = core_table(args.run / "build" / "signoff" / "hoats_core")
    macro_verdict, macro, macro_faults, macro_row = macro_table(args.run / "build" / "signoff" / "hoats_macro")
    multi = args.run / "build" / "signoff" / "hoats_multi"
    multi_verdict, multi_table, multi_faults, multi_sheet = multi_rows(
        multi, row_names(args.run, ("signoff/hoats_multi.toml",)))
    per_kelvin, cold, hot = slope(out)
    text = [BEGIN, "",
            f"These figures come from `signoff run` on signoff/hoats_core.toml, signoff/hoats.toml, "
            f"signoff/hoats_macro.toml and signoff/hoats_multi.toml as run by .ci/run in a fresh clone of commit "
            f"{commit}, finished {stamp} on this machine, with the verdicts SIGNOFF {verdict}, SIGNOFF "
            f"{report['verdict']}, SIGNOFF {macro_verdict} and SIGNOFF {multi_verdict}.", "",
            "The five leaves are simulated as extracted from their layout with capacitance, and the status column "
            "gives signoff's own word on each channel row. The macro's row simulates the whole macro extracted as one "
            "cell, the wiring between the leaves included. The model rows come from hoats/model.py, built in each run "
            "from block sweeps of that same extracted channel.", "",
            f"The output falls by {-per_kelvin:.3f} mV/K at tt, from {cold:.4f} V at -40 C to {hot:.4f} V at 125 C "
            "(accuracy bench, extracted).", "",
            "Drawn leaves, each with its own rows at the three corners (signoff/hoats_core.toml), and the planted "
            f"layout fault ({faults}):", ""]
    text += core
    text += ["", f"The macro (signoff/hoats_macro.toml) and its planted layout fault ({macro_faults}):", ""]
    text += macro
    text += ["", "Channel rows (signoff/hoats.toml):", ""]
    text += spec_table(out, row_names(args.run))
    if "faults" not in report["checks"]:
        fail("the report has no faults check")
    text += ["", f"Planted circuit faults: {caught(report['checks']['faults'])}.", "",
             "Settle time into the 1% band, printed beside each start-up and wake-up figure, from t0 for the supply "
             "ramps (negative where vout settles before the supply passes 2.97 V) and from the start of the en edge "
             f"for the wake-up: {settle_times(out)}."]
    models = model_figures(out)
    text += ["", "Model bench at each corner, sweeping -40 to 125 C (temperature error after the trim at 27 C with "
             "3 sigma of the reading's and the trim mean's noise, the same without noise, the noise of one reading and "
             "of the trim's mean of 16 readings, and the model against the whole channel on transistors):", ""]
    text += model_table(models)
    text += ["", "Multi-site rows (signoff/hoats_multi.toml), with the five drawn leaves extracted and the level "
             f"shifters, the alive leaf and the filter as schematics, and its planted faults ({multi_faults}):", ""]
    text += multi_table
    text += ["", "Operating points from the accuracy bench of the same run (the reference is the tangent threshold "
             "of a lone unit at the extractor's density):", ""]
    text += operating_points(out)
    text += ["", f"Time of each bench in the same run, summed over its runs. The spec check took "
             f"{spec['seconds']:.0f} s of wall time.", ""]
    text += bench_times(out)
    text += ["", "Time of each multi-site bench in the same run:", ""]
    text += bench_times(multi)
    text += ["", END]

    readme = args.readme.read_text()
    if BEGIN not in readme or END not in readme:
        fail("README has no markers for the results")
    head, rest = readme.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    args.readme.write_text(head + "\n".join(text) + tail)

    datasheet = args.datasheet.read_text()
    if SHEET_BEGIN not in datasheet or SHEET_END not in datasheet:
        fail("the datasheet has no markers for the results")
    head, rest = datasheet.split(SHEET_BEGIN, 1)
    _, tail = rest.split(SHEET_END, 1)
    lines = sheet(out, row_names(args.run), per_kelvin, cold, hot, models, area, macro_row, commit, stamp)
    datasheet = head + SHEET_BEGIN + "\n\n" + "\n".join(lines) + "\n\n" + SHEET_END + tail
    if MULTI_BEGIN not in datasheet or MULTI_END not in datasheet:
        fail("the datasheet has no markers for the multi-site results")
    head, rest = datasheet.split(MULTI_BEGIN, 1)
    _, tail = rest.split(MULTI_END, 1)
    lines = [f"From `signoff run signoff/hoats_multi.toml` in the same run of commit {commit}, SIGNOFF "
             f"{multi_verdict}. The drawn leaves are extracted, and the filter and the interface leaves are schematics.", ""]
    lines += rst_table(["Row", "Worst", "Limit", "Status"], multi_sheet)
    args.datasheet.write_text(head + MULTI_BEGIN + "\n\n" + "\n".join(lines) + "\n\n" + MULTI_END + tail)


if __name__ == "__main__":
    main()
