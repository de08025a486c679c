import os

import klayout.db as db

# devices of jr_replica and jr_output, as in circuits/ (sizes in um)
DEVICES = """
xrn    nmos    24    0.2   4  VDD   gnf     VR    VSS
xrp    pmos    30    0.13  6  VSS   gpf     VR    VR
xqn    nmos    12.8  0.2   2  VDD   GN      qx    VSS
xqp    pmos    16    0.13  3  gp    gp      qx    qx
xqs    nmos    40    1     4  gp    IREP    VSS   VSS
xqd    nmos    10    1     1  IREP  IREP    VSS   VSS
xvs    nmos    10    1     1  vs    IREP    VSS   VSS
xvg    nmosHV  2     0.45  1  vq    SNSEN   vs    VSS
xvc    nmosHV  2     0.45  1  vp    VDD     vq    VSS
xvo    nmosHV  1     0.45  1  vcas  SNSENB  VSS   VSS
xvp    pmosHV  4     1     1  vp    vp      VDDH  VDDH
xvm    pmosHV  4     1     1  vcas  vp      VDDH  VDDH
xvd    nmosHV  2     0.45  1  vcas  vcas    VDD   VSS
xl1    nmosHV  2     0.45  1  GN    GN      lm    VSS
xl2    nmosHV  2     0.45  1  lm    lm      VR    VSS
xlc    nmosHV  4     1     1  GN    GN      VDD   VSS
xrfn   rppd    1     9.6   1  GN    gnf
xcfn   cmim    54.7  54.7  1  gnf   VSS
xrfp   rppd    1     9.6   1  gp    gpf
xcfp   cmim    54.7  54.7  1  gpf   VSS
xpd1   nmosHV  1     0.45  1  GN    ENBH    VSS   VSS
xpd2   nmosHV  1     0.45  1  gp    ENBH    VSS   VSS
xpd3   nmosHV  1     0.45  1  gnf   ENBH    VSS   VSS
xpd4   nmosHV  1     0.45  1  gpf   ENBH    VSS   VSS
xpd5   nmosHV  1     0.45  1  IREP  ENBH    VSS   VSS
xpd6   nmosHV  0.5   0.45  1  lm    ENBH    VSS   VSS
xpd7   nmosHV  0.5   0.45  1  VR    ENBH    VSS   VSS
xpd8   nmosHV  2     0.45  1  vcas  ENBH    VDD   VSS
xcvcas cmim    25.8  25.8  1  vcas  VDD
xn0    nmos    24    0.2   4  VDDO  gnf     VREF  VSS
xp0    pmos    30    0.13  6  VSS   gpf     VREF  VREF
xn1    nmos    24    0.2   4  VDDO  gnf     VREF  VSS
xp1    pmos    30    0.13  6  VSS   gpf     VREF  VREF
xn2    nmos    24    0.2   4  VDDO  gnf     VREF  VSS
xp2    pmos    30    0.13  6  VSS   gpf     VREF  VREF
xn3    nmos    24    0.2   4  VDDO  gnf     VREF  VSS
xp3    pmos    30    0.13  6  VSS   gpf     VREF  VREF
xn4    nmos    24    0.2   4  VDDO  gnf     VREF  VSS
xp4    pmos    30    0.13  6  VSS   gpf     VREF  VREF
xn5    nmos    24    0.2   4  VDDO  gnf     VREF  VSS
xp5    pmos    30    0.13  6  VSS   gpf     VREF  VREF
xn6    nmos    24    0.2   4  VDDO  gnf     VREF  VSS
xp6    pmos    30    0.13  6  VSS   gpf     VREF  VREF
xn7    nmos    24    0.2   4  VDDO  gnf     VREF  VSS
xp7    pmos    30    0.13  6  VSS   gpf     VREF  VREF
xn8    nmos    24    0.2   4  VDDO  gnf     VREF  VSS
xp8    pmos    30    0.13  6  VSS   gpf     VREF  VREF
xn9    nmos    24    0.2   4  VDDO  gnf     VREF  VSS
xp9    pmos    30    0.13  6  VSS   gpf     VREF  VREF
xsn    nmos    6     0.2   1  sd    gnf     VREF  VSS
xsc    nmosHV  5     0.45  1  sm    vcas    sd    VSS
xsd    pmosHV  8     1     8  sm    sm      VDDH  VDDH
xso    pmosHV  5     1     5  ISNS  sm      VDDH  VDDH
"""

# dummies copy a unit, with every terminal on one net
DUMMIES = {"dn": ("xn0", "VSS"), "dp": ("xp0", "VREF")}

# Rows of devices alternate with channels of horizontal Metal3 tracks, listed top to bottom as NET or
# NET:WIDTH. The tracks before the bar serve the row above and those after it the row below, so that
# stripes entering a channel from both sides never meet.
PLAN = [
    "| sd VDD VDDO:3",
    "dn xn0 xn1 xn2 xn3 xn4 xrn xn5 xn6 xn7 xn8 xn9 xsn dn",
    "VSS gnf GN VR VREF:3 | VREF:3 VR gp gpf VSS",
    "dp xp0 xp1 xp2 xp3 xp4 xrp xp5 xp6 xp7 xp8 xp9 dp",
    "VSS:3 | VDD GN gp qx IREP vs",
    "xqn xqp xqs xqd xvs",
    "VSS | vs vq VDD GN gp IREP VR lm vcas vp",
    "xvg xvc xvp xvm xvd xvo xl1 xl2 xlc xsc xsd xso xpd1 xpd2 xpd3 xpd4 xpd5 xpd6 xpd7 xpd8",
    "gnf gpf VSS ENBH SNSEN SNSENB sm sd ISNS VDDH ENH |",
]
ARRAY_ROWS = (0, 1)

# gate filters beside the array: resistors above (+1) or below (-1) the array's middle channel, and
# capacitors to their right in columns, each listed from the top down
RESISTORS = {"xrfn": 1, "xrfp": -1}
CAPACITORS = [["xcfn"], ["xcfp", "xcvcas"]]

PORTS = "VDD VDDO VDDH VSS GN VR VREF IREP ENH ENBH ISNS SNSEN SNSENB".split()
NAMED = "gnf gpf gp vcas".split()

# The milliamp straps are sized for 6 mA, the peak that the extracted core sinks from the 2 pF load
# in a falling event of the settle bench at fast_hot (3.2 mA in a rising one). At the kit's DC
# ratings of 2 mA/um on Metal3 to Metal5 and 15 mA/um on TopMetal1, every layer of a 3 um strap
# carries that peak alone, and the strap has four of them.
PEAK_MA = 6.0
DENSITY_MA_PER_UM = {"Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0}
STRAPS = {"VDDO": 0, "VREF": 1, "VSS": 2}

# sheet resistance (ohm/sq) and cut resistance (ohm) from the kit's technology LEF
SHEET = {"Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103, "TopMetal1": 0.021}
CUT = {"Cont": 22.0, "Via1": 20.0, "Via2": 20.0}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL_PURPOSE = 25

TRACK = 0.6
TRACK_GAP = 0.4
CHANNEL_MARGIN = 0.8
STRIPE = 0.24
SPINE = 0.6
SPINE_PITCH = 1.6
CUT_SIZE = 0.19
CUT_PITCH = 0.44
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Device:
    def __init__(self, name, pcell, width, length, fingers, nets):
        self.name, self.pcell, self.nets = name, pcell, nets
        self.width, self.length, self.fingers = width, length, fingers

    @property
    def pmos(self):
        return self.pcell.startswith("pmos")

    @property
    def high_voltage(self):
        return self.pcell.endswith("HV")


def read_devices():
    devices = {}
    for line in DEVICES.strip().splitlines():
        name, pcell, width, length, fingers, *nets = line.split()
        devices[name] = Device(name, pcell, float(width), float(length), int(fingers), nets)
    for name, (unit, net) in DUMMIES.items():
        model = devices[unit]
        devices[name] = Device(name, model.pcell, model.width, model.length, model.fingers, [net] * 4)
    return devices


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("jr_core")
        self.variants = {}

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, purpose or datatype)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def label(self, name, text, x, y):
        self.top.shapes(self.layer(name, LABEL_PURPOSE)).insert(db.DText(text, snap(x), snap(y)))

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        return self.variants[key]

    def place(self, cell, x, y, rotation=0):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, db.DVector(snap(x), snap(y)))))

    def shapes(self, cell, name):
        region = db.Region(cell.begin_shapes_rec(self.layer(name)))
        return [box.to_dtype(self.layout.dbu) for box in sorted({polygon.bbox() for polygon in region.each()}, key=lambda b: (b.left, b.bottom))]

    def cuts(self, name, x1, y1, x2, y2, margin=0.06, margin_y=None, size=CUT_SIZE, pitch=CUT_PITCH):
        """Fill a box with a column or grid of cuts, and return their count."""
        margin_y = margin if margin_y is None else margin_y
        columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch) + 1)
        rows = max(1, int((y2 - y1 - 2 * margin_y - size) / pitch) + 1)
        x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
        y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
        for i in range(columns):
            for j in range(rows):
                x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
                self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        return columns * rows


class Track:
    def __init__(self, net, width, channel, index, lower):
        self.net, self.width, self.channel, self.index, self.lower = net, width, channel, index, lower
        self.y = 0.0
        self.xs = []

    @property
    def bottom(self):
        return self.y - self.width / 2

    @property
    def top(self):
        return self.y + self.width / 2


class Stripe:
    """A vertical Metal2 wire from a device terminal to its track."""

    def __init__(self, x, y_from, net, kind, device):
        self.x, self.y_from, self.net, self.kind, self.device = x, y_from, net, kind, device
        self.track = None
        self.via1 = 0
        self.via2 = 0


def mos_geometry(drawing, device):
    cell = drawing.pcell(device.pcell, w=f"{device.width:g}u", l=f"{device.length:g}u", ng=device.fingers)
    activ = max(drawing.shapes(cell, "Activ"), key=lambda box: box.area())
    height = activ.height()
    stripes = sorted({round(box.center().x, 3) for box in drawing.shapes(cell, "Metal1") if abs(box.height() - height) < 1e-3})
    fingers = sorted({(round(box.left, 3), round(box.right, 3)) for box in drawing.shapes(cell, "GatPoly") if box.height() > height})
    contacts = len(drawing.shapes(cell, "Cont"))
    return cell, activ, stripes, fingers, contacts


class Layout:
    def __init__(self):
        self.drawing = Drawing()
        self.devices = read_devices()
        self.channels = []
        self.rows = []
        for index, item in enumerate(PLAN):
            if index % 2 == 0:
                tracks = []
                upper, lower = item.split("|")
                for half, words in enumerate((upper.split(), lower.split())):
                    for word in words:
                        net, _, width = word.partition(":")
                        tracks.append(Track(net, float(width or TRACK), len(self.channels), len(tracks), half == 1))
                self.channels.append(tracks)
            else:
                self.rows.append(item.split())
        self.stripes = []
        self.spine_x = {}
        self.row_y = []
        self.placed = {}
        self.tap_strips = []

    def track_for(self, row, net, prefer_up):
        """The nearest track of the net in the channel above or below the row."""
        above = [track for track in self.channels[row] if track.net == net and track.lower]
        below = [track for track in self.channels[row + 1] if track.net == net and not track.lower]
        choices = []
        if above:
            last = max(above, key=lambda track: track.index)
            choices.append((len(self.channels[row]) - 1 - last.index, not prefer_up, last))
        if below:
            first = min(below, key=lambda track: track.index)
            choices.append((first.index, prefer_up, first))
        if not choices:
            raise SystemExit(f"net {net} has no track next to row {row}: add it to a channel of PLAN")
        return min(choices, key=lambda choice: choice[:2])[2]

    def side(self, row, track):
        return 1 if track.channel == row else -1

    # devices and their rows

    def plan_row(self, row):
        """Device placements relative to the row's origin, and the row's band."""
        names, x, items = self.rows[row], 0.0, []
        previous = None
        for name in names:
            device = self.devices[name]
            cell, activ, stripes, fingers, contacts = mos_geometry(self.drawing, device)
            nets = device.nets
            gate_track = self.track_for(row, nets[1], prefer_up=True)
            gate_side = self.side(row, gate_track)
            terminals = []
            for i, stripe_x in enumerate(stripes):
                net = nets[2] if i % 2 == 0 else nets[0]
                track = self.track_for(row, net, prefer_up=gate_side < 0)
                terminals.append((stripe_x, net, track))
            body_side = 0
            if device.pmos:
                sides = {self.side(row, track) for _, net, track in terminals if net == nets[3]}
                if not sides:
                    raise SystemExit(f"{name}: no terminal is on its well's net {nets[3]}")
                body_side = gate_side if gate_side in sides else sides.pop()
            well_margin = 0.62 if device.high_voltage else 0.31
            pickup = activ.right + 0.35
            height = activ.height()
            low = -0.5 if gate_side < 0 else -0.1
            high = height + 0.5 if gate_side > 0 else height + 0.1
            if body_side > 0:
                high = height + 1.28
            elif body_side < 0:
                low = -1.28
            if device.pmos:
                low, high = low - well_margin, high + well_margin
            left = -well_margin if device.pmos else 0.0
            right = pickup + STRIPE / 2 + (well_margin if device.pmos else 0.1)
            gap = 0.0 if previous is None else (2.0 if device.pmos or previous.pmos else 0.8)
            if device.high_voltage != (previous.high_voltage if previous else device.high_voltage):
                gap = max(gap, 1.2)
            x += gap - left
            items.append(dict(device=device, cell=cell, activ=activ, x=x, stripes=terminals, fingers=fingers, contacts=contacts,
                              gate_track=gate_track, gate_side=gate_side, body_side=body_side, pickup=pickup,
                              low=low, high=high, left=left, right=right, margin=well_margin))
            x += right
            previous = device
        band_low = min(item["low"] for item in items)
        band_high = max(item["high"] for item in items)
        return items, band_low, band_high, x

    def arrange(self):
        """Stack channels and rows from the top down."""
        self.planned = [self.plan_row(row) for row in range(len(self.rows))]
        y = 0.0
        for index in range(len(self.channels)):
            y -= CHANNEL_MARGIN
            for track in self.channels[index]:
                track.y = y - track.width / 2
                y -= track.width + TRACK_GAP
            y += TRACK_GAP - CHANNEL_MARGIN
            if index < len(self.rows):
                items, low, high, _ = self.planned[index]
                substrate = any(not item["device"].pmos for item in items)
                top_strip = 1.8 if substrate and self.tap_side(index) > 0 else 0.0
                bottom_strip = 1.8 if substrate and self.tap_side(index) < 0 else 0.0
                base = y - top_strip - high
                self.row_y.append(base)
                y = base + low - bottom_strip

    def tap_side(self, row):
        """Substrate ties go on the side with fewer tracks, to keep the strips out of busy channels."""
        return 1 if len(self.channels[row]) <= len(self.channels[row + 1]) else -1

    def draw_rows(self):
        d = self.drawing
        for row, (items, low, high, _) in enumerate(self.planned):
            base = self.row_y[row]
            for item in items:
                self.draw_mos(row, item, item["x"], base)

            # neighbouring hv devices share one piece of thick oxide, since TGO.e wants gaps under 0.86 um merged
            for one, two in zip(items, items[1:]):
                if one["device"].high_voltage and two["device"].high_voltage:
                    d.box("ThickGateOx", one["x"] + one["left"], base + low - 0.34, two["x"] + two["right"], base + high + 0.34)
            if any(not item["device"].pmos for item in items):
                side = self.tap_side(row)
                y = base + (high + 0.8 if side > 0 else low - 1.3)
                x1, x2 = items[0]["x"] + items[0]["left"], items[-1]["x"] + items[-1]["right"]
                strip = d.pcell("ptap1", w=f"{snap(x2 - x1):g}u", l="0.5u")
                d.place(strip, x1, y)
                d.box("Metal1", x1, y + 0.12, x2, y + 0.38)
                self.tap_strips.append((x1, y + 0.25))

    def draw_mos(self, row, item, x0, y0):
        d, device, activ = self.drawing, item["device"], item["activ"]
        d.place(item["cell"], x0, y0)
        self.placed[device.name] = item
        height = activ.height()
        gate_side = item["gate_side"]

        # gate bar and pickup
        bar_low, bar_high = (height + 0.18, height + 0.48) if gate_side > 0 else (-0.48, -0.18)
        first = (item["fingers"][0][0] + item["fingers"][0][1]) / 2
        d.box("GatPoly", x0 + first - 0.16, y0 + bar_low, x0 + item["pickup"] + 0.15, y0 + bar_high)
        for left, right in item["fingers"]:
            if gate_side < 0:
                d.box("GatPoly", x0 + left, y0 + bar_low, x0 + right, y0)
            else:
                d.box("GatPoly", x0 + left, y0 + height, x0 + right, y0 + bar_high)
        contact_y = y0 + (bar_low + bar_high) / 2
        for left, right in item["fingers"]:
            center = x0 + (left + right) / 2
            d.box("Cont", center - 0.08, contact_y - 0.08, center + 0.08, contact_y + 0.08)
        pickup = x0 + item["pickup"]
        d.box("Cont", pickup - 0.08, contact_y - 0.08, pickup + 0.08, contact_y + 0.08)
        d.box("Metal1", x0 + first - 0.13, contact_y - 0.13, pickup + 0.15, contact_y + 0.13)
        d.box("Via1", pickup - 0.095, contact_y - 0.095, pickup + 0.095, contact_y + 0.095)
        gate = Stripe(pickup, contact_y - 0.15 * gate_side, device.nets[1], "gate", device.name)
        gate.track = item["gate_track"]
        gate.via1 = 1
        self.stripes.append(gate)

        # source and drain stripes
        for stripe_x, net, track in item["stripes"]:
            x = x0 + stripe_x
            side = self.side(row, track)
            d.box("Metal1", x - 0.115, y0, x + 0.115, y0 + height)
            cuts = d.cuts("Via1", x - 0.12, y0, x + 0.12, y0 + height)
            stripe = Stripe(x, y0 if side > 0 else y0 + height, net, "source" if net == device.nets[2] else "drain", device.name)
            stripe.track, stripe.via1 = track, cuts
            self.stripes.append(stripe)

        # well tie inside the pmos well
        if device.pmos:
            side, margin = item["body_side"], item["margin"]
            tap_low = height + 0.78 if side > 0 else -1.28
            d.box("Activ", x0 + activ.left, y0 + tap_low, x0 + activ.right, y0 + tap_low + 0.5)
            d.cuts("Cont", x0 + activ.left, y0 + tap_low, x0 + activ.right, y0 + tap_low + 0.5, margin=0.1, size=0.16, pitch=0.36)
            tap_y = y0 + tap_low + 0.25
            d.box("Metal1", x0 + activ.left, tap_y - 0.13, x0 + activ.right, tap_y + 0.13)
            for stripe_x, net, track in item["stripes"]:
                if net == device.nets[3] and self.side(row, track) == side:
                    x = x0 + stripe_x
                    d.box("Via1", x - 0.095, tap_y - 0.095, x + 0.095, tap_y + 0.095)
            d.box("NWell", x0 + item["left"], y0 + item["low"], x0 + item["right"], y0 + item["high"])
        if device.high_voltage:
            d.box("ThickGateOx", x0 + item["left"] - 0.34 * (not device.pmos), y0 + item["low"] - 0.34 * (not device.pmos),
                  x0 + item["right"], y0 + item["high"] + 0.34 * (not device.pmos))

    # filters beside the array

    def draw_filters(self):
        d = self.drawing
        right = max(item["x"] + item["right"] for items, *_ in self.planned for item in items)
        middle = self.channels[ARRAY_ROWS[0] + 1]
        middle_top = max(track.top for track in middle)
        middle_bottom = min(track.bottom for track in middle)
        x = right + 4.0
        widest = 0.0
        for name, side in RESISTORS.items():
            device = self.devices[name]
            cell = d.pcell("rppd", w=f"{device.width:g}u", l=f"{device.length:g}u", b=0)
            pads = d.shapes(cell, "Metal1")
            # turned a quarter so that the body runs along x; a pad at (px, py) moves to (-py, px)
            y = middle_top + 2.0 if side > 0 else middle_bottom - 2.0 - device.width
            origin_x = x + device.length + 0.7
            d.place(cell, origin_x, y, rotation=1)
            for pad, net in zip(sorted(pads, key=lambda box: box.center().y), device.nets):
                px, py = origin_x - pad.center().y, y + pad.center().x
                d.box("Metal1", px - 0.15, py - 0.45, px + 0.15, py + 0.45)
                d.box("Via1", px - 0.095, py - 0.3, px + 0.095, py - 0.11)
                d.box("Via1", px - 0.095, py + 0.11, px + 0.095, py + 0.3)
                stripe = Stripe(px, py + 0.45 * side, net, "resistor", name)
                stripe.track = self.nearest_track(middle, net, side)
                stripe.via1 = 2
                self.stripes.append(stripe)
            widest = max(widest, device.length + 1.5)
        x += widest + 2.0

        # capacitors in columns, each plate joined to its track by a Metal4 jog of its own, top plates
        # on the left and bottom plates on the right
        left = x
        for column in CAPACITORS:
            left += 1.6 * len(column) + 3.0
            widest = max(self.devices[name].width for name in column)
            top = max(track.top for track in self.channels[0])
            for i, name in enumerate(column):
                device = self.devices[name]
                cell = d.pcell("cmim", w=f"{device.width:g}u", l=f"{device.length:g}u")
                bottom = top - 0.6 - device.length
                d.place(cell, left, bottom)
                centre = bottom + device.length / 2
                top_net, bottom_net = device.nets
                jog = left - 2.2 - 1.6 * i
                # the plate's TopMetal1 sits inside the cell by up to 0.3 um, as the via grid leaves it
                plate = d.shapes(cell, "TopMetal1")[0]
                d.box("TopMetal1", jog - 1.05, centre - 1.05, left + plate.left + 0.5, centre + 1.05)
                self.jog(jog, centre, self.plate_track(top_net, centre), "TopMetal1")
                jog = left + widest + 2.2 + 1.6 * i
                d.box("Metal5", left + device.width, centre - 0.8, jog, centre + 0.8)
                d.place(d.pcell("via_stack", b_layer="Metal4", t_layer="Metal5", vn_columns=2, vn_rows=2), jog, centre)
                self.jog(jog, centre, self.plate_track(bottom_net, centre), None)
                top = bottom - 3.0
            left += widest + 2.2 + 1.6 * len(column) + 1.0

    def plate_track(self, net, y):
        """The track of a capacitor plate: in the middle channel if the net has one there, else the nearest."""
        middle = [track for track in self.channels[ARRAY_ROWS[0] + 1] if track.net == net]
        tracks = middle or [track for channel in self.channels for track in channel if track.net == net]
        if not tracks:
            raise SystemExit(f"net {net} of a capacitor has no track")
        return min(tracks, key=lambda track: abs(track.y - y))

    def nearest_track(self, tracks, net, side):
        found = [track for track in tracks if track.net == net and track.lower == (side < 0)]
        if not found:
            raise SystemExit(f"net {net} of a filter has no track in the middle channel")
        return min(found, key=lambda track: track.index) if side > 0 else max(found, key=lambda track: track.index)

    def jog(self, x, y, track, upper):
        """A via stack from Metal4 up to a plate at (x, y), and a Metal4 jog onto the track."""
        d = self.drawing
        if upper:
            d.place(d.pcell("via_stack", b_layer="Metal4", t_layer=upper, vn_columns=2, vn_rows=2, vt1_columns=2, vt1_rows=2), x, y)
        ends = [y, track.bottom, track.top]
        d.box("Metal4", x - 0.3, min(ends) - 0.4, x + 0.3, max(ends) + 0.4)
        d.cuts("Via3", x - 0.3, track.bottom, x + 0.3, track.top, margin=0.03)
        track.xs += [x - 0.4, x + 0.4]

    # wiring

    def route_stripes(self):
        d = self.drawing
        for stripe in self.stripes:
            track = stripe.track
            going_up = track.y > stripe.y_from
            end = track.top if going_up else track.bottom
            x1, x2 = stripe.x - STRIPE / 2, stripe.x + STRIPE / 2
            if stripe.kind == "resistor":
                x1, x2 = stripe.x - 0.15, stripe.x + 0.15
            d.box("Metal2", x1, min(stripe.y_from, end), x2, max(stripe.y_from, end))
            stripe.via2 = d.cuts("Via2", x1, track.bottom, x2, track.top, margin=0.025, margin_y=0.06)
            track.xs += [x1, x2]

    def route_spines(self):
        d = self.drawing
        nets = {}
        for tracks in self.channels:
            for track in tracks:
                if track.xs:
                    nets.setdefault(track.net, []).append(track)
        joined = [net for net, tracks in nets.items() if len(tracks) > 1 or net == "VSS"]
        # gnf and gpf take the spines next to the rows, with the VSS spine between them and the rest
        order = sorted(joined, key=lambda net: (net in ("gnf", "gpf"), net == "VSS", net != "VDD"))
        left = min(item["x"] + item["left"] for items, *_ in self.planned for item in items) - 2.0
        for i, net in enumerate(reversed(order)):
            x = left - i * SPINE_PITCH - SPINE / 2
            self.spine_x[net] = x
            tracks = nets[net]
            ys = [track.y for track in tracks]
            if net == "VSS":
                ys += [y for _, y in self.tap_strips]
            ends = [track.bottom for track in tracks] + [track.top for track in tracks] + ys
            d.box("Metal4", x - SPINE / 2, min(ends) - 0.4, x + SPINE / 2, max(ends) + 0.4)
            for track in tracks:
                d.cuts("Via3", x - SPINE / 2, track.bottom, x + SPINE / 2, track.top, margin=0.03)
                track.xs += [x - SPINE / 2 - 0.1]
        for x, y in self.tap_strips:
            spine = self.spine_x["VSS"]
            d.box("Metal1", spine - 0.35, y - 0.13, x, y + 0.13)
            d.place(d.pcell("via_stack", b_layer="Metal1", t_layer="Metal4", vn_columns=1, vn_rows=1), spine, y)
            for metal in ("Metal2", "Metal3"):
                d.box(metal, spine - 0.3, y - 0.3, spine + 0.3, y + 0.3)

    def draw_tracks(self):
        d = self.drawing
        for tracks in self.channels:
            for track in tracks:
                if not track.xs:
                    if track.net not in PORTS or any(other.xs for channel in self.channels for other in channel if other.net == track.net):
                        continue
                    track.xs = [self.spine_left() - 3.0, self.spine_left() - 1.0]
                x1, x2 = min(track.xs), max(track.xs)
                if x2 - x1 < 1.0:
                    x2 = x1 + 1.0
                d.box("Metal3", x1, track.bottom, x2, track.top)
                track.x1, track.x2 = x1, x2

    def spine_left(self):
        return min(self.spine_x.values()) - SPINE

    def draw_straps(self):
        """Metal4, Metal5 and TopMetal1 over each milliamp track, across the output array."""
        d = self.drawing
        array = [item for row in ARRAY_ROWS for item in self.planned[row][0]]
        x1 = min(item["x"] + item["left"] for item in array)
        x2 = max(item["x"] + item["right"] for item in array)
        self.straps = {}
        for net, channel in STRAPS.items():
            tracks = [track for track in self.channels[channel] if track.net == net]
            for track in tracks:
                for metal, density in DENSITY_MA_PER_UM.items():
                    if track.width * density < PEAK_MA:
                        raise SystemExit(f"the {net} track is too narrow for {PEAK_MA} mA on {metal}")
            bottom, top = min(track.bottom for track in tracks), max(track.top for track in tracks)
            for metal in ("Metal4", "Metal5", "TopMetal1"):
                d.box(metal, x1, bottom, x2, top)
            stacks = int((x2 - x1) / 6.0)
            for track in tracks:
                for k in range(stacks + 1):
                    x = x1 + 1.2 + k * (x2 - x1 - 2.4) / max(stacks, 1)
                    d.place(d.pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=3, vn_rows=3, vt1_columns=2, vt1_rows=2), x, track.y)
            d.label("TopMetal1", net, (x1 + x2) / 2, (bottom + top) / 2)
            self.straps[net] = (tracks, bottom, top, x1, x2)

    def draw_labels(self):
        d = self.drawing
        for net in PORTS + NAMED:
            if net in self.straps:
                continue
            tracks = [track for channel in self.channels for track in channel if track.net == net and track.xs]
            if not tracks:
                raise SystemExit(f"port {net} has no track")
            track = tracks[0]
            d.label("Metal3", net, track.x1 + 0.3, track.y)

    # lumped series resistance of the milliamp paths

    def resistance(self, net, units):
        """Strap from the port at its middle to units spread evenly along it, then each unit's stripes and cuts."""
        tracks, bottom, top, x1, x2 = self.straps[net]
        conductance = sum(track.width for track in tracks) / SHEET["Metal3"]
        conductance += sum((top - bottom) / SHEET[metal] for metal in ("Metal4", "Metal5", "TopMetal1"))
        half = (x2 - x1) / 2
        strap = half / conductance / 3 / 2
        paths = []
        for name in units:
            stripes = [s for s in self.stripes if s.device == name and s.net == net and s.kind != "gate"]
            item = self.placed[name]
            per_stripe = []
            for stripe in stripes:
                length = abs(stripe.track.y - stripe.y_from)
                contacts = item["contacts"] / len(item["stripes"])
                per_stripe.append(SHEET["Metal2"] * length / STRIPE + CUT["Via1"] / stripe.via1 + CUT["Via2"] / stripe.via2 + CUT["Cont"] / contacts)
            paths.append(1 / sum(1 / r for r in per_stripe))
        return strap + 1 / sum(1 / r for r in paths)

    def write(self, folder):
        os.makedirs(folder, exist_ok=True)
        self.drawing.layout.write(os.path.join(folder, "jr_core.gds"))
        outputs = [name for name in self.devices if name.startswith(("xn", "xp")) and name[2:].isdigit()]
        nmos = [name for name in outputs if self.devices[name].pcell == "nmos"]
        pmos = [name for name in outputs if self.devices[name].pcell == "pmos"]
        values = {
            "r_vref_ohm": max(self.resistance("VREF", nmos), self.resistance("VREF", pmos)),
            "r_vddo_ohm": self.resistance("VDDO", nmos),
            "r_vss_ohm": self.resistance("VSS", pmos),
        }
        lines = []
        for name, value in values.items():
            print(f"{name} = {value:.3f}")
            lines.append(f".param {name}={value:.4f}")
        box = self.drawing.top.dbbox()
        print(f"area_um2 = {box.width() * box.height():.0f} ({box.width():.1f} um by {box.height():.1f} um)")
        with open(os.path.join(folder, "jr_core_r.inc"), "w") as file:
            file.write("* jr_core series resistance of the milliamp paths, from the drawn metal\n" + "\n".join(lines) + "\n")


def main():
    layout = Layout()
    layout.arrange()
    layout.draw_rows()
    layout.draw_filters()
    layout.route_stripes()
    layout.route_spines()
    layout.draw_tracks()
    layout.draw_straps()
    layout.draw_labels()
    layout.write(globals().get("output") or os.environ.get("LAYOUT_OUT", "build/layout"))


main()
