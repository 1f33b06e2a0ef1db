import json

from . import comparator as cp
from . import rdac as rd
from .kit import CORNERS, MIM_DEVICE, RESISTOR_DEVICE, SEGMENT_DEVICE
from .unitcap import CARRY_UNITS, UNITS, VT, ArrayGeometry, lsb_per_unit


def rounded(value):
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    return float(f"{value:.6g}")


def numbers(sizing):
    return {
        "unit_w_um": sizing.w,
        "unit_l_um": sizing.w,
        "units_per_side": UNITS,
        "c_unit_ff": rounded(sizing.c_unit_ff),
        "c_side_pf": rounded(sizing.c_side_pf),
        "sigma_unit": rounded(sizing.sigma_unit),
        "sigma_dnl_lsb": rounded(sizing.sigma_dnl),
        "cp_ff": rounded(sizing.cp_ff["total"]),
        "cp_ratio": rounded(sizing.cp_ratio["nom"]),
        "cp_ratio_by_corner": rounded(sizing.cp_ratio),
        "ktc_uv": rounded(sizing.ktc_uv),
        "quantisation_uv": rounded(sizing.quantisation_uv),
        "w_mismatch_um": sizing.w_mismatch,
        "w_parasitic_um": sizing.w_parasitic,
    }


def by_condition(rdac, value):
    return {corner.name: {str(temp): value((corner.name, temp)) for temp in rd.TEMPERATURES} for corner in rd.CORNERS}


def load_parts(rdac, key, tap):
    condition, result = rdac.conditions[key], rdac.results[key]
    parts = {"lsb_series": condition.c_lsb, "wiring": condition.c_wiring, "switch_junctions": result["junctions"][tap]}
    parts["total"] = sum(parts.values())
    return {name: value * 1e15 for name, value in parts.items()}


def string_current(rdac, key):
    condition = rdac.conditions[key]
    return condition.vt / (rd.SEGMENTS * condition.r_segment + condition.r_top + condition.r_bottom)


def rdac_numbers(rdac):
    design = rdac.design
    n, p, t = (design.switch(kind).devices for kind in "npt")
    pd_n, pd_p = rdac.power_down_device("n"), rdac.power_down_device("p")
    segment_corner = {corner.res: corner.process for corner in rd.CORNERS}
    sigma_step = rd.step_sigma(rdac.sigma[0])
    return {
        "segments": rd.SEGMENTS,
        "segment_w_um": rdac.model.w,
        "segment_l_um": rdac.segment_l,
        "r_segment_ohm": rounded({res: rdac.model.segment(rdac.segment_l, res, process) for res, process in segment_corner.items()}),
        "string_current_ua": rounded(by_condition(rdac, lambda key: string_current(rdac, key) * 1e6)),
        "switch_l_um": rd.SWITCH_L,
        "tap_kind": {str(k): design.kinds[k] for k in sorted(design.kinds)},
        "nmos_w_um": n[0].w,
        "nmos_fingers": n[0].fingers,
        "pmos_w_um": p[0].w,
        "pmos_fingers": p[0].fingers,
        "tgate_wn_um": t[0].w,
        "tgate_wp_um": t[1].w,
        "tgate_fingers": t[0].fingers,
        "pd_nmos_w_um": pd_n.w,
        "pd_nmos_fingers": pd_n.fingers,
        "pd_nmos_l_um": pd_n.l,
        "pd_pmos_w_um": pd_p.w,
        "pd_pmos_fingers": pd_p.fingers,
        "pd_pmos_l_um": pd_p.l,
        "c_load_ff": rounded(load_parts(rdac, rd.SIZING_POINT, rdac.worst_first(rd.SIZING_POINT)[1])),
        "settle_ns": rounded(by_condition(rdac, lambda key: rdac.worst_first(key)[0] * 1e9)),
        "settle_ns_sizing_point": rounded(rdac.worst_first(rd.SIZING_POINT)[0] * 1e9),
        "settle_ns_any_move_sizing_point": rounded(rdac.worst_move(rd.SIZING_POINT)[0] * 1e9),
        "settle_target_ns": rounded(rdac.target * 1e9),
        "settle_budget_ns": rd.BUDGET_NS,
        "sigma_segment": rounded(rdac.sigma[0]),
        "sigma_step": rounded(sigma_step),
        "transistors": 2 * design.transistors() + 2,
    }


def to_json(sizing, rdac=None, comparator=None):
    table = numbers(sizing)
    if rdac is not None:
        table["rdac"] = rdac_numbers(rdac)
    if comparator is not None:
        table["comparator"] = comparator_numbers(comparator)
    return json.dumps(table, indent=2) + "\n"


def summary(sizing, rdac=None, comparator=None):
    text = (
        f"unit {sizing.w:.2f} um x {sizing.w:.2f} um, set by the {sizing.bound} target\n"
        f"C_unit {sizing.c_unit_ff['nom']:.2f} fF, C per side {sizing.c_side_pf['nom']:.3f} pF (nominal)\n"
        f"sigma(DNL) {sizing.sigma_dnl:.3f} LSB, Cp/C {sizing.cp_ratio['nom']:.2%}\n"
    )
    if rdac is not None:
        kinds = "".join(rdac.design.kinds[k] for k in sorted(rdac.design.kinds))
        text += (
            f"rdac segment L {rdac.segment_l:.2f} um, {string_current(rdac, ('tt', 27)) * 1e6:.1f} uA at tt, 27 C\n"
            f"rdac taps {kinds}, worst 8-tap move {rdac.worst_first(rd.SIZING_POINT)[0] * 1e9:.1f} ns and any move "
            f"{rdac.worst_move(rd.SIZING_POINT)[0] * 1e9:.1f} ns at ss, 1.62 V, -40 C (target {rdac.target * 1e9:.0f} ns)\n"
            f"rdac sizing took {rdac.seconds:.1f} s\n"
        )
    if comparator is not None:
        key, slowest = comparator.worst("decision_ns")
        noisy, sigma = comparator.worst("sigma_v")
        text += (
            f"comparator noise capacitors L {comparator.sizes['noise_cap'].l:g} um, sigma {sigma * 1e6:.0f} uV at "
            f"{point_text(noisy)}, slowest decision {slowest:.2f} ns at {point_text(key)}\n"
            f"comparator sizing took {comparator.seconds:.1f} s\n"
        )
    return text


def render(kit, sizing, geometry=ArrayGeometry(), dnl_limit=0.9, sigmas=4, cp_target=0.03, rdac=None, comparator=None):
    numerator, offset = kit.sidewall
    reason = {
        "parasitic": f"The parasitic target sets the size. Mismatch alone would allow {sizing.w_mismatch:.2f} um.",
        "mismatch": f"The mismatch target sets the size. The parasitic target alone would allow {sizing.w_parasitic:.2f} um.",
    }[sizing.bound]
    corner_rows = "\n".join(
        f"| {corner} | {kit.area_cap[corner] * 1e15:.3f} | {kit.delta_w[corner]:.3f} | {sizing.c_unit_ff[corner]:.2f} "
        f"| {sizing.c_side_pf[corner]:.3f} | {sizing.cp_ratio[corner]:.2%} |"
        for corner in CORNERS
    )
    noise_rows = "\n".join(f"| {t} C | {uv:.1f} | {sizing.quantisation_uv:.1f} |" for t, uv in sizing.ktc_uv.items())
    text = f"""*Generated by `python -m domino.sizing --report doc/sizing.md`. Do not edit this file.*

# CDAC unit capacitor

Each side of the CDAC holds {UNITS} square units of {MIM_DEVICE}, one on each {geometry.site} um site. We take the smallest side on a 0.05 um step that meets the mismatch target and the top-plate parasitic target at nominal capacitance and still fits the site. The unit is {sizing.w:.2f} um x {sizing.w:.2f} um. {reason}

The MIM model of the PDK is area only. Its drawn side grows by sw_cap_mim_dw, so with wc = w + sw_cap_mim_dw a square unit is sw_cap_mim_ca x wc x wc, and its relative mismatch sigma is sw_mm_cmim / wc. Every kit value is read from $PDK_ROOT/sky130A when the sizing runs, and the model's form is checked against the one above.

| Corner | sw_cap_mim_ca (fF/um2) | sw_cap_mim_dw (um) | C_unit (fF) | C per side (pF) | Cp/C |
|---|---|---|---|---|---|
{corner_rows}

The corner values come from libs.tech/combined/continuous/parameters_cap_*.spice with corner_factor = 1 and no Monte Carlo term. Cp keeps its nominal extraction values in every row. The locked row allows Cp/C up to 5 % at every corner.

## Mismatch

The worst DNL sits at the major carry, where the 64-unit group of each side meets the 63 lower units and the LSB unit. One unit moved from VCM shifts the differential top-plate voltage by {lsb_per_unit():.0f} LSB per side, and the carry step sums {CARRY_UNITS} independent units on each side, so sigma(DNL) = {lsb_per_unit():.0f} LSB x sigma_unit x sqrt(2 x {CARRY_UNITS}). All 40 Monte Carlo samples must pass, so we size for {sigmas} sigma at {dnl_limit} LSB.

| Quantity | Value |
|---|---|
| sw_mm_cmim (models_global.spice) | {kit.mismatch:.2e} |
| sigma_unit | {sizing.sigma_unit:.4%} |
| sigma(DNL) | {sizing.sigma_dnl:.3f} LSB |
| {sigmas} sigma(DNL) | {sigmas * sizing.sigma_dnl:.2f} LSB |
| smallest side for mismatch alone | {sizing.w_mismatch:.2f} um |

## Top-plate parasitic

The top plates of a column are joined by a met5 strap {geometry.strap_width} um wide with a grounded met5 shield {geometry.shield_gap} um away on each side. One met5 bar, {geometry.bar_width} um wide, joins the {geometry.columns} column straps. Cp uses the met5 values of Magic's ngspice extraction style, default variant (libs.tech/magic/sky130A.tech). Edge coupling is {numerator:g} / (s + {offset:g}) aF per um of parallel edge at spacing s, and area cap is {kit.met5_area_cap:g} aF/um2.

- Each unit adds {geometry.site} um of strap with two edges facing the shields.
- Each unit adds the strap's area cap over the {geometry.strap_width} um x {geometry.site - geometry.bottom_plate:.1f} um patch that has no met4 plate under it ({geometry.bottom_plate} um plates on the {geometry.site} um site).
- The bar adds its area cap over {geometry.columns} x {geometry.site} um and one edge facing the grounded ring at {geometry.ring_gap} um.

| Part, per side | Cp (fF) |
|---|---|
| strap edges | {sizing.cp_ff['strap_edges']:.1f} |
| strap area | {sizing.cp_ff['strap_area']:.1f} |
| joiner bar | {sizing.cp_ff['bar']:.1f} |
| total | {sizing.cp_ff['total']:.1f} |

With Cp/C aimed at {cp_target:.0%}, the smallest side is {sizing.w_parasitic:.2f} um. The sampler and comparator inputs are not in this count. They reach the top plate in the extracted netlist, where the linearity bench measures the ratio.

The plate, its met4 margin around the capacitor with the via3 row below it (cap2m.3 and cap2m.8, {geometry.enclosure:.3f} um a side) and the plate spacing (cap2m.2b, {geometry.plate_space} um) must fit the {geometry.site} um site, so sides up to {sizing.w_max:.2f} um fit.

## Noise

The sampled noise is sqrt(2kT/C), differential, with C the nominal capacitance per side. Quantisation noise is one LSB of the {2 * VT:g} V differential full scale over sqrt(12).

| Temperature | kT/C (uV rms) | Quantisation (uV rms) |
|---|---|---|
{noise_rows}
"""
    if rdac is not None:
        text += "\n" + render_rdac(rdac)
    if comparator is not None:
        text += "\n" + render_comparator(comparator)
    return text


# RESISTOR DAC

CORNER_TEXT = {"tt": "tt, 1.8 V", "slow_hot": "slow_hot (ss, 1.62 V, high R and C)", "fast_cold": "fast_cold (ff, 1.98 V, low R and C)"}
KIND_TEXT = {"n": "nfet_01v8", "p": "pfet_01v8", "t": "transmission gate"}


def tap_ranges(kinds, kind):
    taps = [k for k in sorted(kinds) if kinds[k] == kind]
    return f"{taps[0]} to {taps[-1]}" if len(taps) > 1 else f"{taps[0]}"


def render_rdac(rdac):
    model, design = rdac.model, rdac.design
    point = rd.SIZING_POINT
    nominal = ("tt", 27)
    result = rdac.results[point]
    condition = rdac.conditions[point]
    used = design.used()
    sigma_segment, sigma_body, sigma_head = rdac.sigma
    sigma_step = rd.step_sigma(sigma_segment)
    draws = 40 * rd.SEGMENTS
    first_time, first_tap = rdac.worst_first(point)
    any_time, any_tap = rdac.worst_move(point)
    parts = load_parts(rdac, point, first_tap)
    pd = {kind: rdac.power_down_device(kind) for kind in "np"}
    pd_table = rdac.tables[point]
    hot = rdac.tables["fast_cold", 125]
    tap_step = condition.vt / rd.SEGMENTS
    short_p = next(index for index, device in enumerate(rd.power_down_candidates("p")) if device.l == rd.SWITCH_L)
    short_leak = hot.pd_leak["p"][short_p] / rd.power_down_candidates("p")[short_p].width

    parts_rows = "\n".join(
        f"| tap switch, taps {tap_ranges(design.kinds, kind)} | {KIND_TEXT[kind]} | {design.switch(kind).label()} |" for kind in used)
    segment_rows = "\n".join(
        f"| {corner.res} | {corner.process} ({model.polycd[corner.process] * 1e9:+.1f} nm) | {model.sheet[corner.res]:g} "
        f"| {model.head_factor[corner.res]:g} | {model.head(corner.res, corner.process):.1f} "
        f"| {model.body(rdac.segment_l, corner.res, corner.process):.1f} | {model.segment(rdac.segment_l, corner.res, corner.process):.1f} |"
        for corner in rd.CORNERS)
    current_rows = "\n".join(
        f"| {CORNER_TEXT[corner.name]} | {temp} | {rdac.conditions[corner.name, temp].r_segment:.1f} "
        f"| {rd.SEGMENTS * rdac.conditions[corner.name, temp].r_segment / 1e3:.2f} | {string_current(rdac, (corner.name, temp)) * 1e6:.2f} |"
        for corner in rd.CORNERS for temp in rd.TEMPERATURES)

    def worst_r(kind):
        taps = [k for k in design.kinds if design.kinds[k] == kind]
        tap = max(taps, key=lambda k: result["r_on"][k])
        return f"{result['r_on'][tap] / 1e3:.1f} | {tap}"

    kind_rows = "\n".join(f"| {KIND_TEXT[kind]} | {tap_ranges(design.kinds, kind)} | {design.switch(kind).label()} | {worst_r(kind)} |"
                          for kind in used)
    def neighbour(rows, shift):
        return f"{rows[shift][0].label()} | {rows[shift][1] * 1e9:.2f}" if shift in rows else "none | "

    neighbour_rows = "\n".join(
        f"| {KIND_TEXT[kind]} | {neighbour(rows, -1)} | {design.switch(kind).label()} | {any_time * 1e9:.2f} | {neighbour(rows, 1)} |"
        for kind, rows in rdac.neighbours.items())
    tap_rows = "\n".join(
        f"| {k} | {rd.tap_voltage(k, condition.vt):.3f} | {design.kinds[k]} | {result['r_on'][k] / 1e3:.2f} "
        f"| {result['r_thevenin'][k] / 1e3:.2f} | {result['load'][k] * 1e15:.1f} | {result['step'][k]:.0f}{' from power-down' if result['first'][k] else ''}{', held' if k == rd.SEGMENTS // 2 else ''} "
        f"| {result['time'][k] * 1e9:.2f} |"
        for k in range(1, rd.SEGMENTS))
    corner_rows = "\n".join(
        f"| {CORNER_TEXT[corner.name]} | {temp} | {rdac.results[corner.name, temp]['time'][8] * 1e9:.2f} "
        f"| {rdac.results[corner.name, temp]['time'][24] * 1e9:.2f} | {rdac.worst_move((corner.name, temp))[0] * 1e9:.2f} "
        f"(tap {rdac.worst_move((corner.name, temp))[1]}) |"
        for corner in rd.CORNERS for temp in rd.TEMPERATURES)
    pd_rows = "\n".join(
        f"| {where} | {KIND_TEXT[kind]}, {pd[kind].label()} | {pd_table.pd_r[kind][rdac.power_down[kind]]:.1f} "
        f"| {pd_table.pd_r[kind][rdac.power_down[kind]] * rd.STRING_CURRENT * 1e3:.2f} | {hot.pd_leak[kind][rdac.power_down[kind]] * 1e9:.2f} "
        f"| {max(table.pd_leak[kind][rdac.power_down[kind]] for table in rdac.tables.values()) * 1e9:.2f} |"
        for kind, where in (("p", "top, gate EN_B"), ("n", "bottom, gate EN")))

    return f"""# Resistor DAC

The resistor DAC is a string of {rd.SEGMENTS} {SEGMENT_DEVICE} segments between VREFP and VREFN. A pfet between VREFP and the top of the string and an nfet between its bottom and VREFN power it down (gates on EN_B and EN). Each tap has one switch to the P output and one to the N output, and the N output takes tap 32 - k when the P output takes tap k. The segments are {rdac.segment_l:.2f} um long, so the string draws {string_current(rdac, nominal) * 1e6:.1f} uA at tt, 1.8 V and 27 C. With the power-down pair the DAC holds {2 * design.transistors() + 2} transistors.

| Part | Device | Size (W per finger, L 0.15 um unless given) |
|---|---|---|
| segment | {SEGMENT_DEVICE} | {model.w:g} um x {rdac.segment_l:.2f} um |
{parts_rows}
| power-down, top | pfet_01v8 | {pd['p'].label()} |
| power-down, bottom | nfet_01v8 | {pd['n'].label()} |

Every kit value below is read from $PDK_ROOT/sky130A when the sizing runs. Every transistor figure comes from ngspice runs of the kit's models made by the same command, one thread a run, in build/sizing/rdac.

## Segment

The 1p41 device is the scalable {RESISTOR_DEVICE} at w = {model.w:g} um (libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice). Its model (continuous/models_resistors.spice) is a head resistance in series with the body, and the sizing checks it against the cards below and stops when they change.

- The effective width is weff = w + rbody_dw, with rbody_dw = {model.body_dw:g} um + {model.polycd_dw:g} x sw_polycd. sw_polycd comes from the transistor corner, so the resistor's width follows the transistor process.
- The head is R_head = rhead_ps x sw_poly_head_res / (weff + {model.head_dw:g} um), with rhead_ps = {model.head_ps:g} ohm and no temperature coefficient.
- The body is R_body = sw_sky130_fd_pr__res_high_po_rs x (L + {model.dl:g} um) / weff x (1 + tc1 dT + tc2 dT^2), with dT from {model.tnom:g} C, tc1 = {model.tc[0]:g} and tc2 = {model.tc[1]:g}.

We take the segment length on a {rd.LENGTH_STEP:g} um step whose string draws nearest {rd.STRING_CURRENT * 1e6:g} uA at 1.8 V, nominal resistors, tt and 27 C. A string of {rd.SEGMENTS} of the kit's subcircuits in ngspice draws the hand model's current within 0.1 % at every corner and temperature below, and the sizing stops otherwise.

| Resistor corner | Transistor corner (sw_polycd) | sw_..._res_high_po_rs (ohm/sq) | sw_poly_head_res | R_head (ohm) | R_body at 27 C (ohm) | R_segment at 27 C (ohm) |
|---|---|---|---|---|---|---|
{segment_rows}

The string current below is taken with both power-down switches on, as the rdac_on_current row measures it.

| Corner | Temperature (C) | R_segment (ohm) | String (kohm) | Current (uA) |
|---|---|---|---|---|
{current_rows}

## Settling model

After the eighth CDAC decision the P output leaves tap 16 for tap 8 or 24, and the next three decisions move it by 4, 2 and 1 taps, so every tap but 16 ends exactly one move. The N output makes the mirror moves. A move must settle to VT/128 on the LSB node, a quarter of a tap step, within two 25 ns cycles less the comparator's 8 ns, which is {rd.BUDGET_NS:g} ns.

- The LSB node settles through the string's Thevenin resistance at the tap, R_th = R_segment x k (32 - k) / 32 with the power-down switches added at the ends, in series with the switch, into the load on the output.
- The switch current I is measured along the move, from the side the move comes from, with 0.25 to 8 tap steps across the switch up to the start of the move. The error is e = d + I R_th for a drop d, and a move of s taps takes C x the integral of de / I(e) from s tap steps down to the band. A linear switch gives (R_on + R_th) C ln(4 s). A switch in weak inversion passes less than its small-signal conductance at larger drops, while one whose source is the moving output gains gate drive early in the move, and the integral counts both.
- The first moves, onto taps 8 and 24, also wait for the string to wake from power-down. We add the string's slowest mode, R_string x C_string / pi^2, over ln(4/pi x 128) time constants, which takes a whole-rail error to the same band.
- Charge injected by the switch edges is not modelled.
- The two outputs move in opposite directions, so the other output's current through the string works against this one's error and is left out.
- Tap 16 ends no move. We hold it to the one-tap case, so that a return to VCM through the string settles as well.

The switches are sized at ss, 1.62 V, -40 C, with high resistors and capacitors (slow_hot at -40 C), where mid-rail switches are weakest. The hand model may use {rdac.target * 1e9:.0f} ns, two thirds of the budget, at every corner and temperature, and the rest is kept for what it leaves out. Half of the budget is out of reach for these switches, because with the chosen kinds no sizes settle faster than {rdac.floor * 1e9:.1f} ns everywhere.

## Tap switches

Each candidate is run at every tap voltage k x VT/32, its gate at VDDA (nfet) or 0 (pfet) and its body at VSS or VDDA, in one DC sweep of the drop across it. The runs cover tt at 1.8 V, ss at 1.62 V and ff at 1.98 V, each at -40, 27 and 125 C. Nfets are tried at taps {rd.N_TAPS.start} to {rd.N_TAPS.stop - 1} and pfets at taps {rd.P_TAPS.start} to {rd.P_TAPS.stop - 1}, with widths from 0.42 um to 2 um in one finger and 2.5 um to 24 um in 2 to 12 fingers. The drain, on the output side, is the diffusion with fewer strips, each {rd.SD_EXTENT:g} um wide.

The kinds follow the tap voltage, with nfets from tap 1 up, pfets from tap 31 down and transmission gates between, and one size for each kind. Both halves of a transmission gate have the same finger count. For every split each kind starts at its smallest candidate and moves up the list until every move meets the target at every corner with the load of the others, and the split with the least total width is kept.

| Kind | Taps | Size | Worst R_on at a quarter step, sizing point (kohm) | At tap |
|---|---|---|---|---|
{kind_rows}

The table gives the worst move at the sizing point with one kind a size smaller or larger. A smaller switch misses the target, and a larger one adds junction capacitance to every move, which takes back most or all of what it gains.

| Kind | One size down | Worst move (ns) | Chosen | Worst move (ns) | One size up | Worst move (ns) |
|---|---|---|---|---|---|---|
{neighbour_rows}

## Load

The LSB capacitor is one unit at the high capacitor corner ({rdac.c_unit_ff['high']:.2f} fF), in series with the rest of its array, {UNITS - 1} units and the {rdac.cp_ff:.1f} fF top-plate parasitic of the unit sizing. The wiring of the LSB bottom plate, the cdac bus and the route to the resistor DAC, is an estimate of {rd.WIRING_FF:g} fF. Every switch on the output adds its drain capacitance, taken from an ngspice AC run at {rd.AC_FREQUENCY / 1e6:g} MHz with the gate off, or on for the selected switch, at taps 0, 8, 16, 24 and 32 and interpolated between them. Both devices of a transmission gate count.

| Part, at tap {first_tap} at the sizing point | Load (fF) |
|---|---|
| LSB capacitor in series with its array | {parts['lsb_series']:.1f} |
| wiring (estimate) | {parts['wiring']:.1f} |
| switch drains, {rd.SEGMENTS - 2} off and one on | {parts['switch_junctions']:.1f} |
| total | {parts['total']:.1f} |

## Settling at the sizing point

The string wakes with {result['c_string'] * 1e15:.0f} fF on its taps (segment substrate capacitance and two switch sources a tap), a time constant of {result['tau_wake'] * 1e9:.2f} ns and {result['wake'] * 1e9:.2f} ns to the band. The worst 8-tap move takes {first_time * 1e9:.2f} ns (onto tap {first_tap}) and the worst move of any size {any_time * 1e9:.2f} ns (onto tap {any_tap}).

| Tap | Voltage (V) | Kind | R_on at a quarter step (kohm) | R_Thevenin (kohm) | Load (fF) | Move (taps) | Settling (ns) |
|---|---|---|---|---|---|---|---|
{tap_rows}

## Settling at the corners

The rdac_settle bench measures the 8-tap moves from power-down at every corner and temperature against {rd.BUDGET_NS:g} ns. The hand figures for it are below, with the worst move of any size for comparison.

| Corner | Temperature (C) | 16 to 8 (ns) | 16 to 24 (ns) | Worst move (ns) |
|---|---|---|---|---|
{corner_rows}

## Mismatch

The body's mismatch in the model is sw_mm_sky130_fd_pr__res_high_po / sqrt(W L), the 2.06 % / sqrt(W L) that the architecture note quotes. The head has its own term, sw_mm_sky130_fd_pr__res_generic_po_head / sqrt(W), which is of the same size at this length, so both are counted. A tap step is one segment over the mean of all {rd.SEGMENTS}. A code step moves each side by one tap on two different segments, each worth half an LSB, so the DNL it adds has sigma_step / sqrt(2).

| Quantity | Value |
|---|---|
| sw_mm_sky130_fd_pr__res_high_po (models_global.spice) | {model.mismatch_body:.3e} |
| sw_mm_sky130_fd_pr__res_generic_po_head (models_global.spice) | {model.mismatch_head:.3e} |
| sigma of the body, relative | {sigma_body:.3%} |
| sigma of the head, relative | {sigma_head:.2%} |
| sigma_segment | {sigma_segment:.3%} |
| sigma_step, of the mean step | {sigma_step:.3%} |
| rdac_step_min at 0.5 and rdac_step_max at 1.5, from the mean | {0.5 / sigma_step:.0f} sigma |
| largest of {draws} steps (40 samples) expected near | {rd.expected_extreme(draws):.1f} sigma |
| sigma of the DNL added | {rd.dnl_sigma(sigma_step):.4f} LSB |
| 4 sigma of the DNL added | {4 * rd.dnl_sigma(sigma_step):.3f} LSB |

## Power-down switches

The drops across the two switches shorten every tap step by the same fraction, (dV_top + dV_bottom) / VT. Each switch may drop at most 1/{1 / rd.PD_DROP:.0f} of a tap step at {rd.STRING_CURRENT * 1e6:g} uA at the sizing point ({rd.PD_DROP * tap_step * 1e3:.2f} mV), so the steps are at most 1/{rd.SEGMENTS / (2 * rd.PD_DROP):.0f} short, and the 16 steps that stand for one CDAC unit come out {16 * 2 * rd.PD_DROP / rd.SEGMENTS:.2f} LSB short. Off, with VT across it, each must leak at most {rd.PD_LEAK * 1e9:g} nA at every corner and temperature, a tenth of the rdac_off_current row. All of the string's current while off passes the top switch, so its leakage bounds the row. At L 0.15 um a pfet leaks {short_leak * 1e9:.0f} nA per um of width at fast_cold and 125 C, so the top switch is drawn longer. Each is the candidate of least gate area that meets both limits.

| Switch | Device | R at the sizing point (ohm) | Drop at {rd.STRING_CURRENT * 1e6:g} uA (mV) | Off at fast_cold, 125 C (nA) | Off, worst of every corner and temperature (nA) |
|---|---|---|---|---|---|
{pd_rows}
"""


# COMPARATOR

def comparator_numbers(comparator):
    points = {}
    for (process, vdd, temp), result in sorted(comparator.results.items()):
        fault = comparator.fault[process, vdd, temp]
        points[f"{process}_{vdd:g}_{temp}"] = rounded({
            "decision_ns": result.decision_ns, "fault_decision_ns": fault.decision_ns,
            "sigma_uv": result.sigma_v * 1e6, "gamma": result.gamma, "window_ps": result.window_ps,
            "gm_weighted_ms": result.gm_weighted * 1e3})
    slowest, noisiest = comparator.worst("decision_ns"), comparator.worst("sigma_v")
    return {
        "ports": list(cp.PORTS),
        "devices": comparator.devices(),
        "noise_cap_l_um": comparator.sizes["noise_cap"].l,
        "noise_cap_candidates_uv": {f"{length:g}": rounded(sigma * 1e6) for length, sigma in comparator.candidates.items()},
        "decision_ns_worst": rounded(slowest[1]),
        "sigma_uv_worst": rounded(noisiest[1] * 1e6),
        "tail_fault_slow_down": [rounded(ratio) for ratio in comparator.slow_down()],
        "points": points,
    }


def point_text(key):
    process, vdd, temp = key
    return f"{process}, {vdd:g} V, {temp} C"


def render_comparator(comparator):
    sizes = comparator.sizes
    slowest_key, slowest = comparator.worst("decision_ns")
    noisiest_key, noisiest = comparator.worst("sigma_v")
    low, high = comparator.slow_down()
    fault_key, fault_slowest = comparator.worst("decision_ns", comparator.fault)
    device_rows = "\n".join(
        f"| {name} | {size.w:g} | {size.l:g} | {size.fingers} | {size.w * size.fingers:g} |"
        for name, size in sizes.items())
    candidate_rows = "\n".join(
        f"| {length:g} | {sigma * 1e6:.0f} |{' chosen |' if length == sizes['noise_cap'].l else ' |'}"
        for length, sigma in comparator.candidates.items())
    decision_rows = "\n".join(
        f"| {vdd:g} | " + " | ".join(f"{comparator.results['ss', vdd, temp].decision_ns:.2f}" for temp in cp.TEMPERATURES)
        + " | " + " | ".join(f"{comparator.fault['ss', vdd, temp].decision_ns:.2f}" for temp in cp.TEMPERATURES) + " |"
        for vdd in cp.SUPPLIES)
    noise_rows = "\n".join(
        f"| {point_text(key)} | {result.gamma:.2f} | {result.window_ps:.0f} | {result.gm_weighted * 1e3:.2f} "
        f"| {result.sigma_v * 1e6:.0f} | {result.decision_ns:.2f} |"
        for key, result in sorted(comparator.results.items()))
    temps = " | ".join(f"{temp} C" for temp in cp.TEMPERATURES)
    return f"""# Comparator

The comparator is a StrongARM latch on VDDD with an nfet input pair, followed by an inverter on each latch output and an SR latch of two NOR gates. The inverters load X and Y equally whatever the SR latch holds. Without them, a NAND latch on X and Y decided a 0.22 mV test input wrongly on the kit's models, because the Miller capacitance of its inputs depends on the state it holds. An nfet capacitor from each of P and Q to VSS sets the charge that the input pair must move before the latch engages, and with it the noise.

| Size | W a finger (um) | L (um) | Fingers | W (um) |
|---|---|---|---|---|
{device_rows}

The sizing simulates the schematic at tt, ss and ff, at {", ".join(f"{vdd:g}" for vdd in cp.SUPPLIES)} V and at {", ".join(f"{temp}" for temp in cp.TEMPERATURES)} C, {cp.CYCLES} cycles of a 40 MHz clock with a differential input of a quarter LSB (VDDD / 8192, 0.22 mV at 1.8 V) whose sign alternates, so every decision moves the SR latch. The supply follows VDDD, the input common mode is VDDD / 2 and each output carries 5 fF.

## Noise

During integration the input pair's drain current noise charges P and Q along with the signal. With S = 4kT gamma gm for each device, the differential input-referred variance is 4kT gamma / G, where G is the integral of the input device's gm over the integration window. The window runs from the clock's rising edge until X or Y falls one pfet threshold below VDDD, when the cross-coupled pfets engage. gm and the pfet threshold are read from the transient at every timepoint. gamma is S_id / (4kT gm) from an ngspice noise analysis at {cp.NOISE_FREQUENCY / 1e9:g} GHz of the input device alone, biased with its gate at VDDD / 2, its source at 0.1 V and its drain 0.25 V below VDDD, which is the pair at the start of integration. The kit gives gamma near 2 there and near 1.3 in weak inversion, so the strong-inversion value is the conservative one.

The noise capacitors are the shortest of the candidates whose worst sigma over the range stays below {cp.NOISE_TARGET_V * 1e6:.0f} uV, against the {cp.NOISE_LIMIT_V * 1e6:.0f} uV of the plan. The 50 uV in hand covers the single bias point of gamma and the hard end of the window. The second method, a transient run with noise sources at the inputs, is compared with this one in doc/comparator.md.

| Noise capacitor L (um) | Worst sigma (uV rms) | |
|---|---|---|
{candidate_rows}

The worst sigma is {noisiest * 1e6:.0f} uV at {point_text(noisiest_key)}.

| Point | gamma | Window (ps) | gm, weighted (mS) | sigma (uV rms) | Decision (ns) |
|---|---|---|---|---|---|
{noise_rows}

## Decision time

The decision time runs from the clock's rising edge to the SR latch output crossing VDDD / 2. The slowest point of the range is {point_text(slowest_key)}, at {slowest:.2f} ns against {cp.DECISION_NS} ns. At the slow corner cold is slower than hot.

| ss, VDDD (V) | {temps} | tail x {cp.TAIL_FAULT}, {temps} |
|---|---|---|---|---|---|---|
{decision_rows}

With the tail {cp.TAIL_FAULT} times longer (the comparator_tail_long fault) the comparator is {low:.2f} to {high:.2f} times slower over the range, and its slowest decision is {fault_slowest:.2f} ns at {point_text(fault_key)}. Whether that costs SNDR at 40 MHz is for the fft bench.
"""
