import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent
CORNERS = ("ss_cold", "tt", "ff_hot")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def fail(message):
    sys.exit(f"plots: {message}")


def finish(figure, axes, path, xlabel, ylabel, title, legend_size=None):
    """Labels, legend and the PNG of a single-axes figure."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.legend(fontsize=legend_size)
    save(figure, path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def rerun(run, vectors):
    """Rerun a deck that the signoff run left, writing the named vectors at the end of its control section."""
    if not (run / "run.sp").exists():
        fail(f"{run} has no run.sp")
    deck = (run / "run.sp").read_text()
    if ".endc" not in deck:
        fail(f"{run}/run.sp has no control section")
    extra = f"set wr_singlescale\nset wr_vecnames\nwrdata plot.dat {' '.join(vectors)}\n.endc"
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        shutil.copy(run / "cells.spice", folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "run.sp").write_text(deck.replace(".endc", extra, 1))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        if done.returncode != 0 or not (folder / "plot.dat").exists():
            fail(f"rerun of {run} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        data = np.loadtxt(folder / "plot.dat", skiprows=1, ndmin=2)
    if data.shape[1] != len(vectors) + 1:
        fail(f"rerun of {run} wrote {data.shape[1]} columns")
    return data.T


def loop_gain(out, path):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for corner in CORNERS:
        frequency, gain_db, phase_deg = rerun(out / "stability" / corner, ["loop_db", "loop_deg"])
        magnitude.semilogx(frequency, gain_db, label=corner)
        phase.semilogx(frequency, phase_deg, label=corner)
    magnitude.axhline(0, color="gray", linewidth=0.5)
    phase.axhline(-180 + 55, color="gray", linewidth=0.5, linestyle="--")
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend()
    magnitude.set_title("Buffer loop gain at inn, switch closed into 2 pF")
    save(figure, path)


def startup(out, path):
    time, supply, node_v, vout = rerun(out / "startup" / "ss_cold", ["v(supply)", "v(xdut.v)", "v(vout)"])
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(1e6 * time, supply, label="supply")
    axes.plot(1e6 * time, node_v, label="v")
    axes.plot(1e6 * time, vout, label="vout")
    axes.axvline(1 + 10, color="gray", linewidth=0.5)
    axes.axvline(1 + 10 + 20, color="gray", linewidth=0.5, linestyle="--")
    finish(figure, axes, path, "time (us)", "V", "Start-up, 10 us ramp, ss_cold")


def accuracy(out, path):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        temps, outputs, references = [], [], []
        for temp in (-40, 27, 125):
            log = (out / "accuracy" / f"{corner}_temp_{temp}" / "command.log").read_text()
            values = dict(re.findall(r"^(vout_v|vt_ref_v) = (\S+)", log, re.M))
            if len(values) != 2:
                fail(f"accuracy log of {corner} at {temp} C lacks vout_v or vt_ref_v")
            temps.append(temp)
            outputs.append(float(values["vout_v"]))
            references.append(float(values["vt_ref_v"]))
        line, = axes.plot(temps, outputs, marker="o", label=f"vout {corner}")
        axes.plot(temps, references, marker="x", linestyle="--", color=line.get_color(), label=f"reference {corner}")
    finish(figure, axes, path, "temperature (C)", "V", "Output against the reference threshold", 7)


def model_rows(path):
    table = np.genfromtxt(path, delimiter=",", names=True)
    if table.size < 6 or not {"temp_c", "error_c", "noise_3sigma_k"} <= set(table.dtype.names):
        fail(f"{path} is not a model table")
    return table


def temperature_error(out, path):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    samples = sorted((out / "model").glob("*_sample_*/model.csv"))
    if not samples:
        fail("the run has no model samples")
    for index, sample in enumerate(samples):
        table = model_rows(sample)
        axes.plot(table["temp_c"], table["error_c"], color="gray", linewidth=0.6,
                  label="mismatch samples" if index == 0 else None)
    for corner in CORNERS:
        table = model_rows(out / "model" / corner / "model.csv")
        axes.plot(table["temp_c"], table["error_c"], marker="o", label=corner)
        if corner == "tt":
            axes.fill_between(table["temp_c"], -table["noise_3sigma_k"], table["noise_3sigma_k"], color="gray",
                              alpha=0.2, label="3 sigma noise, tt")
    axes.axhline(0, color="black", linewidth=0.5)
    finish(figure, axes, path, "temperature (C)", "error after trim (K)",
           "Model temperature error after the trim at 27 C", 7)


def noise_spectrum(out, path):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        spectrum = out / "model" / corner / "trim_spectrum.dat"
        if not spectrum.exists():
            fail(f"{spectrum} is missing")
        data = np.loadtxt(spectrum)
        if data.ndim != 2 or data.shape[1] != 2:
            fail(f"{spectrum} is not a spectrum")
        axes.loglog(data[:, 0], 1e9 * data[:, 1], label=corner)
    axes.grid(True, which="major", linewidth=0.3)
    finish(figure, axes, path, "frequency (Hz)", "output noise (nV/rtHz)",
           "Output noise density at 27 C, 2 pF on vout", 7)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="root of the clone that ran signoff")
    args = parser.parse_args()
    out = args.run / "build" / "signoff" / "hoats" / "spec"
    if not out.is_dir():
        fail(f"{out} is missing")
    loop_gain(out, HERE / "loop_gain.png")
    startup(out, HERE / "startup.png")
    accuracy(out, HERE / "accuracy.png")
    temperature_error(out, HERE / "temp_error.png")
    noise_spectrum(out, HERE / "noise.png")


if __name__ == "__main__":
    main()
