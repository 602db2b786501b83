"""Block simulations that give the model its parameters, one deck a block."""

from pathlib import Path

import numpy as np

from . import fit
from .equations import thermal_voltage
from .ngspice import SimulationError, call, instance, run

ROOT = Path(__file__).resolve().parents[1]
VREF = 0.9
SMALL_STEP = 0.02
SWEEP_SCALE = "v-sweep"

CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""

# DC sweeps keep ngspice's default abstol, with which their fits were made. With the benches'
# nanoamp tolerances the pass device's six sweeps run past the deck's time limit, and the
# fold's sweep stops at a point that does not converge.
DC_OPTIONS = ".option abstol=1e-12\n"

def bias(netlist_text):
    return ("IBS 0 ibias 10n\nRBS ibias 0 10G\n" +
            call(netlist_text, "XBIAS", "ldo_bias", "vin 0 ibias vin 0 nb pb vbc2") + "\n")


def ids(path, kind):
    return f"@n.{path}.nsg13_lv_{kind}[ids]"


def bench_load():
    """The output capacitor as the benches place it."""
    for line in (ROOT / "benches" / "dut.spice").read_text().splitlines():
        if line.split()[:1] == ["XCL"]:
            return line
    raise SimulationError("benches/dut.spice has no XCL line")


def capacitor(netlist_text, subckt, name, new_name):
    """A capacitor of the netlist, moved to the nodes a and 0 of a deck."""
    fields = instance(netlist_text, subckt, name)
    if fields[3] != "cap_cmim":
        raise SimulationError(f"{subckt}.{name} is not a cap_cmim")
    return " ".join([new_name, f"{new_name.lower()}_a", "0"] + fields[3:])


def capacitors(corner, text):
    """Cm, MD's Cc and the detector's coupling capacitor, each driven by a 1 V/us ramp."""
    lines = [corner.preamble("model block: capacitors")]
    for name, (subckt, device) in {"XCM": ("ldo_fvf", "XCM"), "XCC": ("ldo_dynbias", "XCC"),
                                   "XCS": ("ldo_droop", "XCC")}.items():
        lines.append(capacitor(text, subckt, device, name))
        lines.append(f"V{name} {name.lower()}_a 0 pwl(0 0 0.1u 0 1.1u 1)")
    lines.append(CONTROL + "tran 1n 1.1u\n"
                 "wrdata capacitors.txt i(vxcm) i(vxcc) i(vxcs)\n.endc\n.end\n")
    (wave,) = run(corner, "capacitors", "\n".join(lines), ["capacitors.txt"])
    middle = (wave.scale > 0.5e-6) & (wave.scale < 1.0e-6)
    return {"c_m": abs(wave.real("i(vxcm)")[middle].mean()) / 1e6,
            "c_couple": abs(wave.real("i(vxcc)")[middle].mean()) / 1e6,
            "c_stage_couple": abs(wave.real("i(vxcs)")[middle].mean()) / 1e6}


def pass_device(corner, netlist_text):
    """The ten pass segments on one gate: current against VSG and VSD, gate and output capacitance."""
    vdd = corner.vdd
    vsds = (0.05, 0.1, 0.15, 0.2, 0.3, 0.45)
    segments = "\n".join(f"XS{k} vin 0 vout g ldo_pass_seg" for k in range(1, 10))
    sweeps = "".join(f"alter VO dc = {vdd - vsd:.4f}\ndc VG {vdd - 1.0:.4f} {vdd:.4f} 2m\n"
                     f"let ipass = i(vo)\nlet ireplica = i(va)\nwrdata pass_{k}.txt ipass ireplica\n"
                     for k, vsd in enumerate(vsds))
    deck = (corner.preamble("model block: pass device") + DC_OPTIONS +
            f"VIN vin 0 {vdd}\nVG g 0 {vdd}\nVO vout 0 {VREF}\nVA adb 0 0.3\n" +
            call(netlist_text, "XP", "ldo_pass_unit", "vin vout g g adb") + "\n" + segments + "\n" +
            CONTROL + sweeps + ".endc\n.end\n")
    waves = run(corner, "pass", deck, [f"pass_{k}.txt" for k in range(len(vsds))])

    vsg, vsd, current, ratio = [], [], [], []
    for wave, drop in zip(waves, vsds):
        if wave.scale_name != SWEEP_SCALE:
            raise SimulationError(f"{wave.path}: expected a DC sweep")
        vsg.append(vdd - wave.scale)
        vsd.append(np.full(wave.scale.size, drop))
        current.append(np.abs(wave.real("ipass")))
        replica = np.abs(wave.real("ireplica"))
        strong = np.abs(wave.real("ipass")) > 1e-4
        ratio.append(np.abs(wave.real("ipass"))[strong] / replica[strong])
    thermal = thermal_voltage(corner.temp)
    parameters = fit.pass_device(np.concatenate(vsg), np.concatenate(vsd), np.concatenate(current), thermal)
    parameters["replica_ratio"] = float(np.median(np.concatenate(ratio)))

    # gate ramp with VOUT held, then an output ramp with the gate off
    charge = (corner.preamble("model block: pass capacitances") +
              f"VIN vin 0 {vdd}\n"
              f"VG g 0 pwl(0 {vdd} 0.2u {vdd} 1.2u {vdd - 1.0:.4f} 1.4u {vdd - 1.0:.4f} 1.6u {vdd})\n"
              f"VO vout 0 pwl(0 {VREF} 2u {VREF} 2.6u {VREF - 0.3})\nVA adb 0 0.3\n" +
              call(netlist_text, "XP", "ldo_pass_unit", "vin vout g g adb") + "\n" + segments + "\n" + bench_load() + "\n" +
              CONTROL + "tran 1n 2.6u 0 5n\nwrdata pass_charge.txt v(g) i(vg) v(vout) i(vo)\n.endc\n.end\n")
    (wave,) = run(corner, "pass_charge", charge, ["pass_charge.txt"])
    t = wave.scale
    gate = (t > 0.25e-6) & (t < 1.15e-6)
    gate_current = np.abs(wave.real("i(vg)")[gate])
    # the effective capacitance over the swing from the idle gate to full drive
    swing = (vdd - wave.real("v(g)")[gate] > 0.25) & (vdd - wave.real("v(g)")[gate] < 0.75)
    parameters["c_g"] = float(gate_current[swing].mean() / 1e6)
    before = (t > 1.8e-6) & (t < 2.0e-6)
    ramp = (t > 2.1e-6) & (t < 2.5e-6)
    output_current = abs(wave.real("i(vo)")[ramp].mean() - wave.real("i(vo)")[before].mean())
    parameters["c_out"] = float(output_current / (0.3 / 0.6e-6))
    return parameters


def fold(corner, netlist_text, i_replica_low, i_replica_high):
    """The FVF's fold and G's load around MC1, with VOUT swept at the VCTRL that balances G."""
    vdd = corner.vdd
    mc1 = ids("xfvf.xmc1", "pmos")
    sink = (ids("xfvf.xmif", "nmos"), ids("xfvf.xmifa", "nmos"))
    load = (ids("xfvf.xmgl", "pmos"), ids("xfvf.xmgla", "pmos"))
    pull_up = ids("xfvf.xmpu", "pmos")
    saved = " ".join((mc1,) + sink + load + (pull_up,))

    def deck(title, vctrl, i_replica, sweep, output):
        return (corner.preamble(f"model block: fold, {title}") + DC_OPTIONS + bias(netlist_text) +
                f"VIN vin 0 {vdd}\nVREFS vref 0 {VREF}\nVRDY ready 0 {vdd}\n"
                f"VO vout 0 {VREF}\nVC vctrl 0 {vctrl}\nVG g 0 {vdd - 0.35:.4f}\nIR 0 adb {i_replica:.6g}\n" +
                call(netlist_text, "XFVF", "ldo_fvf", "vin 0 vout vctrl g g f adb ibias nb pb vbc2 vin 0 ready rb su sub det vref") + "\n" +
                CONTROL + f"save {saved}\n{sweep}\n"
                f"let mc1 = abs({mc1})\nlet sink = abs({sink[0]}) + abs({sink[1]})\n"
                f"let gload = abs({load[0]}) + abs({load[1]})\nlet pullup = abs({pull_up})\n"
                f"wrdata {output} mc1 sink gload pullup\n.endc\n.end\n")

    # VCTRL that the EA would settle on: MC1 carries the sink's current less G's load
    (wave,) = run(corner, "fold_vctrl", deck("VCTRL", 0.7, i_replica_low, "dc VC 0.2 0.95 1m", "fold_vctrl.txt"),
                  ["fold_vctrl.txt"])
    balance = wave.real("mc1") - (wave.real("sink") - wave.real("gload"))
    crossing = np.nonzero(np.diff(np.sign(balance)))[0]
    if not crossing.size:
        raise SimulationError("no VCTRL balances G's load against the fold")
    k = crossing[-1]
    vctrl = float(np.interp(0.0, [balance[k + 1], balance[k]], [wave.scale[k + 1], wave.scale[k]]))

    sweeps = []
    for name, i_replica in (("low", i_replica_low), ("high", i_replica_high)):
        (wave,) = run(corner, f"fold_{name}", deck(f"VOUT at {name} load", vctrl, i_replica,
                                                   "dc VO 0.7 1.2 1m", f"fold_{name}.txt"), [f"fold_{name}.txt"])
        sweeps.append(wave)
    low, high = sweeps
    vout = low.scale
    at_vref = int(np.argmin(np.abs(vout - VREF)))
    thermal = thermal_voltage(corner.temp)

    at_vref_sink = low.real("sink")[at_vref]
    _, v1 = fit.exponential(vout - VREF, low.real("mc1"), 1e-11, 0.5 * at_vref_sink)
    delta = i_replica_high - i_replica_low
    a_fold = (high.real("sink")[at_vref] - at_vref_sink) / delta
    a_load_g = (high.real("gload")[at_vref] - low.real("gload")[at_vref]) / delta
    parameters = {
        "vctrl": vctrl,
        "n_mc1": v1 / thermal,
        "i_fold": float(at_vref_sink - a_fold * i_replica_low),
        "a_fold": float(a_fold),
        "i_load_g": float(low.real("gload")[at_vref] - a_load_g * i_replica_low),
        "a_load_g": float(a_load_g),
    }

    # Release pull-up against MC1's copy XMSR, which follows MC1's law where MC1 itself is held by the sink
    thresholds = []
    for wave, i_replica in zip((low, high), (i_replica_low, i_replica_high)):
        below = wave.real("mc1") < 0.5 * at_vref_sink
        i_0, _ = fit.exponential(vout[below] - VREF, wave.real("mc1")[below], 1e-11, 0.5 * at_vref_sink)
        copy = i_0 * np.exp((vout - VREF) / v1)
        pull_up = wave.real("pullup")
        on = (pull_up > 50e-9) & (pull_up < 2e-6)
        slope, intercept = fit.straight_line(copy[on], pull_up[on])
        thresholds.append(-intercept / slope)
        if i_replica == i_replica_low:
            parameters["k_release"] = slope
            parameters["i_release_max"] = float(pull_up.max())
    parameters["a_release"] = (thresholds[1] - thresholds[0]) / delta
    parameters["i_release"] = thresholds[0] - parameters["a_release"] * i_replica_low
    return parameters


def renamed(netlist_text, subckt, name, new_name, nodes):
    """A device of the netlist moved to the nodes of a deck, checking how it was wired."""
    fields = instance(netlist_text, subckt, name)
    wired = [field.upper() for field in fields[1:5]]
    expected = [old for old, _ in nodes]
    # An extracted device may name its drain and source the other way round.
    if wired != expected and [wired[2], wired[1], wired[0], wired[3]] == expected:
        fields = [fields[0], fields[3], fields[2], fields[1]] + fields[4:]
        wired = expected
    if wired != expected:
        raise SimulationError(f"{subckt}.{name} is wired {' '.join(fields[1:5])}, not {' '.join(expected)}")
    return " ".join([new_name] + [new for _, new in nodes] + fields[5:])


def dynamic_bias(corner, netlist_text):
    """MD coupled to a falling VOUT: its law, its coupling and R x Cc."""
    vdd = corner.vdd
    droop = 0.5
    md = ids("xdyn.xmd", "pmos")
    # a 20 mV step gives R x Cc at the bias point, then the large droop starts at 80 us
    deck = (corner.preamble("model block: dynamic bias") + bias(netlist_text) +
            f"VIN vin 0 {vdd}\nVF f 0 0.4\nVG g 0 {vdd - 0.35:.4f}\n"
            f"VO vout 0 pwl(0 {VREF} 1u {VREF} 1.01u {VREF - SMALL_STEP} 81u {VREF - SMALL_STEP} "
            f"81.2u {VREF - SMALL_STEP - droop} 83u {VREF - SMALL_STEP - droop})\n" +
            call(netlist_text, "XDYN", "ldo_dynbias", "vin 0 vout f g nb vin 0 vin") + "\n" +
            CONTROL + f"save v(vout) v(xdyn.vd) {md}\ntran 1n 83u 0 5n\n"
            f"let imd = abs({md})\nlet vgate = v(xdyn.vd) - {vdd}\n"
            "wrdata dynamic_bias.txt v(vout) vgate imd\n.endc\n.end\n")
    (wave,) = run(corner, "dynamic_bias", deck, ["dynamic_bias.txt"])
    t = wave.scale
    vout, vgate, imd = wave.real("v(vout)"), wave.real("vgate"), wave.real("imd")
    start = t < 0.95e-6
    small = (t > 1.05e-6) & (t < 80.9e-6)
    falling = (t > 81.0e-6) & (t < 81.2e-6)
    droop_phase = t > 80e-6

    deviation = vgate[small] - vgate[start].mean()
    decaying = np.abs(deviation) > 0.1 * np.abs(deviation).max()
    slope, _ = fit.straight_line(t[small][decaying], np.log(np.abs(deviation[decaying])))
    couple, _ = fit.straight_line(vout[falling], vgate[falling])
    md_law = fit.pass_device(-vgate[droop_phase], np.full(droop_phase.sum(), 0.7), imd[droop_phase],
                             thermal_voltage(corner.temp), floor=1e-10, output_slopes=np.array([0.0]))
    return {"k_couple": couple, "tau_couple": -1.0 / slope, "vsg_md": -float(vgate[start].mean()),
            "i_specific_md": md_law["i_specific"], "v_threshold_md": md_law["v_threshold"],
            "n_md": md_law["n_pass"]}


def excess_path(corner, netlist_text):
    """MD's excess path driven by a current: the subtractor, the fold's share through MC2 and the boost on G.

    Copies of the devices from XD onwards take a current ramp in place of MD's excess,
    so their laws are read over the whole range whatever MD gives. After the ramp G is
    swept down with the boost fully on.
    """
    vdd = corner.vdd
    gate_idle = vdd - 0.35
    top = 20e-6
    copies = [
        ("ldo_dynbias", "XMSUB", [("XD", "xsub"), ("NB", "nb"), ("VSS", "0"), ("VSS", "0")]),
        ("ldo_dynbias", "XMXD", [("XD", "xd"), ("XD", "xd"), ("VSS", "0"), ("VSS", "0")]),
        ("ldo_dynbias", "XMXK", [("F", "f"), ("XD", "xd"), ("VSS", "0"), ("VSS", "0")]),
        ("ldo_dynbias", "XMXP", [("XDB", "xdb"), ("XD", "xd"), ("VIN", "vin"), ("VIN", "vin")]),
        ("ldo_dynbias", "XMXN", [("XDB", "xdb"), ("XD", "xd"), ("VSS", "0"), ("VSS", "0")]),
        ("ldo_dynbias", "XMBST", [("G", "g"), ("XDB", "xdb"), ("VSS", "0"), ("VIN", "vin")]),
        ("ldo_fvf", "XMC2", [("G", "gf"), ("VBC2", "vbc2"), ("F", "f"), ("VSS", "0")]),
        ("ldo_fvf", "XMIF", [("F", "f"), ("NB", "nb"), ("VSS", "0"), ("VSS", "0")]),
    ]
    devices = "\n".join(renamed(netlist_text, subckt, name, name + "C", nodes) for subckt, name, nodes in copies)
    boost = ids("xmbstc", "pmos")
    cascode = ids("xmc2c", "nmos")
    deck = (corner.preamble("model block: excess path of the dynamic bias") + bias(netlist_text) + devices + "\n" +
            f"VIN vin 0 {vdd}\nVSUB xsub 0 0.4\nVGF gf 0 {gate_idle:.4f}\n"
            f"VG g 0 pwl(0 {gate_idle:.4f} 21u {gate_idle:.4f} 41u 0.1)\n"
            f"IX 0 xd pwl(0 0 1u 0 21u {top})\n" +
            CONTROL + f"save v(g) i(vsub) {boost} {cascode}\ntran 2n 41u 0 20n\n"
            f"let isub = abs(i(vsub))\nlet iboost = abs({boost})\nlet icascode = abs({cascode})\n"
            "wrdata excess_path.txt v(g) isub iboost icascode\n.endc\n.end\n")
    (wave,) = run(corner, "excess_path", deck, ["excess_path.txt"])
    t = wave.scale
    vg, iboost, icascode = wave.real("v(g)"), wave.real("iboost"), wave.real("icascode")
    iexcess = np.interp(t, [0.0, 1e-6, 21e-6], [0.0, 0.0, top])
    ramp = (t > 1.0e-6) & (t < 21e-6)
    sweep = (t > 21.2e-6) & (t < 41e-6)
    idle = t < 0.9e-6

    fold_extra = icascode - icascode[idle].mean()
    top_fold = fold_extra[ramp].max()
    linear = ramp & (fold_extra > 0.05 * top_fold) & (fold_extra < 0.5 * top_fold)
    k_excess, _ = fit.straight_line(iexcess[linear], fold_extra[linear])
    _, log_i_on, width = fit.logistic(np.log(np.maximum(iexcess[ramp], 1e-15)), iboost[ramp])
    if not iboost[sweep].min() < 0.5 * iboost[ramp].max():
        raise SimulationError("MBST does not weaken as G falls, so its law against G cannot be read")
    boost_law = fit.pass_device(vg[sweep], vg[sweep], iboost[sweep], thermal_voltage(corner.temp), floor=1e-8,
                                output_slopes=np.array([0.0]))
    return {"i_sub": float(wave.real("isub")[idle].mean()), "k_excess": k_excess,
            "i_fold_max": float(icascode[ramp].max()), "log_i_on": log_i_on, "boost_width": width,
            "i_specific_boost": boost_law["i_specific"], "v_threshold_boost": boost_law["v_threshold"],
            "n_boost": boost_law["n_pass"]}


def detector(corner, netlist_text):
    """The droop detector under droops of 2 and 5 mV/ns: its first stage, its trip and release, and the pull.

    The pulse starts once the stage's current passes its trip, and it ends once the current has
    fallen below the load's and the share of the pull that lifts D1 while firing.
    """
    vdd = corner.vdd
    stage = ids("xdr.xmcg", "nmos")
    pull = ids("xdr.xmpull", "nmos")
    g_high = vdd - 0.5
    deck = (corner.preamble("model block: droop detector") + bias(netlist_text) +
            f"VIN vin 0 {vdd}\n"
            f"VG g 0 pwl(0 {g_high:.4f} 57u {g_high:.4f} 58u 0.15)\n"
            f"VO vout 0 pwl(0 {VREF} 2u {VREF} 2.15u {VREF - 0.3} 6u {VREF - 0.3} 16u {VREF} "
            f"30u {VREF} 30.06u {VREF - 0.3} 34u {VREF - 0.3} 44u {VREF} "
            f"60u {VREF} 60.06u {VREF - 0.3} 64u {VREF - 0.3})\n" +
            call(netlist_text, "XDR", "ldo_droop", "vin 0 vout g nb droop") + "\n" +
            CONTROL + f"save v(vout) v(xdr.s) v(droop) {stage} {pull}\ntran 0.1n 64u 0 1n\n"
            f"let istage = abs({stage})\nlet ipull = abs({pull})\n"
            "wrdata detector.txt v(vout) v(xdr.s) v(droop) istage ipull\n.endc\n.end\n")
    (wave,) = run(corner, "detector", deck, ["detector.txt"])
    t = wave.scale
    vout, source, droop = wave.real("v(vout)"), wave.real("v(xdr.s)"), wave.real("v(droop)")
    istage, ipull = wave.real("istage"), wave.real("ipull")
    idle = t < 1.9e-6
    source_0 = source[idle].mean()
    i_stage = float(istage[idle].mean())

    # coupling ratio before the stage conducts, then its exponential law
    early = (t > 30.0e-6) & (t < 30.06e-6) & (istage < 2 * i_stage)
    ratio, _ = fit.straight_line(vout[early], source[early])
    thermal = thermal_voltage(corner.temp)
    slow = (t > 2.0e-6) & (t < 2.5e-6)
    _, v1 = fit.exponential(-(source - source_0)[slow], istage[slow], 1.5 * i_stage, 2e-6)

    # the trip current and the delay that fire both droops alike, then the current at the pulse's end
    fire_slow = fit.first_crossing(t, droop, vdd / 2, rising=True, start=2.0e-6)
    fire_fast = fit.first_crossing(t, droop, vdd / 2, rising=True, start=30.0e-6)
    if not (fire_slow < 6e-6 and fire_fast < 34e-6):
        raise SimulationError("the detector did not fire on a 300 mV droop")
    delays = np.arange(0.0, min(fire_slow - 2.0e-6, fire_fast - 30.0e-6), 0.05e-9)
    log_slow = np.log(np.interp(fire_slow - delays, t, istage))
    log_fast = np.log(np.interp(fire_fast - delays, t, istage))
    best = int(np.argmin(np.abs(log_slow - log_fast)))
    if abs(log_slow[best] - log_fast[best]) > 0.2:
        raise SimulationError("no single delay fires both droops at one stage current")
    delay = float(delays[best])
    i_trip = float(np.exp(0.5 * (log_slow[best] + log_fast[best])))
    end_fast = fit.first_crossing(t, droop, vdd / 2, rising=False, start=fire_fast)
    i_off = float(np.interp(end_fast - delay, t, istage))
    if not i_off > i_stage:
        raise SimulationError(f"the pulse ends at {i_off:.3g} A of stage current, not above its idle {i_stage:.3g} A")

    fast = (t > 30.0e-6) & (t < 34e-6)
    fired_high = fast & (droop > vdd / 2)
    fired_low = (t > 60.0e-6) & (droop > vdd / 2)
    if not fired_low.any():
        raise SimulationError("the detector did not fire with G low")
    i_pull = float(ipull[fired_high].max())
    ratio_low = min(float(ipull[fired_low].max()) / i_pull, 0.999)
    return {"stage_ratio": ratio, "i_stage": i_stage, "n_stage": v1 / thermal, "i_trip": i_trip, "i_off": i_off,
            "t_delay": delay, "i_pull": i_pull, "v_pull": -0.15 / np.log(1 - ratio_low)}
