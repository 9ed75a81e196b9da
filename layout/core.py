import os
import re
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # registers SG13_dev when run outside KLayout

BLOCKS = ["stage1", "stage2", "booster", "levelshift"]
CORE = ["stage1", "stage2", "booster", "booster", "levelshift", "levelshift"]
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "nbulay": (32, 0), "metal1": (8, 0),
          "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
          "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "label3": (30, 25)}
SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}

# FLOORPLAN
ISLAND_GAP = 2.5      # keeps every nBuLay 2.2 um from another net's n-well (NBL.d)
DEVICE_GAP = 0.6
TAP_REACH = 14.0      # a tie within 20 um of every active (LU.a, LU.b)
TRACK_WIDTH = 0.7     # wide enough for one TopVia1 in its Metal5 landing
TRACK_PITCH = 1.6
TRACK_SPACE = 1.0     # between two nets on one track
CHANNEL_GAP = 2.0
UNIT_GAP = 3.0
SHORT = {"booster": ["hi", "p1"]}    # bootstrapped gate and the node that restores it


def grid(value):
    return round(value / 0.005) * 0.005


def microns(text):
    found = re.fullmatch(r"([-+.\deE]+)([fpnum]?)", text.strip().lower())
    return float(found[1]) * SCALE.get(found[2], 1e6)


# NETLIST
class Device:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, nets, model, params
        self.kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim", "rhigh": "rhigh",
                     "rppd": "rppd"}[model]
        position = {"nmos": 3, "pmos": 3, "rhigh": 2, "rppd": 2}.get(self.kind)
        self.bulk = None if position is None else nets[position]

    def pcell(self):
        keys = {"nmos": ["w", "l", "ng"], "pmos": ["w", "l", "ng"], "cmim": ["w", "l"], "rhigh": ["w", "l", "b"],
                "rppd": ["w", "l", "b"]}[self.kind]
        return {key: self.params.get(key, "0" if key == "b" else "1") for key in keys}


def read_block(name):
    text = open(f"cells/{name}.sp").read().replace("\n+", " ")
    ports, devices, inside = None, [], False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if inside:
                raise SystemExit(f"{name}: a subcircuit inside {name} has no layout")
            inside, ports = words[1] == name, words[2:]
        elif words[0].lower() == ".ends" and inside:
            return ports, devices
        elif inside:
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if words[0][0].lower() != "x" or nets[-1] not in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rhigh", "rppd"):
                raise SystemExit(f"{name}: no layout for {words[0]} ({nets[-1]})")
            devices.append(Device(words[0], nets[:-1], nets[-1], params))
    raise SystemExit(f"cells/{name}.sp holds no subcircuit {name}")


# PLACEMENT ORDER
def capacitors(devices):
    """Units with the same plates and size form one capacitor."""
    groups = {}
    for device in devices:
        if device.kind == "cmim":
            groups.setdefault((*device.nets, device.params["w"], device.params["l"]), []).append(device)
    return list(groups.values())


def pairs(groups):
    """Capacitors of equal units and count, in the order written, are interleaved as pairs."""
    found, left = [], [group for group in groups if len(group) > 1]
    while left:
        first = left.pop(0)
        twin = next((group for group in left if group[0].pcell() == first[0].pcell() and len(group) == len(first)), None)
        if twin:
            left.remove(twin)
            found.append((first, twin))
    return found


def sides(devices, ports, matched):
    """Each MOS whose drain or source reaches one branch of a pair is on that side. The branch spreads
    through the internal nets of the devices it takes, never through a port."""
    side, found = {}, {}
    for first, second in matched:
        side.update({net: "a" for net in first[0].nets if net not in second[0].nets})
        side.update({net: "b" for net in second[0].nets if net not in first[0].nets})
    changed = True
    while changed:
        changed = False
        for device in devices:
            if device.kind not in ("nmos", "pmos") or device.name in found:
                continue
            reached = {side[net] for net in (device.nets[0], device.nets[2]) if net in side}
            if len(reached) == 1:
                found[device.name] = reached.pop()
                for net in device.nets:
                    if net not in ports:
                        side.setdefault(net, found[device.name])
                changed = True
    return found


def islands(devices):
    """One island for all NMOS, one for the resistors, and one n-well for each bulk net, in the order written."""
    groups = {}
    for device in devices:
        groups.setdefault((device.kind, device.bulk), []).append(device)
    return list(groups.values())


# DRAWING
class Block:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.pcells = {}

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.pcells[key]

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.layers[layer]).insert(db.DBox(*(grid(value) for value in (left, bottom, right, top))))

    def region(self, cell, layer):
        """What a cell holds on a GDS layer, whichever layer entry the kit's PCells drew it on."""
        found = db.Region()
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) == LAYERS[layer]:
                found += db.Region(cell.begin_shapes_rec(index))
        return found.merged()

    def boxes(self, cell, layer):
        unit = self.layout.dbu
        return sorted((polygon.bbox().to_dtype(unit) for polygon in self.region(cell, layer).each()), key=lambda box: box.left)

    def cuts(self, cell, layer, box, size, space, margin):
        """An array of vias, centred in box less margin."""
        left, bottom, right, top = box.left + margin, box.bottom + margin, box.right - margin, box.top - margin
        columns = max(1, int((right - left + space) / (size + space) + 1e-6))
        rows = max(1, int((top - bottom + space) / (size + space) + 1e-6))
        x0 = grid((left + right - columns * size - (columns - 1) * space) / 2)
        y0 = grid((bottom + top - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * (size + space), y0 + row * (size + space)
                self.box(cell, layer, x, y, x + size, y + size)

    def via1(self, cell, x, y):
        self.box(cell, "metal1", x - 0.125, y - 0.185, x + 0.125, y + 0.185)
        self.box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def mos(block, cell, device, x0, terminals):
    """A kit MOS with its gates joined below the channel and a Via1 on every source, drain and gate."""
    pcell = block.pcell(device.kind, device.pcell())
    active = block.region(pcell, "activ").bbox().to_dtype(block.layout.dbu)
    origin = x0 + 0.6 - active.left
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(origin, 0)))
    gates = block.boxes(pcell, "poly")
    columns = block.boxes(pcell, "metal1")
    drain, gate, source, _ = device.nets

    # GATE BAR AND CONTACT
    # The contact sits left of the active, so the gate's Metal2 keeps clear of the first column's.
    low = min(box.bottom for box in gates)
    left = x0
    block.box(cell, "poly", left, low - 0.3, origin + gates[-1].right, low)
    block.box(cell, "cont", left + 0.07, low - 0.23, left + 0.23, low - 0.07)
    block.via1(cell, left + 0.15, low - 0.15)
    terminals.append((gate, left + 0.15, low - 0.15))

    # SOURCE AND DRAIN COLUMNS
    for index, column in enumerate(columns):
        x, top = origin + column.center().x, column.top
        block.via1(cell, x, top + 0.095)
        terminals.append((source if index % 2 == 0 else drain, x, top + 0.095))
    return origin + pcell.dbbox().right


def resistor(block, cell, device, x0, terminals):
    """A kit resistor turned upside down, so both contacts of its bent body face the tracks."""
    pcell = block.pcell(device.kind, device.pcell())
    box = pcell.dbbox()
    trans = db.DTrans(db.DTrans.M0, db.DVector(x0 + 0.6 - box.left, box.top))
    cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
    for net, contact in zip(device.nets[:2], block.boxes(pcell, "metal1")):
        point = trans * contact.center()
        block.via1(cell, point.x, point.y)
        terminals.append((net, point.x, point.y))
    return x0 + 0.6 + box.width()


def island(block, devices, name):
    """Devices in a row with a tie on the left of the first and again wherever the row has grown past
    TAP_REACH: a ptap for NMOS and resistors, an ntap in the shared n-well for PMOS."""
    cell = block.layout.create_cell(name)
    terminals, x, tapped = [], 0.0, None
    for device in devices:
        width = block.pcell(device.kind, device.pcell()).dbbox().width() + 0.6
        if tapped is None or x + width - tapped > TAP_REACH:
            tap = block.pcell("ntap1" if device.kind == "pmos" else "ptap1", {"w": "1u", "l": "1u"})
            cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(x, 0)))
            block.via1(cell, x + 0.5, 0.5)
            terminals.append((device.bulk, x + 0.5, 0.5))
            tapped, x = x, x + 1.0 + DEVICE_GAP
        draw = resistor if device.kind in ("rhigh", "rppd") else mos
        x = draw(block, cell, device, x, terminals) + DEVICE_GAP
    if devices[0].kind == "pmos":
        # The kit grows nBuLay 1 um inside every n-well, and each ntap1 draws its own. The well is
        # widened until the grown layer covers the drawn one, since the two otherwise meet in a neck
        # under 1 um (NBL.a).
        unit = block.layout.dbu
        well = block.region(cell, "nwell").bbox().to_dtype(unit)
        well += block.region(cell, "nbulay").bbox().to_dtype(unit).enlarged(1.0, 1.0)
        block.box(cell, "nwell", well.left, well.bottom, well.right, well.top)
    return cell, terminals


def unit_columns(group, rows):
    """Units of one capacitor split into columns of at most rows."""
    return [group[start:start + rows] for start in range(0, len(group), rows)]


def width_of(columns):
    return sum(microns(units[0].params["w"]) + 1.2 + UNIT_GAP for units in columns)


def draw_array(block, cell, columns, x0, drops):
    """Columns of cap_cmim units from the foot of cell upwards, plates joined along each column, one
    drop per plate and column."""
    x0 = grid(x0)
    for units in columns:
        top_net, bottom_net = units[0].nets
        pcell = block.pcell("cmim", units[0].pcell())
        side = microns(units[0].params["w"])
        height = microns(units[0].params["l"])
        plate = block.boxes(pcell, "topmetal1")[0]
        pitch = height + 1.2 + UNIT_GAP
        for row in range(len(units)):
            bottom = 0.6 + row * pitch
            cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(x0, bottom)))
            if row:
                block.box(cell, "metal5", x0 - 0.6, bottom - 0.6 - UNIT_GAP, x0 + side / 2 - 1.0, bottom - 0.6)
                block.box(cell, "topmetal1", x0 + side / 2 + 1.0, bottom - pitch + plate.top,
                          x0 + plate.right, bottom + plate.bottom)
        width = grid(min(4.0, max(1.7, side / 6)))
        drops.append((bottom_net, "metal5", x0, x0 + width, 0.6))
        drops.append((top_net, "topmetal1", x0 + side - width, x0 + side, 0.6 + plate.bottom))
        x0 += side + 1.2 + UNIT_GAP
    return x0


def draw_block(name):
    ports, devices = read_block(name)
    block = Block(name)
    groups = capacitors(devices)
    matched = pairs(groups)
    side = sides(devices, ports, matched)
    placed = [device for device in devices if device.kind != "cmim"]

    # DEVICE ROW
    # Side a runs left to right up to the axis and side b mirrors it, so each switch faces its twin.
    rows = [(group, False) for group in islands([d for d in placed if side.get(d.name) == "a"])]
    center = [(group, False) for group in islands([d for d in placed if d.name not in side])]
    rows += center
    mirrored = [(group, True) for group in reversed(islands([d for d in placed if side.get(d.name) == "b"]))]

    # Islands are aligned on their highest terminal, so short devices beside the tall resistors
    # do not climb the whole resistor length to the tracks.
    built = [(island(block, group, f"{name}_island{index}"), flip) for index, (group, flip) in enumerate(rows + mirrored)]
    row_top = max(py for (_, found), _ in built for _, _, py in found)
    terminals, x, ends = [], 0.0, []
    for (cell, found), flip in built:
        box = cell.dbbox()
        lift = grid(row_top - max(py for _, _, py in found))
        trans = db.DTrans(db.DTrans.M90, db.DVector(x + box.right, lift)) if flip else db.DTrans(x - box.left, lift)
        block.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        terminals += [(net, trans * db.DPoint(px, py)) for net, px, py in found]
        x += box.width() + ISLAND_GAP
        ends.append(x)
    ends = [0.0] + ends
    axis = (ends[len(rows) - len(center)] + ends[len(rows)]) / 2 - ISLAND_GAP / 2

    # CAPACITOR ARRAYS
    # Each pair alternates its columns about the axis, so both branches see the same gradient. The
    # other capacitors follow, each over the devices on its top plate. The arrays are drawn in a cell
    # of their own and placed once the channel below them is known.
    arrays = block.layout.create_cell(f"{name}_arrays")
    drops, end = [], None
    rows_of = {id(group): max(1, round(len(group) ** 0.5)) for group in groups}
    for first, second in matched:
        a, b = unit_columns(first, rows_of[id(first)]), unit_columns(second, rows_of[id(second)])
        columns = [column for both in zip(a, b) for column in both]
        end = draw_array(block, arrays, columns, axis - width_of(columns) / 2 if end is None else end, drops)
    single = [group for group in groups if not any(group in pair for pair in matched)]
    wanted = {id(group): [point.x for net, point in terminals if net == group[0].nets[0]] or [axis] for group in single}
    for group in sorted(single, key=lambda group: sum(wanted[id(group)]) / len(wanted[id(group)])):
        columns = unit_columns(group, rows_of[id(group)])
        left = sum(wanted[id(group)]) / len(wanted[id(group)]) - width_of(columns) / 2
        end = draw_array(block, arrays, columns, left if end is None else max(left, end), drops)

    # TRACKS
    # Nets whose spans do not overlap share a track, first fit from the left. The nets kept short
    # take the track next to the device row, and the track above them stays clear over their span.
    nets = list(dict.fromkeys(ports + [net for device in devices for net in device.nets]))
    reach = {net: [] for net in nets}
    for net, point in terminals:
        reach[net] += [point.x - 0.1, point.x + 0.1]
    for net, layer, left, right, top in drops:
        reach[net] += [left, right]
    span = {net: (min(reach[net]) - 0.5, max(reach[net]) + 0.5) for net in nets if reach[net]}
    track, taken = {}, []
    for net in sorted(span, key=lambda net: (net not in SHORT.get(name, []), span[net][0])):
        left, right = span[net][0] - TRACK_SPACE, span[net][1] + TRACK_SPACE
        index = 0
        while index < len(taken) and any(left < high and low < right for low, high in taken[index]):
            index += 1
        taken += [[] for _ in range(index + 2 - len(taken))]
        taken[index].append(span[net])
        if net in SHORT.get(name, []):
            taken[index + 1].append(span[net])
        track[net] = index
    row_top += 0.5
    channel = {net: row_top + CHANNEL_GAP + index * TRACK_PITCH for net, index in track.items()}
    array_bottom = grid(row_top + 2 * CHANNEL_GAP + (max(track.values()) + 1) * TRACK_PITCH)
    block.top.insert(db.DCellInstArray(arrays.cell_index(), db.DTrans(0, array_bottom)))

    # WIRING
    # Terminals climb to their tracks on Metal2, and capacitor drops come down on Metal5 or
    # TopMetal1 and land through a via stack, so nothing crosses on the same layer.
    for net, point in terminals:
        y = channel[net] + TRACK_WIDTH / 2
        block.box(block.top, "metal2", point.x - 0.1, point.y - 0.145, point.x + 0.1, y + 0.145)
        block.box(block.top, "via2", point.x - 0.095, y - 0.095, point.x + 0.095, y + 0.095)
    for net, layer, left, right, top in drops:
        low, high, top = channel[net], channel[net] + TRACK_WIDTH, top + array_bottom
        pad = db.DBox(left, low, right, high)
        if layer == "topmetal1":
            block.box(block.top, "topmetal1", left, low - 0.42, right, top + 1.0)
            block.box(block.top, "metal5", left, low, right, high)
            block.cuts(block.top, "topvia1", db.DBox(left + 0.32, low, right - 0.32, high), 0.42, 0.42, 0.1)
        else:
            block.box(block.top, "metal5", left, low, right, top)
        block.box(block.top, "metal4", left, low, right, high)
        for via in ("via4", "via3"):
            block.cuts(block.top, via, pad, 0.19, 0.29, 0.06)
    for net, (left, right) in span.items():
        low = channel[net]
        block.box(block.top, "metal3", left, low, right, low + TRACK_WIDTH)
        if net in ports:
            block.top.shapes(block.layers["label3"]).insert(db.DText(net, left + 0.5, low + TRACK_WIDTH / 2))
    return block


def main():
    os.makedirs("build/gds", exist_ok=True)
    built = {}
    for name in BLOCKS:
        built[name] = draw_block(name)
        built[name].layout.write(f"build/gds/{name}.gds")
        print(f"build/gds/{name}.gds: {built[name].top.dbbox().width():.1f} x {built[name].top.dbbox().height():.1f} um")

    # PICTURE OF THE CORE
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    core = layout.create_cell("core")
    x = 0.0
    for index, name in enumerate(CORE):
        source = built[name].top
        copy = layout.create_cell(f"{name}_{index}")
        copy.copy_tree(source)
        core.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - source.dbbox().left, -source.dbbox().bottom)))
        x += source.dbbox().width() + 20.0
    layout.write("build/gds/core.gds")
    print(f"build/gds/core.gds: {core.dbbox().width():.1f} x {core.dbbox().height():.1f} um")


main()
