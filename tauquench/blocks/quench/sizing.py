"""Sizes the quench front end from the kit map's device figures and prints the hand calculation."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from tauquench import kits, spad
from tauquench.blocks.quench import schematic
from tauquench.kits.figures import OVERDRIVE as OVERDRIVE_READ
from tauquench.kits.figures import VTH_CURRENT

# HAND-MODEL CONSTANTS
EPS_OX = 3.45e-11  # F/m, SiO2
THETA = {"nmos": 0.1, "pmos": 0.5}  # 1/V, mobility degradation about the overdrive at which beta was read
OVERLAP_FRACTION = 0.25  # gate-drain and gate-source overlap, as a share of W*L*Cox at L = 0.5 um

SUBTHRESHOLD_N = 1.4  # slope factor of the thick NMOS
DETECTOR_WIRING = 25e-15  # F on the detector gate, from the first extracted layout

# DETECTOR AND REFERENCE
I_BIAS = 0.25e-6  # A into IBIAS, from the row's mirror
ROW_PIXELS = 4  # pixels that share the row's reference
ROW_BRANCHES = 2  # the row's master branch and its mirror's cascode bias, each at IBIAS
DETECTOR = (16.0, None)  # um; no length means the rated minimum
REPLICA_RATIO = 1.0  # replica W over detector W at the same length
STACK = (4.0, 2.0)
SINK = (3.2, None)  # sets the follower's current as a share of IBIAS, 0.2
COUPLING = (16.0, 4.0)
VREF_CAP_L = 8.0  # um, the length of vref's decoupling capacitor where a kit asks for one
OPTIONAL = {"Mvrefcap"}  # devices of the template that a kit may leave out

# SPECIFICATION TARGETS USED BY THE SIZING
RECHARGE_NS = 5.0
HOLD_SHORTEST_NS = 5.0
OUT_LOAD_F = 50e-15  # maximum load on OUT, stated in the port table
HOLD_UNITS = (1, 2, 4, 8)
VEX_POINTS = (1.0, 2.0, 3.3)
SHIFTER_RATIO = 5.0  # pull-down current over the core PMOS it overpowers, worst corner
RECHARGE_MARGIN = 2.5
SHIFTER_MIN_W = 3.0  # um; the set side carries the photon edge

# FIXED SIZES
# Core PMOS are drawn at 0.25 um because pfet_01v8 at 0.15 um leaks about 206 nA per um at ff_hot.
CORE_PMOS_L = 0.25
# Devices whose size follows from the calculation are set in size(); the rest are logic
# and switches at near-minimum size, listed here as (w, l) in um; no length means the rated minimum.
LOGIC = {
    "Mpass": (4, None), "Mpassp": (3, None), "Mpassn": (2, None), "Mgndp": (1, None), "Mgndn": (2, None),
    "Mground": (4, None), "Mpassdum": (4, None), "Mpassdumr": (8, None),
    "Mdrn": (4, None), "Mdrp": (4, None), "Mdrd": (1, None), "Mcasc": (8, None), "Mlevel": (10, None),
    "Mdetkeep": (0.42, 3), "Mdetpre": (2, None), "Mdetlatch": (0.42, 1),
    "Mhitp": (5, None), "Mhitn": (0.6, None), "Mhqp": (5, None), "Mhqn": (1, None),
    "Mqp": (10, None), "Mqn": (10, None), "Mkeepsw": (1, None),
    "Mtrst1": (1, None), "Mtrst2": (2, None),
    "Msw1a": (2, None), "Msw1b": (2, None), "Msw2": (2, None), "Msw4a": (4, None), "Msw4b": (4, None),
    "Mtfb": (0.42, 1), "Mtip": (1, None), "Mtin": (1, None), "Mhep": (1, None), "Mhen": (0.5, None),
    "Mqbp1": (2, None), "Mqbp2": (4, None), "Mqbp3": (4, None),
    "Mqbn1": (3, None), "Mqbn2": (5, None), "Mqbn3": (5, None),
    "Msetp1": (1, None), "Msetp2": (1, None), "Msetn1": (1, None), "Msetn2": (1, None),
    "Mrlp1": (4, None), "Mrlp2": (4, None), "Mrln1": (6, None), "Mrln2": (6, None),
    "Mrbp1": (2, None), "Mrbp2": (4, None), "Mrbp3": (4, None),
    "Mrbn1": (3, None), "Mrbn2": (3, None), "Mrbn3": (3, None),
    "Mpwp": (1, None), "Mpwn": (0.42, 4), "Mpwcap": (4, 2),
    "Mpw2p": (1, None), "Mpw2n": (0.5, None), "Mpw3p": (2, None), "Mpw3n": (1, None),
    "Mrdp": (1, None), "Mrdn": (0.42, None), "Mrdcap": (8, 2), "Mrelp": (1, None), "Mreln": (1, None),
    "Mlsu": (1, None), "Mlsu2": (1, None), "Mlspa": (0.42, CORE_PMOS_L), "Mlspb": (0.42, 0.5), "Moutn": (1, None),
    "Mokf": (0.42, 1), "Moksf": (0.42, 4), "Mokp": (0.42, 1), "Moksp": (0.42, 4), "Mok": (6, None),
}
# Widest finger, um. On SKY130 narrower fingers at L = 0.5 um hit a bin of the thick NMOS model that ngspice rejects
# (Pclm < 0) for 16 to 20 um in 3 or more fingers. On SG13G2 a device in its own ring has ties contacted on two
# sides only, and LU.d allows 6 um of tie beyond a contact, so its fingers stay short.
MAX_FINGER_WIDTH = {"sky130": 8.0, "sg13g2": 4.0}


def thermal_voltage(celsius: float) -> float:
    return 8.617e-5 * (celsius + 273.15)


class SizingError(Exception):
    pass


@dataclass
class Design:
    kit: str
    devices: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    lines: list = field(default_factory=list)

    def say(self, text=""):
        self.lines.append(text)

    def put(self, name, w, l):
        w = round(w, 2)
        nf = max(1, math.ceil(w / MAX_FINGER_WIDTH[self.kit] - 1e-9))
        self.devices[name] = {"w": w, "l": l, "nf": nf}


def limits_corners(kit_name: str, root: Path) -> dict:
    try:
        corners = kits.locked_corners(kit_name, root)
    except kits.KitError as error:
        raise SizingError(str(error)) from None
    return {corner["name"]: corner for corner in corners}


class Devices:
    """Square-law figures of the kit map's devices, one corner at a time."""

    def __init__(self, kit):
        self.kit = kit
        try:
            self.table = kit.table["figures"]
        except KeyError:
            raise SizingError(f"kit {kit.name} has no [figures] table") from None
        try:
            self.cox = {cls: EPS_OX / (kit.table["process"][f"tox_{cls}_nm"] * 1e-9) for cls in ("thick", "core")}
        except KeyError:
            raise SizingError(f"kit {kit.name} has no [process] oxide thicknesses") from None

    def vth(self, role, corner):
        return self.table[role][corner][0]

    def beta(self, role, corner):
        return self.table[role][corner][1] * 1e-6

    def degradation(self, role, overdrive):
        theta = THETA[role.split("_")[1][0] + "mos"]
        reference = OVERDRIVE_READ[role.split("_")[0]]
        return (1 + theta * reference) / (1 + theta * overdrive)

    def saturation(self, role, corner, w, l, vgs):
        overdrive = vgs - self.vth(role, corner)
        if overdrive <= 0:
            return 0.0
        return 0.5 * self.beta(role, corner) * (w / l) * overdrive ** 2 * self.degradation(role, overdrive)

    def on_resistance(self, role, corner, w, l, vgs):
        overdrive = vgs - self.vth(role, corner)
        if overdrive <= 0:
            raise SizingError(f"{role} is off at {corner} with Vgs = {vgs} V")
        return 1 / (self.beta(role, corner) * (w / l) * overdrive * self.degradation(role, overdrive))

    def gate_cap(self, cls, w, l):
        return self.cox[cls] * w * l * 1e-12


def kit_sizing(kit, key: str) -> float:
    """A number from the kit's [sizing] table, which every kit must give."""
    value = kit.table.get("sizing", {}).get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"kit {kit.name} gives no {key} number in its [sizing] table")
    return float(value)


def size(kit_name: str, root: Path | None = None) -> Design:
    root = root or Path.cwd()
    kit = kits.load(kit_name)
    dev = Devices(kit)
    corners = limits_corners(kit_name, root)
    standin = spad.parameters()
    rs, cj, i_release = standin["rs"], standin["cj"], standin["i_release"]
    roles = schematic.device_roles()
    design = Design(kit=kit_name)
    say = design.say
    l_n = float(kit.device("thick_nmos").get("l_min_rated", kit.device("thick_nmos")["l_min"]))
    l_p = float(kit.device("thick_pmos").get("l_min_rated", kit.device("thick_pmos")["l_min"]))
    l_core = float(kit.device("core_nmos")["l_min"])
    vddh = {name: float(c["params"]["vddh"]) for name, c in corners.items()}
    vddl = {name: float(c["vdd"]) for name, c in corners.items()}

    shortest = {"thick_nmos": l_n, "thick_pmos": l_p, "core_nmos": l_core, "core_pmos": l_core}
    for name, (w, l) in LOGIC.items():
        if name not in roles:
            raise SizingError(f"{name} is sized but not placed in the schematic template")
        design.put(name, w, shortest[roles[name]] if l is None else l)

    say(f"quench_frontend sizing, {kit_name}")
    say(f"stand-in: Rs = {rs:g} ohm, Cj = {cj * 1e15:g} fF, I_release = {i_release * 1e6:g} uA")
    say()

    # DETECTOR
    say("DETECTOR (AC coupled, restored to a replica biased from IBIAS)")
    w_det, l_det = DETECTOR[0], DETECTOR[1] or l_n
    sink = (SINK[0], SINK[1] or l_n)
    w_cc, l_cc = COUPLING
    design.put("Mdet", w_det, l_det)
    design.put("Mref", w_det * REPLICA_RATIO, l_det)
    design.put("Mstack", *STACK)
    share = (sink[0] / sink[1]) / (w_det * REPLICA_RATIO / l_det)
    follow_l = STACK[1]
    design.put("Msink", *sink)
    design.put("Mfollow", max(round(share * STACK[0] / STACK[1] * follow_l, 2), kit.device("thick_nmos")["w_min"]), follow_l)
    design.put("Mcouple", w_cc, l_cc)
    vref_cap = kit_sizing(kit, "vref_cap_ff")
    if vref_cap < 0:
        raise SizingError(f"vref_cap_ff {vref_cap} of kit {kit_name} is below 0 fF")
    if vref_cap > 0:
        l_vc = VREF_CAP_L
        w_vc = math.ceil(vref_cap * 1e-15 / (dev.cox["thick"] * 1e-12) / l_vc * 10) / 10
        design.put("Mvrefcap", w_vc, l_vc)
    c_couple = dev.gate_cap("thick", w_cc, l_cc)
    c_gate = dev.gate_cap("thick", w_det, l_det) * (1 + 2 * OVERLAP_FRACTION)
    c_g = c_couple + c_gate + DETECTOR_WIRING
    ratio = c_couple / c_g
    say(f"  coupling {w_cc:g}/{l_cc:g} PMOS cap = {c_couple * 1e15:.0f} fF, detector gate {c_gate * 1e15:.0f} fF,"
        f" wiring {DETECTOR_WIRING * 1e15:.0f} fF: ratio {ratio:.2f}")
    if "Mvrefcap" in design.devices:
        d = design.devices["Mvrefcap"]
        say(f"  vref decoupled to VDDH by a {d['w']:g}/{d['l']:g} PMOS cap ="
            f" {dev.gate_cap('thick', d['w'], d['l']) * 1e15:.0f} fF, the kit's {vref_cap:g} fF")
    say(f"  IBIAS = {I_BIAS * 1e6:g} uA into the replica {w_det * REPLICA_RATIO:g}/{l_det:g} under the stacked diode"
        f" {STACK[0]:g}/{STACK[1]:g}; detector {w_det:g}/{l_det:g}")
    plateau = 1.0 - rs * i_release
    step = ratio * plateau
    squares_det = w_det / l_det
    i_det = I_BIAS / REPLICA_RATIO
    i_sink = share * I_BIAS
    say(f"  armed detector current IBIAS / {REPLICA_RATIO:g} = {i_det * 1e9:.0f} nA;"
        f" VEX = 1.0 V: the anode plateau {plateau:.2f} V lifts the gate by {step:.2f} V")
    armed = I_BIAS + i_det + i_sink + ROW_BRANCHES * I_BIAS / ROW_PIXELS
    for corner in corners:
        vth = dev.vth("thick_nmos", corner)
        slope = SUBTHRESHOLD_N * thermal_voltage(corners[corner]["temp"])
        rest = vth + slope * math.log(i_det / (VTH_CURRENT * squares_det))
        overdrive = rest + step - vth
        tau = slope / i_sink * c_g
        say(f"  {corner}: det_g rests at {rest:.3f} V ({rest - vth:+.3f} V from Vth), armed {armed * 1e6:.3f} uA,"
            f" overdrive after the plateau step {overdrive:.2f} V, restore tau {tau * 1e9:.0f} ns")
        design.figures[f"detector_rest_v_{corner}"] = round(rest, 4)
        design.figures[f"detector_overdrive_v_{corner}"] = round(overdrive, 3)
    say(f"  armed bias current: IBIAS {I_BIAS * 1e6:g} uA + detector {i_det * 1e6:.3f} uA + follower"
        f" {i_sink * 1e6:.4f} uA + the row reference's"
        f" {ROW_BRANCHES} x {I_BIAS * 1e6:g} uA / {ROW_PIXELS} = {armed * 1e6:.3f} uA, before leakage")
    design.figures["ibias_ua"] = I_BIAS * 1e6
    design.figures["row_pixels"] = ROW_PIXELS
    design.figures["armed_bias_ua"] = round(armed * 1e6, 4)

    # ANODE NODE
    c_anode = cj + c_couple * (c_gate / (c_couple + c_gate)) + 15e-15
    tau_rise = rs * c_anode
    say(f"  anode node {c_anode * 1e15:.0f} fF with the stand-in, rise tau {tau_rise * 1e12:.0f} ps")
    say()

    # QUENCH STACK AND KEEPER
    say("QUENCH STACK AND KEEPER")
    for corner in ("ss_cold", "ff_hot"):
        top = vddh[corner] - dev.vth("thick_nmos", corner) * 1.2
        say(f"  {corner}: stack pulls ANODE to about VDDH - 1.2 Vtn = {top:.2f} V, above VEX = 1.0 V by {top - 1.0:.2f} V")
    w_keep = kit.device("thick_nmos")["w_min"]
    corner = "ss_cold"
    l_keep = 4.0
    i_keep = dev.saturation("thick_nmos", corner, w_keep, l_keep, vddl[corner])
    design.put("Mkeep", w_keep, l_keep)
    say(f"  keeper {w_keep:g}/{l_keep:g}, gate on VDDL, saturated: {i_keep * 1e9:.0f} nA at {corner},"
        f" which would pull a floating anode down at {i_keep / c_anode * 1e-6:.1f} mV/ns")
    i_keep_hot = dev.saturation("thick_nmos", "ff_hot", w_keep, l_keep, vddl["ff_hot"])
    say(f"  keeper at ff_hot {i_keep_hot * 1e6:.2f} uA, cut by Mkeepsw while the pixel is detected")
    passdum = design.devices["Mpassdum"]["w"] + design.devices["Mpassdumr"]["w"]
    say(f"  pass switch {design.devices['Mpass']['w']:g} um with {passdum:g} um of dummies on ANODE switched the other way;"
        f" the {design.devices['Mpassdumr']['w']:g} um on dum_r, through a transmission gate from hitq, turns off"
        f" as the recharge starts")
    say()

    # RECHARGE SWITCH
    say("RECHARGE SWITCH")
    corner = "ss_hot"
    worst_start = max(vddh[corner] - 1.2 * dev.vth("thick_nmos", corner), max(VEX_POINTS) - rs * i_release)
    settle = math.log(worst_start / (0.02 * min(VEX_POINTS)))
    budget = RECHARGE_NS * 1e-9 / RECHARGE_MARGIN - 0.5e-9
    c_total = c_anode + 20e-15
    r_max = budget / (settle * c_total)
    w_rch = l_n * dev.on_resistance("thick_nmos", corner, 1.0, 1.0, vddh[corner]) / r_max
    w_rch = math.ceil(w_rch * 2) / 2
    design.put("Mrch", w_rch, l_n)
    share = kit_sizing(kit, "recharge_dummy_share")
    if not 0 < share <= 1:
        raise SizingError(f"recharge_dummy_share {share} of kit {kit_name} is not in (0, 1]")
    w_dum = max(kit.device("thick_nmos")["w_min"], round(w_rch * share * 2) / 2)
    design.put("Mrchdum", w_dum, l_n)
    r_on = dev.on_resistance("thick_nmos", corner, w_rch, l_n, vddh[corner])
    say(f"  worst start {worst_start:.2f} V to 0.02 VEX = {0.02 * min(VEX_POINTS) * 1e3:.0f} mV: {settle:.1f} time constants")
    say(f"  budget {RECHARGE_NS:g} ns / margin {RECHARGE_MARGIN:g} less 0.5 ns break before make: Ron below {r_max:.0f} ohm")
    say(f"  Mrch {w_rch:g}/{l_n:g}: Ron = {r_on:.0f} ohm at {corner}, settling {settle * r_on * c_total * 1e9:.2f} ns")
    design.figures["recharge_ron_ohm_ss_hot"] = round(r_on, 1)
    design.figures["recharge_ron_w_um"] = w_rch
    say(f"  dummy {w_dum:g}/{l_n:g} on ANODE ({share:g} of the switch's width, the kit's share), source and drain")
    say("  shorted, gate on rch_b: it forms its channel as the switch releases its own, and takes back the")
    say("  charge that the switch leaves on ANODE")
    say("  the latch resets once gnd_en falls, after the pass switch is back on, so the switch absorbs")
    say("  its charge. The pulse-width delay on Mpwn ends the pulse when hit stays high. OUT may fall")
    say("  only once rel has risen, a delay on Mrdn and Mrdcap after the release, so that a photon that")
    say("  meets the released switch is detected first.")
    say()

    # HOLD TIMER
    say("HOLD TIMER")
    corner = "tt"
    w_src, l_src = 0.42, 1.0
    i_src = dev.saturation("thick_pmos", corner, w_src, l_src, vddh[corner])
    v_trip = 0.45 * vddh[corner]
    c_parasitic = 50e-15
    c_unit = i_src * HOLD_SHORTEST_NS * 1e-9 / v_trip
    if c_unit < 2 * c_parasitic:
        raise SizingError(f"timer unit {c_unit * 1e15:.0f} fF is too close to the node's parasitics")
    l_cap = 4.0
    w_cap = math.ceil(c_unit / (dev.cox["thick"] * 1e-12) / l_cap * 10) / 10
    w_base = math.ceil((c_unit - c_parasitic) / (dev.cox["thick"] * 1e-12) / l_cap * 10) / 10
    design.put("Mtsrc", w_src, l_src)
    design.put("Mcap0", w_base, l_cap)
    for name, units in (("Mcap1", 1), ("Mcap2", 2), ("Mcap4", 4)):
        design.put(name, w_cap * units, l_cap)
    say(f"  source {w_src:g}/{l_src:g} PMOS, gate on DET: {i_src * 1e6:.0f} uA at {corner}; trip at 0.45 VDDH = {v_trip:.2f} V (the 1/0.5 inverter on the timing node)")
    say(f"  unit {w_cap:g}/{l_cap:g} PMOS cap = {dev.gate_cap('thick', w_cap, l_cap) * 1e15:.0f} fF; the fixed"
        f" {w_base:g}/{l_cap:g} cap and an estimated {c_parasitic * 1e15:.0f} fF of wiring and gates make the first unit")
    say("  HOLD[1:0] add 0, 1, 3 and 7 units: NMOS switches on the timing node connect unit 1 on")
    say("  HOLD0 or HOLD1, unit 2 on HOLD1 and unit 4 on HOLD0 and HOLD1")
    holds = []
    for units in HOLD_UNITS:
        c = (units - 1) * dev.gate_cap("thick", w_cap, l_cap) + dev.gate_cap("thick", w_base, l_cap) + c_parasitic
        holds.append(c * v_trip / i_src * 1e9)
    say("  hold at tt: " + ", ".join(f"{h:.1f} ns" for h in holds))
    design.figures["hold_ns_tt_hand"] = [round(h, 2) for h in holds]
    say()

    # LEVEL SHIFTER
    say("LEVEL SHIFTER (pull-down pair sized at maximum VDDL)")
    w_core_p, l_core_p = design.devices["Mlspa"]["w"], design.devices["Mlspa"]["l"]
    worst = None
    for corner in corners:
        i_p = dev.saturation("core_pmos", corner, w_core_p, l_core_p, vddl[corner])
        i_n_per_um = dev.saturation("thick_nmos", corner, 1.0, l_n, vddh[corner])
        need = SHIFTER_RATIO * i_p / i_n_per_um
        if worst is None or need > worst[0]:
            worst = (need, corner, i_p)
    w_ratio = max(math.ceil(worst[0] * 2) / 2, 1.0)
    w_set = max(w_ratio, SHIFTER_MIN_W)
    design.put("Mlsl", w_set, l_n)
    # The reset side is two devices in series, 1.5 and 3 times the single width.
    design.put("Mlsr", 1.5 * w_ratio, l_n)
    design.put("Mlsr2", 3 * w_ratio, l_n)
    say(f"  core PMOS {w_core_p:g}/{l_core_p:g} gives {worst[2] * 1e6:.0f} uA at {worst[1]} (VDDL {vddl[worst[1]]:g} V);"
        f" reset pull-down {w_ratio:g}/{l_n:g} for a ratio of {SHIFTER_RATIO:g} (Mlsr {1.5 * w_ratio:g} in series with"
        f" Mlsr2 {3 * w_ratio:g}), set pull-down {w_set:g}/{l_n:g} for the photon edge")
    say()

    # OUTPUT INVERTER
    say("OUTPUT (load on OUT)")
    corner = "ss_cold"
    t_edge = 0.1e-9
    i_need = OUT_LOAD_F * vddl[corner] / 2 / t_edge
    i_per_um = dev.saturation("core_pmos", corner, 1.0, CORE_PMOS_L, vddl[corner])
    w_out = math.ceil(i_need / i_per_um * 2) / 2
    design.put("Moutp", w_out, CORE_PMOS_L)
    design.figures["out_load_ff"] = round(OUT_LOAD_F * 1e15, 3)
    say(f"  {OUT_LOAD_F * 1e15:g} fF to VDDL/2 in {t_edge * 1e9:g} ns at {corner} needs {i_need * 1e6:.0f} uA:"
        f" PMOS {w_out:g}/{CORE_PMOS_L:g}")
    say()

    missing = sorted(set(roles) - set(design.devices) - OPTIONAL)
    if missing:
        raise SizingError("devices without a size: " + ", ".join(missing))

    # RATED LENGTH OF THICK DEVICES
    for name, values in design.devices.items():
        role = roles[name]
        if not role.startswith("thick"):
            continue
        rated = float(kit.device(role).get("l_min_rated", kit.device(role)["l_min"]))
        if values["l"] < rated - 1e-9:
            raise SizingError(f"{name}: L = {values['l']:g} um is below the rated {rated:g} um of {role}")
    return design


def check_ratio(hand: float, simulated: float, low: float = 0.67, high: float = 1.5) -> float:
    """Ratio of a hand figure to its simulated value, failing outside low to high."""
    if not (math.isfinite(hand) and math.isfinite(simulated)) or hand <= 0 or simulated <= 0:
        raise SizingError(f"cannot compare hand figure {hand!r} with simulated {simulated!r}")
    ratio = hand / simulated
    if not low <= ratio <= high:
        raise SizingError(f"hand figure {hand:.4g} against simulated {simulated:.4g} gives a ratio of"
                          f" {ratio:.3f}, outside {low:g} to {high:g}")
    return ratio


def check_difference(hand: float, simulated: float, tolerance: float) -> float:
    """Difference of a hand voltage from its simulated value, failing beyond the tolerance."""
    if not all(math.isfinite(value) for value in (hand, simulated, tolerance)) or tolerance <= 0:
        raise SizingError(f"cannot compare hand figure {hand!r} with simulated {simulated!r}")
    difference = hand - simulated
    if abs(difference) > tolerance:
        raise SizingError(f"hand figure {hand:.4g} against simulated {simulated:.4g} differs by"
                          f" {difference:+.4g}, more than {tolerance:g}")
    return difference


def write(design: Design, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {
        "generator": f"python -m tauquench.blocks.quench.sizing --kit {design.kit}",
        "kit": design.kit,
        "figures": design.figures,
        "devices": design.devices,
    }
    path.write_text(json.dumps(data, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", help="sizes file (default build/KIT/sizes.json)")
    args = parser.parse_args(argv)
    try:
        design = size(args.kit)
    except (SizingError, kits.KitError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print("\n".join(design.lines))
    out = Path(args.out or f"build/{args.kit}/sizes.json")
    write(design, out)
    print(f"sizes written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
