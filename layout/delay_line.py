# ----------------------------------------------------------------------
# delay_line.py         Placement and wiring of the delay line
# ----------------------------------------------------------------------
#
# Each stage is three columns of npn13G2 (series pair, shunt pair,
# followers), four devices high in ABBA order (p, n, n, p), so every pair
# shares its centroid with its partner. The p side of every passive, clamp
# and tail half lies above the columns and the n side is its mirror image
# below. Signals cross the columns on Metal1 (collector to base) and Metal3
# (emitters), the p and n rows are joined by vertical Metal2 tracks, and
# the periphery runs vertical Metal4 over horizontal Metal3. Each tail
# row's source rail ties the substrate at its channels' near end; a tie
# beyond their far ends (p side) or the bias rows' rails (n side) keep
# every part of N+Activ within the 20 um of LU.b (layout/ties.py).

import math
import os
import sys

import gdstk

PR_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                      "sg13g2_pr", "gds", "sg13g2_pr.gds")

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PSD = (14, 0)
SUBSTRATE = (40, 0)
NWELL = (31, 0)

# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------

PITCH = 30.0              # stage to stage
ROW = 6.7                 # npn rows, rings touching
COLUMN = 7.11             # npn columns, rings touching
ROWS = (1.5 * ROW, 0.5 * ROW, -0.5 * ROW, -1.5 * ROW)
POLARITY = ("p", "n", "n", "p")
LINK = 0.45               # collector links above the row centre on the p side
TRACK = 0.4
PAD = 0.4

# track x positions from the series column
X_IN = {"p": -3.0, "n": -2.0}
X_EMITTER = {"p": 1.9, "n": 2.9}
X_SHUNT = {"p": 3.9, "n": 4.9}
X_TAP = {"p": 10.0, "n": 11.2}
X_SERIES_TAIL = 2.4
X_SERIES_LINK = 0.9
X_FOLLOWER = 2 * COLUMN
X_COLLECTOR = X_FOLLOWER + 1.23
X_TAIL_RES = 13.0         # shunt tail resistor halves, clear of the clamps
X_SINK = 24.0             # shunt tail drains across the axis, clear of the taps

BLOCK = 2 * ROW + 0.05    # half height of the columns
RES_Y = 16.0              # resistor origins, p side
VCC_Y = 19.6              # vcc rail centre
CLAMP_Y = 21.0            # clamp origins
TAIL_RES_Y = 22.9         # shunt tail resistor, emitter contact
PDHB_Y = 24.0             # pdhb rail centre
SINK_Y = 25.0             # shunt tail drain jog
TAIL_Y = 27.0             # tail row, near end of the channels
VSS_X = 29.0
IB_X = 29.9

# tail halves side by side, drain bus heights from the near end
TAIL_X = {"series": 0.6, "sink": 10.6, "follower": 20.6}
TAIL_BUS = {"follower": 2.0, "series": 4.0, "sink": 6.0}
RAIL_OVERHANG = 0.2       # an NMOS row's source rail starts this far left of the row's origin


def sign_of(polarity):
    return 1 if polarity == "p" else -1


class Drawing:
    def __init__(self, devices_path):
        self.library = gdstk.Library("delay_line", unit=1e-6, precision=1e-9)
        kit = gdstk.read_gds(PR_GDS)
        kit_cells = {cell.name: cell for cell in kit.cells}
        self.npn = kit_cells["npn13G2"]
        self.library.add(self.npn, *self.npn.dependencies(True))
        devices = gdstk.read_gds(devices_path)
        self.device = {cell.name: cell for cell in devices.cells}
        for cell in devices.cells:
            self.library.add(cell)
        self.top = self.library.new_cell("delay_line")
        self.p_tail_rails = []    # (left, right) of each p-side tail row's source rail

    # ------------------------------------------------------------------
    # Primitives
    # ------------------------------------------------------------------

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hwire(self, level, x0, x1, y, width=TRACK):
        self.rect(METAL[level], min(x0, x1) - width / 2, y - width / 2,
                  max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, level, x, y0, y1, width=TRACK):
        self.rect(METAL[level], x - width / 2, min(y0, y1) - width / 2,
                  x + width / 2, max(y0, y1) + width / 2)

    def via(self, level, x, y):
        if level == 5:
            self.box(VIA[5], x, y, 0.42)
            self.box(METAL[5], x, y, 0.62)
            self.box(METAL[6], x, y, 1.64)
            return
        self.box(VIA[level], x, y, 0.19)
        self.box(METAL[level], x, y, 0.32 if level == 1 else PAD)
        self.box(METAL[level + 1], x, y, PAD)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.via(level, x, y)

    def contact(self, x, y):
        self.box(CONT, x, y, 0.16)
        self.box(METAL[1], x, y, 0.26)

    def place(self, cell, x, y, mirror=False, rotation=0.0):
        self.top.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=mirror))

    def label(self, level, text, x, y):
        self.box((METAL[level][0], 2), x, y, 0.2)
        self.top.add(gdstk.Label(text, (x, y), layer=METAL[level][0], texttype=25))

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    def transistor(self, x, y):
        """npn13G2 turned so that its base faces -x and its collector +x."""
        self.place(self.npn, x, y, rotation=-math.pi / 2)

    def resistor(self, name, x, y, flip):
        """Kit rppd with its lower contact at y (upper at y on the n side)."""
        cell = self.device[name]
        self.place(cell, x, y, mirror=flip)
        (_, low), (_, high) = cell.bounding_box()
        length = high - low - 1.22
        near = y - 0.28 * (-1 if flip else 1)
        far = y + (length + 0.28) * (-1 if flip else 1)
        return near, far

    def capacitor(self, name, x, y):
        """Kit cmim with its MIM corner at (x, y)."""
        self.place(self.device[name], x, y)

    def clamp(self, x, y, flip, tie_offset=2.65):
        """HV PMOS clamp with its own well tie; returns the two channel ends and the gate."""
        mirror = flip
        sign = -1 if flip else 1
        self.place(self.device["pmos_clamp"], x, y, mirror=mirror)
        # gate contact beyond the far end of the channel
        self.rect(GATPOLY, x + 0.34, y + sign * 1.18, x + 0.79, y + sign * 1.5)
        self.contact(x + 0.565, y + sign * 1.34)
        gate = (x + 0.565, y + sign * 1.34)
        # well tie, the kit's ntap1 with its buried layer
        tie = x + tie_offset
        self.place(self.device["ntap_tie"], tie - 0.5, y + sign * 0.5 - 0.3)
        left = min(x - 0.62, tie - 0.74)
        right = max(x + 1.75, tie + 0.74)
        self.rect(NWELL, left, y - 0.62 * sign, right, y + 1.62 * sign)
        ends = []
        for strip in (0.15, 0.98):
            self.rect(METAL[1], x + strip - 0.105, y + sign * 0.3, x + strip + 0.105, y + sign * 0.7)
            self.via(1, x + strip, y + sign * 0.5)
            ends.append((x + strip, y + sign * 0.5))
        return ends, gate, (tie, y + sign * 0.5)

    def substrate_tie(self, left, right, y):
        """pSD tie to the substrate, 0.6 um high, under Metal1 with a contact every 0.4 um."""
        self.rect(ACTIV, left, y - 0.3, right, y + 0.3)
        self.rect(PSD, left - 0.03, y - 0.33, right + 0.03, y + 0.33)
        self.rect(SUBSTRATE, left, y - 0.3, right, y + 0.3)
        self.rect(METAL[1], left, y - 0.25, right, y + 0.25)
        position = left + 0.18
        while position + 0.08 < right - 0.07:
            self.contact(position, y)
            position += 0.4

    def nmos_row(self, name, fingers, x, y, flip, width=5.0, length=1.0, bus_to=None, bus_at=None):
        """HV NMOS with its gates joined beyond the far end, sources down to a
        tied vss rail on the near side and drains on a Metal3 bus bus_at from
        the near end (mid channel by default); returns the bus height, the
        gate bar's ends and the rail height."""
        sign = -1 if flip else 1
        self.place(self.device[name], x, y, mirror=flip)
        pitch = length + 0.38
        # gate bar
        gate_left = x + 0.34
        gate_right = x + 0.34 + (fingers - 1) * pitch + length
        gate_y = y + sign * (width + 0.33)
        self.rect(GATPOLY, gate_left, y + sign * (width + 0.18), gate_right, y + sign * (width + 0.48))
        for finger in range(fingers):
            self.contact(x + 0.34 + length / 2 + finger * pitch, gate_y)
        self.rect(METAL[1], gate_left, gate_y - 0.13, gate_right, gate_y + 0.13)
        # tied vss rail on the near side
        rail = y - sign * 1.2
        strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
        right = strips[-1] + 0.35
        self.substrate_tie(x - RAIL_OVERHANG, right, rail)
        bus = y + sign * (width / 2 if bus_at is None else bus_at)
        for k, strip in enumerate(strips):
            if k % 2 == 0:
                self.rect(METAL[1], strip - 0.08, y, strip + 0.08, rail)
            else:
                self.rect(METAL[1], strip - 0.105, bus - 0.2, strip + 0.105, bus + 0.2)
                self.stack(strip, bus, 1, 3)
        drains = strips[1::2]
        ends = drains + ([bus_to] if bus_to is not None else [])
        if len(ends) > 1:
            self.hwire(3, min(ends), max(ends), bus, PAD)
        return bus, (gate_left, gate_right, gate_y), rail, right

    # ------------------------------------------------------------------
    # Columns
    # ------------------------------------------------------------------

    def column(self, x, base_tracks, collector_tracks, emitter_tracks):
        """Four npn13G2 at x, base links left, collector links right and
        emitter stubs right, each picked by the row's polarity; a None track
        leaves that terminal to the caller."""
        for y, polarity in zip(ROWS, POLARITY):
            self.transistor(x, y)
            half = 1 if y > 0 else -1
            link = y + half * LINK
            stub = y - half * LINK
            # links stop at the strips' outer edges, clear of the emitter's Metal1
            if base_tracks:
                target = base_tracks[polarity]
                self.hwire(1, target, x - 1.02 - TRACK / 2, link)
                self.via(1, target, link)
            if collector_tracks:
                target = collector_tracks[polarity]
                self.hwire(1, x + 1.01 + TRACK / 2, target, link)
                self.via(1, target, link)
            if emitter_tracks:
                target = emitter_tracks[polarity]
                self.via(2, x, stub)
                self.hwire(3, x, target, stub)
                self.via(2, target, stub)

    def track_pair(self, tracks, top, level=2):
        """Vertical p and n tracks; the p track runs up to top, the n track is its mirror."""
        span = ROWS[0] + LINK + 0.2
        self.vwire(level, tracks["p"], -span, top)
        self.vwire(level, tracks["n"], -top, span)

    # ------------------------------------------------------------------
    # Series section: input links, series column, RE, CE, clamps, tail
    # ------------------------------------------------------------------

    def series_section(self, x0, collector, ib_x):
        x_in = {k: x0 + v for k, v in X_IN.items()}
        x_emitter = {k: x0 + v for k, v in X_EMITTER.items()}
        x_series_tail = x0 + X_SERIES_LINK

        self.track_pair(x_in, CLAMP_TOP)
        self.column(x0, x_in, collector, x_emitter)
        self.track_pair(x_emitter, CLAMP_TOP)
        self.emitter_capacitor(x0)
        self.vwire(4, x_series_tail, -TAIL_Y - TAIL_BUS["series"], TAIL_Y + TAIL_BUS["series"])

        for polarity in ("p", "n"):
            side = sign_of(polarity)
            flip = side < 0
            inward = 1 if polarity == "p" else -1
            near, far = self.resistor("rppd_re", x0 + X_SERIES_TAIL - 0.5, side * RES_Y, flip)
            self.via(1, x_emitter[polarity] + 0.2 * inward, near)
            self.hwire(2, x_emitter[polarity], x_emitter[polarity] + 0.2 * inward, near)
            self.stack(x0 + X_SERIES_TAIL + 0.3 * inward, far, 1, 4)
            self.hwire(4, x_series_tail, x0 + X_SERIES_TAIL + 0.3 * inward, far)

            ends, gate, tie = self.clamp(x0 - 1.4, side * CLAMP_Y, flip)
            self.clamp_wiring(ends, gate, tie, x_in[polarity], x_emitter[polarity], polarity)

            bus, gate_bar, rail, right = self.tail(x0, "series", side, x_series_tail)
            self.via(3, x_series_tail, bus)
            self.tail_services(x0, gate_bar, rail, right, ib_x)
        return x_in, x_emitter

    def tail(self, x0, role, side, bus_to):
        """One tail half, 5 fingers of 20 um. Every drain bus has its own
        height, so a bus can cross a neighbour on its way to its track."""
        x = x0 + TAIL_X[role]
        bus, gate_bar, rail, right = self.nmos_row("nmos_tail", 5, x, side * TAIL_Y, side < 0, width=20.0,
                                                   bus_to=bus_to, bus_at=TAIL_BUS[role])
        if side > 0:
            self.p_tail_rails.append((x - RAIL_OVERHANG, right))
        return bus, gate_bar, rail, right

    def tail_services(self, x0, gate_bar, rail, right, ib_x):
        """Ties a tail row's rail to the vss strap and its gates to the ib line."""
        gate_left, gate_right, gate_y = gate_bar
        self.hwire(1, right, x0 + VSS_X, rail, 0.5)
        self.via(1, x0 + VSS_X, rail)
        end = gate_right if ib_x > gate_right else gate_left
        self.hwire(1, end, ib_x, gate_y, 0.26)
        self.stack(ib_x, gate_y, 1, 4)

    # ------------------------------------------------------------------
    # Stage
    # ------------------------------------------------------------------

    def stage(self, x0, ports):
        shunt = x0 + COLUMN
        follower = x0 + X_FOLLOWER
        x_out = {k: x0 + PITCH + v for k, v in X_IN.items()}
        x_shunt = {k: x0 + v for k, v in X_SHUNT.items()}
        x_tap = {k: x0 + v for k, v in X_TAP.items()}
        x_tail_res = x0 + X_TAIL_RES
        x_sink = x0 + X_SINK
        ib_x = x0 + IB_X

        x_in, x_emitter = self.series_section(x0, x_shunt, ib_x)

        # shunt and follower columns
        self.column(shunt, x_shunt, x_tap, None)
        self.column(follower, x_tap, None, x_out)
        for y in ROWS:
            self.via(2, shunt, y)
        self.vwire(3, shunt, -BLOCK, BLOCK, PAD)
        for side in (1, -1):
            self.via(2, shunt, side * BLOCK)
        self.vwire(1, x0 + X_COLLECTOR, ROWS[3] - 0.9, RES_Y - 0.28, 0.44)
        self.track_pair(x_shunt, CLAMP_TOP)
        self.track_pair(x_tap, CLAMP_TOP)
        self.tap_capacitor(x0)

        for polarity in ("p", "n"):
            side = sign_of(polarity)
            flip = side < 0
            inward = 1 if polarity == "p" else -1
            other = "n" if polarity == "p" else "p"

            # feedback resistor, top contact across to the tap track
            near, far = self.resistor("rppd_rf", x0 + 3.9, side * RES_Y, flip)
            self.via(1, x_shunt[polarity] + 0.2 * inward, near)
            self.hwire(2, x_shunt[polarity], x_shunt[polarity] + 0.2 * inward, near)
            self.stack(x0 + 4.4 + 0.2 * inward, far, 1, 3)
            self.hwire(3, x0 + 4.4 + 0.2 * inward, x_tap[polarity], far)
            self.via(2, x_tap[polarity], far)
            self.feedback_capacitor(x0, polarity, x_shunt, x_tap)

            # load resistor
            near, far = self.resistor("rppd_load", x0 + 9.6, side * RES_Y, flip)
            self.via(1, x_tap[polarity], near)
            self.via(1, x_tap[other], far)
            self.vwire(2, x_tap[other], far, side * VCC_Y)
            self.via(2, x_tap[other], side * VCC_Y)

            # follower collector resistor
            if polarity == "p":
                near, far = self.resistor("rppd_rc", x0 + X_COLLECTOR - 2.0, side * RES_Y, flip)
                for dx in (-1.2, 0.0, 1.2):
                    self.via(1, x0 + X_COLLECTOR + dx, far)
                    self.vwire(2, x0 + X_COLLECTOR + dx, far, side * VCC_Y)
                    self.via(2, x0 + X_COLLECTOR + dx, side * VCC_Y)

            # clamps
            ends, gate, tie = self.clamp(shunt - 0.98, side * CLAMP_Y, flip, tie_offset=3.0)
            self.clamp_wiring(ends, gate, tie, x_shunt[polarity], shunt, polarity)
            ends, gate, tie = self.clamp(x0 + 19.0, side * CLAMP_Y, flip)
            self.clamp_wiring(ends, gate, tie, x_tap[polarity], x_out[polarity], polarity)

            # follower and shunt tails
            bus, gate_bar, rail, right = self.tail(x0, "follower", side, x_out[polarity])
            self.tail_services(x0, gate_bar, rail, right, ib_x)
            self.vwire(2, x_out[polarity], side * CLAMP_TOP, side * (TAIL_Y - 1.9))
            self.stack(x_out[polarity], side * (TAIL_Y - 1.9), 2, 4)
            self.vwire(4, x_out[polarity], side * (TAIL_Y - 1.9), bus)
            self.via(3, x_out[polarity], bus)

            bus, gate_bar, rail, right = self.tail(x0, "sink", side, x_sink)
            self.tail_services(x0, gate_bar, rail, right, ib_x)
            self.vwire(4, x_sink, 0.0, bus)
            self.via(3, x_sink, bus)
            self.vwire(2, shunt, side * BLOCK, side * TAIL_RES_Y, PAD)

            # shunt tail resistor halves
            # The halves must stay joined at both ends, the drains across the
            # axis at x_sink, or LVS cannot merge them into rtail3.
            near, far = self.resistor("rppd_tail", x_tail_res - 0.375, side * (TAIL_RES_Y + 0.28), flip)
            self.hwire(2, shunt, x_tail_res, near)
            self.via(1, x_tail_res, near)
            self.via(1, x_tail_res, far)
            self.vwire(2, x_tail_res, far, side * SINK_Y)
            self.stack(x_tail_res, side * SINK_Y, 2, 3)
            self.hwire(3, x_tail_res, x_sink, side * SINK_Y)
            self.via(3, x_sink, side * SINK_Y)

            self.rails(x0, side)

        self.vss_strap(x0)
        self.bias_reference(x0, ib_x)
        self.vwire(4, ib_x, -BIAS_Y - 5.4, TAIL_Y + 20.53)
        self.label(4, ports["ib"], ib_x, 0.0)
        self.label(2, ports["tap_p"], x_tap["p"], CLAMP_TOP)
        self.label(2, ports["tap_n"], x_tap["n"], -CLAMP_TOP)

    def rails(self, x0, side):
        self.hwire(3, x0 - 4.0, x0 + PITCH - 4.0, side * VCC_Y, 1.0)
        self.hwire(3, x0 - 4.0, x0 + PITCH - 4.0, side * PDHB_Y, 0.6)

    def vss_strap(self, x0):
        self.vwire(2, x0 + VSS_X, -TAIL_Y + 1.2, -BIAS_Y + 1.2, 0.6)
        self.vwire(2, x0 + VSS_X, TAIL_Y - 1.2, VSS_Y, 0.6)
        self.via(2, x0 + VSS_X, VSS_Y)
        self.vwire(4, x0 + VSS_X, -TAIL_Y + 1.2, TAIL_Y - 1.2, 0.6)
        for y in (-TAIL_Y + 1.2, TAIL_Y - 1.2):
            self.stack(x0 + VSS_X, y, 2, 4)

    def bias_reference(self, x0, ib_x):
        """Mirror reference and its power-down switch below the n tails."""
        y = -BIAS_Y
        bus, gate_bar, rail, right = self.nmos_row("nmos_ref", 2, x0 + 20.0, y, True, bus_to=ib_x)
        self.via(3, ib_x, bus)
        self.tail_services(x0, gate_bar, rail, right, ib_x)
        bus, gate_bar, rail, right = self.nmos_row("nmos_off", 1, x0 + 17.0, y, True, width=1.0, length=0.45,
                                                   bus_to=ib_x)
        self.via(3, ib_x, bus)
        self.hwire(1, right, x0 + VSS_X, rail, 0.5)
        gate_left, gate_right, gate_y = gate_bar
        self.stack(gate_left + 0.2, gate_y, 1, 3)
        self.vwire(3, gate_left + 0.2, gate_y, -PDH_Y)

    def clamp_wiring(self, ends, gate, tie, left_net, right_net, polarity):
        side = sign_of(polarity)
        (x_left, y_end), (x_right, _) = ends
        targets = sorted([left_net, right_net])
        for (x_end, target) in ((x_left, targets[0]), (x_right, targets[1])):
            self.via(2, x_end, y_end)
            self.hwire(3, x_end, target, y_end)
            self.via(2, target, y_end)
        # gate up to pdhb, well tie down to vcc
        self.vwire(1, gate[0], gate[1], side * PDHB_Y, 0.26)
        self.stack(gate[0], side * PDHB_Y, 1, 3)
        self.vwire(1, tie[0], tie[1], side * VCC_Y, 0.26)
        self.stack(tie[0], side * VCC_Y, 1, 3)

    def emitter_capacitor(self, x0):
        # bottom plate on the n emitter track, top plate reached from the p track
        corner = (x0 + 2.3, -0.6)
        self.capacitor("cmim_ce", *corner)
        self.stack(x0 + X_EMITTER["n"], 0.0, 2, 5)
        top = (x0 + X_EMITTER["p"], 2.2)
        self.stack(top[0], top[1], 2, 5)
        self.via(5, *top)
        self.rect(METAL[6], top[0] - 0.82, corner[1] - 0.03, corner[0] + 1.23, top[1] + 0.82)

    def tap_capacitor(self, x0):
        corner = (x0 + 9.0, -1.75)
        self.capacitor("cmim_ct", *corner)
        self.stack(x0 + X_TAP["n"], 0.0, 2, 5)
        top = (x0 + X_TAP["p"], 3.0)
        self.stack(top[0], top[1], 2, 5)
        self.via(5, *top)
        self.rect(METAL[6], top[0] - 0.82, corner[1] + 0.49, corner[0] + 3.01, top[1] + 0.82)

    def feedback_capacitor(self, x0, polarity, x_shunt, x_tap):
        side = sign_of(polarity)
        size = 1.65
        corner_x = x0 + 5.4
        corner_y = side * 15.0 - (size if side < 0 else 0)
        self.capacitor("cmim_cf", corner_x, corner_y)
        bottom = (x_shunt[polarity], side * 15.8)
        self.stack(bottom[0], bottom[1], 2, 5)
        self.rect(METAL[5], bottom[0] - 0.31, bottom[1] - 0.31, corner_x, bottom[1] + 0.31)
        top = (x_tap[polarity], side * 16.2)
        self.stack(top[0], top[1], 2, 5)
        self.via(5, *top)
        plate = (corner_y - 0.03, corner_y + size + 0.03)
        self.rect(METAL[6], corner_x - 0.03, min(plate[0], top[1] - 0.82), top[0] + 0.82,
                  max(plate[1], top[1] + 0.82))

    # ------------------------------------------------------------------
    # Dummy series pair after stage 4
    # ------------------------------------------------------------------

    def dummy(self, x0, ib_x):
        collector = x0 + X_SHUNT["n"]
        self.series_section(x0, {"p": collector, "n": collector}, ib_x)
        self.vwire(2, collector, ROWS[3] - LINK - 0.2, RES_Y - 0.28)
        near, far = self.resistor("rppd_dummy", collector - 0.5, RES_Y, False)
        self.via(1, collector, near)
        self.via(1, collector + 0.6, far)
        self.vwire(2, collector + 0.6, far, VCC_Y)
        self.via(2, collector + 0.6, VCC_Y)
        for side in (1, -1):
            self.hwire(3, x0 - 4.0, x0 + 8.0, side * VCC_Y, 1.0)
            self.hwire(3, x0 - 4.0, x0 + 8.0, side * PDHB_Y, 0.6)
        self.vwire(2, x0 + VSS_X, -TAIL_Y + 1.2, VSS_Y, 0.6)
        self.via(2, x0 + VSS_X, VSS_Y)

    # ------------------------------------------------------------------
    # Line
    # ------------------------------------------------------------------

    def line(self):
        for k in range(4):
            names = {"tap_p": f"tap{k + 1}_p", "tap_n": f"tap{k + 1}_n", "ib": f"ib{k + 1}"}
            self.stage(k * PITCH, names)
        self.dummy(4 * PITCH, 3 * PITCH + IB_X)

        # supplies joined across the axis on the far left
        left = -6.5
        for side in (1, -1):
            self.hwire(3, left, -4.0, side * VCC_Y, 1.0)
            self.hwire(3, left, -4.0, side * PDHB_Y, 0.6)
        self.vwire(4, -5.0, -VCC_Y, VCC_Y, 0.6)
        self.vwire(4, -6.0, -PDHB_Y, PDHB_Y, 0.6)
        for side in (1, -1):
            self.via(3, -5.0, side * VCC_Y)
            self.via(3, -6.0, side * PDHB_Y)
        self.hwire(3, -1.0, 3 * PITCH + 26.0, -PDH_Y, 0.6)

        # Substrate tie beyond the far ends of the p side's tail channels, at
        # the height of the bias rows' rails on the n side, so that every part
        # of their N+Activ lies within 20 um of a tie (LU.b); each stage's vss
        # strap joins it.
        self.substrate_tie(min(left for left, _ in self.p_tail_rails),
                           max(right for _, right in self.p_tail_rails), TIE_Y)
        for k in range(4):
            self.via(1, k * PITCH + VSS_X, TIE_Y)
        self.hwire(3, VSS_X - 0.5, 4 * PITCH + VSS_X + 0.5, VSS_Y, 1.0)

        self.label(2, "in_p", X_IN["p"], CLAMP_TOP)
        self.label(2, "in_n", X_IN["n"], -CLAMP_TOP)
        self.label(3, "vcc", -5.0, VCC_Y)
        self.label(3, "pdhb", -6.0, PDHB_Y)
        self.label(3, "pdh", 0.0, -PDH_Y)
        self.label(3, "vss", VSS_X, VSS_Y)


CLAMP_TOP = CLAMP_Y + 0.5
BIAS_Y = TAIL_Y + 22.8
TIE_Y = BIAS_Y - 1.2       # far-end substrate tie, p side
PDH_Y = BIAS_Y + 7.0
VSS_Y = TAIL_Y + 22.0


def main(devices_path, out_path):
    drawing = Drawing(devices_path)
    drawing.line()
    os.makedirs(os.path.dirname(out_path), exist_ok=True)
    drawing.library.write_gds(out_path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/delay_line_devices.gds",
         sys.argv[2] if len(sys.argv) > 2 else "build/gds/delay_line.gds")
