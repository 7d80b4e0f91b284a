import os
import re
import sys
from pathlib import Path

from hoats.ngspice import SimulationError, alive, run
from hoats.reference import SweepError, read_sweep, tangent_threshold

ROOT = Path(__file__).resolve().parent.parent
MACRO = re.compile(r"^\.subckt\s+hoats\s", re.I | re.M)

# The reference is swept after the circuit's own values are read. Its mismatch is switched off
# with MC_MM_SWITCH, which makes every device nominal, so nothing of the channel is read after it.
DECK = """* accuracy at {corner}
.include {header}
.include {netlist}
{channel}.include {root}/benches/adc_input.spice

* SUPPLY, CLOCK AND ENABLE
vsupply supply 0 {{vdd}}
rsupply supply vdd 10
vclock clock_source 0 {{vdd}}
rclock clock_source clk 1k
vclockb clockb_source 0 0
rclockb clockb_source clkb 1k
venable enable_source 0 {{vdd}}
renable enable_source en 1k

* CHANNEL AND ADC LOAD
xdut vdd en vout 0 hoats
xadc vout clk clkb vdd 0 adc_input

* REFERENCE UNIT, BODY AT SOURCE
vrefd refd 0 1
vrefg refg 0 1
xref refd refg 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=12 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933

.control
op
let vs_op = v(xdut.vs)
echo "channel_vout = $&v(vout)"
echo "channel_vs = $&vs_op"
echo "channel_vo = $&v(xdut.vo)"
echo "channel_v = $&v(xdut.v)"
alterparam mc_mm_switch = 0
reset
alter vrefd $&vs_op
* Under signoff's HSPICE compatibility mode the live buffer sends every point of this sweep into gmin
* stepping, so the channel's supply is turned off once its values are read.
alter vsupply 0
dc vrefg 0.3 1.8 1m
let drain = -i(vrefd)
wrdata reference.dat drain
.endc
.end
"""


def fail(message):
    print(f"accuracy: {message}", file=sys.stderr)
    sys.exit(1)


def channel_values(log):
    values = dict(re.findall(r"^channel_(\w+) = (\S+)\s*$", log, re.M))
    missing = {"vout", "vs", "vo", "v"} - values.keys()
    if missing:
        fail(f"ngspice printed no {', '.join(sorted(missing))}")
    try:
        return {name: float(text) for name, text in values.items()}
    except ValueError:
        fail(f"garbled operating point: {values}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / "accuracy.sp"
    netlist = os.environ["SIGNOFF_NETLIST"]

    # The macro's configuration hands over the whole channel, extracted as one cell
    channel = "" if MACRO.search(Path(netlist).read_text()) else f".include {ROOT}/spice/hoats.spice\n"
    deck.write_text(DECK.format(corner=os.environ.get("SIGNOFF_CORNER", "?"), header=os.environ["SIGNOFF_HEADER"],
                                netlist=netlist, channel=channel, root=ROOT))
    try:
        log = run(folder, deck.name, "accuracy.log")
    except SimulationError as error:
        fail(str(error))

    channel = channel_values(log)
    if not alive(channel["vout"], channel["v"]):
        fail(f"core not alive: vout = {channel['vout']:.4f} V, v = {channel['v']:.4f} V")

    try:
        gate, drain = read_sweep(folder / "reference.dat")
        threshold = tangent_threshold(gate, drain, channel["vs"])
    except SweepError as error:
        fail(str(error))

    error_pct = 100 * abs(channel["vout"] - threshold) / threshold
    print(f"error_pct = {error_pct:.4f}")
    print(f"vout_v = {channel['vout']:.6f}")
    print(f"vt_ref_v = {threshold:.6f}")
    print(f"overdrive_mv = {1000 * (channel['vs'] - channel['vo']):.2f}")
    print(f"offset_mv = {1000 * (channel['vout'] - channel['vo']):.3f}")


if __name__ == "__main__":
    main()
