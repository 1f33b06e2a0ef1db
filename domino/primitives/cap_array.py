"""Common-centroid MIM capacitor array (sky130_fd_pr__cap_mim_m3_2)."""

from dataclasses import dataclass, field

import numpy as np
import laygo2.object as lo

from domino import tech
from domino.draw import rect
from domino.tech import TechError, nm, rule_nm

TRACK_SLOTS = (-1, 1, -2, 2, -3, 3, 0)  # met3 tracks under a column, in met3 pitches from its centre


@dataclass
class Plan:
    """Where every unit and track of one array goes; all lengths in nm."""
    unit: int
    rows: int
    columns: int
    groups: list
    site: int
    plate: int
    sites: dict = field(default_factory=dict)       # (row, column) -> group name
    tracks: dict = field(default_factory=dict)      # column -> {net: slot}

    def centroid(self, name):
        cells = np.array([key for key, value in self.sites.items() if value == name], dtype=float)
        return cells.mean(axis=0)

    def count(self, name):
        return sum(1 for value in self.sites.values() if value == name)


# PLACEMENT

def _pairs(rows, columns):
    """Point-symmetric pairs of sites, centre columns first."""
    centre_row, centre_column = (rows - 1) / 2, (columns - 1) / 2
    seen, pairs = set(), []
    for row in range(rows):
        for column in range(columns):
            site = (row, column)
            if site in seen:
                continue
            mirror = (rows - 1 - row, columns - 1 - column)
            seen.update({site, mirror})
            pairs.append((site, mirror))
    pairs.sort(key=lambda pair: (abs(pair[0][1] - centre_column), abs(pair[0][0] - centre_row),
                                 pair[0][1], pair[0][0]))
    return pairs


def place(groups, rows, columns):
    """Assign sites to groups so that each group's centroid is the array's centre.

    groups is a list of (name, count). Groups smaller than a column pair fill the centre
    columns in rising size; larger groups share the outer column pairs by largest remaining share.
    """
    total = sum(count for _name, count in groups)
    if total != rows * columns:
        raise TechError(f"groups do not fit: {total} units against {rows} x {columns} sites")
    if any(count < 1 for _name, count in groups):
        raise TechError("groups do not fit: every group needs one unit or more")
    odd = [name for name, count in groups if count % 2]
    self_paired = (rows * columns) % 2
    if len(odd) % 2 != self_paired:
        raise TechError(f"common centroid broken: {len(odd)} groups of odd count on "
                        f"{rows} x {columns} sites")

    pairs = _pairs(rows, columns)
    sites = {}
    cursor = 0
    for index in range(0, len(odd), 2):
        first, mirror = pairs[cursor]
        sites[first] = odd[index]
        if first != mirror:
            sites[mirror] = odd[index + 1]
        else:
            odd.insert(index + 1, None)
        cursor += 1

    need = {name: (count - (count % 2)) // 2 for name, count in groups}
    small = sorted((name for name, _count in groups if 0 < need[name] < rows), key=lambda n: need[n])
    for name in small:
        for _ in range(need[name]):
            for site in pairs[cursor]:
                sites[site] = name
            cursor += 1
        need[name] = 0

    full = {name: need[name] for name, _count in groups if need[name]}
    order = [name for name, _count in groups]
    while cursor < len(pairs):
        name = max(full, key=lambda n: (need[n] / full[n], full[n], -order.index(n)))
        column = pairs[cursor][0][1]
        while cursor < len(pairs) and pairs[cursor][0][1] == column and need[name]:
            for site in pairs[cursor]:
                sites[site] = name
            need[name] -= 1
            cursor += 1
        if not need[name]:
            del full[name]
    return sites


def plate_enclosure():
    """Met4 margin around capm2 on each side, in nm.

    The plate holds the capacitor and a via3 row below it, clear of capm2 by cap2m.8.
    """
    via = tech.via_cut("via3")
    return max(rule_nm("cap2m.3"), rule_nm("cap2m.8") + via["cut"] + via["above"])


def plan(unit_um, groups, rows, columns, vss="VSS"):
    """Check parameters and lay out sites and tracks; raises before anything is drawn."""
    unit = nm(unit_um)
    if unit < rule_nm("cap2m.1"):
        raise TechError(f"unit {unit_um} um is below cap2m.1 ({tech.rule('cap2m.1')} um)")
    if rows < 1 or columns < 1 or (rows * columns) < 2:
        raise TechError(f"groups do not fit: {rows} x {columns} sites")
    if len({name for name, _count in groups}) != len(groups) or vss in [n for n, _c in groups]:
        raise TechError("groups do not fit: group names must be distinct and not the ground net")

    width5, pitch5 = tech.track("met5")
    plate_margin = rule_nm("cap2m.2b")
    needed = unit + 2 * plate_enclosure()
    site = 2 * pitch5
    while site - plate_margin < needed:
        site += pitch5
    sites = place(groups, rows, columns)
    result = Plan(unit=unit, rows=rows, columns=columns, groups=list(groups), site=site,
                  plate=site - plate_margin, sites=sites)

    for name, _count in groups:
        offset = np.hypot(*(result.centroid(name) - [(rows - 1) / 2, (columns - 1) / 2]))
        if offset > 1:
            raise TechError(f"common centroid broken: group {name} sits {offset:.2f} sites off centre")

    for column in range(-1, columns + 1):
        nets = [vss]
        for row in range(rows):
            name = sites.get((row, column))
            if name is not None and name not in nets:
                nets.append(name)
        if len(nets) > len(TRACK_SLOTS):
            raise TechError(f"groups do not fit: column {column} needs {len(nets)} met3 tracks, "
                            f"{len(TRACK_SLOTS)} fit under a plate at m3.2")
        result.tracks[column] = dict(zip(nets, TRACK_SLOTS))
    return result


# DRAWING

def unit_template(unit, plate):
    """One MIM unit: capm2, its met4 bottom plate and the via4 onto the top plate."""
    via4 = tech.via_cut("via4")

    def bbox(params):
        return np.array([[-plate // 2, -plate // 2], [plate // 2, plate // 2]])

    def elements(params):
        half, cut = unit // 2, via4["cut"] // 2
        return {
            "capm2": lo.Rect(xy=[[-half, -half], [half, half]], layer=["capm2", "drawing"]),
            "plate": lo.Rect(xy=[[-plate // 2, -plate // 2], [plate // 2, plate // 2]],
                             layer=["met4", "drawing"]),
            "via4": lo.Rect(xy=[[-cut, -cut], [cut, cut]], layer=["via4", "drawing"]),
        }

    return tech.shape_template("mim_unit", elements, bbox)


def draw(design, layout, top, bottoms, vss="VSS", origin=(0, 0), prefix=""):
    """Draw one planned array into a laygo2 design; returns the pin boxes by net.

    bottoms maps each group name to its bottom-plate net. Site (0, 0) is at origin.
    """
    rows, columns, site, unit = layout.rows, layout.columns, layout.site, layout.unit
    ox, oy = origin
    width5, pitch5 = tech.track("met5")
    width3, pitch3 = tech.track("met3")
    width4, pitch4 = tech.track("met4")
    steps = site // pitch5  # met5 tracks per site
    grid5 = tech.routing_grid("met5")
    if ox % pitch5 or oy % pitch5:
        raise TechError(f"array origin {origin} is off the met5 tracks ({pitch5} nm)")
    track_x, track_y = ox // pitch5, oy // pitch5

    def route5(start, end):
        design.route(grid=grid5, mn=[[start[0] + track_x, start[1] + track_y],
                                     [end[0] + track_x, end[1] + track_y]])

    places = tech.placement_grid(f"{prefix}sites", site, site)

    # UNITS
    template = unit_template(unit, layout.plate)
    for row in range(-1, rows + 1):
        for column in range(-1, columns + 1):
            inst = template.generate(name=f"{prefix}u{row + 1}_{column + 1}")
            design.place(inst=inst, grid=places, mn=[column, row])
            inst.xy = inst.xy + np.array([ox, oy])

    # BOTTOM-PLATE TRACKS AND VIAS
    via3 = tech.via_cut("via3")
    via_y = -(unit // 2) - rule_nm("cap2m.8") - via3["cut"] // 2
    runs = {}
    for column, slots in layout.tracks.items():
        x_centre = ox + column * site
        for net, slot in slots.items():
            members = [row for row in range(-1, rows + 1) if _owner(layout, row, column, vss) == net]
            if not members:
                continue
            x = x_centre + slot * pitch3
            for row in members:
                y = oy + row * site + via_y
                for shape in tech.via_rects("via3", (x, y)):
                    if shape.layer[0] == "via3":
                        design.append(shape)
            runs.setdefault(net, []).append((x, oy + max(members) * site + via_y))

    # BUSES BELOW THE ARRAY
    left, right, buses = bus_rows(layout, origin, vss)
    bus_y = {net: y for net, (y, _width) in buses.items()}
    bus_width = {net: width for net, (_y, width) in buses.items()}
    nets = list(buses)
    pins = {}
    for net in nets:
        half = bus_width[net] // 2
        rect(design, [[left, bus_y[net] - half], [right, bus_y[net] + half]], "met4")
        if net != vss:
            pins[bottoms[net]] = [[left, bus_y[net] - half], [left + 2 * bus_width[net], bus_y[net] + half]]
        for x, top_y in runs.get(net, []):
            rect(design, [[x - width3 // 2, bus_y[net] - via3["cut"] // 2 - width3 // 2],
                           [x + width3 // 2, top_y + via3["cut"] // 2 + width3 // 2]], "met3")
            for shape in tech.via_rects("via3", (x, bus_y[net])):
                if shape.layer[0] == "via3":
                    design.append(shape)

    # TOP PLATE ON MET5
    joiner = steps * (rows - 1) + 1
    for column in range(columns):
        route5([steps * column, 0], [steps * column, joiner])
    route5([0, joiner], [steps * (columns - 1), joiner])
    exit_x = steps * (columns // 2 - 1) + 1 if columns > 1 else 1
    top_y = steps * rows + steps // 2
    route5([exit_x, joiner], [exit_x, top_y])
    x_exit = ox + exit_x * pitch5
    y_pin = oy + top_y * pitch5
    pins[top] = [[x_exit - width5 // 2, y_pin - width5 // 2], [x_exit + width5 // 2, y_pin + width5 // 2]]

    # GROUND RING AND SHIELDS ON MET5
    # Each strap has a shield on the next track either side, so met5 spacing sets the parasitic.
    ring_bottom, ring_top = -steps, steps * rows
    ring_left, ring_right = -steps, steps * columns
    route5([ring_left, ring_bottom], [ring_right, ring_bottom])
    route5([ring_left, ring_top], [exit_x - 1, ring_top])
    route5([exit_x + 1, ring_top], [ring_right, ring_top])
    for x in (ring_left, ring_right):
        route5([x, ring_bottom], [x, ring_top])
    shields = sorted({steps * column + side for column in range(columns) for side in (-1, 1)})
    for x in shields:
        if x in (ring_left, ring_right):
            continue
        edge = x < 0 or x > steps * (columns - 1)
        route5([x, ring_bottom], [x, ring_top if edge else steps * (rows - 1)])

    # GROUND RING TO THE GROUND BUS
    vss_y = bus_y[vss]
    for x in (ring_left, ring_right):
        x_nm = ox + x * pitch5
        rect(design, [[x_nm - width5 // 2, vss_y - width5 // 2], [x_nm + width5 // 2, oy - site]], "met5")
        for shape in tech.via_rects("via4", (x_nm, vss_y)):
            design.append(shape)
    x_vss = ox + ring_left * pitch5
    pins[vss] = [[x_vss - width5 // 2, oy], [x_vss + width5 // 2, oy + width5]]
    return pins


def bus_rows(layout, origin=(0, 0), vss="VSS"):
    """Bottom-plate buses on met4 below the dummy ring: x extent and (centre y, width) by net."""
    ox, oy = origin
    width4, pitch4 = tech.track("met4")
    cut = tech.via_cut("via3")["cut"]
    keepout = max(rule_nm("cap2m.2b"), rule_nm("cap2m.11") - (layout.plate - layout.unit) // 2)
    y = oy - layout.site - layout.plate // 2 - keepout
    buses = {}
    for net in [vss] + [name for name, _count in layout.groups]:
        width = width4 + 2 * pitch4 if net == vss else cut + 2 * 100
        y -= width // 2
        buses[net] = (y, width)
        y -= width // 2 + pitch4 - width4
    left = ox - layout.site - layout.plate // 2
    right = ox + layout.columns * layout.site + layout.plate // 2
    return left, right, buses


def ground_bus(layout, origin=(0, 0), vss="VSS"):
    left, right, buses = bus_rows(layout, origin, vss)
    y, width = buses[vss]
    return [[left, y - width // 2], [right, y + width // 2]]


def _owner(layout, row, column, vss):
    if 0 <= row < layout.rows and 0 <= column < layout.columns:
        return layout.sites[(row, column)]
    return vss


def add_pins(design, pins, layers):
    for net, xy in pins.items():
        design.append(lo.Pin(xy=np.array(xy), layer=[layers[net], "pin"], name=net, netname=net))


def write_array(path, unit_um, groups, rows, columns, top="TOP", cellname="cap_array"):
    """Plan, draw and write one array with its pins; nothing is written if a check fails."""
    from domino import gds

    layout = plan(unit_um, groups, rows, columns)
    design = lo.Design(name=cellname, libname="domino")
    bottoms = {name: f"B{name}" for name, _count in groups}
    pins = draw(design, layout, top, bottoms)
    add_pins(design, pins, {net: "met5" if net in (top, "VSS") else "met4" for net in pins})
    return gds.write(design, path, cellname)
