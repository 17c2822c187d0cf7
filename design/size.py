#!/usr/bin/env python3
# floe-bridge sizing

import argparse
import hashlib
import json
import math
import subprocess
import sys
import time

import numpy as np

from common import (FREQUENCY_HZ, LENGTHS_UM, LOGIC_FINGER_UM, MAIN_CORNERS, MC_MOS_GEOMETRIES, MC_PAIRS,
                    MC_RESISTOR_GEOMETRIES, NMOS_L_UM, PMOS_L_UM, REPO, RESISTOR_CORNERS, SKEW_CORNERS,
                    TRIP_LENGTHS_UM, UNIT_WN_UM, VDS_V, VOUT_LIST_V, VOUT_V, SizingError, Tables, coil_current,
                    driver_inverter_ratio, fingers, fmt, generated, progress, tag, write_table)
from decks import Spice, control, crossing, deck_head, inverter, mos, read_prints, read_wrdata

SCRIPT = "design/size.py"
SIZES = REPO / "design" / "sizes.json"
GENERATED = generated(SCRIPT)
CORNER_TAGS = [tag(corner, temp) for corner, temp in MAIN_CORNERS]
SKEW_TAGS = [tag(corner, temp) for corner, temp in SKEW_CORNERS]
TEMPERATURES_C = (0, 70)

# set budgets
INVERTER_MEAN_UA = 50.0
NEAR_TRIP_SHARE = 0.5
DELAY_BUDGET_NS = 2.0
TRIP_SIGMA_MV = 0.75
TRIP_ERROR_MV = 1.0
PAIR_RON_OHM = 10.0
SWITCH_LOSS_ALLOWANCE = 0.10
EDGE_CURRENT_MA = 3.0
EDGE_SLEW_V_NS = 0.2
TAP_TAU_NS = 8.0
HYSTERESIS_IN_MV = 100.0
KICK_STEP_IN_MV = 100.0
CORE_AREA_UM2 = 200.0 * 150.0

# keep whole-circuit results
# These came from transient runs of the whole rectifier at tt 27 C, not from a rule below.
COMPARATOR_RATIO = 4.6
DIVIDER_K_ON = 0.475
DIVIDER_KOHM = 33.8
# Release trip at IN (mV above VDD, trip.sp at 1.8 V) and tap residue (mV, release.sp) of the chosen comparator
TRIP_CORNERS_IN_MV = {"tt": 77.0, "ss_cold": 60.0, "ss_hot": 112.0, "ff_hot": 113.0}
RESIDUE_CORNERS_MV = {"tt": 16.6, "tt_wcs": 46.8, "tt_bcs": 2.9, "ss_cold": 55.1, "ss_hot": 34.8, "ff_hot": -2.2}

# set check runs
CHECK_SEEDS = range(1, 41)
CHECK_COPIES = 4
RAMP_CONDITIONS = (("ss", 0, 1.35), ("ss", 70, 1.35), ("ss", 0, 1.8), ("tt", 27, 1.8), ("ff", 70, 2.4))
ZERO_TIME_S = 15e-9

# set layout choices
SWITCH_FINGER_UM = 10.0
DRIVER_L_UM = 0.5
DRIVER_TAPER = 4.0
DRIVER_STAGE1_WN_UM = 2.0
DRIVER_STAGE1_RATIO = 4.0
DRIVER_LAST_PMOS_SHARE = 0.8
TURN_ON_WIDENING = 1.5
STAGE1_PULL_UP_WIDENING = 2.0
STAGE2_PULL_DOWN_WIDENING = 3.0
# stage 3 split into a NAND with EN (stage-4 pMOS) and a NOR with ENB (stage-4 nMOS), widths and fingers as
# sized in the driver bench; each half starts from the old stage 3's share of its own stage-4 gate
STAGE3_GATES = (
    ("Xnand_p", "sg13_hv_pmos", 76.0, 10, "stage-4 pMOS share of stage 3's pull-up"),
    ("Xnand_n", "sg13_hv_nmos", 18.0, 2, "release pull-down, the timed edge"),
    ("Xnand_en", "sg13_hv_nmos", 80.0, 8, "static enable at VSSP, 4 x Xnand_n so the pair is nearly Xnand_n alone"),
    ("Xnand_hold", "sg13_hv_pmos", 1.5, 1, "holds the stage-4 pMOS off while EN is low"),
    ("Xnor_n", "sg13_hv_nmos", 14.0, 2, "release pull-down of the stage-4 nMOS gate"),
    ("Xnor_p", "sg13_hv_pmos", 48.0, 6, "stage-4 nMOS share of stage 3's pull-up, the turn-on edge"),
    ("Xnor_en", "sg13_hv_pmos", 120.0, 12, "static enable at VDD, 2.5 x Xnor_p so the pair is nearly Xnor_p alone"),
    ("Xnor_hold", "sg13_hv_nmos", 1.5, 1, "holds the stage-4 nMOS off while ENB is high"),
)
FOOTER_W_UM = 360.0
FOOTER_NG = 36
MAIN_RESISTOR_W_UM = 4.0
TAP_WIRE_FF = 10.0
GATE_WIRE_FF = 50.0


# help the derivation

class Design:
    def __init__(self):
        self.values = {}
        self.sections = {}
        self.order = []
        self.current = None
        self.devices = []

    def section(self, title):
        if title not in self.sections:
            self.sections[title] = []
            self.order.append(title)
        self.current = self.sections[title]

    def note(self, text=""):
        self.current.append(f"  {text}" if text else "")

    def choose(self, key, value, reason):
        if isinstance(value, (np.floating, float)):
            value = float(f"{float(value):.6g}")
        self.values[key] = {"value": value, "reason": reason}
        self.current.append(f"  {key} = {fmt(value)}\n      {reason}")
        return value

    def device(self, block, instance, kind, width, length, ng, reason):
        self.devices.append({"block": block, "instance": instance, "type": kind, "w_um": round(width, 4),
                             "l_um": round(length, 4), "ng": ng, "reason": reason})

    def key(self):
        sizes = [{name: value for name, value in device.items() if name != "reason"} for device in self.devices]
        text = json.dumps(sizes, sort_keys=True)
        return hashlib.sha1(text.encode()).hexdigest()[:12]

    def print(self):
        for title in sorted(self.order, key=lambda title: int(title.split(".")[0])):
            print()
            print(title)
            for line in self.sections[title]:
                print(line)


def length_scores(tables):
    scores = {}
    spans = {}
    for length in TRIP_LENGTHS_UM:
        k_on = trip_at(tables, "tt27", length, length, 1, VOUT_V) / VOUT_V
        spans[length] = [trip_error(tables, tag(corner, temp), length, length, 1, k_on)[1]
                         for corner, temp in MAIN_CORNERS]
        scores[length] = float(np.max(np.abs(np.concatenate(spans[length]))))
    return scores, spans


def trip_error(tables, corner_tag, ln, lp, stack, k_on):
    rows = tables.trip(corner_tag, ln, lp, stack)
    mask = (rows["vdd_v"] >= VOUT_LIST_V[0] - 1e-6) & (rows["vdd_v"] <= VOUT_LIST_V[-1] + 1e-6)
    vdd = rows["vdd_v"][mask]
    error = (rows["vm_v"][mask] - k_on * vdd) * 1e3
    return vdd, error


def trip_at(tables, corner_tag, ln, lp, stack, vdd, quantity="vm_v"):
    rows = tables.trip(corner_tag, ln, lp, stack)
    return float(np.interp(vdd, rows["vdd_v"], rows[quantity]))


def resistor_fit(tables):
    table = tables("rhigh_27.csv")
    typical = table.select(corner="typ")
    widths = sorted(set(typical["w_um"][typical["r_ohm"] > 0]))
    inverse_slope = []
    ends = []
    for width in widths:
        rows = table.select(corner="typ", w_um=width)
        keep = rows["r_ohm"] > 0
        slope, intercept = np.polyfit(rows["l_um"][keep], rows["r_ohm"][keep], 1)
        inverse_slope.append(1.0 / slope)
        ends.append(intercept * width)
    # fit R = sheet x l / (w - offset) + ends / w
    fit = np.polyfit(widths, inverse_slope, 1)
    sheet = 1.0 / fit[0]
    offset = -fit[1] / fit[0]
    end = float(np.median(ends))
    body = tables("rhigh_27.csv").select(corner="typ", r_ohm=0.0)
    body_fit = np.polyfit(body["w_um"], body["body_cap_ff"] / 100.0, 1)
    corners = {}
    for corner in RESISTOR_CORNERS:
        rows = table.select(corner=corner, w_um=widths[-1])
        corners[corner] = float(rows["r_ohm"][-1])
    return {"sheet": sheet, "offset": offset, "end": end, "body_per_um2": body_fit[0],
            "body_per_um": body_fit[1], "corners": corners}


def straight_resistor(resistance, width, fit):
    length = round((resistance - fit["end"] / width) * (width - fit["offset"]) / fit["sheet"], 2)
    value = fit["sheet"] * length / (width - fit["offset"]) + fit["end"] / width
    body = fit["body_per_um2"] * width * length + fit["body_per_um"] * length
    return {"w": width, "l": length, "r": value, "body_ff": body}


def mim_square(capacitance_ff, tables):
    area_cap = tables.kit("cmim_area_cap_ff_um2")
    perimeter_cap = tables.kit("cmim_perimeter_cap_ff_um")
    side = (-4 * perimeter_cap + math.sqrt(16 * perimeter_cap ** 2 + 4 * area_cap * capacitance_ff)) / (2 * area_cap)
    side = max(math.ceil(tables.kit("mim_min_width_um")), round(side))
    return {"side": side, "c_ff": area_cap * side ** 2 + perimeter_cap * 4 * side}


def current_limited_width(i_max, i_per_w):
    return math.floor(i_max / i_per_w * 2) / 2


def drain_capacitance(tables, device, length, corner_tag="tt27"):
    return (tables.at(device, corner_tag, length, VOUT_V / 2, "cjd_per_w_ff_um")
            + tables.at(device, corner_tag, length, VOUT_V / 2, "cgd_overlap_per_w_ff_um"))


def driver_delay(tables, corner_tag, vdd, stages, effort):
    total = 0.0
    for stage in range(stages):
        intercept, slope = tables.delay(corner_tag, vdd, "fall" if stage % 2 == 0 else "rise")
        total += intercept + slope * effort
    return total / 1e3


def gate_load(tables, length, wn, wp):
    return (tables.at("nmos", "tt27", length, VDS_V, "cgg_per_w_ff_um") * wn
            + tables.at("pmos", "tt27", length, VDS_V, "cgg_per_w_ff_um") * wp)


# summarize the device tables

def summarize_tables(design, tables):
    peak, rms, slope_a_s = coil_current(VOUT_V)
    design.section("1. Device tables")
    design.note(f"Coil current at VOUT = {VOUT_V} V: peak {peak * 1e3:.2f} mA, rms {rms * 1e3:.2f} mA, "
                f"slope at zero {slope_a_s * 1e-6:.3f} mA/ns (pi/2 x VOUT / RL for the peak).")
    design.note("Threshold at ID = 100 nA x W/L and |VDS| = 0.9 V (V):")
    design.note(f"  {'corner':8s}" + "".join(f"  n {length:<4g}" for length in (0.6, 1.0, 2.0))
                + "".join(f"  p {length:<4g}" for length in (0.5, 1.0, 2.0)))
    for corner_tag in CORNER_TAGS:
        vt = tables(f"vt_{corner_tag}.csv")
        values = [vt.select(l_um=length)["vtn_cc_v"][0] for length in (0.6, 1.0, 2.0)]
        values += [vt.select(l_um=length)["vtp_cc_v"][0] for length in (0.5, 1.0, 2.0)]
        design.note(f"  {corner_tag:8s}" + "".join(f"  {value:6.3f}" for value in values))

    # list switch resistance and gate capacitance
    design.note("Switch resistance and gate capacitance at |VDS| = 50 mV, nMOS L = 0.6 um, pMOS L = 0.5 um:")
    design.note(f"  {'corner':8s}  {'VGS':>5s}  {'Rn ohm.um':>10s}  {'Rp ohm.um':>10s}  {'Cg n fF/um':>10s}"
                f"  {'Cg p fF/um':>10s}")
    for corner_tag in CORNER_TAGS:
        for vout in VOUT_LIST_V:
            design.note(f"  {corner_tag:8s}  {vout:5.2f}  {tables.switch('nmos', corner_tag, vout, 'ron_ohm_um'):10.0f}"
                        f"  {tables.switch('pmos', corner_tag, vout, 'ron_ohm_um'):10.0f}"
                        f"  {tables.switch('nmos', corner_tag, vout, 'cg_eff_per_w_ff_um'):10.3f}"
                        f"  {tables.switch('pmos', corner_tag, vout, 'cg_eff_per_w_ff_um'):10.3f}")
    design.note("Cg is the gate charge at |VGS| = VOUT divided by VOUT (both switch edges are at |VDS| near 0).")

    # list FO4 delays
    design.note("FO4 stage delay, output falling / rising (ps):")
    design.note(f"  {'corner':8s}" + "".join(f"  {vdd:>11.2f} V" for vdd in VOUT_LIST_V))
    for corner_tag in CORNER_TAGS:
        cells = []
        for vdd in VOUT_LIST_V:
            row = tables(f"delay_{corner_tag}.csv").select(vdd_v=vdd, fanout=4)
            cells.append(f"{row['tphl_ps'][0]:6.0f} /{row['tplh_ps'][0]:5.0f}")
        design.note(f"  {corner_tag:8s}" + "".join(f"  {cell:>13s}" for cell in cells))


# size the comparator inverter

def choose_comparator_length(design, tables):
    design.section("2. Comparator inverter")
    design.note("Candidate lengths (equal Ln = Lp, one device each, ratio trimmed to VM = 0.9 V at tt 27 C, 1.8 V);")
    design.note("trip error at X is VM - k_on x VDD over VDD 1.35 to 2.4 V, with k_on fixed at tt 27 C, 1.8 V:")
    design.note(f"  {'L um':>5s}  {'Vtn cc':>6s}  {'Vtp cc':>6s}  {'Vtn sq':>6s}  {'Vtp sq':>6s}  {'ratio':>5s}"
                f"  {'tt27 mV':>13s}  {'all corners mV':>15s}")
    vt27 = tables("vt_tt27.csv")
    scores, all_spans = length_scores(tables)
    for length in TRIP_LENGTHS_UM:
        spans = all_spans[length]
        everything = np.concatenate(spans)
        row = vt27.select(l_um=length)
        ratio = tables.trip("tt27", length, length, 1)["ratio"][0]
        design.note(f"  {length:5.2f}  {row['vtn_cc_v'][0]:6.3f}  {row['vtp_cc_v'][0]:6.3f}  {row['vtn_sq_v'][0]:6.3f}"
                    f"  {row['vtp_sq_v'][0]:6.3f}  {ratio:5.2f}  {spans[0].min():+6.1f}/{spans[0].max():+5.1f}"
                    f"  {everything.min():+7.1f}/{everything.max():+5.1f}")

    # weigh threshold match against trip tracking
    gap_cc = {length: vt27.select(l_um=length)["vtp_cc_v"][0] - vt27.select(l_um=length)["vtn_cc_v"][0]
              for length in TRIP_LENGTHS_UM}
    best_cc = min(gap_cc, key=lambda length: abs(gap_cc[length]))
    best_trip = min(scores, key=scores.get)
    i_max = INVERTER_MEAN_UA / (2 * NEAR_TRIP_SHARE)
    wn_trip = current_limited_width(i_max, trip_at(tables, "tt27", best_trip, best_trip, 1, VOUT_V, "itrip_per_wn_ua_um"))
    wp_trip = round(wn_trip * tables.trip("tt27", best_trip, best_trip, 1)["ratio"][0], 1)
    c_trip = gate_load(tables, best_trip, wn_trip, wp_trip)
    design.note(f"|Vtp| - Vtn by constant current is smallest at {best_cc:g} um ({gap_cc[best_cc] * 1e3:.0f} mV). The "
                f"trip error over corners is smallest at {best_trip:g} um ({scores[best_trip]:.1f} mV against "
                f"{scores[best_cc]:.1f} mV),")
    design.note(f"but a {best_trip:g} um inverter with the {i_max:g} uA trip current (Wn {wn_trip:g} um, Wp {wp_trip:g} um) "
                f"puts {c_trip:.0f} fF of gate capacitance on the tap. Whole-circuit runs showed that")
    design.note("this makes the release several ns late, so speed is preferred over trip tracking.")
    length = design.choose(
        "comparator_l_um", best_cc,
        f"closest constant-current thresholds of sg13_hv_nmos and sg13_hv_pmos ({gap_cc[best_cc] * 1e3:.0f} mV); "
        f"{best_trip:g} um tracks better over corners but is too slow at the tap")
    return {"l": length, "i_max": i_max, "best_trip": best_trip, "best_trip_score": scores[best_trip],
            "c_trip": c_trip}


def set_comparator_ratio(design, tables, comparator):
    length = comparator["l"]
    gm_over_id_n = tables.at("nmos", "tt27", length, VDS_V, "gm_over_id_per_v")
    gm_over_id_p = tables.at("pmos", "tt27", length, VDS_V, "gm_over_id_per_v")
    trimmed = float(tables.trip("tt27", length, length, 1)["ratio"][0])
    vm_shift = math.log(COMPARATOR_RATIO / trimmed) / (gm_over_id_n + gm_over_id_p)
    vm = trip_at(tables, "tt27", length, length, 1, VOUT_V) + vm_shift
    design.note(f"The trip table puts VM at VDD/2 (tt 27 C, 1.8 V) with Wp/Wn = {trimmed:.2f}. The netlist value "
                f"{COMPARATOR_RATIO:g} raises VM by about {vm_shift * 1e3:.0f} mV")
    design.note(f"(ln of the ratio over gm/ID n + p = {gm_over_id_n:.2f} + {gm_over_id_p:.2f} 1/V), to "
                f"{vm:.3f} V. The divider ratio below was tuned together with it.")
    ratio = design.choose("comparator_ratio_wp_wn", COMPARATOR_RATIO,
                          f"from whole-circuit simulation at tt 27 C; VDD/2 would need {trimmed:.2f}")
    comparator.update({"gm_over_id_n": gm_over_id_n, "gm_over_id_p": gm_over_id_p, "trimmed": trimmed,
                       "vm_shift": vm_shift, "vm": vm, "ratio": ratio})


def size_comparator_inverter(design, tables, comparator):
    length = comparator["l"]
    ratio = comparator["ratio"]
    i_max = comparator["i_max"]
    i_per_w = trip_at(tables, "tt27", length, length, 1, VOUT_V, "itrip_per_wn_ua_um")
    i_per_w_ratio = i_per_w * math.exp(comparator["gm_over_id_n"] * comparator["vm_shift"])
    wn = current_limited_width(i_max, i_per_w_ratio)
    wp = round(wn * ratio, 1)
    i_trip = i_per_w_ratio * wn
    c_gate = gate_load(tables, length, wn, wp)
    design.note(f"The two inverters may draw {INVERTER_MEAN_UA:g} uA mean; each sits near its trip for about half "
                f"the period, so the trip current may be {i_max:g} uA.")
    design.note(f"Trip current from the trip table at L = {length:g} um: {i_per_w:.2f} uA per um of Wn at "
                f"Wp/Wn = {comparator['trimmed']:.2f}, {i_per_w_ratio:.2f} uA/um at {ratio:g} (nMOS current at the "
                f"raised VM).")
    design.choose("comparator_wn_um", wn, f"trip current at most {i_max:g} uA at tt 27 C, 1.8 V, rounded down to 0.5 um")
    design.choose("comparator_wp_um", wp, f"Wp/Wn = {ratio:g}")
    design.choose("comparator_itrip_ua", round(i_trip, 1), "trip current at tt 27 C, 1.8 V")
    design.note(f"Gate capacitance at the tap {c_gate:.0f} fF, against {comparator['c_trip']:.0f} fF for the "
                f"{comparator['best_trip']:g} um inverter. A single device per side is kept, because every series "
                f"device adds delay.")
    comparator.update({"wn": wn, "wp": wp, "ng_n": fingers(wn, SWITCH_FINGER_UM), "ng_p": fingers(wp, SWITCH_FINGER_UM),
                       "i_trip": i_trip, "c_gate": c_gate})


def extract_mos_mismatch(design, tables):
    mos_pairs = tables("mc_mos_tt27.csv")
    pelgrom = {}
    design.note("Mismatch pairs (mos_tt_mismatch, 27 C, {} seeds x {} pairs per geometry):".format(
        len(set(mos_pairs["seed"])), MC_PAIRS))
    for device in ("nmos", "pmos"):
        coefficients = []
        beta = []
        for width, length in MC_MOS_GEOMETRIES:
            rows = mos_pairs.select(device=device, w_um=width, l_um=length)
            delta_vt = (rows["vt_a_v"] - rows["vt_b_v"]) * 1e3
            sigma_vt = float(np.std(delta_vt, ddof=1) / math.sqrt(2))
            mean_id = 0.5 * (rows["id_a_ua"] + rows["id_b_ua"])
            delta_beta = (rows["id_a_ua"] - rows["id_b_ua"]) / mean_id + rows["gm_over_id_per_v"] * delta_vt / 1e3
            sigma_beta = float(np.std(delta_beta, ddof=1) / math.sqrt(2))
            coefficients.append(sigma_vt * math.sqrt(width * length))
            beta.append((width, length, sigma_beta))
            design.note(f"  {device} W = {width:g} um L = {length:g} um: sigma(Vt) = {sigma_vt:.2f} mV, "
                        f"sigma(Vt) x sqrt(WL) = {coefficients[-1]:.2f} mV.um, sigma(beta) = {sigma_beta * 100:.3f} %")

        # fit sigma(beta)^2 = A^2 / (W L) + (sigma_L / L)^2
        matrix = np.array([[1 / (w * l), 1 / l ** 2] for w, l, _ in beta])
        solution = np.linalg.solve(matrix, np.array([s ** 2 for _, _, s in beta]))
        a_beta = math.sqrt(max(solution[0], 0.0))
        sigma_l = math.sqrt(max(solution[1], 0.0))
        pelgrom[device] = {"a_vt": max(coefficients), "a_beta": a_beta, "sigma_l": sigma_l}
        design.note(f"  {device}: A_VT = {max(coefficients):.2f} mV.um (larger of the two geometries; model card "
                    f"{tables.kit(device + '_delvto_mm_mv_um'):.1f}), A_beta = {a_beta * 100:.2f} %.um, "
                    f"sigma_L = {sigma_l * 1e3:.1f} nm")
    design.choose("pelgrom_nmos_vt_mv_um", pelgrom["nmos"]["a_vt"], "sigma(Vt) x sqrt(WL) of sg13_hv_nmos from the pair Monte Carlo")
    design.choose("pelgrom_pmos_vt_mv_um", pelgrom["pmos"]["a_vt"], "sigma(Vt) x sqrt(WL) of sg13_hv_pmos from the pair Monte Carlo")
    return pelgrom


def extract_resistor_mismatch(design, tables):
    resistor_pairs = tables("mc_rhigh_tt27.csv")
    a_r = 0.0
    for width, length in MC_RESISTOR_GEOMETRIES:
        k = resistor_pairs.select(w_um=width, l_um=length)["k"]
        sigma_r = float(np.std(k, ddof=1)) / (0.25 * math.sqrt(2))
        a_r = max(a_r, sigma_r * math.sqrt(width * length))
        design.note(f"  rhigh w = {width:g} um l = {length:g} um: sigma(R)/R = {sigma_r * 100:.3f} %, "
                    f"x sqrt(WL) = {sigma_r * math.sqrt(width * length) * 100:.2f} %.um")
    design.choose("pelgrom_rhigh_pct_um", a_r * 100, "sigma(R)/R x sqrt(WL) of rhigh from the divider Monte Carlo (larger geometry value)")
    return a_r


def estimate_inverter_mismatch(design, comparator, pelgrom):
    length, wn, wp = comparator["l"], comparator["wn"], comparator["wp"]
    gm_over_id = comparator["gm_over_id_n"] + comparator["gm_over_id_p"]
    a_n = comparator["gm_over_id_n"] / gm_over_id
    a_p = 1 - a_n
    sigma_vt = math.sqrt((a_n * pelgrom["nmos"]["a_vt"]) ** 2 / (wn * length)
                         + (a_p * pelgrom["pmos"]["a_vt"]) ** 2 / (wp * length))
    sigma_beta = math.sqrt(pelgrom["nmos"]["a_beta"] ** 2 / (wn * length)
                           + pelgrom["pmos"]["a_beta"] ** 2 / (wp * length)) / gm_over_id * 1e3
    sigma_length = (math.sqrt(pelgrom["nmos"]["sigma_l"] ** 2 + pelgrom["pmos"]["sigma_l"] ** 2) / length
                    / gm_over_id * 1e3)
    sigma_inverter = math.sqrt(sigma_vt ** 2 + sigma_beta ** 2 + sigma_length ** 2)
    design.note(f"VM sensitivity {a_n:.2f} x dVtn + {a_p:.2f} x dVtp (gm/ID weights at the trip).")
    design.choose("comparator_sigma_vm_mv", round(sigma_inverter, 3),
                  f"Pelgrom estimate: Vt {sigma_vt:.2f}, beta {sigma_beta:.2f} and length {sigma_length:.2f} mV; "
                  f"the whole trip budget is {TRIP_SIGMA_MV:g} mV sigma, so it is exceeded for speed")
    comparator["sigma_inverter_mv"] = sigma_inverter


def report_trip_drift(design, tables, comparator):
    length = comparator["l"]
    k_self = trip_at(tables, "tt27", length, length, 1, VOUT_V) / VOUT_V
    _, error = trip_error(tables, "tt27", length, length, 1, k_self)
    design.note(f"Trip error at X against {k_self:.3f} x VDD over 1.35 to 2.4 V at tt 27 C: {error.min():+.2f} to "
                f"{error.max():+.2f} mV. At the other corners (mV) at VDD = 1.35 / 1.8 / 2.4 V:")
    worst = 0.0
    for corner_tag in CORNER_TAGS[1:] + SKEW_TAGS:
        shifts = [(trip_at(tables, corner_tag, length, length, 1, vdd_value) - k_self * vdd_value) * 1e3
                  for vdd_value in VOUT_LIST_V]
        flag = "  (skewed corner: known risk)" if corner_tag in SKEW_TAGS else ""
        if corner_tag not in SKEW_TAGS:
            worst = max(worst, max(abs(value) for value in shifts))
        design.note(f"  {corner_tag:5s}  {shifts[0]:+6.1f} / {shifts[1]:+6.1f} / {shifts[2]:+6.1f}{flag}")

    # split the drift into temperature slopes
    cold = tables("vt_ss0.csv")
    hot = tables("vt_ss70.csv")
    span = TEMPERATURES_C[1] - TEMPERATURES_C[0]
    slope_n = (hot["vtn_cc_v"] - cold["vtn_cc_v"]) / span * 1e3
    slope_p = (hot["vtp_cc_v"] - cold["vtp_cc_v"]) / span * 1e3
    design.note(f"Over tt, ss and ff and 0 to 70 C the trip error at the tap reaches {worst:.1f} mV against the "
                f"{TRIP_ERROR_MV:g} mV budget ({comparator['best_trip_score']:.1f} mV at {comparator['best_trip']:g} um). "
                f"It is mostly temperature:")
    design.note(f"from ss 0 C to ss 70 C, Vtn moves {slope_n.max():+.2f} to {slope_n.min():+.2f} mV/K and |Vtp| "
                f"{slope_p.max():+.2f} to {slope_p.min():+.2f} mV/K over {LENGTHS_UM[0]:g} to {LENGTHS_UM[-1]:g} um, "
                f"so no length removes it. This error is open.")


# size the switch

def switch_loss_minimum(tables, rms, ron, cg):
    ratio = driver_inverter_ratio(tables.folder)
    wp_unit = UNIT_WN_UM * ratio
    c_unit = (tables.switch("nmos", "tt27", VOUT_V, "cg_eff_per_w_ff_um") * UNIT_WN_UM
              + tables.switch("pmos", "tt27", VOUT_V, "cg_eff_per_w_ff_um") * wp_unit)
    d_unit = (drain_capacitance(tables, "nmos", NMOS_L_UM) * UNIT_WN_UM
              + drain_capacitance(tables, "pmos", PMOS_L_UM) * wp_unit)

    # iterate width and driver load together
    delta = 0.5
    for _ in range(20):
        width = math.sqrt(rms ** 2 * ron / (2 * (1 + delta) * cg * 1e-15 * VOUT_V ** 2 * FREQUENCY_HZ))
        ng = max(2, 2 * round(width / (2 * SWITCH_FINGER_UM)))
        width = ng * SWITCH_FINGER_UM
        effort_total = cg * width / c_unit
        options = {}
        for stages in (2, 4, 6):
            effort = effort_total ** (1 / stages)
            options[stages] = driver_delay(tables, "ss0", VOUT_V, stages, effort)
        stages = min(options, key=options.get)
        effort = effort_total ** (1 / stages)
        new_delta = sum(effort ** stage for stage in range(stages)) * (c_unit + d_unit) / (cg * width)
        if abs(new_delta - delta) < 1e-4:
            break
        delta = new_delta
    return width, delta, stages


def size_switch(design, tables):
    _, rms, slope_a_s = coil_current(VOUT_V)
    ron = tables.switch("pmos", "tt27", VOUT_V, "ron_ohm_um")
    ron_slow = tables.switch("pmos", "ss0", VOUT_V, "ron_ohm_um")
    cg = tables.switch("pmos", "tt27", VOUT_V, "cg_eff_per_w_ff_um")
    minimum, delta, stages = switch_loss_minimum(tables, rms, ron, cg)

    def loss(w):
        return rms ** 2 * ron / w / 2 + (1 + delta) * cg * w * 1e-15 * VOUT_V ** 2 * FREQUENCY_HZ

    def tap_slope(w, resistance):
        return DIVIDER_K_ON * resistance / w * slope_a_s * 1e-6

    # narrow it within the loss allowance
    step = 2 * SWITCH_FINGER_UM
    narrow = minimum
    while narrow - step > 0 and loss(narrow - step) <= (1 + SWITCH_LOSS_ALLOWANCE) * loss(minimum):
        narrow -= step
    ng = round(narrow / SWITCH_FINGER_UM)
    rp = ron / narrow

    design.section("3. Switch")
    design.note(f"At tt 27 C, |VGS| = {VOUT_V} V: Rp x W = {ron:.0f} ohm.um, Cg = {cg:.3f} fF/um; Irms = {rms * 1e3:.2f} mA.")
    design.note("Each pMOS conducts for half the period, so its loss is Irms^2 x Rp / 2, and its gate with a tapered")
    design.note(f"driver costs (1 + Cdriver/Cg) x Cg x VOUT^2 x f. The sum is least at {minimum:g} um "
                f"(Cdriver/Cg = {delta:.2f}, {stages} stages).")
    design.note("The minimum is flat, so the switch is narrowed: a larger Rp steepens the tap's slope at the current")
    design.note("zero (k x Rp x dI/dt) and the release is timed more sharply, at a small loss cost.")
    design.note(f"  {'W um':>6s} {'Rp ohm':>7s} {'slope tt27':>11s} {'slope ss0':>10s} {'conduction uW':>14s} {'total uW':>9s}")
    for value in (minimum, narrow):
        design.note(f"  {value:6g} {ron / value:7.1f} {tap_slope(value, ron):8.2f} mV/ns {tap_slope(value, ron_slow):7.2f} mV/ns "
                    f"{rms ** 2 * ron / value / 2 * 1e6:14.1f} {loss(value) * 1e6:9.1f}")
    design.note(f"Conduction loss rises by {(rms ** 2 * ron / 2 * (1 / narrow - 1 / minimum)) * 1e6:.1f} uW per switch, "
                f"the total by {(loss(narrow) / loss(minimum) - 1) * 100:.1f} %.")
    design.choose("switch_w_um", narrow,
                  f"narrowest even number of {SWITCH_FINGER_UM:g} um fingers whose loss stays within "
                  f"{SWITCH_LOSS_ALLOWANCE * 100:.0f} % of the {minimum:g} um minimum")
    design.choose("switch_ng", ng, "even, so both outer diffusions are the same terminal")
    design.choose("switch_l_um", PMOS_L_UM, "length at which the 3.3 V rating of sg13_hv_pmos is quoted")
    design.choose("switch_rp_ohm", round(rp, 2), "Rp x W / W at tt 27 C, |VGS| = 1.8 V, |VDS| = 50 mV")
    design.choose("switch_cg_pf", round(cg * narrow / 1e3, 4), "gate charge at VGS = VOUT over VOUT, |VDS| near 0")
    design.device("floe_pswitch", "Xswitch", "sg13_hv_pmos", narrow, PMOS_L_UM, ng,
                  f"loss minimum {minimum:g} um narrowed for the tap slope, Rp = {rp:.1f} ohm")
    return {"w": narrow, "ng": ng, "rp": rp, "c_gate": cg * narrow}


# size the nMOS pair and the edge capacitors

def size_pair(design, tables):
    ron = tables.switch("nmos", "tt27", VOUT_V, "ron_ohm_um")
    cg = tables.switch("nmos", "tt27", VOUT_V, "cg_eff_per_w_ff_um")
    width = ron / PAIR_RON_OHM
    ng = max(2, 2 * math.ceil(width / (2 * SWITCH_FINGER_UM)))
    width = ng * SWITCH_FINGER_UM
    design.section("4. nMOS pair")
    design.note(f"At tt 27 C, VGS = {VOUT_V} V, L = {NMOS_L_UM} um: Rn x W = {ron:.0f} ohm.um, Cg = {cg:.3f} fF/um.")
    design.choose("pair_w_um", width, f"Rn <= {PAIR_RON_OHM:g} ohm, rounded up to an even number of {SWITCH_FINGER_UM:g} um fingers")
    design.choose("pair_ng", ng, "even finger count")
    design.choose("pair_l_um", NMOS_L_UM, "length at which the 3.3 V rating of sg13_hv_nmos is quoted")
    design.choose("pair_rn_ohm", round(ron / width, 2), "at tt 27 C, VGS = 1.8 V")
    for name in ("Xground_p", "Xground_n"):
        design.device("floe_npair", name, "sg13_hv_nmos", width, NMOS_L_UM, ng, f"Rn = {ron / width:.1f} ohm")


def size_edge_capacitors(design, tables):
    capacitance = EDGE_CURRENT_MA * 1e-3 / (EDGE_SLEW_V_NS * 1e9) * 1e15
    largest = tables.kit("mim_max_area_um2")
    parts = math.ceil(capacitance / tables.kit("cmim_area_cap_ff_um2") / largest)
    edge = mim_square(capacitance / parts, tables)
    design.note("After a release the coil current charges INP or INN. The series tank leaves strong odd harmonics, so")
    design.note(f"that current is about {EDGE_CURRENT_MA:g} mA at the transition, not a sine's zero. Slowing the edge to "
                f"{EDGE_SLEW_V_NS:g} V/ns means the input moves only a few hundred mV")
    design.note("during the 2 ns of comparator and driver. The capacitors are charged without loss (zero-voltage transitions).")
    design.choose("c_edge_ff", round(parts * edge["c_ff"]), f"I_edge / slew = {EDGE_CURRENT_MA:g} mA / {EDGE_SLEW_V_NS:g} V/ns, "
                  f"{parts} squares of {edge['side']:g} um on each input, each within the {largest:g} um2 of DRC Mim.g")
    for side in ("p", "n"):
        for part in range(1, parts + 1):
            design.device("floe_edgecap", f"Xedge_{side}{part}", "cap_cmim", edge["side"], edge["side"], None,
                          f"{edge['c_ff'] / 1e3:.2f} pF, {parts} per input, input edge {EDGE_SLEW_V_NS:g} V/ns")


# size the driver

def driver_stages(switch):
    stages = []
    wp = DRIVER_STAGE1_WN_UM * DRIVER_STAGE1_RATIO
    for stage in range(1, 5):
        if stage > 1:
            wp = wp * DRIVER_TAPER
        if stage == 4:
            wp = DRIVER_LAST_PMOS_SHARE * switch["w"]
        if stage == 1:
            wn = DRIVER_STAGE1_WN_UM
        elif stage == 2:
            wn = STAGE2_PULL_DOWN_WIDENING * wp / DRIVER_STAGE1_RATIO
        elif stage == 4:
            wn = wp / TURN_ON_WIDENING
        else:
            wn = wp / DRIVER_STAGE1_RATIO
        ng_p = int(DRIVER_TAPER ** (stage - 1)) if stage < 4 else fingers(wp, SWITCH_FINGER_UM)
        wp_stage = wp
        if stage == 1:
            wp_stage = STAGE1_PULL_UP_WIDENING * wp
            ng_p = int(STAGE1_PULL_UP_WIDENING)
        stages.append({"wn": wn, "wp": wp_stage, "ng_n": fingers(wn, SWITCH_FINGER_UM), "ng_p": ng_p})
    return stages


def report_driver_delays(design, tables, stages, inputs, loads):
    design.note(f"Stage delays (ps) from the fanout fit, output falling / rising; the table's unit is nMOS "
                f"{NMOS_L_UM} um at Wp/Wn = {driver_inverter_ratio(tables.folder):.2f}, so these are estimates:")
    design.note(f"  {'stage':>5s} {'Wn um':>6s} {'Wp um':>6s} {'input fF':>9s} {'load fF':>8s} {'effort':>6s}"
                f" {'tt27 1.8 V':>13s} {'ss0 1.8 V':>13s}")
    totals = {corner_tag: [0.0, 0.0] for corner_tag in ("tt27", "ss0")}
    for stage, item in enumerate(stages):
        effort = loads[stage] / inputs[stage]
        cells = []
        for corner_tag in ("tt27", "ss0"):
            intercept, slope = tables.delay(corner_tag, VOUT_V, "fall")
            fall = intercept + slope * effort
            intercept, slope = tables.delay(corner_tag, VOUT_V, "rise")
            rise = intercept + slope * effort
            cells.append(f"{fall:5.0f} / {rise:5.0f}")
            # turn-off falls at stage 1 and rises at stage 4, turn-on the opposite
            totals[corner_tag][0] += fall if stage % 2 == 0 else rise
            totals[corner_tag][1] += rise if stage % 2 == 0 else fall
        design.note(f"  {stage + 1:5d} {item['wn']:6g} {item['wp']:6g} {inputs[stage]:9.1f} {loads[stage]:8.1f} "
                    f"{effort:6.2f} {cells[0]:>13s} {cells[1]:>13s}")
    for corner_tag, (off, on) in totals.items():
        design.note(f"  {corner_tag}: turn-off {off / 1e3:.2f} ns, turn-on {on / 1e3:.2f} ns, against the "
                    f"{DELAY_BUDGET_NS:g} ns for comparator and driver together")


def size_driver(design, tables, switch):
    design.section("5. Driver")
    design.note(f"Every device is {DRIVER_L_UM} um long, the nMOS too, below their {NMOS_L_UM} um rating length, "
                f"for speed. Each driver nMOS sees at most")
    design.note(f"VOUT across it (2.4 V at the 2.6 V peak), well below 3.3 V. Kit minimum (DRC Gat.a3): "
                f"{tables.kit('hv_nmos_min_l_um'):g} um.")
    stages = driver_stages(switch)

    # estimate stage efforts and delays
    cg_n = tables.switch("nmos", "tt27", VOUT_V, "cg_eff_per_w_ff_um")
    cg_p = tables.switch("pmos", "tt27", VOUT_V, "cg_eff_per_w_ff_um")
    inputs = [cg_n * item["wn"] + cg_p * item["wp"] for item in stages]
    loads = inputs[1:] + [switch["c_gate"] + GATE_WIRE_FF]
    loads[0] += 4 ** 2 * tables.kit("cmim_area_cap_ff_um2")
    design.note("Stage 1 drives STATE, which also feeds the comparator's auxiliary resistor and kick capacitor.")
    design.note(f"Its pMOS is {STAGE1_PULL_UP_WIDENING:g} x the taper's width and stage 2's nMOS {STAGE2_PULL_DOWN_WIDENING:g} x "
                "Wp / 4, because these two pull the turn-on edge, which must keep ahead")
    design.note("of a 0.4 V/ns input edge; the release bench's gate then falls 1.1 ns before IN reaches VDD at tt.")
    design.note(f"Its Wn = {DRIVER_STAGE1_WN_UM:g} um is twice the {UNIT_WN_UM:g} um first cut, for a faster STATE edge, "
                f"and Wp/Wn = {DRIVER_STAGE1_RATIO:g} puts its trip near the comparator output's balance.")
    design.note(f"The pMOS side tapers by {DRIVER_TAPER:g} per stage up to stage 3 (1, 4 and 16 copies of the stage 1 "
                f"finger). Stage 4's pMOS is {DRIVER_LAST_PMOS_SHARE:g} x the")
    design.note("switch width, because turn-off (gate pulled up) is the timed edge. Turn-on runs through the nMOS of")
    design.note(f"stages 2 and 4; they are widened ({TURN_ON_WIDENING:g} x at stage 2, Wp/Wn = {TURN_ON_WIDENING:g} at "
                f"stage 4) because a fast turn-on keeps the input's overshoot small.")
    report_driver_delays(design, tables, stages, inputs, loads)

    # list the stages, stage 3 as its NAND and NOR
    for stage, item in enumerate(stages, start=1):
        design.choose(f"driver_stage{stage}_wn_um", round(item["wn"], 2), f"{item['ng_n']} finger(s)")
        design.choose(f"driver_stage{stage}_wp_um", round(item["wp"], 2), f"{item['ng_p']} finger(s)")
        if stage == 3:
            share = stages[3]["wp"] / (stages[3]["wp"] + stages[3]["wn"])
            design.note(f"Stage 3 is split for the low-supply mode: a NAND with EN drives the stage-4 pMOS "
                        f"({share:.2f} of its gate) and a NOR with ENB the stage-4 nMOS.")
            for instance, kind, width, count, reason in STAGE3_GATES:
                design.device("floe_driver", instance, kind, width, DRIVER_L_UM, count, reason)
            continue
        design.device("floe_driver", f"Xstage{stage}_n", "sg13_hv_nmos", item["wn"], DRIVER_L_UM, item["ng_n"],
                      f"stage {stage}, Wp/Wn = {item['wp'] / item['wn']:.2f}")
        design.device("floe_driver", f"Xstage{stage}_p", "sg13_hv_pmos", item["wp"], DRIVER_L_UM, item["ng_p"],
                      f"stage {stage}" + (f", taper {DRIVER_TAPER:g}" if stage < 4 else ", turn-off edge"))
    return stages


# size the comparator divider

def size_main_divider(design, tables):
    design.section("6. Dividers")
    fit = resistor_fit(tables)
    design.note(f"rhigh from the typical model: {fit['sheet']:.0f} ohm/sq on an electrical width of w - "
                f"{fit['offset']:.3f} um, plus {fit['end']:.0f} ohm.um / w for the two heads.")
    design.note(f"Sheet corners: {fit['corners']['bcs'] / fit['corners']['typ']:.2f} x typical at res_bcs and "
                f"{fit['corners']['wcs'] / fit['corners']['typ']:.2f} x at res_wcs; the ratios are unchanged.")
    r_main = DIVIDER_KOHM * 1e3
    top = straight_resistor((1 - DIVIDER_K_ON) * r_main, MAIN_RESISTOR_W_UM, fit)
    bottom = straight_resistor(DIVIDER_K_ON * r_main, MAIN_RESISTOR_W_UM, fit)
    k_main = bottom["r"] / (top["r"] + bottom["r"])
    design.choose("divider_k_on", DIVIDER_K_ON,
                  "R_bot / (R_top + R_bot), from whole-circuit simulation at tt 27 C; it puts the DC release trip "
                  "about 5 % above VDD, so the release lands after the current zero despite the comparator's lag")
    design.choose("divider_r_ohm", r_main,
                  "R_top + R_bot from whole-circuit simulation at tt 27 C; checked below against the tap time "
                  "constant and the divider current")
    design.choose("divider_w_um", MAIN_RESISTOR_W_UM,
                  "4 um strips quarter the strip mismatch of the 1 um first cut; their body capacitance is small "
                  "beside the speed-up capacitor")
    design.choose("divider_r_top_l_um", top["l"], f"{top['r'] / 1e3:.2f} kohm, no bends, body {top['body_ff']:.1f} fF")
    design.choose("divider_r_bot_l_um", bottom["l"], f"{bottom['r'] / 1e3:.2f} kohm, no bends, body {bottom['body_ff']:.1f} fF")
    return {"fit": fit, "top": top, "bottom": bottom, "k_main": k_main}


def size_hysteresis(design, tables, comparator, divider):
    top, bottom, vm = divider["top"], divider["bottom"], comparator["vm"]
    share = HYSTERESIS_IN_MV / 1e3 / VOUT_V
    aux_width = tables.kit("rhigh_min_w_um")
    aux = straight_resistor(top["r"] / share, aux_width, divider["fit"])
    design.note("STATE (driver stage 1 output) is high while the switch conducts. The auxiliary resistor from STATE")
    design.note("lifts the tap in that state, so IN must fall further to release than it must rise to turn on.")
    design.choose("divider_aux_w_um", aux_width, "DRC minimum (Rhi.a), for the least body capacitance at the tap")
    design.choose("divider_aux_l_um", aux["l"],
                  f"conductance {share * 100:.2f} % of R_top, a hysteresis of {HYSTERESIS_IN_MV:g} mV at IN at 1.8 V "
                  f"(VDD x G_aux / G_top); {aux['r'] / 1e3:.0f} kohm, body {aux['body_ff']:.1f} fF")

    # place the release and turn-on trips
    conductance_top, conductance_bottom, conductance_aux = 1 / top["r"], 1 / bottom["r"], 1 / aux["r"]
    conductance = conductance_top + conductance_bottom + conductance_aux
    release_in = (vm * conductance - VOUT_V * conductance_aux) / conductance_top
    turn_on_in = vm * conductance / conductance_top
    design.note(f"With VM = {vm:.3f} V the DC release trip is IN = {release_in:.3f} V "
                f"({(release_in / VOUT_V - 1) * 100:+.1f} % of VDD) and the turn-on trip IN = {turn_on_in:.3f} V.")
    design.note("No hysteresis nMOS is left, and the former R_aux_top / R_aux_bot pair and the 10.5 um wide main strips")
    design.note("with bends were dropped: their body capacitance at the tap made the tap too slow.")
    divider.update({"aux": aux, "share": share, "thevenin": 1 / conductance})


# size the speed-up and kick capacitors

def size_tap_capacitors(design, tables, comparator, divider):
    design.section("7. Capacitors")
    area_cap = tables.kit("cmim_area_cap_ff_um2")
    design.note(f"cap_cmim: {area_cap:.2f} fF/um2 and {tables.kit('cmim_perimeter_cap_ff_um') * 1e3:.0f} aF/um of "
                f"perimeter (typical model); sides are rounded to whole um, and the kit allows at most "
                f"{tables.kit('mim_max_area_um2'):g} um2 per device (DRC Mim.g).")
    thevenin = divider["thevenin"]
    k_main = divider["k_main"]
    c_gate = comparator["c_gate"]
    body_tap = 0.5 * (divider["top"]["body_ff"] + divider["bottom"]["body_ff"] + divider["aux"]["body_ff"])
    c_total = TAP_TAU_NS * 1e-9 / thevenin * 1e15
    kick = mim_square(KICK_STEP_IN_MV / 1e3 * k_main * c_total / VOUT_V, tables)
    c_rest = c_gate + body_tap + TAP_WIRE_FF + kick["c_ff"]
    speedup = mim_square(c_total - c_rest, tables)
    c_tap = speedup["c_ff"] + c_rest
    tau = thevenin * c_tap * 1e-15
    design.note(f"Tap Thevenin resistance R_top || R_bot || R_aux = {thevenin / 1e3:.2f} kohm; for a {TAP_TAU_NS:g} ns "
                f"time constant the tap carries {c_total:.0f} fF in all.")
    design.note(f"Other capacitance at the tap: gate {c_gate:.0f} fF, half the rhigh body {body_tap:.0f} fF, "
                f"wire {TAP_WIRE_FF:g} fF, kick {kick['c_ff']:.0f} fF.")
    design.choose("c_speedup_ff", round(speedup["c_ff"], 1),
                  f"the {TAP_TAU_NS:g} ns tap time constant less the other tap capacitance, square of "
                  f"{speedup['side']:g} um; there is no bottom capacitor")
    share_edge = speedup["c_ff"] / c_tap
    design.note(f"A fast input edge reaches the tap at {share_edge:.2f} of its swing (C_speedup / C_tap). The aim "
                f"was about 0.8; that share alone would need only {4 * c_rest:.0f} fF,")
    design.note("and the time constant is what sets the capacitor.")
    design.note(f"Tap time constant {tau * 1e9:.2f} ns, well under the 30 ns from the input edge to the release.")
    step_tap = kick["c_ff"] * VOUT_V / c_tap * 1e3
    design.choose("c_kick_ff", round(kick["c_ff"], 1),
                  f"STATE steps the tap by C_kick x VDD / C_tap = {step_tap:.0f} mV, {step_tap / k_main:.0f} mV "
                  f"referred to IN, which makes both edges regenerative; square of {kick['side']:g} um")
    return {"kick": kick, "speedup": speedup, "tau": tau, "step_tap": step_tap}


def list_comparator_devices(design, comparator, divider, capacitors):
    top, bottom, aux = divider["top"], divider["bottom"], divider["aux"]
    kick, speedup = capacitors["kick"], capacitors["speedup"]
    design.device("floe_comparator", "Xinv_n", "sg13_hv_nmos", comparator["wn"], comparator["l"], comparator["ng_n"],
                  f"trip current {comparator['i_trip']:.0f} uA at tt 27 C, 1.8 V")
    design.device("floe_comparator", "Xinv_p", "sg13_hv_pmos", comparator["wp"], comparator["l"], comparator["ng_p"],
                  f"Wp/Wn = {comparator['ratio']:g} from whole-circuit simulation")
    design.device("floe_comparator", "Xfooter", "sg13_hv_nmos", FOOTER_W_UM, comparator["l"], FOOTER_NG,
                  "low-supply enable in the inverter's source, its drop moves the trip at IN by under 2 mV")
    design.device("floe_comparator", "Xmain_top", "rhigh", top["w"], top["l"], None,
                  f"{top['r'] / 1e3:.2f} kohm, k = {DIVIDER_K_ON:g}")
    design.device("floe_comparator", "Xmain_bottom", "rhigh", bottom["w"], bottom["l"], None,
                  f"{bottom['r'] / 1e3:.2f} kohm, k = {DIVIDER_K_ON:g}")
    design.device("floe_comparator", "Xaux", "rhigh", aux["w"], aux["l"], None,
                  f"{divider['share'] * 100:.1f} % of the top conductance, hysteresis")
    design.device("floe_comparator", "Xkick", "cap_cmim", kick["side"], kick["side"], None,
                  f"{capacitors['step_tap']:.0f} mV step at the tap from STATE")
    design.device("floe_comparator", "Xspeedup", "cap_cmim", speedup["side"], speedup["side"], None,
                  f"{capacitors['tau'] * 1e9:.1f} ns tap time constant")


# size the body-bias pair

def size_body_bias(design, tables, switch):
    design.section("8. Body-bias pair")
    period = 1 / FREQUENCY_HZ
    c_well = 2 * tables.at("pmos", "tt27", PMOS_L_UM, 0.0, "cjd_per_w_ff_um") * switch["w"]
    ron_bb = tables.switch("pmos", "ss0", 1.35, "ron_ohm_um")
    tau_max = period / 50
    w_bb_min = ron_bb * c_well * 1e-15 / tau_max
    w_bb = max(10.0, math.ceil(w_bb_min / LOGIC_FINGER_UM) * LOGIC_FINGER_UM)
    design.note(f"NW carries the switch's source and drain junctions, about {c_well / 1e3:.2f} pF (2 x Cjd at |VDS| = "
                f"0.9 V x {switch['w']:g} um; the n-well to substrate capacitance is not in the device tables).")
    design.choose("bodybias_w_um", w_bb,
                  f"Ron(ss 0 C, 1.35 V) x C_NW below T/50 = {tau_max * 1e9:.2f} ns needs {w_bb_min:.1f} um; "
                  f"{w_bb:g} um, as in the reference design")
    design.choose("bodybias_l_um", PMOS_L_UM, "3.3 V rating length of sg13_hv_pmos")
    return w_bb


def list_body_bias_devices(design, w_bb):
    design.device("floe_bodybias", "Xwell_from_in", "sg13_hv_pmos", w_bb, PMOS_L_UM, fingers(w_bb, LOGIC_FINGER_UM),
                  "NW to IN when IN is highest")
    design.device("floe_bodybias", "Xwell_from_out", "sg13_hv_pmos", w_bb, PMOS_L_UM, fingers(w_bb, LOGIC_FINGER_UM),
                  "NW to VOUT when VOUT is highest")


# total area and bias

def report_area_and_bias(design, comparator, divider):
    design.section("9. Area and bias")
    mos_area = 0.0
    mim_area = 0.0
    resistor_area = 0.0
    for device in design.devices:
        halves = 1 if device["block"] in ("floe_npair", "floe_edgecap") else 2
        if device["type"].startswith("sg13_hv"):
            mos_area += device["w_um"] * device["l_um"] * halves
        elif device["type"] == "cap_cmim":
            mim_area += device["w_um"] * device["l_um"] * halves
        else:
            resistor_area += device["w_um"] * device["l_um"] * halves
    design.note(f"Drawn area, both halves: MOS gates {mos_area:.0f} um2, rhigh {resistor_area:.0f} um2, "
                f"cap_cmim {mim_area:.0f} um2 (the edge capacitors dominate), against a {CORE_AREA_UM2:.0f} um2 core.")
    i_trip = comparator["i_trip"]
    divider_high = VOUT_V / (divider["top"]["r"] + divider["bottom"]["r"]) * 1e6
    divider_mean = NEAR_TRIP_SHARE * divider_high
    bias = 2 * divider_mean + 2 * i_trip * NEAR_TRIP_SHARE
    design.note(f"Each main divider draws {divider_high:.1f} uA while its IN is high, {divider_mean:.1f} uA mean.")
    design.note(f"Bias current at tt 27 C, 1.8 V: dividers {2 * divider_mean:.1f} uA + inverters "
                f"{2 * i_trip * NEAR_TRIP_SHARE:.1f} uA = {bias:.1f} uA, {bias * VOUT_V * 1e-3:.3f} mW against 0.14 mW "
                f"(exceeded).")


# budget the trip error

def estimate_divider_mismatch(design, comparator, divider, a_r):
    top, bottom, k_main = divider["top"], divider["bottom"], divider["k_main"]
    sigma_top = a_r / math.sqrt(top["w"] * top["l"])
    sigma_bottom = a_r / math.sqrt(bottom["w"] * bottom["l"])
    sigma_k = k_main * (1 - k_main) * math.sqrt(sigma_top ** 2 + sigma_bottom ** 2) / k_main
    sigma_divider_mv = comparator["vm"] * sigma_k * 1e3
    design.section("6. Dividers")
    design.choose("divider_sigma_x_mv", round(sigma_divider_mv, 2),
                  f"sigma(k)/k = {sigma_k * 100:.2f} % from the rhigh mismatch model with {MAIN_RESISTOR_W_UM:g} um strips, times VM; against "
                  f"the {TRIP_SIGMA_MV:g} mV budget")
    divider["sigma_divider_mv"] = sigma_divider_mv


def trip_budget(design, divider):
    design.section("6. Dividers")
    design.note("Trip error at the tap, mV (budget: corners +-1.0, mismatch +-1.5 worst of 20 seeds, residue none):")
    trips = [divider["k_main"] * value for value in TRIP_CORNERS_IN_MV.values()]
    design.note(f"  corners     {min(trips):6.1f} to {max(trips):6.1f}, spread {max(trips) - min(trips):5.1f} "
                f"(release trip at IN x k, trip.sp at 1.8 V)")
    design.note(f"  mismatch    +-{2 * divider['sigma_divider_mv']:5.2f} (2 sigma of the divider alone)")
    residues = list(RESIDUE_CORNERS_MV.values())
    design.note(f"  residue     {min(residues):6.1f} to {max(residues):6.1f} (release.sp, 30 ns after the input edge)")
    design.note("The corner spread and the residue, not mismatch, set the release spread; the residue follows the")
    design.note("passive corner because the tap time constant is 8 ns.")


# derive the sizes

def derive(tables):
    design = Design()
    summarize_tables(design, tables)
    comparator = choose_comparator_length(design, tables)
    set_comparator_ratio(design, tables, comparator)
    size_comparator_inverter(design, tables, comparator)
    pelgrom = extract_mos_mismatch(design, tables)
    a_r = extract_resistor_mismatch(design, tables)
    estimate_inverter_mismatch(design, comparator, pelgrom)
    report_trip_drift(design, tables, comparator)
    switch = size_switch(design, tables)
    size_pair(design, tables)
    size_edge_capacitors(design, tables)
    drive = size_driver(design, tables, switch)
    divider = size_main_divider(design, tables)
    size_hysteresis(design, tables, comparator, divider)
    capacitors = size_tap_capacitors(design, tables, comparator, divider)
    w_bb = size_body_bias(design, tables, switch)
    list_comparator_devices(design, comparator, divider, capacitors)
    list_body_bias_devices(design, w_bb)
    report_area_and_bias(design, comparator, divider)
    estimate_divider_mismatch(design, comparator, divider, a_r)
    trip_budget(design, divider)
    design.context = {"l": comparator["l"], "wn": comparator["wn"], "wp": comparator["wp"],
                      "ng_n": comparator["ng_n"], "ng_p": comparator["ng_p"], "vm": comparator["vm"],
                      "top": divider["top"], "bottom": divider["bottom"], "aux": divider["aux"],
                      "kick": capacitors["kick"], "speedup": capacitors["speedup"], "switch": switch, "drive": drive,
                      "sigma_divider_mv": divider["sigma_divider_mv"],
                      "sigma_inverter_mv": comparator["sigma_inverter_mv"], "i_trip": comparator["i_trip"],
                      "k_main": divider["k_main"]}
    return design


# check the chosen sizes

def comparator_lines(design, node_in="in", state="state", vdd="vdd"):
    context = design.context
    lines = []
    for name, node_a, node_b in (("top", node_in, "x"), ("bottom", "x", "0"), ("aux", state, "x")):
        item = context[name]
        lines.append(f"x{name} {node_a} {node_b} 0 rhigh w={item['w']:g}u l={item['l']:g}u")
    for name, node_a in (("kick", state), ("speedup", node_in)):
        side = context[name]["side"]
        lines.append(f"x{name} {node_a} x cap_cmim w={side:g}u l={side:g}u")
    lines.append(f"cwire x 0 {TAP_WIRE_FF:g}f")
    lines += inverter("comp", "x", "comp_out", vdd, "0", "0", context["wn"], context["wp"], context["l"],
                      context["l"], 1, context["ng_n"], context["ng_p"])
    return lines


def driver_lines(design, vdd="vdd"):
    nodes = ["comp_out", "state", "second", "third", "gate"]
    lines = []
    for stage, item in enumerate(design.context["drive"]):
        lines += inverter(f"d{stage + 1}", nodes[stage], nodes[stage + 1], vdd, "0", "0", item["wn"], item["wp"],
                          DRIVER_L_UM, DRIVER_L_UM, 1, item["ng_n"], item["ng_p"])
    lines.append(f"cwire_gate gate 0 {GATE_WIRE_FF:g}f")
    return lines, nodes


def sine_source(name, node, mean, amplitude):
    phase = 180.0 - 360.0 * FREQUENCY_HZ * ZERO_TIME_S
    return f"{name} {node} 0 SIN({mean:.6f} {amplitude:.6f} {FREQUENCY_HZ:g} 0 0 {phase:.4f})"


def check_mismatch(design, spice):
    context = design.context
    key = design.key()
    rows = []
    for seed in CHECK_SEEDS:
        lines = deck_head(f"comparator mismatch seed {seed}", "tt", 27, resistor="typ", mismatch=True, seed=seed)
        lines.append(f"vsupply supply 0 {VOUT_V}")
        names = []
        for copy in range(CHECK_COPIES):
            lines.append(f"vsense{copy} supply vdd{copy} 0")
            lines += inverter(f"c{copy}", f"trip{copy}", f"trip{copy}", f"vdd{copy}", "0", "0", context["wn"],
                              context["wp"], context["l"], context["l"], 1, context["ng_n"], context["ng_p"])
            for name, node_a, node_b in (("top", "supply", f"x{copy}"), ("bottom", f"x{copy}", "0"),
                                         ("aux", "supply", f"x{copy}")):
                item = context[name]
                lines.append(f"x{name}_{copy} {node_a} {node_b} 0 rhigh w={item['w']:g}u l={item['l']:g}u")
            names += [f"v(trip{copy})", f"v(x{copy})", f"i(vsense{copy})"]
        _, stdout = spice.run(f"check_mismatch_seed{seed}", "\n".join(lines + control("op", "print " + " ".join(names))))
        values = read_prints(stdout, names)
        for copy in range(CHECK_COPIES):
            vm, x, current = values[3 * copy: 3 * copy + 3]
            rows.append((seed, copy, vm, x / VOUT_V, abs(current) * 1e6, key))
    write_table(SCRIPT, "check_mismatch_tt27.csv",
                f"corner mos_tt_mismatch and res_typ_mismatch, 27 C, VDD = IN = STATE = {VOUT_V} V, inverter input "
                f"tied to output, divider with the auxiliary resistor in the conducting state",
                ["seed", "copy", "vm_v", "k_on", "itrip_ua", "sizes_key"], rows)
    progress(f"  comparator mismatch, {len(CHECK_SEEDS)} seeds x {CHECK_COPIES} copies")


def ramp_run(design, spice, tables, corner, temp, vdd):
    context = design.context
    corner_tag = tag(corner, temp)
    peak, _, slope_a_s = coil_current(vdd)
    rp = tables.switch("pmos", corner_tag, vdd, "ron_ohm_um") / context["switch"]["w"]
    lines = deck_head(f"release ramp {corner} {temp} C {vdd} V", corner, temp, resistor="typ", capacitor=True,
                      transient=True)
    lines.append(f"vsupply vdd 0 {vdd}")
    lines.append(sine_source("vin", "in", vdd, rp * peak))
    lines += comparator_lines(design)
    driver, nodes = driver_lines(design)
    lines += driver

    # start in the conducting state, because the hysteresis loop also admits a mid-rail operating point
    levels = [0.0 if k % 2 == 0 else vdd for k in range(len(nodes))]
    lines.append(".nodeset " + " ".join(f"v({node})={level:g}" for node, level in zip(nodes, levels)))
    lines.append(mos("switch", "p", "in", "gate", "vdd", "vdd", context["switch"]["w"], PMOS_L_UM,
                     context["switch"]["ng"]))
    vectors = ["v(in)", "v(x)", "v(comp_out)", "v(gate)"]
    end = ZERO_TIME_S + 0.5 / FREQUENCY_HZ
    lines += control("set wr_singlescale", "save " + " ".join(vectors), f"tran 10p {end * 1e9:.1f}n",
                     "wrdata ramp.dat " + " ".join(vectors))
    folder, _ = spice.run(f"check_ramp_{corner_tag}_{vdd:g}", "\n".join(lines), ["ramp.dat"])
    return read_wrdata(folder / "ramp.dat", len(vectors)), rp * slope_a_s


def check_release_ramps(design, spice):
    key = design.key()
    tables = Tables()
    rows = []
    for corner, temp, vdd in RAMP_CONDITIONS:
        data, slope = ramp_run(design, spice, tables, corner, temp, vdd)
        time_s = data[:, 0]
        t_zero = crossing(time_s, data[:, 1], vdd, False, 1e-9)
        t_comp = crossing(time_s, data[:, 3], vdd / 2, True, 1e-9)
        t_gate = crossing(time_s, data[:, 4], vdd / 2, True, 1e-9)
        if t_zero is None:
            raise SizingError(f"release ramp at {tag(corner, temp)}, {vdd} V: IN never crossed VOUT")

        def since(later, earlier):
            return (later - earlier) * 1e9 if later is not None and earlier is not None else math.nan

        rows.append((corner, temp, vdd, slope * 1e-6, design.context["k_main"] * slope * 1e-6, since(t_comp, t_zero),
                     since(t_gate, t_zero), key))
        progress(f"  release ramp {tag(corner, temp)} {vdd} V")
    write_table(SCRIPT, "check_ramp.csv",
                "corner and temperature per row, res_typ, cap_typ; IN = VDD + Rp x Ipk x sin through the current "
                "zero, switch on at the start, STATE fed back from the driver; times run from the current zero; "
                "nan means no crossing within the half period",
                ["corner", "temp_c", "vdd_v", "slope_in_mv_ns", "slope_tap_mv_ns", "comparator_ns", "release_ns",
                 "sizes_key"], rows)


def run_checks(design):
    spice = Spice()
    start = time.monotonic()
    check_mismatch(design, spice)
    check_release_ramps(design, spice)
    progress(f"checks: {spice.count} ngspice runs, {time.monotonic() - start:.1f} s")


def report_checks(design, tables):
    key = design.key()
    mismatch = tables("check_mismatch_tt27.csv")
    ramp = tables("check_ramp.csv")
    for table in (mismatch, ramp):
        if set(table["sizes_key"]) != {key}:
            raise SizingError(f"{table.name} was made for other sizes; run design/size.py without --derive-only")
    context = design.context
    design.section("10. Checks at the chosen sizes")
    vm = mismatch["vm_v"]
    k = mismatch["k_on"]
    error = ((vm - vm.mean()) - vm.mean() * (k - k.mean()) / k.mean()) * 1e3
    design.note(f"Monte Carlo, {len(set(mismatch['seed']))} seeds x {CHECK_COPIES} copies (tt 27 C, 1.8 V, "
                f"conducting state):")
    design.note(f"  VM mean {vm.mean():.4f} V (estimate {context['vm']:.4f} V), sigma {np.std(vm, ddof=1) * 1e3:.2f} mV "
                f"(Pelgrom {context['sigma_inverter_mv']:.2f})")
    design.note(f"  tap ratio mean {k.mean():.5f}, sigma at the tap {np.std(k, ddof=1) / k.mean() * vm.mean() * 1e3:.2f} mV "
                f"(derived {context['sigma_divider_mv']:.2f})")
    design.note(f"  trip error at the tap: sigma {np.std(error, ddof=1):.2f} mV, worst {np.abs(error).max():.2f} mV "
                f"(budget sigma {TRIP_SIGMA_MV:g} mV)")
    design.note(f"  trip current {mismatch['itrip_ua'].mean():.1f} uA mean")
    design.note("Release with the comparator, driver and switch gate, STATE fed back; IN = VOUT + Rp x Ipk x sin,")
    design.note("times from the current zero (negative: before it). This is a slow sinusoidal ramp, not the")
    design.note("whole rectifier, so it shows corner trends rather than the final release time:")
    design.note(f"  {'corner':6s} {'VDD':>5s} {'tap mV/ns':>9s} {'comparator':>11s} {'gate':>9s}")

    def cell(value, width):
        return f"{'none':>{width}s}" if math.isnan(value) else f"{value:{width}.2f}"

    for i in range(len(ramp["corner"])):
        design.note(f"  {ramp['corner'][i]}{int(ramp['temp_c'][i]):<4d} {ramp['vdd_v'][i]:5.2f} "
                    f"{ramp['slope_tap_mv_ns'][i]:9.2f} {cell(ramp['comparator_ns'][i], 8)} ns "
                    f"{cell(ramp['release_ns'][i], 6)} ns")
    design.note("'none' means the comparator had released within the first ns: where the DC release trip lies above")
    design.note("VDD + Rp x Ipk, the static ramp releases at once, and only the whole-circuit benches show the timing.")
    for vdd in (VOUT_V, 1.35):
        slow = ramp["release_ns"][(ramp["corner"] == "ss") & np.isclose(ramp["vdd_v"], vdd)]
        worst = "no release" if np.any(np.isnan(slow)) else f"{np.max(slow):.2f} ns"
        design.note(f"Gate release at the slow corners, {vdd} V: {worst} after the current zero.")


def print_summary(design):
    print()
    print("Summary")
    header = f"  {'block':16s} {'instance':15s} {'type':13s} {'W um':>8s} {'L um':>7s} {'ng':>4s}  reason"
    print(header)
    print("  " + "-" * (len(header) + 40))
    for device in design.devices:
        ng = "" if device["ng"] is None else str(device["ng"])
        print(f"  {device['block']:16s} {device['instance']:15s} {device['type']:13s} {device['w_um']:8.2f}"
              f" {device['l_um']:7.2f} {ng:>4s}  {device['reason']}")


def write_sizes(design):
    content = {"generated": GENERATED[2:], "sizes_key": design.key(), "values": design.values,
               "devices": design.devices}
    SIZES.write_text(json.dumps(content, indent=2) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Size floe-bridge from the SG13G2 HV device tables in design/tables.")
    parser.add_argument("--derive-only", action="store_true",
                        help="read the checks at the chosen sizes from design/tables too, run no ngspice")
    arguments = parser.parse_args()
    start = time.monotonic()
    try:
        tables = Tables()
        design = derive(tables)
        if not arguments.derive_only:
            progress("checks: comparator at the chosen sizes")
            run_checks(design)
            tables = Tables()
        report_checks(design, tables)
        design.print()
        print_summary(design)
        write_sizes(design)
        print(f"\nwrote {SIZES.relative_to(REPO)}; {time.monotonic() - start:.1f} s")
    except (SizingError, subprocess.TimeoutExpired, OSError) as error:
        print(f"size.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
