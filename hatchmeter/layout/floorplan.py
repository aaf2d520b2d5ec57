"""pass_pair floorplan"""

from __future__ import annotations

from dataclasses import dataclass, field
from functools import lru_cache
from itertools import product

from .. import kit

# GDS layer and datatype, from the kit's sg13g2.map and sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")

# All lengths are in nm, the GDS database unit.
GRID = 5
PCELL_LIBRARY = "SG13_dev"

# pmosHV finger as the PCell draws it
# The KLayout script checks each instance's Activ box against these values.
PCELL_CONT = 160
PCELL_CONT_GATE = 110
PCELL_ACT_END = 70
PCELL_ENDCAP = 180

# cuts
CONT = 160
CONT_SPACE = 200
VIA = 190
VIA_SPACE = 290

# main rows
COLUMN_M1_W = 290
TAP_H = 600
TAP_GAP = 800
GATE_GAP = 1200
GATE_M1_H = 500
BAND_GAP = 400
PSD_ROW_Y = 400
PSD_ROW_X = 180
BUS_W = 8000
BUS_GAP = 400
SPINE_W = 800
SPINE_OFF = 1400
GATE_PIN_H = 600
SIDE_MARGIN = 1000
MIN_ROWS = 3

# sense units, heights above the top of their Activ
UNIT_GAP = 640
SENSE_BAND_H = 1800
STUB_W = 500
STUB_GAP = 250
GATE_TRACK = (300, 700)
GATE_POLY = (PCELL_ENDCAP, 800)
DRAIN_TRACK = (900, 2400)
DRAIN_EXIT = (1050, 2400)
DRAIN_PAD_W = 900
GATE_PAD_W = 600
EXIT_OFF = 1900
EXIT_GAP = 400
CENTRE_GAP = 4920
VDDS_FEED_W = 2000
FEED_PAST = 3000

# ring and margins
RING_PSD = 180
RING_ACT = 600
RING_M1 = RING_PSD + RING_ACT
NWELL_ENC = 1000
NWELL_TO_RING = 1200
CHAIN_GAP = 2000  # NW.b1 asks 1.8 um to the chains' own wells
LABEL_SIZE = 500


def _snap(value: float) -> int:
    return int(round(value / GRID)) * GRID


def nm(value_um: float) -> int:
    return _snap(value_um * 1000.0)


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self.box}")

    @property
    def box(self) -> tuple[int, int, int, int]:
        return (self.x0, self.y0, self.x1, self.y1)

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.net)

    def mirrored(self, rename: dict) -> "Rect":
        """Mirror about x = 0."""
        return Rect(self.layer, -self.x1, self.y0, -self.x0, self.y1, rename.get(self.net, self.net))

    def turned(self, middle: int, rename: dict) -> "Rect":
        """Turn by 180 degrees about (0, middle)."""
        return Rect(self.layer, -self.x1, 2 * middle - self.y1, -self.x0, 2 * middle - self.y0, rename.get(self.net, self.net))


@dataclass(frozen=True)
class Device:
    name: str
    params: dict
    x: int
    y: int
    orient: str  # R0, M90 or R180
    activ: tuple

    def moved(self, dx: int, dy: int) -> "Device":
        x0, y0, x1, y1 = self.activ
        return Device(self.name, self.params, self.x + dx, self.y + dy, self.orient, (x0 + dx, y0 + dy, x1 + dx, y1 + dy))


@dataclass(frozen=True)
class Pin:
    port: str
    rect: Rect


@dataclass
class Floorplan:
    cell: str
    width: int
    height: int
    pcell: str
    library: str
    devices: list = field(default_factory=list)
    rects: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    chain_area: tuple = ()
    sense_order: str = ""
    notes: list = field(default_factory=list)

    @property
    def area_um2(self) -> float:
        return self.width * self.height / 1e6

    def metal(self, layer: str) -> list:
        return [rect for rect in self.rects if rect.layer == layer]

    def to_dict(self) -> dict:
        return {
            "cell": self.cell,
            "width": self.width,
            "height": self.height,
            "dbu_um": 0.001,
            "technology": "sg13g2",
            "pcell": self.pcell,
            "library": self.library,
            "layers": {name: list(pair) for name, pair in LAYERS.items()},
            "devices": [
                {"name": d.name, "params": d.params, "x": d.x, "y": d.y, "orient": d.orient, "activ": list(d.activ)}
                for d in self.devices
            ],
            "rects": [[r.layer, r.x0, r.y0, r.x1, r.y1] for r in self.rects],
            "pins": [
                {"port": p.port, "layer": p.rect.layer, "box": list(p.rect.box), "label_size": LABEL_SIZE}
                for p in self.pins
            ],
        }


def _cuts(layer: str, region: tuple, size: int, space: int, net: str | None = None) -> list:
    """Centred array of square cuts inside region, which already holds the enclosure."""
    x0, y0, x1, y1 = region
    pitch = size + space
    columns = (x1 - x0 + space) // pitch
    rows = (y1 - y0 + space) // pitch
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a {layer} cut in {region}")
    left = _snap(x0 + (x1 - x0 - (columns * pitch - space)) / 2)
    bottom = _snap(y0 + (y1 - y0 - (rows * pitch - space)) / 2)
    return [
        Rect(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size, net)
        for i, j in product(range(columns), range(rows))
    ]


def _vias(layer: str, region: tuple, enclosure: int = 100, net: str | None = None) -> list:
    x0, y0, x1, y1 = region
    return _cuts(layer, (x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure), VIA, VIA_SPACE, net)


def _contacts(region: tuple, enclosure: int = 70, net: str | None = None) -> list:
    x0, y0, x1, y1 = region
    return _cuts("Cont", (x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure), CONT, CONT_SPACE, net)


def _um_text(value_um: float) -> str:
    return f"{value_um:g}u"


def _pass_pair_sizes(design: dict) -> dict:
    pair = design["pass_pair"]
    try:
        sizes = {
            "cell": pair["cell"],
            "model": pair["model"],
            "length_um": float(pair["length_um"]),
            "unit_width_um": float(pair["unit_width_um"]),
            "unit_fingers": int(pair["unit_fingers"]),
            "finger_width_um": float(pair["finger_width_um"]),
            "rows": int(pair["rows"]),
            "units_per_row": int(pair["units_per_row"]),
            "sense_units": int(pair["sense_units"]),
            "sense_unit_fingers": int(pair["sense_unit_fingers"]),
            "sense_unit_width_um": float(pair["sense_unit_width_um"]),
            "ports": list(pair["ports"]),
            "chain_height_um": float(design["floorplan"]["chain_height_um"]),
        }
    except KeyError as error:
        raise ValueError(f"design.json: pass_pair or floorplan lacks {error}") from error

    # The PCell drops the contacts of a finger that is off the 10 nm grid.
    finger = sizes["finger_width_um"] * 1000.0
    if abs(finger / 10.0 - round(finger / 10.0)) > 1e-6:
        raise ValueError(f"design.json: finger width {finger:g} nm is no multiple of 10 nm; the pmosHV PCell would draw it without contacts")
    if abs(sizes["unit_width_um"] - sizes["finger_width_um"] * sizes["unit_fingers"]) > 1e-9:
        raise ValueError("design.json: pass_pair unit_width_um is not unit_fingers x finger_width_um")
    if abs(sizes["sense_unit_width_um"] - sizes["finger_width_um"] * sizes["sense_unit_fingers"]) > 1e-9:
        raise ValueError("design.json: pass_pair sense_unit_width_um is not sense_unit_fingers x finger_width_um")
    if sizes["model"] != kit.HV_PMOS:
        raise ValueError(f"design.json: pass_pair model {sizes['model']} has no PCell here; the layout draws {kit.HV_PMOS} as {kit.HV_PMOS_PCELL}")
    if sizes["rows"] < 1 or sizes["units_per_row"] < 1 or sizes["sense_units"] < 1:
        raise ValueError("design.json: pass_pair needs at least one row, one unit a row and one sense unit")

    # Below three rows the Metal4 VDD straps over the outer source bands run
    # through the sense exits at the middle.
    if sizes["rows"] < MIN_ROWS:
        raise ValueError(f"design.json: pass_pair has {sizes['rows']} rows; the floorplan needs at least {MIN_ROWS}, "
                         "because the Metal4 VDD straps would cross the sense exits")
    return sizes


@lru_cache(maxsize=None)
def sense_order(units: int) -> str:
    """Order of the 2 x units sense units, S stressed and R reference, from the left.

    Turned by 180 degrees the order swaps S and R, so the two segments and
    their wiring are images of each other. Of such orders the one whose S
    units are centred best is taken, then the one with the shortest run of
    like units and the fewest like neighbours, and of equals the first
    starting with S.
    """
    count = 2 * units
    best = None
    for choice in product((0, 1), repeat=units):
        order = ["?"] * count
        for i, upper in enumerate(choice):
            stressed, reference = (count - 1 - i, i) if upper else (i, count - 1 - i)
            order[stressed], order[reference] = "S", "R"
        text = "".join(order)
        offset = abs(sum(i for i, c in enumerate(text) if c == "S") / units - (count - 1) / 2)
        runs = [len(run) for run in text.replace("SR", "S R").replace("RS", "R S").split()]
        neighbours = sum(1 for a, b in zip(text, text[1:]) if a == b)
        key = (round(offset, 6), max(runs), neighbours, text[0] != "S", text)
        if best is None or key < best[0]:
            best = (key, text)
    return best[1]


def _row_plan(rows: int, finger: int) -> tuple[list, list, list]:
    """Rows, tap strips and gate gaps, from y = 0 at the lowest tap.

    Rows go in pairs around a shared gate strap, with a tap strip between
    pairs. A last lone row has its gate strap below it, so its sources still
    face a tap strip.
    """
    taps, row_list, gates = [(0, TAP_H)], [], []
    y = TAP_H + TAP_GAP
    left = rows
    while left:
        if left >= 2:
            lower = (y, y + finger, "top")
            upper = (y + finger + GATE_GAP, y + 2 * finger + GATE_GAP, "bottom")
            row_list += [lower, upper]
            gates.append((lower[1], upper[0], lower, upper))
            left -= 2
        else:
            upper = (y + GATE_GAP, y + GATE_GAP + finger, "bottom")
            row_list.append(upper)
            gates.append((y, upper[0], None, upper))
            left -= 1
        y = upper[1] + TAP_GAP
        taps.append((y, y + TAP_H))
        y += TAP_H + TAP_GAP
    return row_list, taps, gates


def pass_pair(design: dict) -> Floorplan:
    """Floorplan of pass_pair from design.json, origin at the lower left corner."""
    sizes = _pass_pair_sizes(design)
    finger = nm(sizes["finger_width_um"])
    pitch = PCELL_CONT + 2 * PCELL_CONT_GATE + nm(sizes["length_um"])
    column_in = PCELL_ACT_END + PCELL_CONT // 2
    gate_in = column_in + PCELL_CONT // 2 + PCELL_CONT_GATE

    def activ_width(fingers: int) -> int:
        return 2 * PCELL_ACT_END + PCELL_CONT + fingers * pitch

    # device parameters
    row_fingers = sizes["units_per_row"] * sizes["unit_fingers"]
    row_width = activ_width(row_fingers)
    unit_width = activ_width(sizes["sense_unit_fingers"])
    length = _um_text(sizes["length_um"])
    row_params = {"model": sizes["model"], "w": _um_text(sizes["units_per_row"] * sizes["unit_width_um"]), "l": length, "ng": str(row_fingers)}
    unit_params = {"model": sizes["model"], "w": _um_text(sizes["sense_unit_width_um"]), "l": length, "ng": str(sizes["sense_unit_fingers"])}

    # vertical plan of the rows
    rows, taps, gates = _row_plan(sizes["rows"], finger)
    core_height = taps[-1][1]
    middle = _snap(core_height / 2)
    band_depth = _snap((finger - BAND_GAP) / 2)

    # horizontal plan, x = 0 on the axis
    sense_count = 2 * sizes["sense_units"]
    sense_width = sense_count * unit_width + (sense_count - 1) * UNIT_GAP
    if sense_width % (2 * GRID):
        raise ValueError("the sense row is off the grid")
    sense_left = -sense_width // 2
    rows_inner = sense_left - CENTRE_GAP
    rows_outer = rows_inner - row_width
    spine = (rows_outer - SPINE_OFF - SPINE_W, rows_outer - SPINE_OFF)
    ring_inner = spine[0] - SIDE_MARGIN
    half_width = RING_M1 - ring_inner
    width = 2 * half_width

    stressed: list[Rect] = []
    devices: list[Device] = []

    # draw the stressed rows, sources reach their tap strip
    for index, (bottom, top, gate_side) in enumerate(rows):
        devices.append(Device(f"XMS{index + 1}", row_params, rows_outer, bottom, "R0", (rows_outer, bottom, rows_inner, top)))
        source_part = (bottom, bottom + band_depth) if gate_side == "top" else (top - band_depth, top)
        drain_part = (top - band_depth, top) if gate_side == "top" else (bottom, bottom + band_depth)
        for column in range(row_fingers + 1):
            x = rows_outer + column_in + column * pitch
            x0, x1 = x - COLUMN_M1_W // 2, x + COLUMN_M1_W // 2
            if column % 2 == 0:
                y0, y1 = (bottom - TAP_GAP, top) if gate_side == "top" else (bottom, top + TAP_GAP)
                stressed.append(Rect("Metal1", x0, y0, x1, y1, "VDD"))
                stressed += _cuts("Via1", (x0 + 50, source_part[0] + 100, x1 - 50, source_part[1] - 100), VIA, VIA_SPACE, "VDD")
            else:
                stressed.append(Rect("Metal1", x0, bottom, x1, top, "VOUT"))
                stressed += _cuts("Via1", (x0 + 50, drain_part[0] + 100, x1 - 50, drain_part[1] - 100), VIA, VIA_SPACE, "VOUT")

    # join the finger ends with poly, contacts and a Metal1 strap
    poly_left, poly_right = rows_outer + gate_in, rows_inner - gate_in
    strap_heights = []
    for gap_bottom, gap_top, lower, upper in gates:
        psd_bottom = lower[0] - PSD_ROW_Y if lower else gap_bottom
        stressed.append(Rect("pSD", rows_outer - PSD_ROW_X, psd_bottom, rows_inner + PSD_ROW_X, upper[1] + PSD_ROW_Y))
        poly_bottom, poly_top = gap_bottom + PCELL_ENDCAP, gap_top - PCELL_ENDCAP
        stressed.append(Rect("GatPoly", poly_left, poly_bottom, poly_right, poly_top, "GATE"))
        strap = _snap((poly_bottom + poly_top) / 2)
        strap_heights.append(strap)
        stressed.append(Rect("Metal1", spine[0], strap - GATE_M1_H // 2, poly_right, strap + GATE_M1_H // 2, "GATE"))
        stressed += _contacts((poly_left + 70, strap - 80, poly_right - 70, strap + 80), 0, "GATE")
        stressed += _cuts("Via1", (spine[0] + 50, strap - GATE_M1_H // 2 + 100, spine[1] - 50, strap + GATE_M1_H // 2 - 100), VIA, VIA_SPACE, "GATE")

    # add the gate spine and its exit
    spine_bottom = min(strap_heights + [middle]) - GATE_M1_H
    spine_top = max(strap_heights + [middle]) + GATE_M1_H
    stressed.append(Rect("Metal2", spine[0], spine_bottom, spine[1], spine_top, "GATE"))
    stressed.append(Rect("Metal2", ring_inner, middle - GATE_PIN_H // 2, spine[1], middle + GATE_PIN_H // 2, "GATE"))

    # lay Metal2 bands, sources around taps and drains around gate straps
    bands = []
    for tap_bottom, tap_top in taps:
        below = [r for r in rows if r[1] == tap_bottom - TAP_GAP]
        above = [r for r in rows if r[0] == tap_top + TAP_GAP]
        bands.append((below[0][1] - band_depth if below else tap_bottom, above[0][0] + band_depth if above else tap_top, "VDD"))
    for gap_bottom, gap_top, lower, upper in gates:
        bands.append((lower[1] - band_depth if lower else gap_bottom, upper[0] + band_depth, "VOUT"))
    for low, high, net in bands:
        stressed.append(Rect("Metal2", rows_outer - 100, low, rows_inner + 100, high, net))

    # drop Via2 from the Metal3 buses onto their bands
    centre = _snap((rows_outer + rows_inner) / 2)
    bus_width = min(BUS_W, _snap((row_width - BUS_GAP) / 2 - 2 * GRID))
    bus = {
        "VDD": (centre - BUS_GAP // 2 - bus_width, centre - BUS_GAP // 2),
        "VOUT": (centre + BUS_GAP // 2, centre + BUS_GAP // 2 + bus_width),
    }
    for low, high, net in bands:
        stressed += _vias("Via2", (bus[net][0], low, bus[net][1], high), 100, net)

    # draw the n+ tap strips
    # The lowest and highest run on across the middle, the others stop clear of the sense exits.
    for index, (tap_bottom, tap_top) in enumerate(taps):
        across = index in (0, len(taps) - 1)
        tap_end = 0 if across else rows_inner
        stressed.append(Rect("Activ", rows_outer, tap_bottom, tap_end, tap_top, "VDD"))
        stressed.append(Rect("Metal1", rows_outer, tap_bottom, tap_end, tap_top, "VDD"))
        stressed += _contacts((rows_outer, tap_bottom, tap_end - (CONT_SPACE // 2 if across else 0), tap_top), 100, "VDD")

    # place the sense units
    # The R units and their wiring are the S side turned by 180 degrees about (0, middle).
    order = sense_order(sizes["sense_units"])
    unit_bottom, unit_top = middle - finger // 2, middle - finger // 2 + finger
    unit_x = [sense_left + i * (unit_width + UNIT_GAP) for i in range(sense_count)]
    stressed_units = [i for i, c in enumerate(order) if c == "S"]
    reference_units = [i for i, c in enumerate(order) if c == "R"]
    sense: list[Rect] = []
    drain_ends = []
    for count, i in enumerate(stressed_units, start=1):
        x_unit = unit_x[i]
        devices.append(Device(f"XSS{count}", unit_params, x_unit, unit_bottom, "R0", (x_unit, unit_bottom, x_unit + unit_width, unit_top)))
        for column in range(sizes["sense_unit_fingers"] + 1):
            x = x_unit + column_in + column * pitch
            x0, x1 = x - COLUMN_M1_W // 2, x + COLUMN_M1_W // 2
            if column % 2 == 0:
                sense.append(Rect("Metal1", x0, unit_bottom, x1, unit_top, "VDDS"))
                continue
            sense.append(Rect("Metal1", x0, unit_bottom, x1, unit_top, "SDRAIN"))
            stub_bottom = middle + SENSE_BAND_H // 2 + STUB_GAP
            sense.append(Rect("Metal2", x - STUB_W // 2, stub_bottom, x + STUB_W // 2, unit_top + DRAIN_TRACK[1], "SDRAIN"))
            sense += _cuts("Via1", (x0 + 50, stub_bottom + 100, x1 - 50, unit_top - 50), VIA, VIA_SPACE, "SDRAIN")
            drain_ends.append(x + STUB_W // 2)
        gate_left, gate_right = x_unit + gate_in, x_unit + unit_width - gate_in
        sense.append(Rect("GatPoly", gate_left, unit_top + GATE_POLY[0], gate_right, unit_top + GATE_POLY[1], "SGATE"))
        contact_y = unit_top + (GATE_POLY[0] + GATE_POLY[1]) // 2
        sense += _contacts((gate_left + 70, contact_y - 80, gate_right - 70, contact_y + 80), 0, "SGATE")
    for count, i in enumerate(reference_units, start=1):
        x_unit = unit_x[i]
        devices.append(Device(f"XRS{count}", unit_params, x_unit + unit_width, unit_top, "R180", (x_unit, unit_bottom, x_unit + unit_width, unit_top)))

    # run the gate and drain tracks to their exits
    drain_exit = sense_left - EXIT_OFF
    gate_exit = drain_exit - EXIT_GAP - GATE_PAD_W
    if drain_exit + DRAIN_PAD_W >= unit_x[0]:
        raise ValueError("the sense exits overlap the sense units")
    last_gate = unit_x[stressed_units[-1]] + unit_width - gate_in
    sense.append(Rect("Metal1", gate_exit, unit_top + GATE_TRACK[0], last_gate, unit_top + GATE_TRACK[1], "SGATE"))
    sense.append(Rect("Metal2", drain_exit, unit_top + DRAIN_TRACK[0], max(drain_ends), unit_top + DRAIN_TRACK[1], "SDRAIN"))

    # stack the drain exit up to Metal4
    drain_pad = (drain_exit, unit_top + DRAIN_TRACK[0], drain_exit + DRAIN_PAD_W, unit_top + DRAIN_TRACK[1])
    exit_bottom, exit_top = unit_top + DRAIN_EXIT[0], unit_top + DRAIN_EXIT[1]
    sense.append(Rect("Metal3", *drain_pad, "SDRAIN"))
    sense += _vias("Via2", drain_pad, 100, "SDRAIN")
    sense += _vias("Via3", (drain_pad[0], exit_bottom, drain_pad[2], exit_top), 100, "SDRAIN")
    sense.append(Rect("Metal4", ring_inner, exit_bottom, drain_pad[2], exit_top, "SDRAIN"))

    # stack the gate exit up to Metal4
    pad_bottom, pad_top = unit_top + GATE_TRACK[0] - 50, unit_top + GATE_TRACK[1] + 50
    gate_pad = (gate_exit, pad_bottom, gate_exit + GATE_PAD_W, pad_top)
    sense.append(Rect("Metal2", *gate_pad, "SGATE"))
    sense.append(Rect("Metal3", *gate_pad, "SGATE"))
    for via in ("Via1", "Via2", "Via3"):
        sense += _cuts(via, (gate_pad[0] + 100, pad_bottom + 155, gate_pad[2] - 100, pad_top - 155), VIA, VIA_SPACE, "SGATE")
    sense.append(Rect("Metal4", ring_inner, pad_bottom, gate_pad[2], pad_top, "SGATE"))

    # turn the stressed segment into the reference one
    rects: list[Rect] = list(sense)
    rects += [r.turned(middle, {"SDRAIN": "RSDRAIN", "SGATE": "RSGATE"}) for r in sense]

    # lay the VDDS band across every sense unit
    band = (sense_left - 200, middle - SENSE_BAND_H // 2, -sense_left + 200, middle + SENSE_BAND_H // 2)
    rects.append(Rect("Metal2", *band, "VDDS"))
    # The R units are turned, so with an odd finger count their sources sit on the other side.
    for x_unit, kind in zip(unit_x, order):
        for column in range(0, sizes["sense_unit_fingers"] + 1, 2):
            x = x_unit + column_in + column * pitch if kind == "S" else x_unit + unit_width - column_in - column * pitch
            rects += _cuts("Via1", (x - VIA // 2, band[1] + 100, x + VIA // 2, band[3] - 100), VIA, VIA_SPACE, "VDDS")
    rects += _vias("Via2", (-VDDS_FEED_W // 2, band[1], VDDS_FEED_W // 2, band[3]), 100, "VDDS")
    rects.append(Rect("pSD", sense_left - PSD_ROW_X, unit_bottom - GATE_POLY[1] - 100, -sense_left + PSD_ROW_X, unit_top + GATE_POLY[1] + 100))

    # mirror the stressed side into the reference side
    rename = {"VOUT": "RDRAIN", "GATE": "RGATE"}
    rects += stressed + [r.mirrored(rename) for r in stressed]
    for index in range(sizes["rows"]):
        device = devices[index]
        x0, y0, x1, y1 = device.activ
        devices.append(Device(f"XMR{index + 1}", row_params, -device.x, device.y, "M90", (-x1, y0, -x0, y1)))

    # cover everything with one NWell and one ThickGateOx
    well = (rows_outer - NWELL_ENC, -NWELL_ENC, -rows_outer + NWELL_ENC, core_height + NWELL_ENC)
    rects.append(Rect("NWell", *well))
    rects.append(Rect("ThickGateOx", *well))

    # place the core above the chain area
    ring_inside = RING_M1 + RING_PSD
    chain_top = ring_inside + nm(sizes["chain_height_um"])
    core_y = chain_top + CHAIN_GAP + NWELL_ENC
    ring_inner_top = core_y + core_height + NWELL_ENC + NWELL_TO_RING
    height = ring_inner_top + RING_M1
    rects = [r.moved(half_width, core_y) for r in rects]
    devices = [d.moved(half_width, core_y) for d in devices]

    # run the Metal3 buses to the top edge
    pins: list[Pin] = []
    for sign in (1, -1):
        for net, (x0, x1) in bus.items():
            if sign < 0:
                x0, x1, net = -x1, -x0, rename.get(net, net)
            rects.append(Rect("Metal3", x0 + half_width, core_y, x1 + half_width, ring_inner_top, net))
            pins.append(Pin(net, Rect("Metal3", x0 + half_width, ring_inner_top, x1 + half_width, height, net)))

    # feed VDDS from the top edge
    # The feed crosses both drain tracks alike, so it runs on below the lower one.
    feed_bottom = core_y + 2 * middle - (unit_top + DRAIN_TRACK[1]) - FEED_PAST
    feed = (half_width - VDDS_FEED_W // 2, half_width + VDDS_FEED_W // 2)
    rects.append(Rect("Metal3", feed[0], feed_bottom, feed[1], ring_inner_top, "VDDS"))
    pins.append(Pin("VDDS", Rect("Metal3", feed[0], ring_inner_top, feed[1], height, "VDDS")))

    # join the two VDD buses on Metal4
    # A strap over the lowest and one over the highest source band keep the sense exits alike.
    vdd_left, vdd_right = bus["VDD"]
    for low, high, _ in [b for b in (bands[0], bands[len(taps) - 1]) if b[1] - b[0] >= 1000]:
        strap_bottom, strap_top = core_y + low + 200, core_y + high - 200
        rects.append(Rect("Metal4", vdd_left + half_width, strap_bottom, -vdd_left + half_width, strap_top, "VDD"))
        for x0, x1 in ((vdd_left, vdd_right), (-vdd_right, -vdd_left)):
            rects += _vias("Via3", (x0 + half_width, strap_bottom, x1 + half_width, strap_top), 100, "VDD")

    # add pins where the side exits cross the ring
    for rect in list(rects):
        if rect.layer not in ("Metal2", "Metal4"):
            continue
        if rect.net in ("GATE", "SGATE", "SDRAIN") and rect.x0 == RING_M1:
            pins.append(Pin(rect.net, Rect(rect.layer, 0, rect.y0, RING_M1, rect.y1, rect.net)))
        if rect.net in ("RGATE", "RSGATE", "RSDRAIN") and rect.x1 == width - RING_M1:
            pins.append(Pin(rect.net, Rect(rect.layer, width - RING_M1, rect.y0, width, rect.y1, rect.net)))

    # draw the guard ring as one loop of p+ tap, contacts and Metal1
    inner = RING_M1
    for box in ((RING_PSD, RING_PSD, width - RING_PSD, inner), (RING_PSD, height - inner, width - RING_PSD, height - RING_PSD),
                (RING_PSD, RING_PSD, inner, height - RING_PSD), (width - inner, RING_PSD, width - RING_PSD, height - RING_PSD)):
        rects.append(Rect("Activ", *box, "VSS"))
    for box in ((0, 0, width, ring_inside), (0, height - ring_inside, width, height),
                (0, 0, ring_inside, height), (width - ring_inside, 0, width, height)):
        rects.append(Rect("pSD", *box))
    for box in ((0, 0, width, inner), (0, height - inner, width, height), (0, 0, inner, height), (width - inner, 0, width, height)):
        pins.append(Pin("VSS", Rect("Metal1", *box, "VSS")))
    rects += _contacts((RING_PSD, RING_PSD, width - RING_PSD, inner), 70, "VSS")
    rects += _contacts((RING_PSD, height - inner, width - RING_PSD, height - RING_PSD), 70, "VSS")
    rects += _contacts((RING_PSD + 70, inner + CONT_SPACE, inner - 70, height - inner - CONT_SPACE), 0, "VSS")
    rects += _contacts((width - inner + 70, inner + CONT_SPACE, width - RING_PSD - 70, height - inner - CONT_SPACE), 0, "VSS")
    rects.append(Rect("prBoundary", 0, 0, width, height))
    rects += [pin.rect for pin in pins]

    plan = Floorplan(
        cell=sizes["cell"],
        width=width,
        height=height,
        pcell=kit.HV_PMOS_PCELL,
        library=PCELL_LIBRARY,
        devices=devices,
        rects=rects,
        pins=pins,
        chain_area=(ring_inside, ring_inside, width - ring_inside, chain_top),
        sense_order=order,
    )

    def um(value: int) -> float:
        return value / 1000.0

    plan.notes = [
        f"cell {um(width):.2f} x {um(height):.2f} um = {plan.area_um2:.0f} um2",
        f"stressed rows at x {um(rows_outer + half_width):.2f}..{um(rows_inner + half_width):.2f} um, reference rows mirrored at "
        f"{um(half_width - rows_inner):.2f}..{um(half_width - rows_outer):.2f} um, rows start at y "
        + ", ".join(f"{um(bottom + core_y):.2f}" for bottom, _, _ in rows) + " um",
        "n+ tap strips at y " + ", ".join(f"{um(bottom + core_y):.2f}" for bottom, _ in taps) + " um",
        f"sense units {order} (S stressed, R reference) at y {um(unit_bottom + core_y):.2f}..{um(unit_top + core_y):.2f} um",
        f"chain area x {um(ring_inside):.2f}..{um(width - ring_inside):.2f} um, y {um(ring_inside):.2f}..{um(chain_top):.2f} um (empty)",
    ]
    return plan
