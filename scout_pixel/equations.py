# ==========================================================================
# equations.py : first sizes from hand equations
# ==========================================================================

import math
from dataclasses import dataclass
from pathlib import Path

from scout_pixel import design

# LED, six in parallel
LED_COUNT       = 6
LED_CAPACITANCE = 85e-15
LED_OFF_POINT   = (2.75, 200e-9)
LED_ON_POINT    = (5.00, 384e-6)
CATHODE         = -2.75

# ON current and its limits
ION_UA     = 384.0
ION_MIN_UA = 345.6
ION_MAX_UA = 422.4

# Supplies
VDDA        = 3.3
VDDA_DROOP  = 3.135
VCORE       = 1.8
VCORE_RANGE = (1.71, 1.8, 1.89)
VDDA_STRAP  = 5.3e-3

# Reference design, fast driver section III
REFERENCE_ANODE     = 2.25
REFERENCE_SWING     = 1.2
REFERENCE_CCOMP     = 960e-15
REFERENCE_TOLERANCE = 0.005

# Headroom split at 384 uA
T1_DROP = 0.50
T3_DROP = 0.04

# Mismatch
AVT_PFET        = 12e-3 * 1e-6
MISMATCH_BUDGET = 0.015
REPLICA_COPIES  = 24

# Design choices
T1_OVERDRIVE      = 0.30
T2_OVERDRIVE      = 0.25
CCOMP_ALLOWANCE   = 1.02
CASCODE_UNITS     = 8
MIRROR_UNITS      = 4
FINGER_WIDTH      = 10.0
L_MIN_THICK       = 0.5

# ==========================================================================
# Process constants
# ==========================================================================
# From tests/fixtures/process.sp at tt, 27 C (ngspice 45, models from the tt
# section of sky130.lib.spice). Square law through two points a factor 4
# apart in current; test_equations reruns the deck and compares.

@dataclass(frozen=True)
class SquareLaw:
    threshold: float
    transconductance: float

    def overdrive(self, current, ratio):
        return math.sqrt(2.0 * current / (self.transconductance * ratio))

    def ratio(self, current, overdrive):
        return 2.0 * current / (self.transconductance * overdrive ** 2)


PFET_T1      = SquareLaw(0.905524, 3.85786e-05)
PFET_T2      = SquareLaw(1.02964,  3.86425e-05)
PFET_CASCODE = SquareLaw(0.918807, 2.62243e-05)
NFET_MIRROR  = SquareLaw(0.753913, 8.19511e-05)
T3_OHM_UM    = 12554.3
CACC_FF_UM2  = {0.9: 2.75277, 1.8: 2.8146, 2.7: 2.86401}

# ==========================================================================
# Reference check
# ==========================================================================


class ReferenceCheckError(design.DesignError):
    pass


def reference_ccomp(led_count=LED_COUNT, capacitance=LED_CAPACITANCE,
                    anode=REFERENCE_ANODE, swing=REFERENCE_SWING):
    return led_count * capacitance * anode / swing


def check_reference(published=REFERENCE_CCOMP, tolerance=REFERENCE_TOLERANCE, **inputs):
    computed = reference_ccomp(**inputs)
    error = abs(computed - published) / published
    if error > tolerance:
        raise ReferenceCheckError(
            f"reference check failed: {computed * 1e15:.1f} fF against the published "
            f"{published * 1e15:.1f} fF is {error * 100:.2f} % off, more than "
            f"{tolerance * 100:.2f} %")
    return computed

# ==========================================================================
# LED
# ==========================================================================


@dataclass(frozen=True)
class LedFit:
    saturation_current: float
    emission_voltage:   float

    def current(self, voltage):
        return self.saturation_current * (math.exp(voltage / self.emission_voltage) - 1.0)

    def voltage(self, current):
        return self.emission_voltage * math.log(current / self.saturation_current + 1.0)


def led_fit(low=LED_OFF_POINT, high=LED_ON_POINT):
    (v_low, i_low), (v_high, i_high) = low, high
    emission = (v_high - v_low) / math.log(i_high / i_low)
    for _ in range(50):
        saturation = i_low / (math.exp(v_low / emission) - 1.0)
        ratio = (i_high / saturation + 1.0)
        emission = v_high / math.log(ratio)
    saturation = i_low / (math.exp(v_low / emission) - 1.0)
    return LedFit(saturation, emission)


def anode_voltage(current_ua):
    return led_fit().voltage(current_ua * 1e-6) + CATHODE

# ==========================================================================
# Budgets
# ==========================================================================


def charge(anode=None):
    anode = anode_voltage(ION_UA) if anode is None else anode
    return LED_COUNT * LED_CAPACITANCE * anode


def ccomp0(vcore=VCORE):
    return charge() / vcore


@dataclass(frozen=True)
class Headroom:
    total: float
    t1:    float
    t2:    float
    t3:    float


def headroom(vdda=VDDA, current_ua=ION_UA, t1=T1_DROP, t3=T3_DROP):
    total = vdda - anode_voltage(current_ua)
    return Headroom(total, t1, total - t1 - t3, t3)


def recharge_time(ccomp, vcore=VCORE, current=ION_UA * 1e-6):
    return ccomp * vcore / current


def sigma_vt(area_um2, avt=AVT_PFET):
    return avt / math.sqrt(area_um2 * 1e-12)


def mismatch_sigma(overdrive, area_um2, copies=REPLICA_COPIES, avt=AVT_PFET):
    single = sigma_vt(area_um2, avt)
    return (2.0 / overdrive) * math.sqrt(single ** 2 + single ** 2 / copies)


def mismatch_area(overdrive, budget=MISMATCH_BUDGET, copies=REPLICA_COPIES, avt=AVT_PFET):
    single = budget * overdrive / (2.0 * math.sqrt(1.0 + 1.0 / copies))
    return (avt / single) ** 2 * 1e12


def far_loss(overdrive, strap=VDDA_STRAP):
    return 2.0 * strap / overdrive

# ==========================================================================
# First sizes
# ==========================================================================


def fingers(width, finger=FINGER_WIDTH):
    return max(1, math.ceil(width / finger - 1e-9))


def device(model, w, l, nf, copies=None):
    entry = {"model": f"sky130_fd_pr__{model}", "w": round(w, 2), "l": round(l, 2), "nf": nf}
    if copies is not None:
        entry["copies"] = copies
    return entry


def gate_area(entry):
    return entry["w"] * entry["l"] * entry["nf"] * entry.get("copies", 1)


# Not sized by these equations: the settle bench and the layout set them.
SWITCHES = {
    "t4": device("nfet_g5v0d10v5", 5.0, 0.5, 2),
    "t7": device("nfet_g5v0d10v5", 5.0, 0.5, 2),
    "t5": device("pfet_01v8", 5.0, 0.15, 2),
    "t6": device("nfet_01v8", 3.0, 0.15, 1),
}
LOGIC_CELL = "sky130_fd_sc_hd__a21o_2"
DECOUPLING = device("pfet_g5v0d10v5", 10.0, 10.0, 1, copies=16)

# The drain of every sink follows VSOURCE or VCASC, so a droop or a line kick
# reaches the mirror gate through the sinks' gate-drain capacitance. About
# 28 pF on the gate holds it (bias-line study, section 7).
MIRROR_DECOUPLING = device("nfet_g5v0d10v5", 10.0, 10.0, 1, copies=96)

# Local cascode gate of each pixel, from the bias-line study (doc/bias_line_study.rst).
# cn cancels the drain step of t2 on CL; ccl holds CL against VSS during a VDDA droop.
ISOLATION = {
    "rc":  device("res_xhigh_po_0p35", 0.35, 0.71, 1),
    "ccl": device("cap_mim_m3_1", 9.85, 9.85, 1),
}

# Neutraliser cn, square MIM, kept in ratio to the overlap capacitance of t2.
# The drain step over the CTRL step alone gives 2.3 / 1.8 = 1.28; the study
# drew 60 fF against 180 um of t2, and its runs held the operating point there.
T2_OVERLAP_FF_UM   = 0.216
NEUTRALISER_RATIO  = 60.0 / (T2_OVERLAP_FF_UM * 180.0)
MIM_FF_UM2         = 2.0
MIM_SHRINK_UM      = 0.15


def neutraliser_ff(t2_width_um):
    return NEUTRALISER_RATIO * T2_OVERLAP_FF_UM * t2_width_um


def neutraliser_side(t2_width_um):
    # the kit's MIM is ca x (w + dw) x (l + dw); dw is 0.15 um at nominal
    return round(math.sqrt(neutraliser_ff(t2_width_um) / MIM_FF_UM2) - MIM_SHRINK_UM, 2)


def neutraliser_expression(width, fingers):
    """neutraliser_side for ngspice, with t2's finger width a parameter."""
    return (f"sqrt({NEUTRALISER_RATIO * T2_OVERLAP_FF_UM / MIM_FF_UM2:.6g}*{width}*{fingers})"
            f"-{MIM_SHRINK_UM:g}")


def neutraliser(t2):
    side = neutraliser_side(t2["w"] * t2["nf"])
    return device("cap_mim_m3_1", side, side, 1)

MIRROR     = device("nfet_g5v0d10v5", 10.0, 2.0, 1)

# Enable hold of the generator. The shifter input, in series with a device
# on VCORE, pulls HOLD down against a load of about 60 uA from 1.71 V of EN.
# With VCORE absent the stack leaks less than the load even at a few hundred
# millivolts of VDDA, so HOLD rises with VDDA. The sink gates get a finger
# for each IREF that their sink carries, so that the sinks stay saturated,
# and the hold switches meet only leakage, because the sinks are cut first.
ENABLE = {
    "shift_input": device("nfet_g5v0d10v5", 5.0, 0.5, 1, copies=1),
    "shift_core":  device("nfet_g5v0d10v5", 5.0, 0.5, 1, copies=1),
    "shift_load":  device("pfet_g5v0d10v5", 2.0, 2.0, 1, copies=1),
    "shift_inv_p": device("pfet_g5v0d10v5", 2.0, 2.0, 1, copies=1),
    "shift_inv_n": device("nfet_g5v0d10v5", 4.0, 0.5, 1, copies=1),
    "gate_source": device("nfet_g5v0d10v5", 10.0, 0.5, REPLICA_COPIES, copies=1),
    "gate_casc":   device("nfet_g5v0d10v5", 10.0, 0.5, CASCODE_UNITS // MIRROR_UNITS, copies=1),
    "hold_source": device("pfet_g5v0d10v5", 10.0, 0.5, 2, copies=1),
    "hold_casc":   device("pfet_g5v0d10v5", 5.0, 0.5, 1, copies=1),
}


@dataclass
class Sizing:
    near_ua:       float
    far_ua:        float
    iref_ua:       float
    t1_overdrive:  float
    t2_overdrive:  float
    t2_droop_room: float
    t3_drop:       float
    cascode_gate:  float
    ccomp:         float
    pixel:         dict
    bias:          dict


def size():
    # t1 at its planned overdrive, near and far pixel astride 384 uA
    loss = far_loss(T1_OVERDRIVE)
    near = ION_UA * 1e-6 * (1.0 + loss / 2.0)
    far = near * (1.0 - loss)
    t1_width = PFET_T1.ratio(near, T1_OVERDRIVE) * L_MIN_THICK
    t1 = device("pfet_g5v0d10v5", FINGER_WIDTH, L_MIN_THICK, fingers(t1_width))
    while gate_area(t1) < mismatch_area(T1_OVERDRIVE):
        t1["nf"] += 1
    t1_ratio = t1["w"] * t1["nf"] / t1["l"]
    t1_overdrive = PFET_T1.overdrive(near, t1_ratio)

    # t2 saturated at the droop and at the upper limit
    room = headroom(VDDA_DROOP, ION_MAX_UA).t2
    t2_width = PFET_T2.ratio(ION_MAX_UA * 1e-6, T2_OVERDRIVE) * L_MIN_THICK
    t2 = device("pfet_g5v0d10v5", FINGER_WIDTH, L_MIN_THICK, fingers(t2_width))
    t2_ratio = t2["w"] * t2["nf"] / t2["l"]

    # t3 in triode, under its drop at the upper limit
    t3_width = T3_OHM_UM * ION_MAX_UA * 1e-6 / T3_DROP
    t3 = device("pfet_g5v0d10v5", FINGER_WIDTH, L_MIN_THICK, fingers(t3_width))
    t3_drop = T3_OHM_UM / (t3["w"] * t3["nf"]) * near

    # Ccomp from the mean accumulation capacitance over the swing of A over B
    ccomp = ccomp0() * CCOMP_ALLOWANCE
    cacc = sum(CACC_FF_UM2.values()) / len(CACC_FF_UM2) * 1e-15
    ccomp_length = ccomp / cacc / (2 * FINGER_WIDTH)
    cap = device("pfet_g5v0d10v5", FINGER_WIDTH, round(ccomp_length / 0.05) * 0.05, 2)

    # generator: replica, NMOS mirror, cascode bias
    iref = near
    rep1 = dict(t1, copies=REPLICA_COPIES)
    rep2 = dict(t2, copies=REPLICA_COPIES)
    mirror_units = MIRROR_UNITS
    mn_ref = dict(MIRROR, copies=mirror_units)
    mn_out = dict(MIRROR, copies=mirror_units * REPLICA_COPIES)
    mn_casc = dict(MIRROR, copies=CASCODE_UNITS)
    cascode_current = iref / mirror_units
    t2_overdrive = PFET_T2.overdrive(near, t2_ratio)
    cascode_gate = T1_DROP + PFET_T2.threshold + t2_overdrive
    cascode_ratio = PFET_CASCODE.ratio(cascode_current, cascode_gate - PFET_CASCODE.threshold)
    cascode_length = 4.0
    cascode_fingers = 4
    mp_casc = device("pfet_g5v0d10v5", cascode_ratio * cascode_length / cascode_fingers,
                     cascode_length, cascode_fingers, copies=CASCODE_UNITS)

    pixel = {"t1": t1, "t2": t2, "t3": t3, **SWITCHES, "ccomp": cap, **ISOLATION,
             "cn": neutraliser(t2),
             "logic": {"cell": LOGIC_CELL}}
    bias = {"iref_ua": round(iref * 1e6, 1), "rep1": rep1, "rep2": rep2,
            "mn_ref": mn_ref, "mn_out": mn_out, "mn_casc": mn_casc, "mp_casc": mp_casc,
            "dec_source": dict(DECOUPLING), "dec_casc": dict(DECOUPLING),
            "dec_iref": dict(MIRROR_DECOUPLING),
            **{name: dict(entry) for name, entry in ENABLE.items()}}
    return Sizing(near * 1e6, far * 1e6, iref * 1e6, t1_overdrive, t2_overdrive,
                  room - PFET_T2.overdrive(ION_MAX_UA * 1e-6, t2_ratio), t3_drop,
                  cascode_gate, cap["w"] * cap["l"] * cap["nf"] * cacc, pixel, bias)

# ==========================================================================
# Design point file
# ==========================================================================
# The equations write the first sizes to a file of their own. The refine
# step reads it and writes the design point, design/led_pixel.toml.

FIRST_SIZES = Path("design/led_pixel.equations.toml")

BANNER = """\
# ==========================================================================
# {name} : {about}
# ==========================================================================
# Generated by `python3 -m scout_pixel {step}`. Do not edit.
"""


def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return repr(value)
    return str(value)


def _table(name, entries):
    width = max(len(key) for key in entries)
    lines = [f"[{name}]"]
    lines += [f"{key.ljust(width)} = {_value(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def render_point(pixel, bias, name, about, step):
    tables = []
    for device in design.PIXEL_DEVICES:
        tables.append(_table(f"pixel.{device}", pixel[device]))
    tables.append(_table("pixel.logic", pixel["logic"]))
    tables.append(_table("bias", {"iref_ua": bias["iref_ua"]}))
    for device in design.BIAS_DEVICES:
        tables.append(_table(f"bias.{device}", bias[device]))
    return BANNER.format(name=name, about=about, step=step) + "\n" + "\n".join(tables)


def render(sizing):
    return render_point(sizing.pixel, sizing.bias, FIRST_SIZES.name,
                        "first sizes of led_pixel and led_bias", "equations")


def write(sizing, path=FIRST_SIZES):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(sizing))
    design.load(path)
    return path

# ==========================================================================
# Summary
# ==========================================================================


def summary(sizing):
    room = headroom()
    droop = headroom(VDDA_DROOP)
    fit = led_fit()
    t1 = sizing.pixel["t1"]
    lines = [
        f"reference check  {reference_ccomp() * 1e15:7.1f} fF against "
        f"{REFERENCE_CCOMP * 1e15:.0f} fF",
        "Ccomp0           " + ", ".join(f"{ccomp0(v) * 1e15:.1f} fF at {v} V" for v in VCORE_RANGE),
        f"LED fit          Is {fit.saturation_current:.4e} A, nVt {fit.emission_voltage:.5f} V",
        "anode            " + ", ".join(f"{anode_voltage(i):.3f} V at {i} uA"
                                        for i in (ION_MIN_UA, ION_UA, ION_MAX_UA)),
        f"headroom         {room.total:.3f} V: t1 {room.t1:.2f}, t2 {room.t2:.2f}, "
        f"t3 {room.t3:.2f}; droop {droop.total:.3f} V, t2 {droop.t2:.3f}",
        f"recharge         {recharge_time(ccomp0()) * 1e9:.2f} ns, "
        f"{recharge_time(ccomp0(), VCORE_RANGE[2]) * 1e9:.2f} ns at {VCORE_RANGE[2]} V",
        f"mismatch         t1 gate {gate_area(t1):.0f} um2 (at least "
        f"{mismatch_area(T1_OVERDRIVE):.0f}), sigma "
        f"{mismatch_sigma(sizing.t1_overdrive, gate_area(t1)) * 100:.2f} %",
        f"ON current       near {sizing.near_ua:.1f} uA, far {sizing.far_ua:.1f} uA, "
        f"IREF {sizing.iref_ua:.1f} uA",
        f"t1               Vov {sizing.t1_overdrive:.3f} V",
        f"t2               Vov {sizing.t2_overdrive:.3f} V, "
        f"{sizing.t2_droop_room * 1e3:.0f} mV over Vov at the droop and {ION_MAX_UA} uA",
        f"t3               {sizing.t3_drop * 1e3:.1f} mV",
        f"Ccomp            {sizing.ccomp * 1e15:.1f} fF",
        f"VCASC            {sizing.cascode_gate:.3f} V below VDDA",
    ]
    return "\n".join(lines)


def main(path=FIRST_SIZES):
    check_reference()
    sizing = size()
    print(summary(sizing))
    print(f"wrote {write(sizing, path)}")
    return sizing
