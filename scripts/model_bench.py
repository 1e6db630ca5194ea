"""Fit the Rakline model from block simulations, then run it against the transistors."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402
import measure  # noqa: E402
import step_edges  # noqa: E402
import waveforms  # noqa: E402

TOP = "schematic/rakline.spice"
OSDI = "build/model/rakline.osdi"
FULL_STEP = "bench/full_step.inc"
BAND = 5e-3
LOAD = 600e-12

# 20 mV steps at mid-scale, the first three lines of the small bench
SMALL_LOADS = {"30p": 30e-12, "1n": 1e-9}

# signoff runs ngspice in its HSPICE compatibility mode, in which every point of a DC sweep
# starts again from gmin stepping here, so the sweeps are slow transient ramps instead.
SWEEP = 200e-6

# comparator outputs held where both of their devices and the stages are on, and again
# where the gate line sits while the output slews
HOLD = 1.2
EDGE_HOLD = 0.8

# The fast ramp of the rails deck, about as fast as GP and GN move in a step
RAMP = 1e-6

# output levels from the rail, besides mid-scale, at which the stages are fitted, because
# the loop stage slews with OUT1 a few tenths of a volt from the rail
DRAIN_LEVELS = (0.3, 0.1)

# gate drives from the rail at which the stages' outputs are swept, the range that the gate
# lines cover while the output turns round
GATE_LEVELS = (1.0, 1.25, 1.5, 2.0, 2.5)

# IN from the rail, and OUT1 beyond IN, while the output slews into the last part of an edge
FLOOR_IN = 0.15
FLOOR_SPLIT = 0.2

# how far each comparator's returning node is swept either side of rest
TURN_SPAN = 0.4

# internal nodes kept from both full steps, to compare where each edge stops
INTERNAL = ("out1", "gp", "gn", "vgp", "vgn")

# fitted figures of every device, in the order of fit.mos
PREFIXES = ("k", "vt", "s", "theta", "clm", "vsat", "eta", "knee")


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"model: {', '.join(missing)} not set; run it through signoff")
    return {name: os.environ[name] for name in names}


def run_deck(folder, name, text):
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise SystemExit(f"model: {name} failed (exit {result.returncode}), see {log}")
    return text


def run_decks(folder, decks):
    """Independent decks in parallel, one ngspice thread each."""
    with ThreadPoolExecutor(len(decks)) as pool:
        logs = list(pool.map(lambda item: run_deck(folder, *item), decks.items()))
    return dict(zip(decks, logs))


def printed(log, names):
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if not match:
            raise SystemExit(f"model: {name} was not printed")
        values[name] = float(match.group(1))
    return values


def wire_loads(suffix, nodes):
    """The top cell's wire capacitors, renamed for one copy of the blocks."""
    lines = []
    with open(TOP) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 4 and fields[0].lower().startswith("c"):
                ends = [nodes.get(node, node.lower() + suffix) for node in fields[1:3]]
                lines.append(f"{fields[0]}{suffix} {ends[0]} {ends[1]} {fields[3]}")
    if not lines:
        raise SystemExit(f"model: no wire capacitors in {TOP}")
    return "\n".join(lines)


def front_end(s, vdd, inp, inn, gp, gn):
    """Bias, input stage and clamps of one copy, with the clamps' gate-line ends held off."""
    return f"""vdd{s} vdd{s} 0 {vdd}
ib{s} vdd{s} ib{s} 1u
xb{s} vdd{s} 0 ib{s} ib{s} vbnc{s} vbp{s} vbpc{s} vfn{s} vfp{s} vrn{s} vrp{s} bias
xi{s} vdd{s} 0 {inp} {inn} ib{s} vbnc{s} vbp{s} vbpc{s} vfn{s} vfp{s} vrn{s} vrp{s} {gp} {gn} input_stage
xcl{s} vdd{s} 0 ib{s} vfn{s} vfp{s} {gp} {gn} vgnx{s} vgpx{s} clamp
vgnx{s} vgnx{s} 0 0
vgpx{s} vgpx{s} 0 {vdd}
"""


def every_block(s, vdd):
    """Every block of the buffer, with IN, OUT1, OUT, GP, GN, VGP and VGN left to the deck."""
    return f"""vdd{s} vdd{s} 0 {vdd}
ib{s} vdd{s} ib{s} 1u
xb{s} vdd{s} 0 ib{s} ib{s} vbnc{s} vbp{s} vbpc{s} vfn{s} vfp{s} vrn{s} vrp{s} bias
xi{s} vdd{s} 0 in{s} o1{s} ib{s} vbnc{s} vbp{s} vbpc{s} vfn{s} vfp{s} vrn{s} vrp{s} gp{s} gn{s} input_stage
xpl{s} vdd{s} 0 gp{s} gn{s} vgn{s} cmp_pull
xps{s} vdd{s} 0 gp{s} gn{s} vgp{s} cmp_push
xcl{s} vdd{s} 0 ib{s} vfn{s} vfp{s} gp{s} gn{s} vgn{s} vgp{s} clamp
xlp{s} vdd{s} 0 vgp{s} vgn{s} o1{s} stage_loop
xdr{s} vdd{s} 0 vgp{s} vgn{s} o{s} stage_drive
xrc{s} o1{s} o{s} 0 rcomp
{wire_loads(s, {"VSS": "0", "IN": "in" + s, "OUT1": "o1" + s, "OUT": "o" + s})}
"""


def preamble(title, env):
    return f"""* Rakline {title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
"""


def sweep_control(name, vectors):
    return f"""
.control
set wr_singlescale
set wr_vecnames
tran {SWEEP / 2000} {SWEEP}
{vectors}
wrdata {name}.txt {' '.join(line.split()[1] for line in vectors.splitlines())}
.endc
.end
"""


def rest_deck(env, vdd):
    mid = vdd / 2
    return f"""{preamble("model fit, rest levels and supply current", env)}
* the buffer's blocks with IN, OUT1 and OUT held at mid-scale
{every_block('r', vdd)}
vinr inr 0 {mid}
vo1r o1r 0 {mid}
vor or 0 {mid}

.control
tran 10n 4u
meas tran supply avg i(vddr) from=3u to=4u
meas tran gp_rest find v(gpr) at=4u
meas tran gn_rest find v(gnr) at=4u
meas tran ibias_v find v(ibr) at=4u
let iq = -supply
print iq gp_rest gn_rest ibias_v
.endc
.end
"""


def pairs_deck(env, vdd, rest):
    copies = ""
    for name, level in {"l": 0.15, "m": vdd / 2, "h": vdd - 0.15}.items():
        s = "p" + name
        copies += front_end(s, vdd, f"in{s}", "inn", f"gp{s}", f"gn{s}") + f"""vin{s} in{s} 0 {level}
vgp{s} gp{s} 0 {rest['gp_rest']}
vgn{s} gn{s} 0 {rest['gn_rest']}

"""
    return preamble("model fit, input pairs with GP and GN held at rest", env) + f"""
* IN at the bottom, middle and top of the range, OUT1 swept over the whole range
vinn inn 0 pwl(0 0.05 {SWEEP} {vdd - 0.05})
{copies}""" + sweep_control("pairs", """let inn = v(inn)
let gp_low = i(vgppl)
let gn_low = i(vgnpl)
let gp_mid = i(vgppm)
let gn_mid = i(vgnpm)
let gp_high = i(vgpph)
let gn_high = i(vgnph)""")


def floors_deck(env, vdd):
    """The front end alone with IN and OUT1 held as in the last part of each edge of the full
    step, and GP and GN left to settle near a rail."""
    copies = ""
    for s, inp, inn in (("f", FLOOR_IN, FLOOR_IN + FLOOR_SPLIT), ("r", vdd - FLOOR_IN, vdd - FLOOR_IN - FLOOR_SPLIT)):
        copies += front_end(s, vdd, f"in{s}", f"o1{s}", f"gp{s}", f"gn{s}") + f"""vin{s} in{s} 0 {inp}
vo1{s} o1{s} 0 {inn}

"""
    return preamble("model fit, GP and GN near the rails while the output slews", env) + copies + """
.control
tran 10n 5u
meas tran gp_fall find v(gpf) at=5u
meas tran gn_fall find v(gnf) at=5u
meas tran gp_rise find v(gpr) at=5u
meas tran gn_rise find v(gnr) at=5u
print gp_fall gn_fall gp_rise gn_rise
.endc
.end
"""


def floating_deck(env, vdd, rest):
    mid = vdd / 2
    return preamble("model fit, floating control and cascodes, pairs balanced", env) + f"""
* GP swept with GN at rest
{front_end('p', vdd, 'mid', 'mid', 'gpp', 'gnp')}vgpp gpp 0 pwl(0 0 {SWEEP} {vdd})
vgnp gnp 0 {rest['gn_rest']}

* GN swept with GP at rest
{front_end('n', vdd, 'mid', 'mid', 'gpn', 'gnn')}vgpn gpn 0 {rest['gp_rest']}
vgnn gnn 0 pwl(0 0 {SWEEP} {vdd})

* GP and GN swept together, as they move once a step has driven them to one rail
{front_end('t', vdd, 'mid', 'mid', 'gpt', 'gpt')}vgpt gpt 0 pwl(0 0 {SWEEP} {vdd})

vmid mid 0 {mid}
""" + sweep_control("floating", """let swept = v(gpp)
let gp_gp = i(vgpp)
let gn_gp = i(vgnp)
let gp_gn = i(vgpn)
let gn_gn = i(vgnn)
let together = i(vgpt)""")


def comparators_deck(env, vdd):
    """Each device with its output held at two levels and the other device off, then the diodes."""
    copies = ""
    for s, hold in (("", HOLD), ("e", vdd - EDGE_HOLD)):
        copies += f"""xpushp{s} vdd 0 swept 0 vgpp{s} cmp_push
vgpp{s} vgpp{s} 0 {vdd - hold}
xpushn{s} vdd 0 vdd swept vgpn{s} cmp_push
vgpn{s} vgpn{s} 0 {vdd - hold}
xpullp{s} vdd 0 swept 0 vgnp{s} cmp_pull
vgnp{s} vgnp{s} 0 {hold}
xpulln{s} vdd 0 vdd swept vgnn{s} cmp_pull
vgnn{s} vgnn{s} 0 {hold}
"""
    return preamble("model fit, comparator devices and diodes", env) + f"""
vdd vdd 0 {vdd}
vsweep swept 0 pwl(0 0 {SWEEP} {vdd})
{copies}
* diodes, outputs swept with both devices off
xpushd vdd 0 vdd 0 vgpd cmp_push
vgpd vgpd 0 pwl(0 {vdd} {SWEEP} 0)
xpulld vdd 0 vdd 0 vgnd cmp_pull
vgnd vgnd 0 pwl(0 0 {SWEEP} {vdd})
""" + sweep_control("comparators", """let swept = v(swept)
let push_p = i(vgpp)
let push_n = i(vgpn)
let pull_p = i(vgnp)
let pull_n = i(vgnn)
let push_p_edge = i(vgppe)
let push_n_edge = i(vgpne)
let pull_p_edge = i(vgnpe)
let pull_n_edge = i(vgnne)
let push_d = i(vgpd)
let pull_d = i(vgnd)""")


def turn_off_deck(env, vdd, rest):
    """Each comparator with its output free, the returning node swept past rest and the
    other held at rest."""
    gp0, gn0 = rest["gp_rest"], rest["gn_rest"]
    return preamble("model fit, comparator turn-off edges", env) + f"""
vdd vdd 0 {vdd}
vgpr gpr 0 {gp0}
vgnr gnr 0 {gn0}
vgps gps 0 pwl(0 {gp0 - TURN_SPAN} {SWEEP} {gp0 + TURN_SPAN})
vgns gns 0 pwl(0 {gn0 + TURN_SPAN} {SWEEP} {gn0 - TURN_SPAN})
xpull vdd 0 gps gnr vgnt cmp_pull
xpush vdd 0 gpr gns vgpt cmp_push
""" + sweep_control("turn_off", """let gp_swept = v(gps)
let pull_line = v(vgnt)
let gn_swept = v(gns)
let push_line = v(vgpt)""")


def stages_deck(env, vdd):
    """Both stages with their outputs at mid-scale and at each of DRAIN_LEVELS from the rail,
    then with each gate held at GATE_LEVELS and the output swept."""
    copies = ""
    for number, level in enumerate([vdd / 2, *DRAIN_LEVELS]):
        high = vdd / 2 if number == 0 else vdd - level
        low = vdd / 2 if number == 0 else level
        s = str(number)
        copies += f"""xloopp{s} vdd 0 swept 0 o1p{s} stage_loop
xdrivep{s} vdd 0 swept 0 op{s} stage_drive
xloopn{s} vdd 0 vdd swept o1n{s} stage_loop
xdriven{s} vdd 0 vdd swept on{s} stage_drive
vo1p{s} o1p{s} 0 {high}
vop{s} op{s} 0 {high}
vo1n{s} o1n{s} 0 {low}
von{s} on{s} 0 {low}
"""
    vectors = "let swept = v(swept)"
    for number in range(len(DRAIN_LEVELS) + 1):
        for name, source in (("loop_p", "vo1p"), ("drive_p", "vop"), ("loop_n", "vo1n"), ("drive_n", "von")):
            vectors += f"\nlet {name}_{number} = i({source}{number})"
    for number, level in enumerate(gate_levels(vdd)):
        s = f"g{number}"
        copies += f"""vgp{s} gp{s} 0 {vdd - level}
vgn{s} gn{s} 0 {level}
xloopp{s} vdd 0 gp{s} 0 o1p{s} stage_loop
xdrivep{s} vdd 0 gp{s} 0 op{s} stage_drive
xloopn{s} vdd 0 vdd gn{s} o1n{s} stage_loop
xdriven{s} vdd 0 vdd gn{s} on{s} stage_drive
vo1p{s} o1p{s} swept 0
vop{s} op{s} swept 0
vo1n{s} o1n{s} swept 0
von{s} on{s} swept 0
"""
        for name, source in (("loop_p", "vo1p"), ("drive_p", "vop"), ("loop_n", "vo1n"), ("drive_n", "von")):
            vectors += f"\nlet {name}_{s} = i({source}{s})"
    return preamble("model fit, output stages", env) + f"""
vdd vdd 0 {vdd}
vsweep swept 0 pwl(0 0 {SWEEP} {vdd})
{copies}""" + sweep_control("stages", vectors)


def gate_levels(vdd):
    return [*GATE_LEVELS, vdd]


def nodes_deck(env, vdd, rest):
    """Every block attached and every node held, one node driven by AC in each copy, and IN
    and OUT1 together in the last."""
    mid = vdd / 2
    levels = {"gp": rest["gp_rest"], "gn": rest["gn_rest"], "vgp": vdd - HOLD, "vgn": HOLD, "o1": mid}
    copies = ""
    for driven in ("gp", "gn", "vgp", "vgn", "o1", "in", "cm"):
        s = driven
        copies += every_block(s, vdd) + f"vin{s} in{s} 0 dc {mid}{' ac 1' if driven in ('in', 'cm') else ''}\n"
        copies += f"vo{s} o{s} 0 {mid}\n"
        for node, level in levels.items():
            if driven in ("o1", "cm") and node in ("vgp", "vgn"):
                level = vdd if node == "vgp" else 0
            ac = node == driven or (driven == "cm" and node == "o1")
            copies += f"v{node}{s} {node}{s} 0 dc {level}{' ac 1' if ac else ''}\n"
        copies += "\n"
    return preamble("model fit, node capacitances", env) + copies + """
.control
set wr_singlescale
set wr_vecnames
ac dec 10 10k 10meg
let w = 2*pi*real(frequency)
let c_gp = -imag(i(vgpgp))/w
let c_gn = -imag(i(vgngn))/w
let c_vgp = -imag(i(vvgpvgp))/w
let c_vgn = -imag(i(vvgnvgn))/w
let c_out1 = -imag(i(vo1o1))/w
let c_in = -imag(i(vinin))/w
let m_push = imag(i(vgnvgp))/w
let m_pull = imag(i(vgpvgn))/w
let c_float = imag(i(vgngp))/w
let c_feedback = -imag(i(vgncm))/w
let g_out1 = -real(i(vo1o1))
wrdata nodes.txt c_gp c_gn c_vgp c_vgn c_out1 c_in m_push m_pull c_float c_feedback g_out1
.endc
.end
"""


def rails_deck(env, vdd):
    """GP and GN tied and ramped towards each rail, once in 1 us and once in 100 us."""
    mid = vdd / 2
    copies = ""
    for rail, start, stop, vgp, vgn in (("t", vdd - 1.2, vdd - 0.05, EDGE_HOLD, 0),
                                       ("b", 1.2, 0.05, vdd, vdd - EDGE_HOLD)):
        for speed, time in (("f", RAMP), ("s", 100 * RAMP)):
            s = rail + speed
            copies += every_block(s, vdd) + f"""vin{s} in{s} 0 {mid}
vo1{s} o1{s} 0 {mid}
vo{s} o{s} 0 {mid}
vgp{s} gp{s} 0 pwl(0 {start} {time} {stop})
vgn{s} gn{s} gp{s} 0
vvgp{s} vgp{s} 0 {vgp}
vvgn{s} vgn{s} 0 {vgn}

"""
    return preamble("model fit, GP and GN near the rails", env) + copies + f"""
.control
set wr_singlescale
set wr_vecnames
tran 2n {100 * RAMP} 0 20n
let top_fast_v = v(gptf)
let top_fast_i = i(vgptf)
let top_slow_v = v(gpts)
let top_slow_i = i(vgpts)
let bottom_fast_v = v(gpbf)
let bottom_fast_i = i(vgpbf)
let bottom_slow_v = v(gpbs)
let bottom_slow_i = i(vgpbs)
wrdata rails.txt top_fast_v top_fast_i top_slow_v top_slow_i bottom_fast_v bottom_fast_i bottom_slow_v bottom_slow_i
.endc
.end
"""


def read(folder, name, columns):
    return waveforms.read_wrdata(os.path.join(folder, name + ".txt"), ["time", *columns])


def thin(wave, count=250):
    step = max(1, len(wave["time"]) // count)
    return {name: values[::step] for name, values in wave.items()}


def fit_parameters(folder, vdd, rest, floors):
    gp0, gn0 = rest["gp_rest"], rest["gn_rest"]
    p = {"gp_rest": gp0, "gn_rest": gn0}
    edges = {}

    # input pairs, the measured currents are those into GP and GN
    pairs = thin(read(folder, "pairs", ["inn", "gp_low", "gn_low", "gp_mid", "gn_mid", "gp_high", "gn_high"]))
    inp = np.concatenate([np.full(len(pairs["inn"]), level) for level in (0.15, vdd / 2, vdd - 0.15)])
    inn = np.tile(pairs["inn"], 3)
    into_gp = np.concatenate([pairs[f"gp_{level}"] for level in ("low", "mid", "high")])
    into_gn = np.concatenate([pairs[f"gn_{level}"] for level in ("low", "mid", "high")])
    p.update(fit.pairs(vdd, inp, inn, into_gp, into_gn))

    # floating control, then the cascodes' headroom and the rest loads
    swept = read(folder, "floating", ["swept", "gp_gp", "gn_gp", "gp_gn", "gn_gn", "together"])
    level = swept["swept"]
    at_gp = np.argmin(np.abs(level - gp0))
    at_gn = np.argmin(np.abs(level - gn0))
    from_gp = swept["gn_gp"] - swept["gn_gp"][at_gp]
    from_gn = swept["gp_gn"][at_gn] - swept["gp_gn"]
    floating = fit.floating(vdd, gp0, gn0, level, from_gp, level, from_gn)
    rest_current = floating.pop("rest")
    p.update(floating)
    source = rest_current + 0.5 * p["tail_n"]
    p.update(fit.headroom(vdd, level, swept["gp_gp"] + swept["gn_gp"], -(swept["gp_gn"] + swept["gn_gn"]),
                          swept["together"], gp0, gn0, source))

    # fold and summing currents that balance GP and GN at rest
    def balance():
        p["fold_top"] = source / np.tanh((vdd - gp0) / p["v_top"])
        share = rest_current / p["clip"]
        p["fold_bottom"] = ((p["clip"] * (share + np.log(-np.expm1(-share))) + 0.5 * p["tail_n"])
                            / np.tanh(gn0 / p["v_bottom"]))

    del p["fold"]
    balance()

    # The headroom sweeps hold the pairs balanced, but while the output slews one pair is
    # driven hard and GP and GN sit lower near VSS and higher near VDD than those sweeps
    # give. Each cascode's headroom is set so that the front end leaves them where the
    # transistors do, because the comparators turn round only once GP and GN have climbed
    # back from there.
    for side, inp, inn, node, target in (
            ("v_bottom", FLOOR_IN, FLOOR_IN + FLOOR_SPLIT, 1, floors["gn_fall"]),
            ("v_top", vdd - FLOOR_IN, vdd - FLOOR_IN - FLOOR_SPLIT, 0, floors["gp_rise"])):
        fitted = p[side]

        def error(value):
            p[side] = value
            balance()
            return fit.floor(p, vdd, inp, inn)[node] - target

        low, high = np.log(0.01), np.log(1.0)
        # a wider headroom raises the floor near VSS and lowers it near VDD
        sign = 1 if side == "v_bottom" else -1
        if sign * error(np.exp(low)) > 0 or sign * error(np.exp(high)) < 0:
            raise ValueError(f"no {side} from 0.01 to 1 V puts the floor at {target:.3f} V")
        p[side] = float(np.exp(fit.bisect(lambda logged: sign * error(np.exp(logged)) < 0, low, high, 40)))
        balance()
        edges[f"floor_{side}_fitted_mv"] = fitted * 1e3
        edges[f"floor_{'gn_fall' if node else 'gp_rise'}_v"] = target

    # comparator devices with their outputs held, then the diodes
    columns = ["swept", "push_p", "push_n", "pull_p", "pull_n",
               "push_p_edge", "push_n_edge", "pull_p_edge", "pull_n_edge", "push_d", "pull_d"]
    comparators = thin(read(folder, "comparators", columns))
    x = comparators["swept"]
    devices = {}
    for hold, suffix in ((HOLD, ""), (vdd - EDGE_HOLD, "_edge")):
        c = {name: comparators[name + suffix] for name in ("push_p", "push_n", "pull_p", "pull_n")}
        parts = {
            "push_p": (vdd - x, vdd - hold - x, c["push_p"] - c["push_p"][-1]),
            "push_n": (x, x - (vdd - hold), c["push_n"][0] - c["push_n"]),
            "pull_p": (vdd - x, hold - x, c["pull_p"] - c["pull_p"][-1]),
            "pull_n": (x, x - hold, c["pull_n"][0] - c["pull_n"]),
        }
        for name, part in parts.items():
            devices[name] = [np.concatenate([a, b]) for a, b in zip(devices[name], part)] if name in devices else part
    for name, (drive, reverse, current) in devices.items():
        found = fit.mos(drive, reverse, current, 0.1e-6)
        p.update(zip([f"{prefix}_{name}" for prefix in PREFIXES], found))
    for name, drive, current in (("push_d", x, comparators["push_d"]),
                                 ("pull_d", x, -comparators["pull_d"])):
        found = fit.mos(drive, np.zeros_like(drive), current, 0.1e-6, True)
        p.update(zip([f"{prefix}_{name}" for prefix in PREFIXES + ("r",)], found))

    # output stages, at every drain level and every held gate together
    levels = [vdd / 2, *DRAIN_LEVELS]
    gates = gate_levels(vdd)
    names = ("loop_p", "drive_p", "loop_n", "drive_n")
    columns = (["swept"] + [f"{name}_{number}" for number in range(len(levels)) for name in names]
               + [f"{name}_g{number}" for number in range(len(gates)) for name in names])
    stages = thin(read(folder, "stages", columns))
    count = len(stages["swept"])
    x = stages["swept"]
    transfer = len(levels) * count
    x_all = np.concatenate([np.tile(x, len(levels)), np.tile(x, len(gates))])
    gate = np.concatenate([np.tile(x, len(levels)), np.repeat(gates, count)])
    high = np.concatenate([np.repeat([vdd / 2] + [vdd - level for level in DRAIN_LEVELS], count), x_all[transfer:]])
    low = high.copy()
    low[:transfer] = np.repeat([vdd / 2] + list(DRAIN_LEVELS), count)
    both = {name: np.concatenate([stages[f"{name}_{number}"] for number in range(len(levels))]
                                 + [stages[f"{name}_g{number}"] for number in range(len(gates))]) for name in names}
    # in the transfer sweeps x is the gate and the output is held, in the output sweeps the
    # gate drive is held and x is the output
    drive_p = np.where(np.arange(len(x_all)) < transfer, vdd - x_all, gate)
    drive_n = gate
    for name, drive, reverse, current, resistor in (
            ("drive_p", drive_p, high - (vdd - drive_p), both["drive_p"], False),
            ("drive_n", drive_n, drive_n - low, -both["drive_n"], False),
            ("loop_p", drive_p, high - (vdd - drive_p), both["loop_p"], True),
            ("loop_n", drive_n, drive_n - low, -both["loop_n"], True)):
        found = fit.mos(drive, reverse, current, 0.1e-6, resistor, 2e3)
        names = [f"{prefix}_{name}" for prefix in PREFIXES]
        names += [f"r_{name}"] if resistor else []
        p.update(zip(names, found))

    # Capacitances are read at 10 MHz, each node's own less what couples it to a node of the
    # model. The rest loads are long channels, whose far ends no longer load GP and GN at that
    # speed, and a step swings GP and GN within a few hundred nanoseconds.
    nodes = waveforms.read_wrdata(os.path.join(folder, "nodes.txt"),
                                  ["frequency", "c_gp", "c_gn", "c_vgp", "c_vgn", "c_out1", "c_in",
                                   "m_push", "m_pull", "c_float", "c_feedback", "g_out1"])
    at = {name: float(np.interp(1e7, nodes["frequency"], nodes[name])) for name in nodes}
    p["c_float"] = at["c_float"]
    # IN moves with OUT1 in this copy, so the pairs' currents hold and what reaches GN is
    # Cf's current through the summing mirror, with the pairs' own coupling
    p["c_feedback"] = at["c_feedback"]
    p["c_miller_push"] = at["m_push"]
    p["c_miller_pull"] = at["m_pull"]
    p["c_gp"] = at["c_gp"] - at["m_pull"] - at["c_float"]
    p["c_gn"] = at["c_gn"] - at["m_push"] - at["c_float"]
    p["c_vgp"] = at["c_vgp"] - at["m_push"]
    p["c_vgn"] = at["c_vgn"] - at["m_pull"]
    p["c_out1"] = at["c_out1"]
    p["c_in"] = at["c_in"]
    p["r_comp"] = 1 / float(nodes["g_out1"][0])
    # near a rail a cascode leaves saturation and hands its fold node's capacitance to GP or GN
    rails = read(folder, "rails", ["top_fast_v", "top_fast_i", "top_slow_v", "top_slow_i",
                                   "bottom_fast_v", "bottom_fast_i", "bottom_slow_v", "bottom_slow_i"])
    held = at["c_gp"] + at["c_gn"] - 2 * at["c_float"]
    for rail, sign in (("top", 1), ("bottom", -1)):
        fast = rails["time"] <= RAMP
        voltage = rails[f"{rail}_fast_v"][fast]
        order = np.argsort(rails[f"{rail}_slow_v"])
        slow = np.interp(voltage, rails[f"{rail}_slow_v"][order], rails[f"{rail}_slow_i"][order])
        rate = (voltage[-1] - voltage[0]) / RAMP
        total = -(rails[f"{rail}_fast_i"][fast] - slow) / rate
        extra, edge, width = fit.rail_capacitance(voltage, total - held, sign)
        p[f"c_fold_{rail}"], p[f"edge_{rail}"], p[f"w_{rail}"] = extra, edge, width
    # Each comparator turns its stages off as GP or GN returns to rest. The device fits leave
    # that edge a few millivolts off, so the device on the returning node is moved to put the
    # gate line at the stages' threshold exactly where the transistors' line crosses it.
    turn = read(folder, "turn_off", ["gp_swept", "pull_line", "gn_swept", "push_line"])
    for name, swept, line, level in (("pull", "gp_swept", "pull_line", p["vt_drive_n"]),
                                     ("push", "gn_swept", "push_line", vdd - p["vt_drive_p"])):
        edge = crossing_of(turn[swept], turn[line], level)
        if name == "pull":
            gp, gn, held, low, high = edge, gn0, gn0, gp0 - TURN_SPAN, gp0 + TURN_SPAN
        else:
            gp, gn, held, low, high = gp0, edge, gp0, gn0 - TURN_SPAN, gn0 + TURN_SPAN
        before = fit.turn_off_edge(p, name, vdd, held, level, low, high)
        shift = fit.turn_off_shift(p, name, vdd, gp, gn, level)
        p["vt_pull_p" if name == "pull" else "vt_push_n"] += shift
        after = fit.turn_off_edge(p, name, vdd, held, level, low, high)
        edges[f"turn_off_{name}_v"] = edge
        edges[f"turn_off_{name}_shift_mv"] = shift * 1e3
        edges[f"turn_off_{name}_edge_before_mv"] = (before - edge) * 1e3
        edges[f"turn_off_{name}_edge_after_mv"] = (after - edge) * 1e3

    for name in ("c_gp", "c_gn", "c_vgp", "c_vgn", "c_out1", "c_in", "r_comp"):
        if p[name] <= 0:
            raise SystemExit(f"model: {name} came out as {p[name]:.3g}")

    # reference pin and supply, less the rest currents of the branches in the model
    p["r_ibias"] = rest["ibias_v"] / 1e-6
    branches = (rest_current
                + fit.device_current(p["k_push_n"], p["vt_push_n"], p["s_push_n"], gn0, gn0 - vdd,
                                     theta=p["theta_push_n"], clm=p["clm_push_n"], vsat=p["vsat_push_n"],
                                     eta=p["eta_push_n"], knee=p["knee_push_n"])
                + fit.device_current(p["k_pull_p"], p["vt_pull_p"], p["s_pull_p"], vdd - gp0, -gp0,
                                     theta=p["theta_pull_p"], clm=p["clm_pull_p"], vsat=p["vsat_pull_p"],
                                     eta=p["eta_pull_p"], knee=p["knee_pull_p"]))
    p["i_quiescent"] = rest["iq"] - 1e-6 - branches
    return p, edges


def crossing_of(swept, line, level):
    """The swept node's value where the gate line first crosses level."""
    above = line > level
    turns = np.nonzero(above[:-1] != above[1:])[0]
    if len(turns) == 0:
        raise ValueError(f"the gate line never crosses {level:.3f} V over the sweep")
    k = turns[0]
    return float(swept[k] + (level - line[k]) * (swept[k + 1] - swept[k]) / (line[k + 1] - line[k]))


def model_card(parameters):
    fields = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model rakline_model rakline ({fields})\n"


def step_deck(title, dut, load, stop, wave, nodes, osdi=False):
    return f"""* Rakline {title}
{dut}
vdd vdd 0 {{vdd}}
ibias vdd ib 1u
cl out 0 {load}
.include {os.path.abspath(FULL_STEP)}
.control
{f"pre_osdi {os.path.abspath(OSDI)}" if osdi else ""}
set wr_singlescale
set wr_vecnames
tran 2n {stop:.6g}
wrdata {wave}.txt v(in) v(out) {nodes}
.endc
.end
"""


def transistor_step(env, vdd, line):
    dut = (f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
           f".include {os.path.abspath(TOP)}\n.param vdd={vdd}\nxdut vdd 0 ib in out rakline")
    nodes = " ".join(f"v(xdut.{node})" for node in INTERNAL)
    return step_deck("full-swing step, transistors", dut, LOAD, 3 * line, "transistor_step", nodes)


def model_step(vdd, line):
    dut = f".include model.inc\n.param vdd={vdd}\nndut vdd 0 ib in out rakline_model"
    nodes = " ".join(f"v(ndut#{node.upper()})" for node in INTERNAL)
    return step_deck("full-swing step, model", dut, LOAD, 3 * line, "model_step", nodes, osdi=True)


def model_small(vdd, line, edge, name, load):
    low, high = vdd / 2 - 0.01, vdd / 2 + 0.01
    return f"""* Rakline 20 mV mid-scale steps into {name}, model
.include model.inc
vdd vdd 0 {vdd}
ibias vdd ib 1u
ndut vdd 0 ib in out rakline_model
cl out 0 {load}
vsrc src 0 pwl(0 {low} {line} {low} {line + edge} {high} {2 * line} {high} {2 * line + edge} {low})
rsrc src in 20k
.control
pre_osdi {os.path.abspath(OSDI)}
set wr_singlescale
set wr_vecnames
tran 1n {3 * line:.6g}
wrdata model_small_{name}.txt v(in) v(out)
.endc
.end
"""


def settling(folder, name, line):
    wave = waveforms.read_wrdata(os.path.join(folder, name + ".txt"), more=True)
    t, v = wave["time"], wave["v(out)"]
    rise = measure.settling_time(t, v, line, 2 * line - 2e-9, BAND)
    fall = measure.settling_time(t, v, 2 * line, 3 * line - 2e-9, BAND)
    return rise * 1e6, fall * 1e6


def edge_figures(folder, name, line):
    """t_stop, the short, its margin to the band and the tail's tau of both edges, as
    (name, value) pairs, and notes on tails that were not fitted."""
    wave = waveforms.read_wrdata(os.path.join(folder, name + ".txt"), more=True)
    t, v = wave["time"], wave["v(out)"]
    figures, notes = [], []
    for edge_name, rising, edge, end in step_edges.edges(line):
        try:
            found, note, _ = step_edges.stop_figures(t, v, edge_name, rising, edge, end)
        except step_edges.StepError as error:
            raise SystemExit(f"model: {name}, {edge_name}: {error}")
        figures += found
        notes += [note] if note else []
    return figures, notes


def overshoot(folder, name, line):
    """Overshoot of both edges in percent of 20 mV, past the mean of each line's last microsecond."""
    wave = waveforms.read_wrdata(os.path.join(folder, name + ".txt"))
    t, v = wave["time"], wave["v(out)"]
    figures = []
    for start, sign in ((line, 1), (2 * line, -1)):
        end = start + line - 2e-9
        final = v[(t >= end - 1e-6) & (t <= end)].mean()
        peak = (sign * v[(t >= start) & (t <= end)]).max()
        figures.append((peak - sign * final) / 0.02 * 100)
    return tuple(figures)


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    timing = waveforms.deck_parameters(FULL_STEP, ["tl", "te"])
    line, edge = timing["tl"], timing["te"]
    if not os.path.exists(OSDI):
        raise SystemExit(f"model: {OSDI} is missing; make builds it")

    log = run_deck(folder, "rest", rest_deck(env, vdd))
    rest = printed(log, ["iq", "gp_rest", "gn_rest", "ibias_v"])
    logs = run_decks(folder, {"pairs": pairs_deck(env, vdd, rest), "floating": floating_deck(env, vdd, rest),
                       "floors": floors_deck(env, vdd),
                       "comparators": comparators_deck(env, vdd), "stages": stages_deck(env, vdd),
                       "turn_off": turn_off_deck(env, vdd, rest),
                       "nodes": nodes_deck(env, vdd, rest),
                       "rails": rails_deck(env, vdd)})
    floors = printed(logs["floors"], ["gp_fall", "gn_fall", "gp_rise", "gn_rise"])
    try:
        parameters, edges = fit_parameters(folder, vdd, rest, floors)
    except (ValueError, waveforms.WaveformError) as error:
        raise SystemExit(f"model: {error}")
    with open(os.path.join(folder, "model.inc"), "w") as handle:
        handle.write(model_card(parameters))

    decks = {"transistor_step": transistor_step(env, vdd, line), "model_step": model_step(vdd, line)}
    for name, load in SMALL_LOADS.items():
        decks[f"model_small_{name}"] = model_small(vdd, line, edge, name, load)
    run_decks(folder, decks)
    transistor = settling(folder, "transistor_step", line)
    model = settling(folder, "model_step", line)
    error = measure.edge_difference_pct(model, transistor)

    for name, value in parameters.items():
        print(f"model_{name} = {value:.6g}")
    for name, value in edges.items():
        print(f"model_{name} = {value:.6g}")
    for name in SMALL_LOADS:
        rise, fall = overshoot(folder, f"model_small_{name}", line)
        print(f"model_small_{name}_overshoot_rise_pct = {rise:.4g}")
        print(f"model_small_{name}_overshoot_fall_pct = {fall:.4g}")
    for name in ("transistor", "model"):
        figures, notes = edge_figures(folder, f"{name}_step", line)
        for figure, value in figures:
            print(f"{name}_{figure} = {value:.6g}")
        for note in notes:
            print(f"{name}_{note}")
    print(f"transistor_settle_rise_us = {transistor[0]:.6g}")
    print(f"transistor_settle_fall_us = {transistor[1]:.6g}")
    print(f"model_settle_rise_us = {model[0]:.6g}")
    print(f"model_settle_fall_us = {model[1]:.6g}")
    print(f"settle_error_pct = {error:.6g}")


if __name__ == "__main__":
    main()
