"""Fit the Rakline model from block simulations, then run it against the transistors."""

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402
import measure  # noqa: E402
import waveforms  # noqa: E402

TOP = "schematic/rakline.spice"
OSDI = "build/model/rakline.osdi"

# full-swing step, as in the step bench
LINE = 9.877e-6
EDGE = 50e-9
BAND = 5e-3
LOAD = 600e-12


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"model: {', '.join(missing)} not set; run it through signoff")
    return {name: os.environ[name] for name in names}


def run_deck(folder, name, text):
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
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


def buffer_blocks(suffix, vdd, inp, inn, out):
    """Every block of the buffer around one input stage, with INN and OUT1 apart."""
    s = suffix
    return f"""vdd{s} vdd{s} 0 {vdd}
ib{s} vdd{s} ib{s} 1u
xb{s} vdd{s} 0 ib{s} ib{s} vbnc{s} vbp{s} vbpc{s} vfn{s} vfp{s} vrn{s} vrp{s} bias
xi{s} vdd{s} 0 {inp} {inn} ib{s} vbnc{s} vbp{s} vbpc{s} vfn{s} vfp{s} vrn{s} vrp{s} gp{s} gn{s} input_stage
xpl{s} vdd{s} 0 gp{s} gn{s} vgn{s} cmp_pull
xps{s} vdd{s} 0 gp{s} gn{s} vgp{s} cmp_push
xcl{s} vdd{s} 0 ib{s} vfn{s} vfp{s} gp{s} gn{s} vgn{s} vgp{s} clamp
xlp{s} vdd{s} 0 vgp{s} vgn{s} {inn} stage_loop
xdr{s} vdd{s} 0 vgp{s} vgn{s} {out} stage_drive
xrc{s} {inn} {out} 0 rcomp
{wire_loads(s, {"VSS": "0", "IN": inp, "OUT1": inn, "OUT": out})}
"""


def preamble(title, env):
    return f"""* Rakline {title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
"""


def rest_deck(env, vdd):
    mid = vdd / 2
    return f"""{preamble("model fit, rest levels and supply current", env)}
* the buffer's blocks with OUT1 and OUT held at mid-scale
{buffer_blocks('f', vdd, 'inf', 'o1f', 'of')}
vinf inf 0 {mid}
vo1f o1f 0 {mid}
vof of 0 {mid}

.control
tran 10n 4u
meas tran supply avg i(vddf) from=3u to=4u
meas tran gp_rest find v(gpf) at=4u
meas tran gn_rest find v(gnf) at=4u
meas tran ibias_v find v(ibf) at=4u
let iq = -supply
print iq gp_rest gn_rest ibias_v
.endc
.end
"""


# signoff runs ngspice in its HSPICE compatibility mode, in which every point of a DC sweep
# starts again from gmin stepping here, so the sweeps are slow transient ramps instead.
SWEEP = 200e-6


def transconductance_deck(env, vdd, rest):
    held = ""
    for name, level in {"l": 0.15, "m": vdd / 2, "h": vdd - 0.15}.items():
        s = "g" + name
        held += f"""vdd{s} vdd{s} 0 {vdd}
ib{s} vdd{s} ib{s} 1u
xb{s} vdd{s} 0 ib{s} ib{s} vbnc{s} vbp{s} vbpc{s} vfn{s} vfp{s} vrn{s} vrp{s} bias
xi{s} vdd{s} 0 in{s} inn{s} ib{s} vbnc{s} vbp{s} vbpc{s} vfn{s} vfp{s} vrn{s} vrp{s} gp{s} gn{s} input_stage
bin{s} in{s} 0 v = {level} + v(vid)
vinn{s} inn{s} 0 {level}
vgp{s} gp{s} 0 {rest['gp_rest']}
vgn{s} gn{s} 0 {rest['gn_rest']}

"""
    return f"""{preamble("model fit, input stage transconductance", env)}
* input ramp shared by every copy
vid vid 0 pwl(0 -0.4 {SWEEP} 0.4)

* GP and GN held at rest, at the bottom, middle and top of the range
{held}
.control
set wr_singlescale
set wr_vecnames
tran {SWEEP / 2000} {SWEEP}
let vid = v(vid)
let i_low = i(vgpgl) + i(vgngl)
let i_mid = i(vgpgm) + i(vgngm)
let i_high = i(vgpgh) + i(vgngh)
wrdata input_dc.txt vid i_low i_mid i_high
.endc
.end
"""


def front_deck(env, vdd):
    mid = vdd / 2
    return f"""{preamble("model fit, front end open at INN", env)}
* every block attached, OUT1 and OUT held at mid-scale
{buffer_blocks('f', vdd, 'inf', 'o1f', 'of')}
vinf inf 0 dc {mid} ac 1 pwl(0 {mid} 100n {mid} 150n {mid + 1} 1.1u {mid + 1} 1.15u {mid - 1})
vo1f o1f 0 {mid}
vof of 0 {mid}

.control
set wr_singlescale
set wr_vecnames

ac dec 40 1k 1g
let x_gain = mag((v(gpf) + v(gnf))/2)
let c_in = -imag(i(vinf))/(2*pi*real(frequency))
wrdata input_ac.txt x_gain c_in

* 1 V steps up and down, for the large-signal speed
tran 1n 2.1u
let i_push = i(vof)
let i_pull = -i(vof)
wrdata input_tran.txt i_push i_pull
.endc
.end
"""


def stage_deck(env, vdd, rest):
    mid = vdd / 2
    return f"""{preamble("model fit, comparators and output stages", env)}
* GP and GN moved together from rest
vdd vdd 0 {vdd}
vdelta delta 0 pwl(0 {-rest['gp_rest']:.4f} {2 * SWEEP} {vdd - rest['gn_rest']:.4f})
bgp gp 0 v = max(min({rest['gp_rest']} + v(delta), {vdd}), 0)
bgn gn 0 v = max(min({rest['gn_rest']} + v(delta), {vdd}), 0)
xpull vdd 0 gp gn vgn cmp_pull
xpush vdd 0 gp gn vgp cmp_push
xloop vdd 0 vgp vgn out1 stage_loop
xdrive vdd 0 vgp vgn out stage_drive
vout1 out1 0 {mid}
vout out 0 {mid}

.control
set wr_singlescale
set wr_vecnames
tran {SWEEP / 1000} {2 * SWEEP}
let delta = v(delta)
let i_loop = -i(vout1)
let i_drive = -i(vout)
let vsg = {vdd} - v(vgp)
let vgs = v(vgn)
wrdata stage_dc.txt delta i_loop i_drive vsg vgs
.endc
.end
"""


def out1_deck(env, vdd):
    mid = vdd / 2
    blocks = buffer_blocks('o', vdd, 'ino', 'o1o', 'oo')
    blocks = "\n".join(line for line in blocks.split("\n") if not line.startswith(("xplo", "xpso")))
    return f"""{preamble("model fit, OUT1 node and Rc", env)}
* the input stage's INN, the loop stage held off and Rc to a held OUT
{blocks}
vino ino 0 {mid}
vgpo vgpo 0 {vdd}
vgno vgno 0 0
vo1o o1o 0 {mid} ac 1
voo oo 0 {mid}

.control
set wr_singlescale
set wr_vecnames
ac dec 10 1k 10meg
let c_out1 = -imag(i(vo1o))/(2*pi*real(frequency))
let g_out1 = -real(i(vo1o))
wrdata out1_ac.txt c_out1 g_out1
.endc
.end
"""


def fit_parameters(folder, vdd, rest):
    gp, gn = rest["gp_rest"], rest["gn_rest"]
    parameters = {}

    # input stage
    names = ["time", "vid", "i_low", "i_mid", "i_high"]
    dc = waveforms.read_wrdata(os.path.join(folder, "input_dc.txt"), names)
    vid = dc["vid"]
    gm_mid, _ = fit.transconductance(vid, dc["i_mid"])
    gm_low, _ = fit.transconductance(vid, dc["i_low"])
    gm_high, _ = fit.transconductance(vid, dc["i_high"])
    ac = waveforms.read_wrdata(os.path.join(folder, "input_ac.txt"), ["frequency", "x_gain", "c_in"])
    gain = float(ac["x_gain"][0])
    if gain <= 1:
        raise SystemExit(f"model: the front end's DC gain is {gain:.3g}")
    parameters.update(gm_low=gm_low, gm_mid=gm_mid, gm_high=gm_high, r_int=gain / gm_mid)

    node = waveforms.read_wrdata(os.path.join(folder, "out1_ac.txt"), ["frequency", "c_out1", "g_out1"])
    unity = fit.unity_frequency(ac["frequency"], ac["x_gain"])
    parameters["c_int"] = np.sqrt(gain ** 2 - 1) / (2 * np.pi * unity * parameters["r_int"])
    parameters["c_in"] = float(np.interp(1e5, ac["frequency"], ac["c_in"]))
    parameters["c_out1"] = float(np.interp(1e5, node["frequency"], node["c_out1"]))
    parameters["r_comp"] = 1 / float(node["g_out1"][0])

    # comparators and output stages
    stage = waveforms.read_wrdata(os.path.join(folder, "stage_dc.txt"),
                                ["time", "delta", "i_loop", "i_drive", "vsg", "vgs"])
    delta = stage["delta"]
    push = delta > 0
    pull = delta < 0
    push_drive = np.where(push, -stage["i_drive"], 0)
    pull_drive = np.where(pull, stage["i_drive"], 0)

    # square law and threshold while GP and GN are off the rails, then the peak over the sweep
    near = (delta >= -0.1) & (delta <= vdd - gp)
    k, origin, threshold, width = fit.comparator(delta[near], push_drive[near], 1)
    peak = fit.comparator_peak(delta[push], push_drive[push], k, origin, threshold, width, 1)
    parameters.update(k_push=k, origin_push=origin, th_push=threshold, w_push=width, i_push_peak=peak)
    near = (delta <= 0.1) & (delta >= -gn)
    k, origin, threshold, width = fit.comparator(delta[near], pull_drive[near], -1)
    peak = fit.comparator_peak(delta[pull], pull_drive[pull], k, origin, threshold, width, -1)
    parameters.update(k_pull=k, origin_pull=origin, th_pull=threshold, w_pull=width, i_pull_peak=peak)
    parameters["x_high"] = vdd - gn
    parameters["x_low"] = -gp

    near = push & (delta <= vdd - gp)
    k_p, _ = fit.square_law(stage["vsg"][near], push_drive[near], 20e-6)
    near = pull & (delta >= -gn)
    k_n, _ = fit.square_law(stage["vgs"][near], pull_drive[near], 20e-6)
    parameters.update(k_drive_p=k_p, k_drive_n=k_n)
    vov_p = np.sqrt(2 * np.maximum(push_drive, 0) / k_p)
    vov_n = np.sqrt(2 * np.maximum(pull_drive, 0) / k_n)
    k_lp, r_p = fit.degenerated_square_law(vov_p[push], -stage["i_loop"][push], 2e-6)
    k_ln, r_n = fit.degenerated_square_law(vov_n[pull], stage["i_loop"][pull], 2e-6)
    parameters.update(k_loop_p=k_lp, r_source_p=r_p, k_loop_n=k_ln, r_source_n=r_n)

    # large-signal speed of X, read through the comparator curves
    tran = waveforms.read_wrdata(os.path.join(folder, "input_tran.txt"), ["time", "i_push", "i_pull"])
    for side, sign, start, name in (("push", 1, 100e-9, "i_in_rise"), ("pull", -1, 1.1e-6, "i_in_fall")):
        curve = fit.comparator_current(delta, parameters[f"k_{side}"], parameters[f"origin_{side}"],
                                       parameters[f"th_{side}"], parameters[f"w_{side}"], sign,
                                       parameters[f"i_{side}_peak"])
        low, high = fit.crossing_span(delta, curve, sign)
        rise = measure.rise_time(tran["time"], tran[f"i_{side}"], start)
        parameters[name] = parameters["c_int"] * abs(high - low) / rise

    # reference pin and supply
    parameters["r_ibias"] = rest["ibias_v"] / 1e-6
    parameters["i_quiescent"] = rest["iq"]
    return parameters


def stimulus(vdd):
    low, high = 0.15, vdd - 0.15
    t = LINE
    return (f"vsrc src 0 pwl(0 {low} {t} {low} {t + EDGE} {high} {2 * t} {high} "
            f"{2 * t + EDGE} {low})\nrsrc src in 20k\ncl out 0 {LOAD}\n")


def step_control(name):
    return f""".control
set wr_singlescale
set wr_vecnames
tran 2n {3 * LINE:.6g}
wrdata {name}.txt v(in) v(out)
.endc
.end
"""


def transistor_step(env, vdd):
    return preamble("full-swing step, transistors", env) + f""".include {os.path.abspath(TOP)}

vdd vdd 0 {vdd}
ibias vdd ib 1u
xdut vdd 0 ib in out rakline
{stimulus(vdd)}
{step_control('transistor_step')}"""


def model_card(parameters):
    fields = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model rakline_model rakline ({fields})\n"


def model_step(vdd):
    return f"""* Rakline full-swing step, model
.include model.inc

vdd vdd 0 {vdd}
ibias vdd ib 1u
ndut vdd 0 ib in out rakline_model
{stimulus(vdd)}
.control
pre_osdi {os.path.abspath(OSDI)}
.endc
{step_control('model_step')}"""


def settling(folder, name):
    wave = waveforms.read_wrdata(os.path.join(folder, name + ".txt"))
    t, v = wave["time"], wave["v(out)"]
    rise = measure.settling_time(t, v, LINE, 2 * LINE - 0.125e-6, BAND)
    fall = measure.settling_time(t, v, 2 * LINE, 3 * LINE - 0.002e-6, BAND)
    return rise * 1e6, fall * 1e6


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    if not os.path.exists(OSDI):
        raise SystemExit(f"model: {OSDI} is missing; make builds it")

    log = run_deck(folder, "rest", rest_deck(env, vdd))
    rest = printed(log, ["iq", "gp_rest", "gn_rest", "ibias_v"])
    run_deck(folder, "transconductance", transconductance_deck(env, vdd, rest))
    run_deck(folder, "front", front_deck(env, vdd))
    run_deck(folder, "stage", stage_deck(env, vdd, rest))
    run_deck(folder, "out1", out1_deck(env, vdd))
    parameters = fit_parameters(folder, vdd, rest)
    with open(os.path.join(folder, "model.inc"), "w") as handle:
        handle.write(model_card(parameters))

    run_deck(folder, "transistor_step", transistor_step(env, vdd))
    run_deck(folder, "model_step", model_step(vdd))
    transistor = settling(folder, "transistor_step")
    model = settling(folder, "model_step")
    error = measure.worse_edge_difference_pct(model, transistor)

    for name, value in parameters.items():
        print(f"model_{name} = {value:.6g}")
    print(f"transistor_settle_rise_us = {transistor[0]:.6g}")
    print(f"transistor_settle_fall_us = {transistor[1]:.6g}")
    print(f"model_settle_rise_us = {model[0]:.6g}")
    print(f"model_settle_fall_us = {model[1]:.6g}")
    print(f"settle_error_pct = {error:.6g}")


if __name__ == "__main__":
    main()
