import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from hoats import model
from hoats.model import Channel, Feedback, ModelError, Transfer
from hoats.ngspice import SimulationError, alive, run

ROOT = Path(__file__).resolve().parent.parent
CURVE = ROOT / "hoats" / "nominal_curve.csv"
GRIDS = {
    "coarse": (-40, -15, 10, 27, 50, 75, 100, 125),
    "fine": tuple(sorted(set(range(-40, 126, 5)) | {27})),
}
STEP = 0.002  # V, every sweep
SWEEP_HALF = 0.15  # V either side of the loop's own port voltage
LOOP_HALF = 0.05  # vs window of the loop solution
NOISE_BAND = ("1", "1g")
NOISE_TERMS = "noise_terms.txt"
TRIM_SPECTRUM = "trim_spectrum.dat"

# Noise terms by instance path, after the filter's resistors, which filter_units finds in the netlist
NOISE_GROUPS = (("buffer", r"^xdut\.xbuffer\."), ("core", r"^xdut\.(xcore|xstartup)\."), ("bench", r""))
TERM_KINDS = r"(?P<kind>1overf|thermal|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)"
DEVICE_TERMS = (re.compile(r"^onoise_total\.m\.(?P<path>.+)\.m\w+\." + TERM_KINDS + "$"),  # transistors
                re.compile(r"^onoise_total_r\.(?P<path>.+)_" + TERM_KINDS + "$"),  # kit resistors
                re.compile(r"^onoise_total_(?P<path>[^.]+)_" + TERM_KINDS + "$"))  # bench elements

# Instance paths of each cell in the channel deck and in the block decks
PLACES = {
    "hoats_extractor": ("xdut.xcore.xextractor", "xextractor"),
    "hoats_offset": ("xdut.xcore.xoffset", "xoffset"),
    "hoats_feedback": ("xdut.xcore.xfeedback", "xfeedback"),
    "hoats_startup": ("xdut.xstartup", "xstartup"),
    "hoats_buffer": ("xdut.xbuffer", "xbuffer"),
}

CHANNEL_DECK = """* model bench, whole channel at {corner}
.include {header}
.include {netlist}
.include {root}/spice/hoats.spice

* SUPPLY
vsupply supply 0 dc {{vdd}} ac 1
rsupply supply vdd 10

* CHANNEL
* The hold capacitor sits on vout with no switch between, because the kit gives a fully-on
* nfet_g5v0d10v5 negative thermal noise, which .noise would carry to vout.
xdut vdd vdd vout 0 hoats
xhold vout 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=2 m=2

.control
{control}
.endc
.end
"""

# Every block deck repeats the channel's instance order, so the seeded mismatch draws fall on the
# same devices as in the channel deck. The draws are compared after each deck is read.
# The buffer comes last in that order, so the sweep decks leave it out. With signoff's HSPICE
# compatibility mode, a unity-gain buffer held at its own operating point sends every point of an
# unrelated sweep into gmin stepping at some temperatures, which made a run take minutes.
BLOCK_DECK = """* model bench, {title}
.include {header}
.include {netlist}

* SUPPLY
vsupply supply 0 {{vdd}}
rsupply supply vdd 10

* BLOCKS IN THE CHANNEL'S ORDER
xextractor vdd e_v e_vs e_vo 0 hoats_extractor
xoffset vdd o_v o_vo o_vogen 0 hoats_offset
xfeedback vdd f_vogen f_v f_pbias 0 hoats_feedback
xstartup vdd vdd f_v o_vo f_vogen f_pbias 0 hoats_startup
{buffer}
* EXTRACTOR PORTS
{extractor}

* OFFSET GENERATOR AND FEEDBACK PORTS
vo_o o_vo 0 0.8
vv_o o_v 0 2
vogen_f f_vogen 0 1
vv_f f_v 0 2
.end
"""

BUFFER = """xbuffer vdd vdd b_pbias b_inp b_filtered b_filtered b_out b_out 0 hoats_buffer
xhold b_out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=2 m=2

* BUFFER PORTS
vinp_b b_inp 0 0.8
vpbias_b b_pbias 0 2.2
"""

# Q1 to Q4 one at a time, each forced port from its own source
BLOCK_DECKS = {
    "q1": ("Q1: vo follows v, so Q3 is off, and vs is held", "vv e_v 0 1.8\nevo e_vo 0 e_v 0 1\nvvs e_vs 0 1"),
    "q2": ("Q2: v follows vs, so Q1 is off, and vo is held", "vvs e_vs 0 1\nev e_v 0 e_vs 0 1\nvvo e_vo 0 0.8"),
    "q3": ("Q3: vs follows v, so Q1 is off, and vo is held", "vv e_v 0 1.8\nevs e_vs 0 e_v 0 1\nvvo e_vo 0 0.8"),
    "q4": ("Q4: v and vo held together, so Q1 and Q3 are off, and vs swept",
           "vvs e_vs 0 1\nvv e_v 0 0.8\nvvo e_vo 0 0.8"),
    "buffer": ("buffer alone, extractor held", "vv e_v 0 2\nvvs e_vs 0 1\nvvo e_vo 0 0.8"),
}


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


# DECKS

def devices(netlist):
    """Transistors of the channel's cells, as (cell, instance, model) in netlist order."""
    found = []
    cell = None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words[0].lower() == ".ends":
            cell = None
        elif cell in PLACES and words[0][0] in "xX" and len(words) > 5 \
                and re.fullmatch(r"sky130_fd_pr__[np]fet_g5v0d10v5", words[5], re.I):
            found.append((cell, words[0].lower(), words[5].lower()))
    missing = set(PLACES) - {cell for cell, _, _ in found}
    if missing:
        fail(f"{netlist} has no transistors in {', '.join(sorted(missing))}")
    return found


def draw_lines(found, column):
    return [f"print @m.{PLACES[cell][column]}.{name}.m{model_name}[delvto]" for cell, name, model_name in found]


def in_deck(found, deck):
    return [device for device in found if deck == "buffer" or device[0] != "hoats_buffer"]


def sweep_around(source, level):
    return [f"let low = {level} - {SWEEP_HALF}", f"let high = {level} + {SWEEP_HALF}",
            f"dc {source} $&low $&high {STEP}"]


def steps(deck, index):
    """Control lines of one block deck at one temperature."""
    loop = {node: f"$loop_{node}_{index}" for node in ("v", "vs", "vo", "vogen", "pbias")}
    if deck == "q1":
        return [f"alter vvs {loop['vs']}", *sweep_around("vv", loop["v"]),
                "let vgs = v(e_v) - v(e_vs)", "let drain = -i(vv)", f"wrdata q1_{index}.dat vgs drain"]
    if deck == "q2":
        return [f"alter vvo {loop['vo']}", *sweep_around("vvs", loop["vs"]),
                "let vgs = v(e_vs)", "let drain = -i(vvs)", f"wrdata q2_{index}.dat vgs drain"]
    if deck == "q3":
        return [f"alter vvo {loop['vo']}", *sweep_around("vv", loop["v"]),
                "let vgs = v(e_v) - v(e_vo)", "let drain = -i(vv)", f"wrdata q3_{index}.dat vgs drain"]
    if deck == "q4":
        return ["* drain at the loop's vo, then at its v for the print of the difference",
                f"alter vv {loop['vo']}", f"alter vvo {loop['vo']}", *sweep_around("vvs", loop["vs"]),
                "let vgs = v(e_vs)", "let drain = -i(vvo)", f"wrdata q4_{index}.dat vgs drain",
                f"alter vv {loop['v']}", f"alter vvo {loop['v']}", *sweep_around("vvs", loop["vs"]),
                "let vgs = v(e_vs)", "let drain = -i(vvo)", f"wrdata q4_drain_at_v_{index}.dat vgs drain",
                "* offset generator, Q12's gate at the loop's v",
                f"alter vv_o {loop['v']}", *sweep_around("vo_o", loop["vo"]),
                "let vo = v(o_vo)", "let vogen = v(o_vogen)", f"wrdata offset_{index}.dat vo vogen",
                "* feedback with the start-up on its nodes",
                f"alter vv_f {loop['v']}", *sweep_around("vogen_f", loop["vogen"]),
                "let vogen = v(f_vogen)", "let returned = i(vv_f)", f"wrdata feedback_{index}.dat vogen returned",
                f"alter vogen_f {loop['vogen']}", *sweep_around("vv_f", loop["v"]),
                "let v = v(f_v)", "let returned = i(vv_f)", f"wrdata feedback_v_{index}.dat v returned"]
    return [f"alter vv {loop['v']}", f"alter vvs {loop['vs']}", f"alter vvo {loop['vo']}",
            f"alter vo_o {loop['vo']}", f"alter vv_o {loop['v']}",
            f"alter vogen_f {loop['vogen']}", f"alter vv_f {loop['v']}",
            f"alter vinp_b {loop['vo']}", f"alter vpbias_b {loop['pbias']}",
            "op", f'echo "buffer {index} $&v(b_out)"']


def control(temps, found, corner_c):
    lines = ["set num_threads=1", "set wr_singlescale", "", "* CHANNEL AND ITS NOISE"]
    for index, temp_c in enumerate(temps):
        lines += [f"option temp={temp_c}", "op"]
        for node in ("v", "vs", "vo", "vogen", "pbias"):
            lines += [f"let level = v(xdut.{node})", f"set loop_{node}_{index} = $&level"]
        lines += [f'echo "channel {index} $&v(vout) $loop_v_{index} $loop_vs_{index} $loop_vo_{index}'
                  f' $loop_vogen_{index} $loop_pbias_{index}"']
        if temp_c == corner_c:
            lines += ["* every device's share at the corner's own temperature",
                      f"noise v(vout) vsupply dec 10 {NOISE_BAND[0]} {NOISE_BAND[1]} 1",
                      f"print all > {NOISE_TERMS}"]
        else:
            lines += [f"noise v(vout) vsupply dec 10 {NOISE_BAND[0]} {NOISE_BAND[1]}"]
        lines += [f'echo "noise {index} $&onoise_total"']
        if temp_c == model.TRIM_C:
            lines += ["setplot previous", f"wrdata {TRIM_SPECTRUM} onoise_spectrum"]
    lines += ["", "* MISMATCH DRAWS", 'echo "draws channel"'] + draw_lines(found, 0)

    for deck, (title, _) in BLOCK_DECKS.items():
        lines += ["", f"* {title.split(':')[0].upper()}", f"source {deck}.sp", f'echo "draws {deck}"']
        lines += draw_lines(in_deck(found, deck), 1)
        for index, temp_c in enumerate(temps):
            lines += [f"option temp={temp_c}", *steps(deck, index)]
    return "\n".join(lines)


def write_decks(folder, temps, header, netlist, corner, corner_c):
    found = devices(netlist)
    (folder / "channel.sp").write_text(CHANNEL_DECK.format(corner=corner, header=header, netlist=netlist, root=ROOT,
                                                           control=control(temps, found, corner_c)))
    for deck, (title, ports) in BLOCK_DECKS.items():
        (folder / f"{deck}.sp").write_text(BLOCK_DECK.format(title=title, header=header, netlist=netlist,
                                                             extractor=ports, buffer=BUFFER if deck == "buffer" else ""))
    return found


# RESULTS OF THE RUN

def parse_log(log, temps, found):
    channel = {}
    for index, *values in re.findall(r"^channel (\d+) (.+)$", log, re.M):
        channel[int(index)] = _numbers(values[0].split(), 6, "channel")
    noise = {int(index): float(value) for index, value in re.findall(r"^noise (\d+) (\S+)\s*$", log, re.M)}
    buffer = {int(index): float(value) for index, value in re.findall(r"^buffer (\d+) (\S+)\s*$", log, re.M)}
    for name, table in (("channel", channel), ("noise", noise), ("buffer", buffer)):
        if sorted(table) != list(range(len(temps))):
            fail(f"ngspice printed {name} values for {len(table)} of {len(temps)} temperatures")

    # the same mismatch draw on every device in every deck
    draws = {}
    for section in re.split(r"^draws ", log, flags=re.M)[1:]:
        deck = section.split()[0]
        draws[deck] = re.findall(r"^@m\.\S+?\.(x[^.\s]+)\.m\S+\[delvto\] = (\S+)", section, re.M)
    expected = ["channel", *BLOCK_DECKS]
    if sorted(draws) != sorted(expected):
        fail(f"mismatch draws printed for {sorted(draws)}, expected {expected}")
    for deck in BLOCK_DECKS:
        kept = [draw for device, draw in zip(found, draws["channel"]) if device in in_deck(found, deck)]
        if len(draws["channel"]) != len(found) or draws[deck] != kept:
            fail(f"the devices of deck {deck} did not get the channel's mismatch draws")
    return channel, noise, buffer


def _numbers(fields, count, name):
    try:
        values = [float(field) for field in fields]
    except ValueError:
        fail(f"garbled {name} line: {' '.join(fields)}")
    if len(values) != count:
        fail(f"{name} line has {len(values)} values, expected {count}")
    return values


def sweep(folder, name):
    _, x, y = model.read_columns(folder / name, 3)
    return x, y


def characterise(folder, index, temp_c, loop, bounds):
    """Channel of the model at one temperature from the block sweeps; fit parameters that ended on a bound
    are added to bounds."""
    v, vs, vo = loop[:3]
    fits = {}
    residual = 0.0
    for deck, at_vgs in (("q1", v - vs), ("q2", vs), ("q3", v - vo), ("q4", vs)):
        device, error, on_bound = model.fit_device(*sweep(folder, f"{deck}_{index}.dat"), temp_c, at_vgs)
        fits[deck] = device
        residual = max(residual, error)
        for name in on_bound:
            print(f"model: {deck} fit at {temp_c} C ends with {name} on its bound", file=sys.stderr)
            bounds.append((deck, temp_c, name))
    offset = Transfer.from_sweep(*sweep(folder, f"offset_{index}.dat"), "offset generator")
    returned = Transfer.from_sweep(*sweep(folder, f"feedback_{index}.dat"), "feedback")
    levels, currents = sweep(folder, f"feedback_v_{index}.dat")
    conductance = np.polyfit(levels, currents, 1)[0]
    return fits, offset, Feedback(returned, v, conductance), residual


def noise_terms(folder, total, filter_paths):
    """Output noise at the corner's temperature by group of devices, thermal and flicker apart, in V rms.
    The terms must add up to ngspice's own total."""
    path = folder / NOISE_TERMS
    try:
        text = path.read_text()
    except OSError:
        fail(f"ngspice wrote no {path}")
    squares = {name: 0.0 for name in ("filter", *dict(NOISE_GROUPS), "flicker")}
    for name, value in re.findall(r"^(onoise_total\S+) = (\S+)\s*$", text, re.M):
        term = None
        for pattern in DEVICE_TERMS:
            term = pattern.match(name)
            if term:
                break
        if not term:
            continue  # a device's own total
        try:
            share = float(value) ** 2
        except ValueError:
            fail(f"garbled noise term {name} = {value}")
        if math.isnan(share):
            # the kit's negative thermal noise of a fully-on switch, whose root ngspice prints as nan; the
            # terms must still add up to the total without it
            print(f"model: noise term {name} is nan and left out", file=sys.stderr)
            continue
        if term["kind"] == "1overf":
            squares["flicker"] += share
        else:
            if any(term["path"].startswith(f"{unit}.") for unit in filter_paths):
                group = "filter"
            else:
                group = next(group for group, where in NOISE_GROUPS if re.search(where, term["path"]))
            squares[group] += share
    found = sum(squares.values())
    if not abs(found - total ** 2) <= 0.01 * total ** 2:
        fail(f"noise terms add up to {1e6 * found ** 0.5:.2f} uV, ngspice's total is {1e6 * total:.2f} uV")
    return {name: value ** 0.5 for name, value in squares.items()}


def drain_effect_pct(folder, index, vs):
    """Q4 current with its drain at the loop's v against at its vo, at the loop's vs."""
    at_vo = np.interp(vs, *sweep(folder, f"q4_{index}.dat"))
    at_v = np.interp(vs, *sweep(folder, f"q4_drain_at_v_{index}.dat"))
    return 100 * (at_v / at_vo - 1)


def filter_units(netlist):
    """Instance paths of the input filter's resistors in the channel deck. An extracted buffer numbers its
    devices, so the chain is traced from the inp port to the filtered port through nets that only two
    resistors share."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    body = re.search(r"^\.subckt\s+hoats_buffer\s+(.*?)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        fail(f"{netlist} has no hoats_buffer")
    ports = body.group(1).split()
    if "inp" not in ports or "filtered" not in ports:
        fail(f"hoats_buffer in {netlist} has no inp and filtered ports")
    resistors, uses = {}, {}
    for line in body.group(2).splitlines():
        words = line.split()
        model_at = next((index for index, word in enumerate(words) if word.lower().startswith("sky130_")), None)
        if not words or words[0][0] not in "xX" or model_at is None:
            continue
        for node in words[1:model_at]:
            uses[node] = uses.get(node, 0) + 1
        if "res_high_po" in words[model_at].lower():
            resistors[words[0].lower()] = words[1:3]
    chain, net = [], "inp"
    while net != "filtered":
        steps = [name for name, ends in resistors.items() if net in ends and name not in chain]
        if len(steps) != 1 or (chain and uses.get(net) != 2):
            fail(f"hoats_buffer's input filter is not one series chain at net {net}")
        chain.append(steps[0])
        first, second = resistors[steps[0]]
        net = second if first == net else first
    return {f"{PLACES['hoats_buffer'][0]}.{name}" for name in chain}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--grid", choices=sorted(GRIDS), default="coarse")
    arguments = parser.parse_args()
    try:
        corner_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        fail("SIGNOFF_TEMP is not set to a temperature")
    temps = tuple(sorted(set(GRIDS[arguments.grid]) | {corner_c}))

    folder = Path(os.environ["SIGNOFF_DIR"])
    found = write_decks(folder, temps, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                        os.environ.get("SIGNOFF_CORNER", "?"), corner_c)
    try:
        log = run(folder, "channel.sp", "model.log", timeout=1800)
    except SimulationError as error:
        fail(str(error))
    channel, noise, buffer = parse_log(log, temps, found)

    try:
        curve = model.read_curve(CURVE)
        rows = []
        bounds = []
        for index, temp_c in enumerate(temps):
            vout, *loop = channel[index]
            v, vs, vo = loop[:3]
            if not alive(vout, v):
                fail(f"core not alive at {temp_c} C: vout = {vout:.4f} V, v = {v:.4f} V")
            fits, offset, feedback, residual = characterise(folder, index, temp_c, loop, bounds)
            blocks = Channel(fits["q1"], fits["q2"], fits["q3"], fits["q4"], offset, feedback, buffer[index] - vo)
            point = model.solve_loop(blocks, vs - LOOP_HALF, vs + LOOP_HALF)
            rows.append(dict(temp_c=temp_c, vout=vout, model=point.vout, vo=point.vo, fits=fits,
                             buffer_offset=blocks.buffer_offset, residual=residual,
                             noise=model.sampled_noise(noise[index], temp_c),
                             drain_effect=drain_effect_pct(folder, index, vs)))

        temp_c = np.array([row["temp_c"] for row in rows], dtype=float)
        vout_model = np.array([row["model"] for row in rows])
        vout_channel = np.array([row["vout"] for row in rows])
        errors = model.temperature_errors(temp_c, vout_model, curve)
        trim_noise = model.trim_noise(*model.read_columns(folder / TRIM_SPECTRUM, 2))
        noise_k = model.noise_kelvin(np.array([row["noise"] for row in rows]), trim_noise, curve, temp_c)
    except ModelError as error:
        fail(str(error))
    terms = noise_terms(folder, noise[temps.index(corner_c)], filter_units(os.environ["SIGNOFF_NETLIST"]))

    # TABLE OF THE RUN
    names = ["temp_c", "vout_channel_v", "vout_model_v", "vo_model_v", "buffer_offset_mv", "error_c",
             "noise_uv", "noise_3sigma_k"] + [f"{deck}_{item}" for deck in ("q1", "q2", "q3", "q4")
                                              for item in ("vt0_v", "beta_ua_v2", "n")]
    with (folder / "model.csv").open("w") as table:
        table.write(",".join(names) + "\n")
        for row, error, kelvin in zip(rows, errors, noise_k):
            values = [row["temp_c"], row["vout"], row["model"], row["vo"], 1e3 * row["buffer_offset"], error,
                      1e6 * row["noise"], kelvin]
            for deck in ("q1", "q2", "q3", "q4"):
                device = row["fits"][deck]
                values += [device.vt0, 1e6 * device.beta, device.n]
            table.write(",".join(f"{value:.8g}" for value in values) + "\n")

    combined = np.abs(errors) + noise_k
    slope = (vout_model[-1] - vout_model[0]) / (temp_c[-1] - temp_c[0])
    hottest = int(np.argmax(temp_c))
    print(f"temp_error_c = {combined.max():.4f}")
    print(f"trim_error_c = {model.worst(errors):.4f}")
    print(f"noise_3sigma_c = {noise_k.max():.4f}")
    print(f"noise_uv = {1e6 * max(row['noise'] for row in rows):.2f}")
    print(f"trim_noise_uv = {1e6 * trim_noise:.2f}")
    for name in ("core", "buffer", "filter", "flicker"):
        print(f"noise_{name}_uv = {1e6 * terms[name]:.2f}")
    print(f"noise_hold_uv = {1e6 * model.hold_noise(corner_c):.2f}")
    print(f"match_mv = {1e3 * np.abs(vout_model - vout_channel).max():.4f}")
    print(f"model_slope_mv_k = {1e3 * slope:.4f}")
    print(f"fit_residual_mv = {1e3 * max(row['residual'] for row in rows):.4f}")
    print(f"q4_drain_at_v_pct = {rows[hottest]['drain_effect']:.3f}")
    print(f"bound_fits = {len(bounds)}")


if __name__ == "__main__":
    main()
