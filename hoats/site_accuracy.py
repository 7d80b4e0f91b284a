import math
import os
import re
import sys
from pathlib import Path

from hoats.ngspice import SimulationError, alive, run
from hoats.reference import SweepError, read_sweep, tangent_threshold

ROOT = Path(__file__).resolve().parent.parent
SELECTIONS = range(5)
CORES = ["xdut.xsite0", "xdut.xsite1", "xdut.xsite2", "xdut.xsite3", "xdut.xhub"]
VALUE = re.compile(r"^selection(\d+)_(\w+) = (\S+)\s*$", re.M)
NAMES = {"vout", "vs", "v"}

# The reference is a circuit of its own in the same session, loaded once the five selections are
# read. Its sweeps then solve one device, not the whole unpowered sensor, which takes 25 iterations
# a point under signoff's HSPICE compatibility mode.
DECK = """* site accuracy at {corner}
.include {header}
.include {netlist}
.include {root}/spice/hoats_multi.spice
.include {root}/benches/adc_input.spice

* SUPPLIES, CLOCK AND 1.8 V INPUTS
vsupply supply 0 {{vdd}}
rsupply supply vdd 10
vlogic logic 0 {{vccd}}
rlogic logic vccd 10
rclock supply clk 1k
rclockb 0 clkb 1k
rsensor logic sensor_en 1k
{selects}
* MULTI-SITE SENSOR AND ADC LOAD
xdut vdd vccd sensor_en switch_on0 switch_on1 switch_on2 switch_on3 switch_on4 vout alive 0 hoats_multi
xadc vout clk clkb vdd 0 adc_input

.control
set num_threads=1
op
let level = v(logic)
set high = $&level
{points}
source reference.sp
alterparam mc_mm_switch = 0
reset
{sweeps}.endc
.end
"""

REFERENCE = """* reference unit at {corner}
.include {header}

* BODY AT SOURCE
vrefd refd 0 1
vrefg refg 0 1
xref refd refg 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=12 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
.end
"""


class ReadError(ValueError):
    """Values of the operating points that are missing or not numbers."""


def select_sources():
    return "".join(f"vselect{k} select{k}_source 0 0\nrselect{k} select{k}_source switch_on{k} 1k\n"
                   for k in SELECTIONS)


def operating_points():
    lines = []
    for k in SELECTIONS:
        for other in SELECTIONS:
            lines.append(f"alter vselect{other} {'$high' if other == k else '0'}")
        lines += ["op",
                  f"let level = v({CORES[k]}.vs)",
                  f"set vs{k} = $&level",
                  f'echo "selection{k}_vout = $&v(vout)"',
                  f'echo "selection{k}_vs = $vs{k}"',
                  f'echo "selection{k}_v = $&v({CORES[k]}.v)"']
    return "\n".join(lines)


def reference_sweeps():
    return "".join(f"alter vrefd $vs{k}\ndc vrefg 0.3 1.8 1m\nlet drain = -i(vrefd)\nwrdata reference{k}.dat drain\n"
                   for k in SELECTIONS)


def selection_values(log):
    """vout, vs and v of every selection, as echoed in an ngspice log."""
    values = {}
    for k, name, text in VALUE.findall(log):
        try:
            number = float(text)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise ReadError(f"garbled {name} of selection {k}: {text!r}")
        values.setdefault(int(k), {})[name] = number
    for k in SELECTIONS:
        missing = NAMES - values.get(k, {}).keys()
        if missing:
            raise ReadError(f"ngspice printed no {', '.join(sorted(missing))} for selection {k}")
    return values


def worst(errors):
    """Selection and error of the largest error, the first of equals."""
    if not errors:
        raise ReadError("no selection has an error")
    k = max(sorted(errors), key=lambda selection: errors[selection])
    return k, errors[k]


def fail(message):
    print(f"site_accuracy: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    header = os.environ["SIGNOFF_HEADER"]
    (folder / "reference.sp").write_text(REFERENCE.format(corner=corner, header=header))
    deck = folder / "site_accuracy.sp"
    deck.write_text(DECK.format(corner=corner, header=header, netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                                selects=select_sources(), points=operating_points(), sweeps=reference_sweeps()))
    try:
        log = run(folder, deck.name, "site_accuracy.log")
        values = selection_values(log)
    except (SimulationError, ReadError) as error:
        fail(str(error))

    errors, thresholds = {}, {}
    for k in SELECTIONS:
        point = values[k]
        if not alive(point["vout"], point["v"]):
            fail(f"selection {k} not alive: vout = {point['vout']:.4f} V, v = {point['v']:.4f} V")
        try:
            gate, drain = read_sweep(folder / f"reference{k}.dat")
            threshold = tangent_threshold(gate, drain, point["vs"])
        except SweepError as error:
            fail(f"selection {k}: {error}")
        errors[k] = 100 * abs(point["vout"] - threshold) / threshold
        thresholds[k] = threshold

    selection, error_pct = worst(errors)
    print(f"error_pct = {error_pct:.4f}")
    print(f"worst_selection = {selection}")
    for k in SELECTIONS:
        print(f"selection{k}_error_pct = {errors[k]:.4f}")
        print(f"selection{k}_vout_v = {values[k]['vout']:.6f}")
        print(f"selection{k}_vt_ref_v = {thresholds[k]:.6f}")


if __name__ == "__main__":
    main()
