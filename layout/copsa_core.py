#!/usr/bin/env python3
from pathlib import Path

import klayout.db as db

# device sizes: model, total W (um), L (um), fingers (the counts are fixed by the patterns in build)
SIZES = {
    "pre_bitline": ("pfet_01v8", 4.0, 0.15, 2),
    "pre_equaliser": ("pfet_01v8", 2.0, 0.15, 1),
    "amp_input": ("nfet_g5v0d10v5", 40.0, 1.0, 8),
    "amp_diode": ("pfet_01v8_lvt", 11.2, 0.7, 4),
    "amp_cross": ("pfet_01v8_lvt", 8.4, 0.7, 3),
    "amp_tail": ("nfet_01v8", 15.0, 1.0, 4),
    "amp_switch": ("nfet_01v8", 8.0, 0.15, 8),
    "amp_cancel": ("nfet_01v8", 4.0, 1.0, 2),
    "amp_equaliser": ("nfet_03v3_nvt", 2.0, 0.5, 1),
    "latch_tail": ("nfet_01v8", 4.0, 0.15, 2),
    "latch_input": ("nfet_01v8_lvt", 14.0, 0.35, 4),
    "latch_nmos": ("nfet_01v8", 11.2, 0.35, 4),
    "latch_pmos": ("pfet_01v8", 5.6, 0.35, 2),
    "latch_reset": ("pfet_01v8", 0.5, 0.15, 1),
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "hvi": (75, 20), "lvtn": (125, 44), "lvid": (81, 60),
    "met2_label": (69, 5), "met3_label": (70, 5),
}

# rules and pitches in nm
STRIP = 360           # source or drain strip between two gates
CUT = 170             # licon and mcon
ENDCAP = 130
GATE_CONTACT = 300    # diffusion edge to gate licon
TRACK = 440           # met2 bus pitch
BUS = 300             # met2 bus width
STRAP = 260           # met1 under a via
ROW_GAP = 400
RING = 290
RING_MARGIN = 400
SUPPLY = 600          # met2 supply straps outside the rings

# strips of these nets get met1 only from their nearest licon to their bus via and li carries the rest
# of the strip, since a full-length strap couples the preamplifier outputs to the tail and to each other
# and adds about 1 fF to each latch output
SHORT = {"outp", "outn", "amp_tail", "op_n", "on_n", "xp", "xn", "latch_tail"}

# met3 trunks, mirrored about x = 0 (left net, right net); sae_g, the preamplifier tail and the
# tail's source share the axis, one above the other. nbias and tail_en run on both sides in the tail's
# block, below the outputs' trunks.
TRUNKS = {0: ("sae_g", "amp_tail"), 1400: ("outp", "outn"), 2600: ("xp", "xn"),
          3600: ("op_n", "on_n"), 4800: ("bl", "blb")}
TAIL_TRUNKS = {0: ("foot", "foot"), 1400: ("nbias", "nbias"), 2600: ("tail_en", "tail_en")}


def snap(value):
    return int(round(value / 5.0)) * 5


def size(name):
    """finger width, length and model of a SIZES entry, in nm"""
    model, width, length, count = SIZES[name]
    return snap(width * 1000 / count), snap(length * 1000), model


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("copsa_core")
        self.buses = {}
        self.content = db.Box()
        self.cursor = 0
        self.blocks = []

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.shapes(layer).insert(box)
        if layer in ("diff", "poly", "li", "met1"):
            self.content += box
        return box

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*LAYERS[layer]))

    def label(self, layer, text, x, y):
        self.shapes(layer + "_label").insert(db.Text(text, x, y))

    @staticmethod
    def array(low, high, cut, space):
        """lower edges of as many cuts as fit between low and high, centred"""
        count = max(1, (high - low - cut) // (cut + space) + 1)
        start = snap((low + high - count * cut - (count - 1) * space) / 2)
        return [start + i * (cut + space) for i in range(count)]

    def via(self, net, x, y):
        self.box("via", x - 75, y - 75, x + 75, y + 75)
        span = self.buses.setdefault((net, y), [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    # transistor rows
    def row(self, name, islands, gate_side, sd_tracks, gate_tracks, outside=False):
        """islands of fingers at one height, as (centre, strip nets, gate nets).

        sd_tracks and gate_tracks list the met2 buses, each a tuple of nets that share it (empty for a
        free track). Source and drain buses lie over the diffusion starting at its ungated edge, or
        beyond that edge when outside is set; gate buses start at the contacts and run outwards. A gate
        with no bus is tied in met1 to a neighbouring strip of its own net (dummies).
        """
        width, length, _ = size(name)
        pitch = STRIP + length
        above = max(GATE_CONTACT + CUT + 80, GATE_CONTACT + 85 + (len(gate_tracks) - 1) * TRACK + 200)
        below = ENDCAP if not outside else 400 + (len(sd_tracks) - 1) * TRACK + 160
        if gate_side < 0:
            above, below = below, above
        top = self.cursor - above
        bottom = top - width
        self.cursor = bottom - below - ROW_GAP

        if outside:
            edge = bottom if gate_side > 0 else top
            sd_y = [edge - gate_side * (400 + i * TRACK) for i in range(len(sd_tracks))]
        else:
            sd_y = [bottom + snap(width * (i + 0.5) / len(sd_tracks)) for i in range(len(sd_tracks))]
            if gate_side < 0:
                sd_y.reverse()
        gate_edge = top if gate_side > 0 else bottom
        licon = gate_edge + gate_side * (GATE_CONTACT + CUT // 2)
        gate_y = [licon + gate_side * i * TRACK for i in range(len(gate_tracks))]
        sd_at = {net: y for nets, y in zip(sd_tracks, sd_y) for net in nets}
        gate_at = {net: y for nets, y in zip(gate_tracks, gate_y) for net in nets}

        diffs = db.Box()
        for centre, strips, gates in islands:
            left = centre - (len(strips) * STRIP + len(gates) * length) // 2
            diffs += self.box("diff", left, bottom, left + len(strips) * STRIP + len(gates) * length, top)
            xs = [left + i * pitch + STRIP // 2 for i in range(len(strips))]
            for x, net in zip(xs, strips):
                self.strip(x, bottom, top, sd_at.get(net), net)
            contacts = []
            for index, net in enumerate(gates):
                x = left + STRIP + index * pitch + length // 2
                far = licon + gate_side * (CUT // 2 + 80)
                near = bottom - ENDCAP if gate_side > 0 else top + ENDCAP
                self.box("poly", x - length // 2, near, x + length // 2, far)
                if length < CUT + 100:
                    self.box("poly", x - 135, licon - 165, x + 135, licon + 165)
                self.box("licon", x - 85, licon - 85, x + 85, licon + 85)
                self.box("li", x - 85, licon - 165, x + 85, licon + 165)
                self.box("mcon", x - 85, licon - 85, x + 85, licon + 85)
                y1, y2 = licon - 200, licon + 200
                if net in gate_at:
                    y1, y2 = min(y1, gate_at[net] - 160), max(y2, gate_at[net] + 160)
                    self.via(net, x, gate_at[net])
                else:
                    tie = max((xs[i] for i in (index, index + 1) if strips[i] == net), key=abs)
                    y1 = gate_edge - gate_side * 200
                    self.box("met1", tie - STRAP // 2, y1, tie + STRAP // 2, licon)
                    self.box("met1", min(x, tie) - STRAP // 2, licon - 200, max(x, tie) + STRAP // 2, licon + 200)
                self.box("met1", x - STRAP // 2, y1, x + STRAP // 2, y2)
                contacts.append(x)
            self.box("npc", contacts[0] - 185, licon - 185, contacts[-1] + 185, licon + 185)
        return diffs

    def strip(self, x, bottom, top, track, net):
        licons = self.array(bottom + 60, top - 60, CUT, CUT)
        for y in licons:
            self.box("licon", x - 85, y, x + 85, y + CUT)
        if net in SHORT and track is not None:
            contact = min(max(track, licons[0] + CUT // 2), licons[-1] + CUT // 2)
            self.box("li", x - 85, licons[0] - 80, x + 85, licons[-1] + CUT + 80)
            self.box("mcon", x - 85, contact - 85, x + 85, contact + 85)
            self.box("met1", x - STRAP // 2, min(contact, track) - 160, x + STRAP // 2, max(contact, track) + 160)
            self.via(net, x, track)
            return
        mcons = self.array(bottom + 60, top - 60, CUT, 190)
        for y in mcons:
            self.box("mcon", x - 85, y, x + 85, y + CUT)
        self.box("li", x - 85, min(licons[0] - 80, mcons[0]), x + 85, max(licons[-1], mcons[-1]) + CUT + 80)
        y1, y2 = bottom, top
        if track is not None:
            y1, y2 = min(y1, track - 160), max(y2, track + 160)
            self.via(net, x, track)
        self.box("met1", x - STRAP // 2, y1, x + STRAP // 2, y2)

    # blocks and their guard rings
    def block(self, net, kind, extra=()):
        self.cursor -= RING + RING_MARGIN
        self.content = db.Box()
        self.blocks.append({"net": net, "kind": kind, "extra": extra, "top": self.cursor + RING_MARGIN})

    def end_block(self, gap):
        block = self.blocks[-1]
        block["bottom"] = self.content.bottom - RING_MARGIN
        block["half"] = max(-self.content.left, self.content.right)
        self.cursor = block["bottom"] - RING - gap

    def rings(self):
        half = max(block["half"] for block in self.blocks) + RING_MARGIN
        for block in self.blocks:
            inner = db.Box(-half, block["bottom"], half, block["top"])
            outer = inner.enlarged(RING, RING)
            ring = db.Region(outer) - db.Region(inner)
            for layer in ("tap", "li", "met1"):
                self.shapes(layer).insert(ring)
            for y in (inner.bottom - RING // 2, inner.top + RING // 2):
                for x in self.array(outer.left + 120, outer.right - 120, CUT, CUT):
                    self.box("licon", x, y - 85, x + CUT, y + 85)
                for x in self.array(outer.left + 60, outer.right - 60, CUT, 190):
                    self.box("mcon", x, y - 85, x + CUT, y + 85)
            for x in (inner.left - RING // 2, inner.right + RING // 2):
                for y in self.array(inner.bottom + 170, inner.top - 170, CUT, CUT):
                    self.box("licon", x - 85, y, x + 85, y + CUT)
                for y in self.array(inner.bottom + 190, inner.top - 190, CUT, 190):
                    self.box("mcon", x - 85, y, x + 85, y + CUT)

            tap, device = ("nsdm", "psdm") if block["kind"] == "n" else ("psdm", "nsdm")
            self.shapes(tap).insert(db.Region(outer.enlarged(125, 125)) - db.Region(inner.enlarged(-125, -125)))
            self.shapes(device).insert(inner.enlarged(-125, -125))
            if block["kind"] == "n":
                self.shapes("nwell").insert(outer.enlarged(180, 180))
            for layer in block["extra"]:
                self.shapes(layer).insert(outer.enlarged(200, 200))
            block["inner"], block["outer"] = inner, outer

        # supply buses end on the ring sides
        for block in self.blocks:
            inner = block["inner"]
            for (net, y), span in self.buses.items():
                if net == block["net"] and inner.bottom < y < inner.top:
                    for x in (inner.left - RING // 2, inner.right + RING // 2):
                        span[0], span[1] = min(span[0], x), max(span[1], x)
                        self.box("via", x - 75, y - 75, x + 75, y + 75)

        # supply straps outside the rings, vdd inside vss
        edge = half + RING
        straps = {"vdd": edge + 400 + SUPPLY // 2, "vss": edge + 400 + SUPPLY + 400 + SUPPLY // 2}
        top = max(block["outer"].top for block in self.blocks)
        bottom = min(block["outer"].bottom for block in self.blocks)
        for net, x in straps.items():
            for side in (-1, 1):
                self.box("met2", side * x - SUPPLY // 2, bottom, side * x + SUPPLY // 2, top)
            self.label("met2", net, -x, (top + bottom) // 2)
        for block in self.blocks:
            x = straps[block["net"]]
            middle = snap(block["outer"].center().y)
            for side in (-1, 1):
                self.box("met1", side * (edge - RING), middle - 400, side * (x + SUPPLY // 2), middle + 400)
                for y in self.array(middle - 400 + 55, middle + 400 - 55, 150, 170):
                    for dx in (-160, 160):
                        self.box("via", side * x + dx - 75, y, side * x + dx + 75, y + 150)

    def trunk(self, net, x):
        """a met3 line at x through every met2 bus of net"""
        rows = sorted(y for name, y in self.buses if name == net)
        for y in rows:
            span = self.buses[(net, y)]
            span[0], span[1] = min(span[0], x - 40), max(span[1], x + 40)
            self.box("via2", x - 100, y - 100, x + 100, y + 100)
        self.box("met3", x - 200, rows[0] - 200, x + 200, rows[-1] + 200)
        return rows[0]

    def finish(self):
        for (net, y), (x1, x2) in self.buses.items():
            self.box("met2", x1 - 160, y - BUS // 2, x2 + 160, y + BUS // 2)


def build():
    core = Core()

    # precharge and latch pmos
    core.block("vdd", "n")
    core.row("pre_bitline", [(0, ["bl", "vdd", "bl", "blb", "vdd", "blb"], ["pre_n"] * 5)],
             1, [("bl", "blb"), ("vdd",)], [("pre_n",)])
    core.row("latch_reset", [(-1200, ["xp", "vdd", "op_n"], ["sae_g"] * 2),
                             (1200, ["on_n", "vdd", "xn"], ["sae_g"] * 2)],
             1, [("op_n", "on_n"), ("vdd",), ("xp", "xn")], [("sae_g",)], outside=True)
    core.row("latch_pmos", [(-1100, ["op_n", "vdd", "op_n"], ["on_n"] * 2), (1100, ["on_n", "vdd", "on_n"], ["op_n"] * 2)],
             1, [("op_n", "on_n"), ("vdd",)], [("op_n",), ("on_n",)])
    core.end_block(400)

    # latch nmos, with the input row last and its gates facing the loads to keep the output trunks short;
    # the input row's buses lie beyond its far edge, clear of the outp and outn gate contacts
    core.block("vss", "p")
    # four rows of one finger a side, the order of the cross-coupled gate buses swapped in the middle
    # two: each gate bus crosses the other side's fingers, and one order alone coupled xp to op_n 0.17 fF
    # more than xn to on_n, a systematic offset of 2.4 mV at ff, 125 C; two rows left 0.8 mV from
    # their unequal neighbours
    near, far = [("op_n",), ("on_n",)], [("on_n",), ("op_n",)]
    for gates in (near, far, far, near):
        core.row("latch_nmos", [(-1000, ["xp", "op_n"], ["on_n"]), (1000, ["on_n", "xn"], ["op_n"])],
                 1, [("op_n", "on_n"), ("xp", "xn")], gates)
    tail = core.row("latch_tail", [(0, ["vss", "latch_tail", "vss"], ["sae_g"] * 2)],
                    1, [("vss",)], [("sae_g",)])
    # the pair mirrored about the axis rather than interleaved: interleaving puts xp and xn, and outp
    # and outn, on buses at different distances, and the unequal coupling of each input to its own
    # drain gave a systematic offset of -2.2 mV at ff, 125 C
    inputs = core.row("latch_input", [(0, ["latch_tail", "xp", "latch_tail", "xp", "latch_tail", "xn", "latch_tail", "xn",
                                           "latch_tail"], ["outp"] * 4 + ["outn"] * 4)],
                      -1, [("xp", "xn"), ("latch_tail",)], [("outp", "outn")], outside=True)
    if size("latch_input")[2].endswith("lvt"):
        core.shapes("lvtn").insert(inputs.enlarged(250, 250))
    bus = next(y for name, y in core.buses if name == "latch_tail")
    core.box("met1", -STRAP // 2, bus - 160, STRAP // 2, tail.bottom)
    core.end_block(400)

    # preamplifier loads, diodes A and B and cross pair a and b (drains outn for A and a)
    # both pairs are common centroid over the two rows; of such patterns this one gives outp and outn
    # equal bus lengths, which keeps their wiring capacitance within 1% of each other. The two gate
    # buses are a free track apart to cut their coupling.
    core.block("vdd", "n")
    assert size("amp_diode")[:2] == size("amp_cross")[:2]
    drain = {"A": "outn", "a": "outn", "B": "outp", "b": "outp"}
    gate = {"A": "outn", "a": "outp", "B": "outp", "b": "outn", ".": "vdd"}
    upper, lower = "aABbBbAa", "BAA.Bba"
    diodes = core.row("amp_diode", [(0, ["vdd", "vdd", "outn", "vdd", "outp", "vdd", "outp", "vdd", "outn", "vdd", "vdd"],
                                     ["vdd"] + [gate[unit] for unit in upper] + ["vdd"])],
                      1, [("vdd",), ("outp",), ("outn",)], [("outp",), (), ("outn",)])
    island = 2 * STRIP + size("amp_cross")[1]
    end = (8 * STRIP + 7 * size("amp_cross")[1]) // 2 + 400 + island // 2
    cross = core.row("amp_cross", [(-end, ["vdd", "vdd"], ["vdd"]),
                                   (0, [drain[lower[0]], "vdd", drain[lower[1]], "vdd", "vdd", drain[lower[4]], "vdd",
                                        drain[lower[6]]], [gate[unit] for unit in lower]),
                                   (end, ["vdd", "vdd"], ["vdd"])],
                     -1, [("outn",), ("outp",), ("vdd",)], [("outp",), (), ("outn",)])
    core.shapes("lvtn").insert((diodes + cross).enlarged(250, 250))
    core.end_block(1200)

    # preamplifier input pair, ABBA over BAAB in units of two fingers around a drain
    core.block("vss", "p", ["hvi"])
    equaliser = core.row("amp_equaliser", [(0, ["outp", "outn"], ["eq"])], 1, [("outp", "outn")], [("eq",)])
    core.shapes("lvtn").insert(equaliser.enlarged(250, 250))
    core.shapes("lvid").insert(equaliser.enlarged(100, 100))
    length = size("amp_input")[1]
    units = {"A": (["amp_tail", "outn"], ["bl", "bl"]), "B": (["amp_tail", "outp"], ["blb", "blb"])}
    dummy = (9 * STRIP + 8 * length) // 2 + 400 + STRIP + length // 2
    for order, side in (("ABBA", 1), ("BAAB", -1)):
        strips = [net for unit in order for net in units[unit][0]] + ["amp_tail"]
        gates = [net for unit in order for net in units[unit][1]]
        core.row("amp_input", [(-dummy, ["vss", "vss"], ["vss"]), (0, strips, gates), (dummy, ["vss", "vss"], ["vss"])],
                 side, [("vss",), ("outp",), ("outn",), ("amp_tail",)], [("blb",), ("bl",)])
    core.end_block(800)

    # preamplifier tail, its switch in the source and the cancelling device on nbias
    core.block("vss", "p")
    core.row("amp_tail", [(0, ["foot", "amp_tail", "foot", "amp_tail", "foot"], ["nbias"] * 4)],
             -1, [("amp_tail",), ("foot",)], [("nbias",)])
    core.row("amp_switch", [(0, ["vss", "foot"] * 4 + ["vss"], ["tail_en"] * 8)],
             -1, [("foot",), ("vss",)], [("tail_en",)])
    side = 2 * STRIP + size("amp_cancel")[1]
    core.row("amp_cancel", [(-side, ["tail_en", "tail_en"], ["nbias"]), (side, ["tail_en", "tail_en"], ["nbias"])],
             -1, [("tail_en",)], [("nbias",)])
    core.end_block(0)

    core.rings()
    for x, (left, right) in TRUNKS.items():
        for side, net in ((-1, left), (1, right)):
            y = core.trunk(net, x * side)
            if net != "amp_tail":
                core.label("met3", net, x * side, y)
    for x, (left, right) in TAIL_TRUNKS.items():
        for side, net in ((-1, left), (1, right))[:1 if x == 0 else 2]:
            core.trunk(net, x * side)
    for net in ("pre_n", "eq", "nbias", "tail_en"):
        y = next(y for name, y in core.buses if name == net)
        core.label("met2", net, 0, y)
    core.finish()
    return core


if __name__ == "__main__":
    core = build()
    path = Path("build/gds/copsa_core.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    core.layout.write(str(path))
    box = core.cell.dbbox()
    print(f"{path}: {box.width():.2f} x {box.height():.2f} um")
