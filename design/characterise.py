#!/usr/bin/env python3
# floe-bridge device characterisation

import argparse
import json
import math
import re
import subprocess
import sys
import time

import numpy as np

from common import (LENGTHS_UM, MAIN_CORNERS, MC_MOS_GEOMETRIES, MC_PAIRS, MC_RESISTOR_GEOMETRIES, NMOS_L_UM,
                    PMOS_L_UM, REPO, RESISTOR_CORNERS, SKEW_CORNERS, TABLES, TRIP_LENGTHS_UM, UNIT_WN_UM, VDS_V,
                    VOUT_LIST_V, VOUT_V, SizingError, Table, driver_inverter_ratio, progress, tag, write_table)
from decks import SCRATCH, Spice, control, crossing, deck_head, inverter, mos, opvar, read_prints, read_wrdata

SCRIPT = "design/characterise.py"

# set sweep grids
STACKS = (1, 2, 3, 4, 5, 6)
SWEEP_W_UM = 10.0
SWEEP_STEP_V = 0.005
TABLE_STEP_V = 0.025
LINEAR_VDS_V = 0.05
FANOUTS = (1, 4, 8)
MC_SEEDS = range(1, 25)
SWEEP_BIAS = f"|VDS| = {VDS_V} V, VSB = 0, W = {SWEEP_W_UM:g} um in 2 fingers"


# extract thresholds

def threshold_cc(vgs, current, width, length):
    target = 100e-9 * width / length
    current = np.abs(current)
    above = np.nonzero(current >= target)[0]
    if not len(above) or above[0] == 0:
        raise SizingError(f"no threshold crossing for L = {length} um")
    k = above[0]
    fraction = (math.log(target) - math.log(current[k - 1])) / (math.log(current[k]) - math.log(current[k - 1]))
    return vgs[k - 1] + fraction * (vgs[k] - vgs[k - 1])


def threshold_square(vgs, current):
    root = np.sqrt(np.abs(current))
    slope = np.gradient(root, vgs)
    k = int(np.argmax(slope))
    return vgs[k] - root[k] / slope[k]


# build device sweeps

def sweep_devices(spice, corner, temp):
    lines = deck_head(f"device sweep {corner} {temp} C", corner, temp)
    lines += ["vgate gate 0 0", "egate gate_p 0 gate 0 -1",
              f"vdrain_n drain_n 0 {VDS_V}", f"vdrain_p drain_p 0 {-VDS_V}",
              f"vlinear_n linear_n 0 {LINEAR_VDS_V}", f"vlinear_p linear_p 0 {-LINEAR_VDS_V}"]
    vectors = []
    for i, length in enumerate(LENGTHS_UM):
        lines.append(mos(f"n{i}", "n", "drain_n", "gate", "0", "0", SWEEP_W_UM, length, 2))
        lines.append(mos(f"p{i}", "p", "drain_p", "gate_p", "0", "0", SWEEP_W_UM, length, 2))
        for kind in "np":
            vectors += [opvar(f"{kind}{i}", kind, quantity) for quantity in ("ids", "gm", "cgg", "cjd", "cgdol")]
    lines.append(mos("rn", "n", "linear_n", "gate", "0", "0", SWEEP_W_UM, NMOS_L_UM, 2))
    lines.append(mos("rp", "p", "linear_p", "gate_p", "0", "0", SWEEP_W_UM, PMOS_L_UM, 2))
    vectors += [opvar("rn", "n", "ids"), opvar("rn", "n", "cgg"), opvar("rp", "p", "ids"), opvar("rp", "p", "cgg")]
    lines += control("set wr_singlescale", "save " + " ".join(vectors),
                     f"dc vgate 0 2.4 {SWEEP_STEP_V}", "wrdata sweep.dat " + " ".join(vectors))
    folder, _ = spice.run(f"devices_{tag(corner, temp)}", "\n".join(lines), ["sweep.dat"])
    data = read_wrdata(folder / "sweep.dat", len(vectors))
    vgs = data[:, 0]
    column = {name: data[:, i + 1] for i, name in enumerate(vectors)}
    write_gmid_tables(corner, temp, vgs, column)
    write_threshold_table(corner, temp, vgs, column)
    write_switch_table(corner, temp, vgs, column)


def write_gmid_tables(corner, temp, vgs, column):
    step = round(TABLE_STEP_V / SWEEP_STEP_V)
    for kind, device in (("n", "nmos"), ("p", "pmos")):
        rows = []
        for i, length in enumerate(LENGTHS_UM):
            ids = np.abs(column[opvar(f"{kind}{i}", kind, "ids")])
            gm = np.abs(column[opvar(f"{kind}{i}", kind, "gm")])
            cgg = np.abs(column[opvar(f"{kind}{i}", kind, "cgg")])
            cjd = np.abs(column[opvar(f"{kind}{i}", kind, "cjd")])
            overlap = np.abs(column[opvar(f"{kind}{i}", kind, "cgdol")])
            for k in range(0, len(vgs), step):
                rows.append((length, round(vgs[k], 4), ids[k] / SWEEP_W_UM * 1e6, gm[k] / max(ids[k], 1e-30),
                             gm[k] / (2 * math.pi * cgg[k]) / 1e9, cgg[k] / SWEEP_W_UM * 1e15,
                             cjd[k] / SWEEP_W_UM * 1e15, overlap[k] / SWEEP_W_UM * 1e15))
        write_table(SCRIPT, f"gmid_{device}_{tag(corner, temp)}.csv",
                    f"corner {corner}, {temp} C, sg13_hv_{device}, {SWEEP_BIAS}; |VGS| in vgs_v",
                    ["l_um", "vgs_v", "id_per_w_ua_um", "gm_over_id_per_v", "ft_ghz", "cgg_per_w_ff_um",
                     "cjd_per_w_ff_um", "cgd_overlap_per_w_ff_um"], rows)


def write_threshold_table(corner, temp, vgs, column):
    rows = []
    for i, length in enumerate(LENGTHS_UM):
        n_ids = column[opvar(f"n{i}", "n", "ids")]
        p_ids = column[opvar(f"p{i}", "p", "ids")]
        rows.append((length, threshold_cc(vgs, n_ids, SWEEP_W_UM, length),
                     threshold_cc(vgs, p_ids, SWEEP_W_UM, length),
                     threshold_square(vgs, n_ids), threshold_square(vgs, p_ids)))
    write_table(SCRIPT, f"vt_{tag(corner, temp)}.csv",
                f"corner {corner}, {temp} C, {SWEEP_BIAS}; vt_cc at ID = 100 nA x W/L, "
                f"vt_sq by extrapolating sqrt(ID) from its steepest point",
                ["l_um", "vtn_cc_v", "vtp_cc_v", "vtn_sq_v", "vtp_sq_v"], rows)


def write_switch_table(corner, temp, vgs, column):
    rows = []
    for kind, device, length in (("n", "nmos", NMOS_L_UM), ("p", "pmos", PMOS_L_UM)):
        ids = np.abs(column[opvar(f"r{kind}", kind, "ids")])
        cgg = np.abs(column[opvar(f"r{kind}", kind, "cgg")])
        charge = np.concatenate(([0.0], np.cumsum(0.5 * (cgg[1:] + cgg[:-1]) * np.diff(vgs))))
        for vout in VOUT_LIST_V + (0.9,):
            k = int(np.argmin(np.abs(vgs - vout)))
            rows.append((device, length, vout, LINEAR_VDS_V / ids[k] * SWEEP_W_UM, cgg[k] / SWEEP_W_UM * 1e15,
                         charge[k] / vgs[k] / SWEEP_W_UM * 1e15))
    write_table(SCRIPT, f"switch_{tag(corner, temp)}.csv",
                f"corner {corner}, {temp} C, |VDS| = {LINEAR_VDS_V} V, VSB = 0, W = {SWEEP_W_UM:g} um in 2 fingers; "
                f"cg_eff is the gate charge at |VGS| divided by |VGS|",
                ["device", "l_um", "vgs_v", "ron_ohm_um", "cgg_per_w_ff_um", "cg_eff_per_w_ff_um"], rows)


# build trip points

def trip_candidates():
    gmid_n = Table("gmid_nmos_tt27.csv")
    gmid_p = Table("gmid_pmos_tt27.csv")
    candidates = []
    for length in TRIP_LENGTHS_UM:
        for stack in STACKS:
            candidates.append({"ln": length, "lp": length, "stack": stack,
                               "ratio": equal_current_ratio(gmid_n, gmid_p, length, length)})
    candidates.append({"ln": NMOS_L_UM, "lp": PMOS_L_UM, "stack": 1,
                       "ratio": equal_current_ratio(gmid_n, gmid_p, NMOS_L_UM, PMOS_L_UM)})
    return candidates


def equal_current_ratio(gmid_n, gmid_p, ln, lp, vgs=VDS_V):
    n = gmid_n.select(l_um=ln, vgs_v=vgs)["id_per_w_ua_um"][0]
    p = gmid_p.select(l_um=lp, vgs_v=vgs)["id_per_w_ua_um"][0]
    return n / p


def trip_run(spice, corner, temp, candidates, ratios, label):
    lines = deck_head(f"trip points {corner} {temp} C", corner, temp)
    lines.append(f"vsupply supply 0 {VOUT_V}")
    vectors = []
    for j, (candidate, ratio) in enumerate(zip(candidates, ratios)):
        lines.append(f"vsense{j} supply vdd{j} 0")
        lines += inverter(f"i{j}", f"trip{j}", f"trip{j}", f"vdd{j}", "0", "0", SWEEP_W_UM, SWEEP_W_UM * ratio,
                          candidate["ln"], candidate["lp"], candidate["stack"])
        vectors += [f"v(trip{j})", f"i(vsense{j})"]
    lines += control("set wr_singlescale", "save " + " ".join(vectors), "dc vsupply 1.3 2.45 0.05",
                     "wrdata trip.dat " + " ".join(vectors))
    folder, _ = spice.run(f"trip_{label}", "\n".join(lines), ["trip.dat"])
    data = read_wrdata(folder / "trip.dat", len(vectors))
    vdd = data[:, 0]
    vm = data[:, 1::2].T
    current = np.abs(data[:, 2::2]).T
    return vdd, vm, current


def build_trip_tables(spice):
    candidates = trip_candidates()
    ratios = np.array([candidate["ratio"] for candidate in candidates])

    # trim ratios to VM = VDD/2 at tt 27 C, 1.8 V
    vdd, vm, _ = trip_run(spice, "tt", 27, candidates, ratios, "tt27_start")
    vm_start = np.array([np.interp(VOUT_V, vdd, row) for row in vm])
    vdd, vm, _ = trip_run(spice, "tt", 27, candidates, ratios * 1.1, "tt27_slope")
    slope = (np.array([np.interp(VOUT_V, vdd, row) for row in vm]) - vm_start) / math.log(1.1)
    vm_now = vm_start
    for attempt in range(6):
        step = (VOUT_V / 2 - vm_now) / slope
        ratios = ratios * np.exp(step)
        vdd, vm, current = trip_run(spice, "tt", 27, candidates, ratios, f"tt27_trim{attempt}")
        vm_next = np.array([np.interp(VOUT_V, vdd, row) for row in vm])

        # refine the slope by secant where the step was large enough to measure
        moved = np.abs(step) > 1e-3
        slope = np.where(moved, (vm_next - vm_now) / np.where(moved, step, 1.0), slope)
        vm_now = vm_next
        if np.max(np.abs(vm_now - VOUT_V / 2)) < 0.2e-3:
            break
    else:
        raise SizingError("trip-point ratio trim did not converge")

    for corner, temp in MAIN_CORNERS + SKEW_CORNERS:
        if (corner, temp) != ("tt", 27):
            vdd, vm, current = trip_run(spice, corner, temp, candidates, ratios, tag(corner, temp))
        rows = []
        for j, candidate in enumerate(candidates):
            for k in range(len(vdd)):
                rows.append((candidate["ln"], candidate["lp"], candidate["stack"], ratios[j], round(vdd[k], 4),
                             vm[j][k], current[j][k] * 1e6 / SWEEP_W_UM))
        write_table(SCRIPT, f"trip_{tag(corner, temp)}.csv",
                    f"corner {corner}, {temp} C, inverter with input tied to output, VSB = 0, "
                    f"Wn = {SWEEP_W_UM:g} um per stacked device, Wp = ratio x Wn",
                    ["ln_um", "lp_um", "stack", "ratio", "vdd_v", "vm_v", "itrip_per_wn_ua_um"], rows)
        progress(f"  trip points {tag(corner, temp)}")


# build inverter delays

def build_delay_table(spice, corner, temp, ratio):
    lines = deck_head(f"fanout delay {corner} {temp} C", corner, temp, transient=True)
    vectors = []
    chains = [(vdd, fanout) for vdd in VOUT_LIST_V for fanout in FANOUTS]
    wp_unit = UNIT_WN_UM * ratio
    for c, (vdd, fanout) in enumerate(chains):
        lines.append(f"vdd{c} vdd{c} 0 {vdd}")
        lines.append(f"vin{c} in{c} 0 PULSE(0 {vdd} 0.3n 50p 50p 4n 10n)")
        nodes = [f"in{c}", f"a{c}", f"b{c}", f"c{c}", f"d{c}"]
        for stage in range(4):
            size = fanout ** stage
            lines += inverter(f"s{c}_{stage}", nodes[stage], nodes[stage + 1], f"vdd{c}", "0", "0",
                              UNIT_WN_UM * size, wp_unit * size, NMOS_L_UM, PMOS_L_UM)
        vectors += [f"v(a{c})", f"v(b{c})"]
    lines += control("set wr_singlescale", "save " + " ".join(vectors), "tran 2p 9n",
                     "wrdata delay.dat " + " ".join(vectors))
    folder, _ = spice.run(f"delay_{tag(corner, temp)}", "\n".join(lines), ["delay.dat"])
    data = read_wrdata(folder / "delay.dat", len(vectors))
    time_s = data[:, 0]
    rows = []
    for c, (vdd, fanout) in enumerate(chains):
        a = data[:, 1 + 2 * c]
        b = data[:, 2 + 2 * c]
        times = [crossing(time_s, a, vdd / 2, False), crossing(time_s, b, vdd / 2, True),
                 crossing(time_s, a, vdd / 2, True, 4e-9), crossing(time_s, b, vdd / 2, False, 4e-9)]
        if any(value is None for value in times):
            raise SizingError(f"delay chain {vdd} V fanout {fanout} at {tag(corner, temp)} did not switch")
        rise = (times[1] - times[0]) * 1e12
        fall = (times[3] - times[2]) * 1e12
        rows.append((vdd, fanout, fall, rise, UNIT_WN_UM, wp_unit))
    write_table(SCRIPT, f"delay_{tag(corner, temp)}.csv",
                f"corner {corner}, {temp} C, stage of a chain tapered by the fanout, "
                f"unit Wn = {UNIT_WN_UM:g} um L = {NMOS_L_UM} um, Wp = {wp_unit:.3f} um L = {PMOS_L_UM} um",
                ["vdd_v", "fanout", "tphl_ps", "tplh_ps", "wn_unit_um", "wp_unit_um"], rows)


# build mismatch and resistor tables

def mismatch_run(spice, seed):
    lines = deck_head(f"mismatch pairs seed {seed}", "tt", 27, resistor="typ", mismatch=True, seed=seed)
    lines += ["vgate gate 0 0", "egate gate_p 0 gate 0 -1", f"vdrain_n drain_n 0 {VDS_V}",
              f"vdrain_p drain_p 0 {-VDS_V}", "vdivider top 0 1"]
    vectors = []
    devices = []
    for g, (width, length) in enumerate(MC_MOS_GEOMETRIES):
        for pair in range(MC_PAIRS):
            for side in "ab":
                for kind in "np":
                    name = f"{kind}{g}_{pair}{side}"
                    drain = "drain_n" if kind == "n" else "drain_p"
                    gate = "gate" if kind == "n" else "gate_p"
                    lines.append(mos(name, kind, drain, gate, "0", "0", width, length, 1))
                    vectors.append(opvar(name, kind, "ids"))
                    devices.append((kind, g, pair, side))
    taps = []
    for g, (width, length) in enumerate(MC_RESISTOR_GEOMETRIES):
        for pair in range(MC_PAIRS):
            lines.append(f"xra{g}_{pair} top tap{g}_{pair} 0 rhigh w={width}u l={length}u")
            lines.append(f"xrb{g}_{pair} tap{g}_{pair} 0 0 rhigh w={width}u l={length}u")
            taps.append(f"v(tap{g}_{pair})")
    lines += control("set wr_singlescale", "save " + " ".join(vectors + taps), "dc vgate 0.3 1.9 0.005",
                     "wrdata mc.dat " + " ".join(vectors + taps))
    folder, _ = spice.run(f"mismatch_seed{seed}", "\n".join(lines), ["mc.dat"])
    data = read_wrdata(folder / "mc.dat", len(vectors) + len(taps))
    return data, devices, len(vectors)


def build_mismatch_tables(spice):
    mos_rows = []
    resistor_rows = []
    for seed in MC_SEEDS:
        data, devices, count = mismatch_run(spice, seed)
        vgs = data[:, 0]
        k_high = int(np.argmin(np.abs(vgs - VOUT_V)))
        found = {}
        for i, (kind, g, pair, side) in enumerate(devices):
            width, length = MC_MOS_GEOMETRIES[g]
            ids = np.abs(data[:, i + 1])
            gmid = np.gradient(np.log(ids), vgs)[k_high]
            found[(kind, g, pair, side)] = (threshold_cc(vgs, ids, width, length), ids[k_high] * 1e6, gmid)
        for kind in "np":
            for g, (width, length) in enumerate(MC_MOS_GEOMETRIES):
                for pair in range(MC_PAIRS):
                    a = found[(kind, g, pair, "a")]
                    b = found[(kind, g, pair, "b")]
                    mos_rows.append((seed, f"{kind}mos", width, length, pair, a[0], b[0], a[1], b[1],
                                     0.5 * (a[2] + b[2])))
        for i, (g, pair) in enumerate((g, pair) for g in range(len(MC_RESISTOR_GEOMETRIES))
                                      for pair in range(MC_PAIRS)):
            width, length = MC_RESISTOR_GEOMETRIES[g]
            resistor_rows.append((seed, width, length, pair, data[0, count + i + 1]))
    write_table(SCRIPT, "mc_mos_tt27.csv",
                f"corner mos_tt_mismatch, 27 C, |VDS| = {VDS_V} V, VSB = 0; vt at ID = 100 nA x W/L, "
                f"id and gm/ID at |VGS| = {VOUT_V} V; one seed per run",
                ["seed", "device", "w_um", "l_um", "pair", "vt_a_v", "vt_b_v", "id_a_ua", "id_b_ua",
                 "gm_over_id_per_v"], mos_rows)
    write_table(SCRIPT, "mc_rhigh_tt27.csv",
                "corner res_typ_mismatch, 27 C, two equal rhigh in series across 1 V; k is the tap voltage per volt",
                ["seed", "w_um", "l_um", "pair", "k"], resistor_rows)


def build_resistor_table(spice):
    widths = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0)
    lengths = (10.0, 40.0, 160.0)
    rows = []
    for corner in RESISTOR_CORNERS:
        lines = deck_head(f"rhigh resistance res_{corner}", resistor=corner)
        lines.append("vtop top 0 1")
        sense = []
        for i, width in enumerate(widths):
            for j, length in enumerate(lengths):
                lines.append(f"vs{i}_{j} top t{i}_{j} 0")
                lines.append(f"xr{i}_{j} t{i}_{j} 0 0 rhigh w={width}u l={length}u")
                sense.append(f"i(vs{i}_{j})")
        body = []
        if corner == "typ":
            lines.append("vbody body 0 dc 0 ac 1")
            for i, width in enumerate((1.0, 4.0, 10.0)):
                lines.append(f"vend{i} end{i} 0 0")
                lines.append(f"xb{i} end{i} end{i} body rhigh w={width}u l=100u")
                body.append(f"i(vend{i})")
        commands = ["op", "print " + " ".join(sense)]
        if body:
            commands += ["ac lin 1 1meg 1meg", "print " + " ".join(f"abs({name})" for name in body)]
        _, stdout = spice.run(f"rhigh_{corner}", "\n".join(lines + control(*commands)))
        currents = read_prints(stdout, sense)
        k = 0
        for width in widths:
            for length in lengths:
                rows.append((corner, width, length, 1.0 / abs(currents[k]), 0.0))
                k += 1
        if body:
            for width, value in zip((1.0, 4.0, 10.0), read_prints(stdout, [f"abs({name})" for name in body])):
                rows.append((corner, width, 100.0, 0.0, value / (2 * math.pi * 1e6) * 1e15))
    write_table(SCRIPT, "rhigh_27.csv",
                "corners res_typ, res_bcs, res_wcs, 27 C, 1 V across each resistor, body at 0 V; "
                "body_cap_ff is from an AC run at 1 MHz with both ends grounded",
                ["corner", "w_um", "l_um", "r_ohm", "body_cap_ff"], rows)


def build_kit_table(kit):
    models = kit / "libs.tech" / "ngspice" / "models"
    rules = kit / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    capacitors = (models / "cornerCAP.lib").read_text()
    capacitor_model = (models / "capacitors_mod.lib").read_text()
    resistor_model = (models / "resistors_mod.lib").read_text()
    mismatch = (models / "sg13g2_moshv_mismatch.lib").read_text()
    drc = json.loads(rules.read_text())["drc_rules"]

    def find(pattern, text, what):
        match = re.search(pattern, text, re.IGNORECASE)
        if not match:
            raise SizingError(f"kit file holds no {what}")
        return float(match.group(1))

    typical = capacitors.split(".LIB cap_typ")[1].split(".ENDL")[0]
    rhigh = resistor_model.split(".subckt rhigh")[1].split(".ends")[0]
    rows = [
        ("cmim_area_cap_ff_um2", find(r"cap_carea\s*=\s*([0-9.eE+-]+)", typical, "cap_carea") * 1e15,
         "cornerCAP.lib cap_typ"),
        ("cmim_perimeter_cap_ff_um", find(r"CJSW\s*=\s*([0-9.eE+-]+)", capacitor_model, "CJSW") * 1e15,
         "capacitors_mod.lib cmim_core"),
        ("mim_min_width_um", drc["Mim_a"], "DRC Mim_a"),
        ("mim_min_area_um2", drc["Mim_f"], "DRC Mim_f"),
        ("mim_max_area_um2", drc["Mim_g"], "DRC Mim_g"),
        ("hv_nmos_min_l_um", drc["Gat_a3"], "DRC Gat_a3"),
        ("hv_pmos_min_l_um", drc["Gat_a4"], "DRC Gat_a4"),
        ("rhigh_min_w_um", drc["Rhi_a"], "DRC Rhi_a"),
        ("rhigh_kappa", find(r"kappa\s*=\s*([0-9.eE+-]+)", rhigh, "kappa"), "resistors_mod.lib rhigh"),
        ("rhigh_bend_extra_um", find(r"\+\s*ps\s*=\s*([0-9.eE+-]+)", rhigh, "ps") * 1e6, "resistors_mod.lib rhigh"),
        ("rhigh_w_offset_um", find(r"weff\s*=\s*w\s*-\s*([0-9.eE+-]+)", rhigh, "weff") * 1e6,
         "resistors_mod.lib rhigh"),
        ("nmos_delvto_mm_mv_um", find(r"sg13g2_hv_nmos_delvto_mm\s*=\s*([0-9.eE+-]+)", mismatch, "delvto") * 1e3,
         "sg13g2_moshv_mismatch.lib"),
        ("pmos_delvto_mm_mv_um", find(r"sg13g2_hv_pmos_delvto_mm\s*=\s*([0-9.eE+-]+)", mismatch, "delvto") * 1e3,
         "sg13g2_moshv_mismatch.lib"),
    ]
    write_table(SCRIPT, "kit_constants.csv", "corner typ, 27 C, no bias; read from the kit's model cards and rule deck",
                ["name", "value", "source"], rows)


def build_tables():
    spice = Spice()
    start = time.monotonic()
    progress(f"tables: scratch runs under {SCRATCH}")
    build_kit_table(spice.kit)
    for corner, temp in MAIN_CORNERS:
        sweep_devices(spice, corner, temp)
        progress(f"  device sweeps {tag(corner, temp)}")
    build_trip_tables(spice)
    driver_ratio = driver_inverter_ratio()
    for corner, temp in MAIN_CORNERS:
        build_delay_table(spice, corner, temp, driver_ratio)
        progress(f"  fanout delays {tag(corner, temp)}")
    build_resistor_table(spice)
    progress("  rhigh resistance and body capacitance")
    build_mismatch_tables(spice)
    progress(f"  mismatch pairs, {len(MC_SEEDS)} seeds")
    progress(f"tables: {spice.count} ngspice runs, {spice.seconds:.1f} s in ngspice, "
             f"{time.monotonic() - start:.1f} s in all")


def main():
    parser = argparse.ArgumentParser(description="Characterise the SG13G2 HV devices for floe-bridge by ngspice sweeps.")
    parser.parse_args()
    try:
        build_tables()
    except (SizingError, subprocess.TimeoutExpired, OSError) as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {TABLES.relative_to(REPO)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
