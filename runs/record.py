"""Runs the long records outside CI and writes them as Markdown into runs/."""
import argparse
import csv
import datetime
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import klayout.db as db
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DRAWN = ("hoats_extractor", "hoats_offset", "hoats_feedback", "hoats_startup", "hoats_buffer")
CROSSING_BENCHES = ["accuracy", "line", "startup", "startup_slow", "stability", "core_step", "off_current", "wake_up",
                    "pulse_100ns", "pulse_2us", "model"]
MISMATCH_POINTS = [("tt", None), ("ff_hot", "temp=125")]
SAMPLES = 300
DEEP_NWELL = (64, 18)  # GDS layer and datatype
NWELL = (64, 20)
WELL_MARGIN = 1.5  # um of n-well beyond an undrawn pfet's gate, diffusions and tap included
LIMIT_PCT = 4.0


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    # records written earlier in the same session do not change the circuit
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!runs/*.md"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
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


def netlists(out):
    """extracted where the drawn cells were simulated from their layout, else schematic."""
    names = {path.name for path in (out / "netlists").glob("*.spice")}
    extracted = {cell for cell in DRAWN if f"{cell}.spice" in names}
    schematic = {cell for cell in DRAWN if f"{cell}.schematic.spice" in names}
    if extracted == set(DRAWN):
        return "extracted"
    if schematic == set(DRAWN):
        return "schematic"
    sys.exit(f"record: {out / 'netlists'} holds neither every drawn cell extracted nor every one as schematic")


def header(title, command, label, source):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    cells = {"extracted": "every cell of the channel extracted from its layout (capacitance only)",
             "schematic": "every cell as its schematic",
             "both": "each bench once with every cell as its schematic and once with every cell extracted"
                     " from its layout (capacitance only)"}[label]
    return [f"# {title}", "", f"Made by runs/record.py on {stamp} from commit {source}. Netlists: {cells}.", "",
            f"Command: `{command}`", ""]


# CROSSINGS

def crossing_table(config_path, out, status):
    """Every row of a crossing configuration at each of its corners, as table lines ending with the misses."""
    config = tomllib.loads(config_path.read_text())
    limits = {spec["name"]: ("max", spec["max"]) if "max" in spec else ("min", spec["min"]) for spec in config["spec"]}
    table = {(row["row"], row["where"]): float(row["value"]) for row in read_values(out)}
    lines = ["| Corner | " + " | ".join(limits) + " |", "|---" * (len(limits) + 1) + "|",
             "| limit | " + " | ".join(f"{kind} {bound:g}" for kind, bound in limits.values()) + " |"]
    misses = []
    for corner in (corner["name"] for corner in config["corner"]):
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
    return lines + ["", "Missed: " + ("; ".join(misses) if misses else "none") + f". signoff sim exited with {status}."]


def crossings(jobs):
    source = commit()
    out = ROOT / "build" / "records" / "crossings"
    command, status = simulate(["runs/crossings.toml", *CROSSING_BENCHES], out, jobs)
    label = netlists(out)
    lines = header(f"Crossing corners, {label}", command, label, source)
    lines += crossing_table(ROOT / "runs" / "crossings.toml", out, status)
    target = ROOT / "runs" / f"crossings_{label}.md"
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target}")


# MISMATCH

def printed(log, names=("vout_v", "vt_ref_v", "offset_mv")):
    values = dict(re.findall(r"^(\w+) = (\S+)\s*$", log.read_text(), re.M))
    try:
        return {name: float(values[name]) for name in names}
    except (KeyError, ValueError):
        sys.exit(f"record: {log} lacks a figure")


def sample_runs(config, bench, points, prefix, jobs):
    """Every mismatch sample's log of a command bench at each point, the commands and the netlists' label."""
    commands, labels, runs = [], set(), []
    for corner, at in points:
        out = ROOT / "build" / "records" / f"{prefix}_{corner}"
        arguments = [config, bench, "--corner", corner, "--samples", str(SAMPLES)]
        if at:
            arguments += ["--at", at]
        command, status = simulate(arguments, out, jobs)
        commands.append(command + ("" if status == 0 else f" (exited with {status})"))
        labels.add(netlists(out))
        logs = sorted((out / "spec" / bench).glob("*_sample_*/command.log"))
        if len(logs) != SAMPLES:
            sys.exit(f"record: {len(logs)} of {SAMPLES} samples at {corner} printed a log")
        runs.append((corner + (f" {at.replace('=', ' ')} C" if at else " 27 C"), logs))
    if len(labels) != 1:
        sys.exit("record: the points ran on different netlists")
    return " and ".join(commands), labels.pop(), runs


def mismatch(jobs):
    source = commit()
    command, label, runs = sample_runs("signoff/hoats.toml", "accuracy", MISMATCH_POINTS, "mismatch", jobs)
    results = []
    for point, logs in runs:
        figures = [printed(log) for log in logs]
        vout = np.array([figure["vout_v"] for figure in figures])
        reference = np.array([figure["vt_ref_v"] for figure in figures])
        offset = np.array([figure["offset_mv"] for figure in figures])
        error = 100 * (vout - reference) / reference
        results.append((point, error, vout, offset))
    text = header(f"Accuracy over {SAMPLES} mismatch samples, {label}", command, label, source)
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


# DEEP N-WELL JUNCTIONS

def deep_nwell_tubs():
    """Area (um2) and perimeter (um) of the extractor's two deep n-wells, Q1's (vs) left of Q3's (vo)."""
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "layout" / "hoats_extractor.gds"))
    layer = layout.layer(*DEEP_NWELL)
    tubs = sorted(db.Region(layout.top_cell().begin_shapes_rec(layer)).merged().each(),
                  key=lambda polygon: polygon.bbox().center().x)
    if len(tubs) != 2:
        sys.exit(f"record: hoats_extractor has {len(tubs)} deep n-wells, 2 expected")
    return {net: (tub.area() * layout.dbu ** 2, tub.perimeter() * layout.dbu) for net, tub in zip(("vs", "vo"), tubs)}


def junction_lines(junctions):
    """Kit diodes from vss to each net, as lines of a subcircuit."""
    return "".join(f"xjunction_{index} vss {net} sky130_fd_pr__model__parasitic__diode_ps2dn area={area:.3f} "
                   f"perim={perimeter:.3f}\n" for index, (net, area, perimeter) in enumerate(junctions))


def with_junctions(run, figure, junctions_by_cell):
    """A figure of a deck's run again, with diodes added to the cells of a copy of its netlist."""
    cells = (run / "cells.spice").read_text()
    for cell, junctions in junctions_by_cell.items():
        start = cells.find(f".subckt {cell} ")
        end = cells.find(".ends", start)
        if start < 0 or end < 0:
            sys.exit(f"record: {run}/cells.spice has no {cell}")
        cells = cells[:end] + junction_lines(junctions) + cells[end:]
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "cells.spice").write_text(cells)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        shutil.copy(run / "run.sp", folder)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    found = re.findall(rf"^{figure}\s*=\s*(\S+)", done.stdout, re.M)
    if done.returncode != 0 or not found:
        sys.exit(f"record: {figure} rerun of {run} with junctions failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return float(found[-1])


def drawn_nwells(cell):
    """Area (um2) and perimeter (um) of the n-wells of a drawn cell, merged."""
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "layout" / f"{cell}.gds"))
    wells = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*NWELL))).merged()
    return wells.area() * layout.dbu ** 2, wells.perimeter() * layout.dbu


def estimated_nwells(cells, cell):
    """One n-well per pfet of a cell, the device with WELL_MARGIN on every side, on its body net."""
    start = cells.find(f".subckt {cell} ")
    end = cells.find(".ends", start)
    if start < 0 or end < 0:
        sys.exit(f"record: the netlist has no {cell}")
    wells = []
    for line in cells[start:end].splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sky130_fd_pr__pfet_g5v0d10v5":
            size = {name.lower(): float(value) for name, value in re.findall(r"\s([WLwl])=([\d.]+)", line)}
            width, length = size["w"] + 2 * WELL_MARGIN, size["l"] + 2 * WELL_MARGIN
            wells.append((words[4], width * length, 2 * (width + length)))
    if not wells:
        sys.exit(f"record: {cell} has no pfet")
    return wells


def junctions(jobs):
    source = commit()
    out = ROOT / "build" / "records" / "junctions"
    command, status = simulate(["signoff/hoats.toml", "psrr"], out, jobs)
    rows = read_values(out)
    if netlists(out) != "extracted":
        sys.exit("record: the configuration gives no extracted netlist yet")
    tubs = deep_nwell_tubs()
    text = header("Supply rejection with the deep n-well junctions",
                  command + (f" (exited with {status})" if status else ""), "extracted", source)
    text += ["Each deep n-well of hoats_extractor gets the kit's diode to the substrate "
             "(sky130_fd_pr__model__parasitic__diode_ps2dn), sized from the drawn layout, in a copy of the extracted "
             "netlist: " + ", ".join(f"{net} {area:.1f} um2 and {perimeter:.1f} um" for net, (area, perimeter) in tubs.items())
             + ". The p-well to deep n-well junctions sit at zero bias, so they add nothing.", "",
             "| Corner | Extracted (dB) | With junctions (dB) |", "|---|---|---|"]
    for row in rows:
        if row["row"] != "psrr_1mhz":
            continue
        run = out / "spec" / "psrr" / row["where"]
        extractor = {"hoats_extractor": [(net, area, perimeter) for net, (area, perimeter) in tubs.items()]}
        text.append(f"| {row['where']} | {float(row['value']):.2f} | {with_junctions(run, 'psrr_db', extractor):.2f} |")
    target = ROOT / "runs" / "psrr_junctions.md"
    target.write_text("\n".join(text) + "\n")
    print(f"wrote {target}")
    off_junctions(jobs)


def off_junctions(jobs):
    source = commit()
    out = ROOT / "build" / "records" / "off_junctions"
    command, status = simulate(["signoff/hoats.toml", "off_current"], out, jobs)
    rows = [row for row in read_values(out) if row["row"] == "off_current"]
    if netlists(out) != "extracted" or not rows:
        sys.exit("record: no extracted off_current run")
    drawn = {cell: drawn_nwells(cell) for cell in ("hoats_offset", "hoats_feedback")}
    cells = (out / "spec" / "off_current" / rows[0]["where"] / "cells.spice").read_text()
    estimated = {cell: estimated_nwells(cells, cell) for cell in ("hoats_startup", "hoats_buffer")}
    text = header("Supply current with en low, with the n-well junctions",
                  command + (f" (exited with {status})" if status else ""), "extracted", source)
    text += ["The transistor models and the capacitance-only extraction leave out the junction of every n-well to the"
             " substrate, which leaks whether en is high or low. The kit has no model of that junction, so the deep"
             " n-well's diode (sky130_fd_pr__model__parasitic__diode_ps2dn) stands in for it, which makes these figures"
             " an estimate. In a copy of the extracted netlist each n-well of the drawn hoats_offset and hoats_feedback"
             " gets that diode to vdd, sized from the layout: " +
             ", ".join(f"{cell} {area:.1f} um2 and {perimeter:.1f} um" for cell, (area, perimeter) in drawn.items()) +
             f". Each pfet of the start-up and the buffer, whose n-wells sit on several nets, gets one on its body net, its size the"
             f" device's with {WELL_MARGIN:g} um on every side: " +
             ", ".join(f"{cell} {sum(well[1] for well in wells):.1f} um2 in all" for cell, wells in estimated.items()) +
             ". The extractor's deep n-wells are tied to vs and vo, which en low holds at vss, so they carry no current"
             " in the off state.", "",
             "| Corner | Extracted (nA) | With n-well junctions (nA) |", "|---|---|---|"]
    for row in rows:
        run = out / "spec" / "off_current" / row["where"]
        junctions = {cell: [("vdd", area, perimeter)] for cell, (area, perimeter) in drawn.items()}
        junctions.update(estimated)
        text.append(f"| {row['where']} | {float(row['value']):.3f} |"
                    f" {with_junctions(run, 'off_current_na', junctions):.3f} |")
    target = ROOT / "runs" / "off_current_junctions.md"
    target.write_text("\n".join(text) + "\n")
    print(f"wrote {target}")


# EXTRACTED AGAINST SCHEMATIC

def compare(jobs):
    source = commit()
    benches = ["idd", "stability", "psrr", "core_step", "startup"]
    runs = {}
    commands = []
    for netlist, flags in (("schematic", ["--schematic"]), ("extracted", [])):
        out = ROOT / "build" / "records" / f"compare_{netlist}"
        command, status = simulate(["signoff/hoats.toml", *benches, *flags], out, jobs)
        commands.append(command + ("" if status == 0 else f" (exited with {status})"))
        runs[netlist] = read_values(out)
    if netlists(ROOT / "build" / "records" / "compare_extracted") != "extracted":
        sys.exit("record: the configuration gives no extracted netlist yet")
    text = header("Extracted core against the schematic", " and ".join(commands), "both", source)
    text += ["| Row | Where | Schematic | Extracted | Unit |", "|---|---|---|---|---|"]
    schematic = {(row["row"], row["where"]): row for row in runs["schematic"]}
    for row in runs["extracted"]:
        before = schematic.get((row["row"], row["where"]))
        first = f"{float(before['value']):.4g}" if before else "no figure"
        text.append(f"| {row['row']} | {row['where']} | {first} | {float(row['value']):.4g} | {row['unit']} |")
    target = ROOT / "runs" / "extracted_against_schematic.md"
    target.write_text("\n".join(text) + "\n")
    print(f"wrote {target}")


# DECK FIGURES AT THE SPECIFICATION'S CORNERS

def spec_corners():
    limits = tomllib.loads((ROOT / "signoff" / "hoats.limits.toml").read_text())
    return limits["corner"]


def deck_figures(out, bench, names, log_name="run.log"):
    """The last value of each name printed by every corner's run of a bench."""
    figures = {}
    for corner in spec_corners():
        log = out / "spec" / bench / corner["name"] / log_name
        if not log.exists():
            sys.exit(f"record: {log} is missing")
        text = log.read_text()
        found = {}
        for name in names:
            values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
            try:
                found[name] = float(values[-1])
            except (IndexError, ValueError):
                sys.exit(f"record: {log} lacks {name}")
        figures[corner["name"]] = (corner, found, text)
    return figures


def corner_cells(corner):
    return f"| {corner['name']} | {corner['vdd']:g} | {corner['temp']:g} |"


# ADC TRACKING TIME

def tracking(jobs):
    source = commit()
    out = ROOT / "build" / "records" / "tracking"
    command, status = simulate(["signoff/hoats.toml", "tracking"], out, jobs)
    label = netlists(out)
    figures = deck_figures(out, "tracking", ["track_from_0v_us", "track_from_vdd_us", "end_offset_uv"])
    text = header("ADC tracking time", command + (f" (exited with {status})" if status else ""), label, source)
    text += ["The channel settles with the ADC switch open and the hold capacitor at 0 V or at vdd (benches/tracking.sp)."
             " The clock then closes the switch through 1 kOhm with a 5 ns edge. The tracking time runs from the start"
             " of that edge until the hold node stays within 0.1 mV of vout's operating point with the switch closed."
             " The end offset is the larger distance of the two hold nodes from that value 50 us after the edge.", "",
             "| Corner | Supply (V) | Temp (C) | From 0 V (us) | From vdd (us) | End offset (uV) |",
             "|---|---|---|---|---|---|"]
    for corner, found, _ in figures.values():
        text.append(corner_cells(corner) + f" {found['track_from_0v_us']:.3f} | {found['track_from_vdd_us']:.3f} |"
                    f" {found['end_offset_uv']:.2f} |")
    worst = max(max(found["track_from_0v_us"], found["track_from_vdd_us"]) for _, found, _ in figures.values())
    text += ["", f"The switch must stay closed for at least {worst:.2f} us at every corner."]
    target = ROOT / "runs" / "tracking.md"
    target.write_text("\n".join(text) + "\n")
    print(f"wrote {target}")


# SUPPLY REJECTION AGAINST FREQUENCY

def sweep_data(out, bench, corner):
    path = out / "spec" / bench / corner / "psrr_sweep.dat"
    if not path.exists():
        sys.exit(f"record: {path} is missing")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, 1])):
        sys.exit(f"record: {path} holds no finite sweep")
    return data[:, 0], data[:, 1]


def psrr_sweep(jobs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    source = commit()
    runs = [("Single channel", "signoff/hoats.toml", "psrr_sweep"),
            ("Through the mux, site 0", "signoff/hoats_multi.toml", "multi_psrr_sweep")]
    text = None
    rows = []
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for title, config, bench in runs:
        out = ROOT / "build" / "records" / bench
        command, status = simulate([config, bench], out, jobs)
        label = netlists(out)
        if text is None:
            text = header("Supply rejection against frequency", command, label, source)
        else:
            text += [f"Command: `{command}`", ""]
        if status:
            text += [f"The command exited with {status}.", ""]
        for corner in spec_corners():
            frequency, rejection = sweep_data(out, bench, corner["name"])
            band = (frequency >= 10.0) & (frequency <= 10e6)
            lowest = int(np.argmin(np.where(band, rejection, np.inf)))
            at_1mhz = float(np.interp(6.0, np.log10(frequency), rejection))
            rows.append(f"| {title} | {corner['name']} | {rejection[0]:.1f} | {rejection[lowest]:.1f} |"
                        f" {frequency[lowest] / 1e3:.0f} | {at_1mhz:.1f} | {rejection[-1]:.1f} |")
            axes.semilogx(frequency, rejection, label=f"{title}, {corner['name']}",
                          linestyle="-" if bench == "psrr_sweep" else "--")
    text += ["Ripple of 1 V ac on vdd through 10 Ohm, with en and the ADC switch's gate tied to the rail through"
             " 1 kOhm and the switch closed into 2 pF (benches/psrr_sweep.sp and benches/multi/psrr_sweep.sp). The"
             " multi-site run has vccd clean, site 0 selected and the interface leaves (level shifters, alive) as"
             " schematics. Rejection is -20 log10 |vout / vdd|.", "",
             "| Version | Corner | 10 Hz (dB) | Lowest, 10 Hz to 10 MHz (dB) | at (kHz) | 1 MHz (dB) | 100 MHz (dB) |",
             "|---|---|---|---|---|---|---|", *rows]
    axes.plot([10.0, 10e6], [50.0, 50.0], color="black", linestyle=":", label="psrr_band limit")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Supply rejection (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "psrr.png", dpi=110)
    text += ["", "doc/psrr.png is drawn by the same run."]
    target = ROOT / "runs" / "psrr_sweep.md"
    target.write_text("\n".join(text) + "\n")
    print(f"wrote {target}")


# NOISE WITH THE SWITCH CLOSED

def noise(jobs):
    source = commit()
    out = ROOT / "build" / "records" / "noise_switch"
    command, status = simulate(["signoff/hoats.toml", "noise_switch"], out, jobs)
    label = netlists(out)
    figures = deck_figures(out, "noise_switch", ["switch_vout_uv", "switch_hold_uv", "direct_vout_uv"])
    for name, (_, _, log) in figures.items():
        if "Using SPARSE" not in log or "KLU" in log:
            sys.exit(f"record: the noise run at {name} did not use ngspice's default sparse solver")
    text = header("Output noise with the ADC switch closed", command + (f" (exited with {status})" if status else ""),
                  label, source)
    text += ["Integrated rms noise from 1 Hz to 1 GHz at 10 points per decade (onoise_total of benches/noise_switch.sp)."
             " The channel drives the 2 pF hold capacitor of benches/adc_input.spice through the closed switch, and a"
             " second channel in the same deck drives the same cap_mim_m3_1 directly on vout.", "",
             "| Corner | Supply (V) | Temp (C) | Through switch, vout (uV) | Through switch, hold (uV) |"
             " Direct on vout (uV) |", "|---|---|---|---|---|---|"]
    for corner, found, _ in figures.values():
        text.append(corner_cells(corner) + f" {found['switch_vout_uv']:.1f} | {found['switch_hold_uv']:.1f} |"
                    f" {found['direct_vout_uv']:.1f} |")
    text += ["", "The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so the switch's own share of the"
             " figures through it is too low to trust. The model's noise estimate therefore takes the direct figure."]
    target = ROOT / "runs" / "noise_switch_closed.md"
    target.write_text("\n".join(text) + "\n")
    print(f"wrote {target}")


# NOISE OF ONE READING BY TERM

NOISE_TERMS = ["noise_core_uv", "noise_buffer_uv", "noise_filter_uv", "noise_flicker_uv", "noise_hold_uv"]


def noise_terms(jobs, name):
    source = commit()
    out = ROOT / "build" / "records" / name
    command, status = simulate(["signoff/hoats.toml", "model", "--samples", "0"], out, jobs)
    label = netlists(out)
    names = NOISE_TERMS + ["noise_uv", "trim_noise_uv", "noise_3sigma_c", "temp_error_c"]
    figures = deck_figures(out, "model", names, "command.log")
    text = header("Noise of one reading by term", command + (f" (exited with {status})" if status else ""), label,
                  source)
    text += ["The model bench's .noise run of the whole channel, 1 Hz to 1 GHz at vout with the 2 pF hold capacitor"
             " directly on vout (hoats/model_bench.py). The terms are taken at the corner's own temperature and add in"
             " quadrature: the thermal noise of the core and start-up devices, of the buffer's devices, of the input"
             " filter's resistor, the flicker noise of every device, and the kT/C of the 2 pF. The worst reading is the"
             " largest total over -40 to 125 C at the corner's process and supply, kT/C included. The trim noise is"
             " the mean of 16 readings 10 us apart at 27 C.", "",
             "| Corner | Supply (V) | Temp (C) | Core (uV) | Buffer (uV) | Filter (uV) | Flicker (uV) | Hold kT/C (uV) |"
             " Sum (uV) | Worst reading, -40 to 125 C (uV) | Trim mean (uV) | Noise, 3 sigma (C) | Temp error (C) |",
             "|---" * 13 + "|"]
    for corner, found, _ in figures.values():
        total = float(np.sqrt(sum(found[term] ** 2 for term in NOISE_TERMS)))
        text.append(corner_cells(corner) + " " + " | ".join(f"{found[term]:.1f}" for term in NOISE_TERMS) +
                    f" | {total:.1f} | {found['noise_uv']:.1f} | {found['trim_noise_uv']:.1f} |"
                    f" {found['noise_3sigma_c']:.3f} | {found['temp_error_c']:.3f} |")
    target = ROOT / "runs" / f"{name}.md"
    target.write_text("\n".join(text) + "\n")
    print(f"wrote {target}")


# MODEL AGAINST THE TRANSISTORS IN 5 C STEPS

def model_table(path):
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"record: {path} holds no rows")
    return rows


def model_sweep(jobs):
    source = commit()
    out = ROOT / "build" / "records" / "model_sweep"
    command, status = simulate(["signoff/hoats.toml", "model", "-D", "model_grid=fine", "--samples", "0"], out, jobs)
    label = netlists(out)
    corners = [corner["name"] for corner in spec_corners()]
    tables = {}
    for corner in corners:
        path = out / "spec" / "model" / corner / "model.csv"
        if not path.exists():
            sys.exit(f"record: {path} is missing")
        tables[corner] = model_table(path)
    temps = [row["temp_c"] for row in tables[corners[0]]]
    if any([row["temp_c"] for row in tables[corner]] != temps for corner in corners):
        sys.exit("record: the corners ran at different temperatures")
    text = header("Model against the transistors in 5 C steps", command + (f" (exited with {status})" if status else ""),
                  label, source)
    text += ["The model bench on its fine grid (hoats/model_bench.py --grid fine). At each temperature the whole channel"
             " runs on transistors, and the model solves the loop from the block sweeps made at the same temperature."
             " The error is the temperature read after the one-point trim at 27 C, without noise.", "",
             "| Temp (C) | " + " | ".join(f"{corner} vout (V) | {corner} model - transistors (uV) | {corner} error (C)"
                                          for corner in corners) + " |",
             "|---" * (1 + 3 * len(corners)) + "|"]
    for index, temp_c in enumerate(temps):
        cells = []
        for corner in corners:
            row = tables[corner][index]
            difference = 1e6 * (float(row["vout_model_v"]) - float(row["vout_channel_v"]))
            cells += [f"{float(row['vout_channel_v']):.5f}", f"{difference:+.1f}", f"{float(row['error_c']):+.3f}"]
        text.append(f"| {float(temp_c):g} | " + " | ".join(cells) + " |")
    text += [""]
    for corner in corners:
        difference = [1e3 * abs(float(row["vout_model_v"]) - float(row["vout_channel_v"])) for row in tables[corner]]
        errors = [abs(float(row["error_c"])) for row in tables[corner]]
        text.append(f"- {corner}: worst model error {max(difference):.4f} mV against 4 mV"
                    f" ({'met' if max(difference) <= 4 else 'missed'}), worst temperature error without noise"
                    f" {max(errors):.3f} C.")
    target = ROOT / "runs" / "model_sweep.md"
    target.write_text("\n".join(text) + "\n")
    print(f"wrote {target}")


# MODEL OVER 300 MISMATCH SAMPLES

MODEL_FIGURES = ("temp_error_c", "trim_error_c", "match_mv", "noise_3sigma_c")


def model_mismatch(jobs):
    source = commit()
    labels = set()
    commands = []
    results = []
    for corner in ("tt", "ff_hot"):
        out = ROOT / "build" / "records" / f"model_mismatch_{corner}"
        command, status = simulate(["signoff/hoats.toml", "model", "--corner", corner, "--samples", str(SAMPLES)],
                                   out, jobs)
        commands.append(command + ("" if status == 0 else f" (exited with {status})"))
        labels.add(netlists(out))
        logs = sorted((out / "spec" / "model").glob("*_sample_*/command.log"))
        figures = [printed(log, MODEL_FIGURES) for log in logs]
        results.append((corner, len(logs), figures))
    if len(labels) != 1:
        sys.exit("record: the two corners ran on different netlists")
    label = labels.pop()
    text = header(f"Model temperature error over {SAMPLES} mismatch samples, {label}", " and ".join(commands), label,
                  source)
    text += ["Each sample runs the model bench once: the blocks are swept at eight temperatures from -40 to 125 C with"
             " that sample's mismatch, the model solves the loop, and the output is read as a temperature after the"
             " one-point trim at 27 C. The temperature error adds 3 sigma of the noise of the reading and of the trim"
             " reading.", "",
             "| Corner | Samples | Mean error (C) | Sigma (C) | Worst error (C) | Over 5 C | Worst trim error without noise (C) |"
             " Worst model - transistors (mV) |", "|---|---|---|---|---|---|---|---|"]
    for corner, count, figures in results:
        error = np.array([figure["temp_error_c"] for figure in figures])
        trim = np.array([figure["trim_error_c"] for figure in figures])
        match = np.array([figure["match_mv"] for figure in figures])
        text.append(f"| {corner} | {count} of {SAMPLES} | {error.mean():.3f} | {error.std(ddof=1):.3f} |"
                    f" {error.max():.3f} | {int((error > 5).sum())} | {trim[np.argmax(np.abs(trim))]:+.3f} |"
                    f" {match.max():.4f} |")
    missing = [f"{corner}: {SAMPLES - count} samples gave no figure" for corner, count, _ in results if count < SAMPLES]
    text += ["", "Missing: " + ("; ".join(missing) if missing else "none") + "."]
    target = ROOT / "runs" / f"model_mismatch_300_{label}.md"
    target.write_text("\n".join(text) + "\n")
    print(f"wrote {target}")


# MACRO WIRING

WIRED_NETS = ("vo", "vs", "v", "vogen", "pbias")
LEAF_NETS = {  # leaf: its ports on the channel's nets, in port order
    "hoats_extractor": ("vdd", "v", "vs", "vo", "vss"),
    "hoats_offset": ("vdd", "vo", "vogen", "vss"),
    "hoats_feedback": ("vdd", "vogen", "v", "pbias", "vss"),
    "hoats_startup": ("vdd", "en", "v", "vo", "vogen", "pbias", "vss"),
    "hoats_buffer": ("vdd", "en", "pbias", "vo", "filtered", "filtered", "vout", "vout", "vss"),
}


def extract(config, cells):
    command = ["signoff", "extract", config, *cells]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"record: {' '.join(command)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return " ".join(command)


def net_capacitance(cell, names=None):
    """Total extracted capacitance (fF) on each net of a cell, its ports renamed by names."""
    text = (ROOT / "build" / "extracted" / f"{cell}.spice").read_text()
    ports = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not ports:
        sys.exit(f"record: build/extracted/{cell}.spice has no .subckt {cell}")
    rename = dict(zip(ports.group(1).split(), names)) if names else {}
    totals = {}
    for first, second, value in re.findall(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M):
        for net in (first, second):
            net = rename.get(net, net)
            totals[net] = totals.get(net, 0.0) + 1e15 * float(value)
    return totals


def outline(cell):
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "layout" / f"{cell}.gds"))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def wiring(jobs):
    source = commit()
    commands = [extract("signoff/hoats_core.toml", list(LEAF_NETS)), extract("signoff/hoats_macro.toml", ["hoats"])]
    macro = net_capacitance("hoats")
    leaves = {cell: net_capacitance(cell, names) for cell, names in LEAF_NETS.items()}
    width, height = outline("hoats")
    text = [f"# Macro size and inter-leaf wiring", "",
            f"Made by runs/record.py on {datetime.datetime.now(datetime.timezone.utc).strftime('%Y-%m-%d %H:%M UTC')}"
            f" from commit {source}, from Magic's extraction with capacitance only.", "",
            "Commands: " + " and ".join(f"`{command}`" for command in commands), "",
            f"The macro hoats is {width:.2f} um by {height:.2f} um, {width * height:.0f} um2. The leaves' own outlines"
            " add up to " + f"{sum(w * h for w, h in map(outline, LEAF_NETS)):.0f} um2.", "",
            "Each net's capacitance is the sum of every extracted capacitor on it. The wiring adds the macro's figure"
            " less the sum over the leaves, each extracted alone.", "",
            "| Net | Leaves alone (fF) | Macro (fF) | Added by the wiring (fF) |", "|---|---|---|---|"]
    for net in WIRED_NETS:
        alone = sum(totals.get(net, 0.0) for totals in leaves.values())
        text.append(f"| {net} | {alone:.1f} | {macro.get(net, 0.0):.1f} | {macro.get(net, 0.0) - alone:+.1f} |")
    target = ROOT / "runs" / "macro_wiring.md"
    target.write_text("\n".join(text) + "\n")
    print(f"wrote {target}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["crossings", "mismatch", "compare", "junctions", "tracking", "noise",
                                           "noise-terms", "model-sweep", "model-mismatch", "wiring", "psrr-sweep"])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--name", default="noise_terms", help="file name of the noise-terms record in runs/")
    options = parser.parse_args()
    if options.record == "noise-terms":
        noise_terms(options.jobs, options.name)
        return
    records = {"crossings": crossings, "mismatch": mismatch, "compare": compare, "junctions": junctions,
               "tracking": tracking, "noise": noise, "model-sweep": model_sweep, "model-mismatch": model_mismatch,
               "wiring": wiring, "psrr-sweep": psrr_sweep}
    records[options.record](options.jobs)


if __name__ == "__main__":
    main()
