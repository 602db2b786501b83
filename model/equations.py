"""The regulator's large-signal equations.

Nodes and states, all in volts:
    vout    output node, C_out to ground, Cm to G
    vg      gate node G of the ten pass segments, C_g to VIN
    vd      MD's gate against VIN, its deviation from the DC level that MRES sets
    vs      the detector's source node S, its deviation from idle

    C_out dvout/dt + Cm (dvout/dt - dvg/dt) = I_pass - I_load - I_MC1
    C_g (dvg/dt - dvin/dt) + Cm (dvg/dt - dvout/dt) = I_up - I_down - I_boost - I_pull
    dvd/dt = k_c (dvout/dt - dvin/dt) - vd / tau_c
    C_s dvs/dt = C_cs dvout/dt + I_0 (exp(-vs / (n_s Vt)) - 1)

with
    I_pass  = I_S [F(vp) - F(vp - VSD)] (1 + lambda VSD),  F(x) = ln^2(1 + exp(x / 2Vt)),  vp = (VSG - V_T) / n
    I_R     = I_pass / replica ratio                      adaptive replica
    I_MC1   = I_MC1,0 exp((vout - vout_0) / (n_1 Vt))      MC1 at a fixed VCTRL, the EA being slow,
                                                          drawn from VOUT up to the fold's sink
    I_MD    = I_S,MD F((VSG_MD,0 - vd - V_T,MD) / n_MD)        MD in saturation, its gate coupled through Cc
    I_X     = max(0, I_MD - I_sub)                         MD's excess over its subtractor
    I_down  = min(max(0, I_F,0 + a_F I_R + k_X I_X - I_MC1), I_MC2,max) H(vg)     fold through MC2
    I_up    = (I_GL,0 + a_G I_R + min(k_PU max(0, I_MC1 - I_SR,0 - a_SR I_R), I_PU,max)) H(VIN - vg)
    H(v)    = 1 - exp(-v / Vt)                                 headroom of a weakly inverted device
    I_boost = I_S,B F((vg - V_T,B) / n_B) / (1 + exp(-(ln I_X - ln I_on) / w))
                                                          MBST, source on G, once XD trips its inverter
    I_pull  = fired(t - t_d) I_P (1 - exp(-vg / V_P))       detector's pull on G
    fired   set once I_0 exp(-vs / (n_s Vt)) passes I_trip, cleared once it falls below I_off:
            the first stage beats its load, and the pulse holds until the stage passes less
            than its load and the share of the pull that lifts D1 while firing
"""

import math

import numpy as np

BOLTZMANN_OVER_Q = 8.617333e-5


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def pass_current(i_specific, v_threshold, n_pass, lambda_pass, thermal, vsg, vsd):
    """EKV drain current of a PMOS with its source on the bulk."""
    pinch = (np.asarray(vsg) - v_threshold) / n_pass
    forward = np.log1p(np.exp(np.minimum(pinch / (2 * thermal), 200.0))) ** 2
    reverse = np.log1p(np.exp(np.minimum((pinch - vsd) / (2 * thermal), 200.0))) ** 2
    return i_specific * (forward - reverse) * (1 + lambda_pass * np.asarray(vsd))


def ekv(pinch, thermal):
    """F(x) of the EKV law, for one scalar."""
    return math.log1p(math.exp(min(pinch / (2 * thermal), 200.0))) ** 2


def scalar_pass(p, vsg, vsd):
    pinch = (vsg - p["v_threshold"]) / p["n_pass"]
    forward = ekv(pinch, p["thermal"])
    reverse = ekv(pinch - vsd, p["thermal"])
    return p["i_specific"] * (forward - reverse) * (1 + p["lambda_pass"] * vsd)


def headroom(voltage, thermal):
    """Drain factor of a device in weak inversion, which stops as its drain reaches its source."""
    return -math.expm1(-max(voltage, 0.0) / thermal)


class Regulator:
    """Right-hand side of the equations, with the switches for MD and the detector."""

    def __init__(self, parameters, md=True, detector=True, pass_law=None):
        self.p = dict(parameters)
        self.md = md
        self.detector = detector
        p = self.p
        self.pass_law = pass_law or (lambda vsg, vsd: scalar_pass(p, vsg, vsd))
        self.c_out = p["c_out"]
        self.c_m = p["c_m"]
        self.c_g = p["c_g"]
        self.determinant = (self.c_out + self.c_m) * (self.c_g + self.c_m) - self.c_m ** 2

    def currents(self, vout, vg, vd, vs, vin, fired_before):
        p = self.p
        vt = p["thermal"]

        i_pass = self.pass_law(vin - vg, vin - vout)
        i_replica = max(i_pass, 0.0) / p["replica_ratio"]
        i_mc1 = p["i_mc1"] * math.exp(min((vout - p["vout_0"]) / (p["n_mc1"] * vt), 60.0))

        i_md = 0.0
        if self.md:
            i_md = p["i_specific_md"] * ekv((p["vsg_md"] - vd - p["v_threshold_md"]) / p["n_md"], vt)
        i_excess = max(0.0, i_md - p["i_sub"])
        i_boost = 0.0
        if self.md and i_excess > 0:
            strength = p["i_specific_boost"] * ekv((max(vg, 0.0) - p["v_threshold_boost"]) / p["n_boost"], vt)
            i_boost = strength / (1 + math.exp(-(math.log(i_excess) - p["log_i_on"]) / p["boost_width"]))

        i_sink = p["i_fold"] + p["a_fold"] * i_replica + p["k_excess"] * i_excess
        i_down = min(max(0.0, i_sink - i_mc1), p["i_fold_max"]) * headroom(vg, vt)
        i_up = (p["i_load_g"] + p["a_load_g"] * i_replica
                + min(p["k_release"] * max(0.0, i_mc1 - p["i_release"] - p["a_release"] * i_replica),
                      p["i_release_max"])) * headroom(vin - vg, vt)

        i_stage = self.stage_current(vs)
        i_pull = 0.0
        if self.detector and fired_before:
            i_pull = p["i_pull"] * (1 - math.exp(-max(vg, 0.0) / p["v_pull"]))
        return i_pass, min(i_mc1, i_sink), i_md, i_up, i_down, i_boost, i_pull, i_stage

    def derivatives(self, vout, vg, vd, vs, i_load, vin, dvin, fired_before):
        p = self.p
        i_pass, i_mc1, _, i_up, i_down, i_boost, i_pull, i_stage = self.currents(vout, vg, vd, vs, vin, fired_before)
        into_out = i_pass - i_load - i_mc1
        into_g = i_up - i_down - i_boost - i_pull + self.c_g * dvin

        # [C_out + Cm, -Cm; -Cm, C_g + Cm] [dvout; dvg] = [into_out; into_g]
        dvout = ((self.c_g + self.c_m) * into_out + self.c_m * into_g) / self.determinant
        dvg = (self.c_m * into_out + (self.c_out + self.c_m) * into_g) / self.determinant
        dvd = p["k_couple"] * (dvout - dvin) - vd / p["tau_couple"]
        dvs = (p["c_stage_couple"] * dvout + i_stage - p["i_stage"]) / p["c_stage"]
        return dvout, dvg, dvd, dvs

    def stage_current(self, vs):
        p = self.p
        return p["i_stage"] * math.exp(min(-vs / (p["n_stage"] * p["thermal"]), 60.0))
