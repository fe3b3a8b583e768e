"""Stick compiler: a stick model to klayout.db polygons, each value from the kit's rule table and layer
properties and the row template."""

import dataclasses
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from . import row as row_mod
from . import rules as rules_mod
from . import sticks as sticks_mod
from .files import keep_changed
from .rules import snap
from .sticks import Fill, Gate, Node, SticksError, Tie, neighbour_widths

MIN_W = 300  # nm: the hv models' least W (sg13_hv_nmos and sg13_hv_pmos model range, W 0.30-10 um)


class CompileError(SticksError):
    pass


@dataclasses.dataclass
class Compiled:
    cell: str
    width: int
    height: int
    shapes: dict            # layer name: db.Region
    metal: dict             # net: db.Region (Metal1)
    labels: list            # (net, x, y)
    ports: list
    report: list            # lines of the cell report


def _box(x0, y0, x1, y1):
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


class Compiler:
    def __init__(self, rules=None, template=None):
        self.r = rules or rules_mod.load()
        self.t = template or row_mod.Template(row_mod.derive(self.r))

    # widths of diffusion nodes ------------------------------------------------
    def end_width(self, contacted):
        r = self.r
        return max(r.nm("Act.c"), r.nm("Cnt.c") + r.nm("Cnt.a") + r.nm("Cnt.f")) if contacted else r.nm("Act.c")

    def shared_width(self, contacted, unequal_widths):
        r = self.r
        w = 2 * r.nm("Cnt.f") + r.nm("Cnt.a") if contacted else max(r.nm("Gat.b"), r.nm("Gat.b1"), r.nm("Act.c"))
        return max(w, r.nm("Act.c") + r.nm("Gat.d")) if unequal_widths else w

    def shares(self, left_net, right_net):
        """Whether two neighbouring devices may share one diffusion node: only on equal nets."""
        return left_net == right_net

    def side_plan(self, s, i, side):
        """How node i is drawn on side 'n' or 'p': (case, width needed)."""
        node = s.columns[i]
        nets, contacted = (node.n, node.contact_n) if side == "n" else (node.p, node.contact_p)
        wl, wr = neighbour_widths(s, i, side)
        if not wl and not wr:
            return "none", 0
        if wl and wr:
            if self.shares(nets[0], nets[1]):
                return "shared", self.shared_width(contacted, wl != wr)
            return "broken", 2 * self.end_width(contacted) + self.r.nm("Act.b")
        return ("left" if wl else "right"), self.end_width(contacted)

    # the cell ------------------------------------------------------------------
    def place(self, s):
        """(xs, plans, sites, shift): each device column's [x0, x1] (nm), each node's side plans, the cell's sites and
        the columns' shift from the left edge. Tie columns stand at the cell's ends, each drawn as a tap of its own
        sites; the devices between; a fill is a cell of its own."""
        t = self.t
        ties = {i: c for i, c in enumerate(s.columns) if isinstance(c, Tie)}
        tie_sites = sum(c.sites for c in ties.values())
        fill = next((c for c in s.columns if isinstance(c, Fill)), None)
        if fill and s.sites not in (0, fill.sites):
            raise CompileError(f"{s.at()}: sites = {s.sites}, but its fill column has {fill.sites}")
        xs, plans, x = {}, {}, t.activ_side
        for i in (i for i in range(len(s.columns)) if i not in ties and not fill):
            if isinstance(s.columns[i], Node):
                plans[i] = {side: self.side_plan(s, i, side) for side in "np"}
            xs[i] = [x, x + (max(w for _, w in plans[i].values()) if i in plans else s.columns[i].l)]
            x = xs[i][1]
        used = x + t.activ_side if xs else 0
        if not xs and not fill and s.sites > tie_sites:
            raise CompileError(f"{s.at()}: sites = {s.sites}, but a tap is as wide as its tie column ({tie_sites} sites)")
        device_sites = max(-(-used // t.site_width), s.sites - tie_sites) if xs else fill.sites if fill else 0
        origin = ties[0].sites * t.site_width if 0 in ties else 0
        self.device_span = (origin, origin + device_sites * t.site_width)
        shift = origin + snap((device_sites * t.site_width - used) // 2)
        return {i: [x0 + shift, x1 + shift] for i, (x0, x1) in xs.items()}, plans, device_sites + tie_sites, shift

    def compile(self, s):
        t = self.t
        report = [f"cell {s.cell}: compiled from {s.source}",
                  f"row template: height {t.height / 1000:g} um ({t.tracks} tracks), site {t.site_width / 1000:g} um"]
        self._check_devices(s)
        xs, plans, sites, shift = self.place(s)
        ties = {i: c for i, c in enumerate(s.columns) if isinstance(c, Tie)}
        width = sites * t.site_width
        tail = (f"; columns from x = {(t.activ_side + shift) / 1000:g} um" if xs else
                ": a fill, the rails and the NWell, pSD and ThickGateOx bands only" if not ties else "")
        report.append(f"width {width / 1000:g} um ({sites} sites){tail}")
        self.shapes, self.metal = defaultdict(db.Region), defaultdict(db.Region)
        self.s, self.xs, self.width = s, xs, width
        anchors = defaultdict(list)  # net: [(x, y0, y1, key)] metal stacks that straps may reach
        self.pads = []
        for i, tie in ties.items():
            left = 0 if i == 0 else self.device_span[1]
            self._tie(tie, left, left + tie.sites * t.site_width, report)
        self._devices(s, xs, plans, report, anchors)
        self._straps(s, anchors, report)
        self._grow_gate_pads(s, report)
        self._rails_and_wells(s)
        self._check_metal(s)
        labels = self._labels(s)
        return Compiled(s.cell, width, t.height, dict(self.shapes), dict(self.metal), labels, s.ports, report)

    def _check_devices(self, s):
        r, t = self.r, self.t
        band_n, band_p = t.nactiv_top - t.nactiv_bottom, t.pactiv_top - t.pactiv_bottom
        for c in (c for c in s.columns if isinstance(c, Gate)):
            where = s.where(c.index)
            for w, rule, kind in ((c.wn, "Gat.a3", "nmos"), (c.wp, "Gat.a4", "pmos")):
                if w and c.l < r.nm(rule):
                    raise CompileError(f"{where}: L {c.l / 1000:g} um is below {rule} ({r.um(rule):g} um) for sg13_hv_{kind}")
            for w, band, what in ((c.wn, band_n, "wn"), (c.wp, band_p, "wp")):
                if w and w < MIN_W:
                    raise CompileError(f"{where}: {what} {w / 1000:g} um is below the models' least W 0.3 um")
                if w > band:
                    raise CompileError(f"{where}: {what} {w / 1000:g} um does not fit the row template's band "
                                       f"({band / 1000:g} um; NW.c1, NW.d1, pSD.i1)")
            if not all(0 < k < t.tracks for k in (c.contact, c.contact2 or 1)):
                raise CompileError(f"{where}: gate contact on track {c.contact}, {c.contact2}: not between the rails")
            if c.net in sticks_mod.SUPPLIES and bool(c.wn) == bool(c.wp) or c.net == "VDD" and c.wp or c.net == "VSS" and c.wn:
                raise CompileError(f"{where}: a gate on {c.net} holds one device, the one it turns on "
                                   f"({'sg13_hv_nmos' if c.net == 'VDD' else 'sg13_hv_pmos'}), and reaches its rail "
                                   f"through the other band")

    def _band(self, side, w):
        t = self.t
        return (t.nactiv_bottom, t.nactiv_bottom + w) if side == "n" else (t.pactiv_top - w, t.pactiv_top)

    def _contacts(self, cx, y0, y1, where, net=None):
        """A column of contacts centred in [y0, y1] of Activ; returns the Metal1 stack's (y0, y1).
        A stack of a signal net keeps M1.b from the rails."""
        r, t = self.r, self.t
        a, b, c, end = r.nm("Cnt.a"), r.nm("Cnt.b"), r.nm("Cnt.c"), r.nm("M1.c1")
        lo, hi = y0 + c, y1 - c
        if net is not None and net != "VSS":
            lo = max(lo, t.rail_width // 2 + r.nm("M1.b") + end)
        if net is not None and net != "VDD":
            hi = min(hi, t.height - t.rail_width // 2 - r.nm("M1.b") - end)
        room = hi - lo
        count = (room + b) // (a + b)
        if count < 1:
            raise CompileError(f"{where}: Activ {(y1 - y0) / 1000:g} um tall holds no contact (Cnt.a, Cnt.c, M1.b to the rail)")
        span = count * a + (count - 1) * b
        start = lo + snap((room - span) // 2)
        for k in range(count):
            yy = start + k * (a + b)
            self.shapes["Cont"].insert(_box(cx - a // 2, yy, cx + a // 2, yy + a))
        return start - end, start + span + end

    def _devices(self, s, xs, plans, report, anchors):
        r, t = self.r, self.t
        gd = r.nm("Gat.d")
        for i, c in ((i, c) for i, c in enumerate(s.columns) if isinstance(c, Gate)):
            x0, x1 = xs[i]
            ys = []
            for side, w, name in (("n", c.wn, c.name_n), ("p", c.wp, c.name_p)):
                if not w:
                    continue
                y0, y1 = self._band(side, w)
                ys += [y0, y1]
                ext = []  # the Activ's reach into each neighbouring node
                for j in (i - 1, i + 1):
                    if plans[j][side][0] == "shared":  # the whole node, less Gat.d where the device beyond is narrower
                        ext.append(xs[j][1] - xs[j][0] - (gd if getattr(s.columns[2 * j - i], "w" + side) < w else 0))
                    else:
                        ext.append(self.end_width(getattr(s.columns[j], "contact_" + side)))
                self.shapes["Activ"].insert(_box(x0 - ext[0], y0, x1 + ext[1], y1))
                report.append(f"column {i}: {name} sg13_hv_{'nmos' if side == 'n' else 'pmos'} "
                              f"w={w / 1000:g}u l={c.l / 1000:g}u gate {c.net}, x {x0 / 1000:g}..{x1 / 1000:g} um")
            # GatPoly: one line through both bands, past each Activ by Gat.c, and over each contact; a jumper's (no
            # device) only from contact to contact, as narrow as its contacts need.
            cys, cx, a = [k * t.track for k in (c.contact, c.contact2) if k], snap((x0 + x1) // 2), r.nm("Cnt.a") // 2
            half, pad = a + r.nm("Cnt.d"), a + r.nm("M1.c1")
            ys = [y + d for y in ys for d in (-r.nm("Gat.c"), r.nm("Gat.c"))] + [y + d for y in cys for d in (-half, half)]
            poly = _box(x0 if c.wn or c.wp else cx - half, min(ys), x1 if c.wn or c.wp else cx + half, max(ys))
            self.shapes["GatPoly"].insert(poly)
            for cy in cys:
                self.shapes["Cont"].insert(_box(cx - a, cy - a, cx + a, cy + a))
                self.metal[c.net].insert(_box(cx - pad, cy - pad, cx + pad, cy + pad))
                anchors[c.net].append((cx, cy - pad, cy + pad, ("gate", i)))
                self.pads.append((c, cx, cy, pad, poly))
            if c.net in sticks_mod.SUPPLIES:  # a least-width riser from the pad to its rail, through the empty band
                self.metal[c.net].insert(_box(cx - r.nm("M1.a") // 2, cys[0], cx + r.nm("M1.a") // 2, t.height * (c.net == "VDD")))
        self._check_gates(s)
        for i, c in ((i, c) for i, c in enumerate(s.columns) if isinstance(c, Node)):
            nx0, nx1 = xs[i]
            stacks = {}
            for side in "np":
                case, _ = plans[i][side]
                if case == "none":
                    continue
                nets = c.n if side == "n" else c.p
                contacted = c.contact_n if side == "n" else c.contact_p
                wl, wr = neighbour_widths(s, i, side)
                a2, f = self.r.nm("Cnt.a") // 2, self.r.nm("Cnt.f")
                left, right = (nets[0], nx0 + f + a2, wl), (nets[1], nx1 - f - a2, wr)
                parts = {"shared": [(nets[0], snap((nx0 + nx1) // 2), min(wl, wr))], "broken": [left, right],
                         "left": [left], "right": [right]}[case]  # (net, contact x, Activ width under the contacts)
                if case == "broken":
                    report.append(f"column {i}: {side.upper()} diffusion broken between {nets[0]} and {nets[1]} "
                                  f"(unequal nets; Act.b {self.r.um('Act.b'):g} um apart) at x {nx0 / 1000:g}..{nx1 / 1000:g} um")
                elif case == "shared":
                    report.append(f"column {i}: {side.upper()} diffusion shared on {nets[0]}")
                if not contacted:
                    continue
                for net, cx, w in parts:
                    if net in sticks_mod.SUPPLIES and (net == "VSS") != (side == "n"):
                        raise CompileError(f"{s.where(i)}: {net} on the {side.upper()} diffusion: no rail on that side")
                    m0, m1 = self._contacts(cx, *self._band(side, w), s.where(i), net)
                    m0, m1 = (0 if net == "VSS" else m0), (t.height if net == "VDD" else m1)  # a source reaches its rail
                    self.metal[net].insert(_box(cx - a2, m0, cx + a2, m1))
                    stacks.setdefault(side, []).append((net, cx, m0, m1))
                    anchors[net].append((cx, m0, m1, ("node", i, side)))
            # Join an N and a P stack of one net that stand one above the other.
            for net_n, cxn, n0, n1 in stacks.get("n", []):
                for net_p, cxp, p0, p1 in stacks.get("p", []):
                    if net_n == net_p and cxn == cxp:
                        a2 = self.r.nm("Cnt.a") // 2
                        self.metal[net_n].insert(_box(cxn - a2, n1, cxn + a2, p0))
                        anchors[net_n].append((cxn, n0, p1, ("node", i, "np")))

    def _check_gates(self, s):
        """Each gate's poly contact keeps Cnt.e from all Activ, and its poly Gat.d from Activ that it does not cross."""
        activ = self.shapes["Activ"].merged()
        for c, cx, cy, pad, poly in self.pads:
            a, poly = self.r.nm("Cnt.a") // 2, db.Region(poly)
            for what, shape, other, rule in (("contact", db.Region(_box(cx - a, cy - a, cx + a, cy + a)), activ, "Cnt.e"),
                                             ("poly", poly, activ.not_overlapping(poly), "Gat.d")):
                if not (shape & other).is_empty() or not shape.separation_check(other, self.r.nm(rule)).is_empty():
                    raise CompileError(f"{s.where(c.index)}: the gate {what} of {c.net} on track {cy // self.t.track} comes closer "
                                       f"than {rule} {self.r.um(rule):g} um to Activ")

    def _tie(self, tie, side0, side1, report):
        """A tie column from x = side0 to side1: ptap1 in the NMOS band, ntap1 in the PMOS band, as the tap is."""
        r, t = self.r, self.t
        a, b = r.nm("Cnt.a"), r.nm("Cnt.b")
        for net, inset, band, implant in (("VSS", t.ptap_activ_side, (t.nactiv_bottom, t.nactiv_top), True),
                                          ("VDD", t.ntap_activ_side, (t.pactiv_bottom, t.pactiv_top), False)):
            x0, x1 = side0 + inset, side1 - inset
            self.shapes["Activ"].insert(_box(x0, band[0], x1, band[1]))
            if implant:
                e = r.nm("pSD.c1")
                self.shapes["pSD"].insert(_box(side0 + t.ptap_psd_side, band[0] - e, side1 - t.ptap_psd_side, band[1] + e))
            else:  # the strip above the ntap1 that joins the neighbours' pSD bands along the top edge
                self.shapes["pSD"].insert(_box(side0, t.tie_psd_strip_bottom, side1, t.height))
            cols = (x1 - x0 - 2 * r.nm("Cnt.c") + b) // (a + b)
            if cols < 1:
                raise CompileError(f"{self.s.where(tie.index)}: the tie is {(x1 - x0) / 1000:g} um wide and holds no contact "
                                   f"(Cnt.a, Cnt.c, pSD.c1); give it more sites")
            span = cols * a + (cols - 1) * b
            first = snap((x0 + x1 - span) // 2) + a // 2
            for k in range(cols):
                lo, hi = self._contacts(first + k * (a + b), band[0], band[1], self.s.where(tie.index), net)
            left, right = first - a // 2, first + (cols - 1) * (a + b) + a // 2
            m0, m1 = (0, hi) if net == "VSS" else (lo, t.height)
            self.metal[net].insert(_box(left, m0, right, m1))
            report.append(f"column {tie.index}: {'ptap1 (P+Activ in pSD) to VSS' if implant else 'ntap1 (N+Activ in NWell) to VDD'}, "
                          f"{(x1 - x0) / 1000:g} x {(band[1] - band[0]) / 1000:g} um, {cols} contact column(s)")

    def _straps(self, s, anchors, report):
        r, t = self.r, self.t
        half = r.nm("M1.a") // 2
        laid = defaultdict(list)  # track: [(x0, x1, net, line)]
        wanted = [(st.net, st.track, st.columns, st.sites, st.line, "strap") for st in s.straps]
        wanted += [(pin.net, pin.track, None, [pin.site], pin.line, "pin") for pin in s.pins]
        for net, track, columns, sites, line, what in wanted:
            y = track * t.track
            where = f"{s.at(line)}, {what}"
            if net in sticks_mod.SUPPLIES:
                raise CompileError(f"{where}: {net} is a rail; the rails are its pins")
            if not (1 <= track < t.tracks):
                raise CompileError(f"{where}: track {track} is not inside the cell")
            if outside := [site for site in sites if not 1 <= site < self.width // t.site_width]:
                raise CompileError(f"{where}: site {outside[0]} is on or past the cell's side")
            stacks = anchors.get(net, [])
            if columns is None:  # a pin reaches the nearest stack of its net, or a pin of its net laid before it
                if not stacks:
                    raise CompileError(f"{where}: net {net} has no metal in the cell to pin")
                px = sites[0] * t.site_width
                chosen = [min(stacks, key=lambda one: (abs(one[0] - px) + max(0, one[1] - y, y - one[2]), one[0]))]
            else:
                chosen = []
                for index in columns:
                    found = [one for one in stacks if one[3][1] == index]
                    if not found:
                        raise CompileError(f"{where}: column {index} has no contacted {net} to strap")
                    chosen.append(min(found, key=lambda one: max(0, one[1] - y, y - one[2])))
            points = [one[0] for one in chosen] + [site * t.site_width for site in sites]
            x0, x1 = min(points) - half, max(points) + half
            width, reach = 2 * half, r.nm("V1.a") // 2 + r.nm("V1.c1")
            if what == "pin":  # a Via1 lands on the pin at its track crossing (V1.a, V1.c, V1.c1)
                width = max(width, r.nm("V1.a") + 2 * r.nm("V1.c"))
                x0, x1 = min(x0, points[-1] - reach), max(x1, points[-1] + reach)
            for lx0, lx1, other, other_line in laid[track]:
                if other != net and x0 < lx1 + r.nm("M1.b") and lx0 < x1 + r.nm("M1.b"):
                    raise CompileError(f"{where}: nets {other} (line {other_line}) and {net} on one strap track {track} "
                                       f"(M1.b {r.um('M1.b'):g} um)")
            laid[track].append((x0, x1, net, line))
            self.metal[net].insert(_box(x0, y - width // 2, x1, y + width // 2))
            if what == "pin":  # a second pin of the net may join this one (a second Via1 site)
                anchors[net].append((points[-1], y - width // 2, y + width // 2, ("pin", None)))
            for cx, m0, m1, key in chosen:
                if y - half < m0 or y + half > m1:  # reach the stack to the track; from a pin, as wide as its Via1 landing
                    w = reach if key[0] == "pin" else half
                    self.metal[net].insert(_box(cx - w, min(m0, y - half), cx + w, max(m1, y + half)))
            report.append(f"{what} {net} on track {track} (y {y / 1000:g} um), x {x0 / 1000:g}..{x1 / 1000:g} um")

    def _grow_gate_pads(self, s, report):
        """A gate's Metal1 piece below M1.d grows a least-width bar along its own gate, into the band on the
        contact's side (down from a contact below the middle between the bands, up from one above): node stacks keep
        M1.b from it."""
        r, t = self.r, self.t
        need, bar = round(r.um("M1.d") * 1e6), r.nm("M1.a")
        for c, cx, cy, pad, _ in self.pads:
            piece = next(p for p in self.metal[c.net].merged().each() if p.inside(db.Point(cx, cy)))
            short = need - piece.area()
            if short <= 0:
                continue
            grow = rules_mod.snap_up(-(-short // bar))  # ceil(short / bar), on the 5 nm grid
            y0, y1 = (cy - pad - grow, cy) if cy < (t.nactiv_top + t.pactiv_bottom) // 2 else (cy, cy + pad + grow)
            self.metal[c.net].insert(_box(cx - bar // 2, y0, cx + bar // 2, y1))
            report.append(f"column {c.index}: gate {c.net}'s Metal1 grown {grow / 1000:g} um along the gate (M1.d)")

    def _rails_and_wells(self, s):
        t, w, h = self.t, self.width, self.t.height
        rail = t.rail_width // 2
        self.metal["VSS"].insert(_box(0, -rail, w, rail))
        self.metal["VDD"].insert(_box(0, h - rail, w, h + rail))
        self.shapes["NWell"].insert(_box(-t.nwell_side, t.nwell_bottom, w + t.nwell_side, h + t.nwell_top))
        g = t.tgo_past_edge
        self.shapes["ThickGateOx"].insert(_box(-g, -g, w + g, h + g))
        if any(isinstance(c, Fill) or isinstance(c, Gate) and c.wp for c in s.columns):  # pSD over devices or a fill, not ties
            x0, x1 = self.device_span
            self.shapes["pSD"].insert(_box(x0 - t.psd_side, t.psd_bottom, x1 + t.psd_side, t.psd_top))
        self.shapes["prBoundary"].insert(_box(0, 0, w, h))

    def _check_metal(self, s):
        r = self.r
        space, area = r.nm("M1.b"), round(r.um("M1.d") * 1e6)  # M1.d is an area in um2; nm2 here
        nets = sorted(self.metal)
        for net in nets:
            if net not in ("VDD", "VSS") and not s.known(net):
                raise CompileError(f"{s.at()}: unknown net {net!r}")
            merged = self.metal[net] = self.metal[net].merged()
            if not (notch := merged.space_check(space)).is_empty():  # within one net: a notch (M1.b)
                where = notch.bbox().center()
                raise CompileError(f"{s.at()}: Metal1 of {net} has a notch below M1.b {r.um('M1.b'):g} um "
                                   f"at ({where.x / 1000:g}, {where.y / 1000:g}) um")
            for poly in merged.each():
                if poly.area() < area:
                    raise CompileError(f"{s.at()}: a Metal1 piece of {net} at {poly.bbox().center()} has "
                                       f"{poly.area() / 1e6:g} um2, below M1.d {r.um('M1.d'):g} um2")
            if net not in sticks_mod.SUPPLIES:
                box = merged.bbox()
                if box.left < space // 2 or box.right > self.width - space // 2:
                    raise CompileError(f"{s.at()}: Metal1 of {net} comes within M1.b/2 of the cell's side")
        for i, a in enumerate(nets):
            for b in nets[i + 1:]:
                touching, close = self.metal[a] & self.metal[b], self.metal[a].separation_check(self.metal[b], space)
                if not touching.is_empty() or not close.is_empty():
                    where = (touching.bbox() if not touching.is_empty() else close.bbox()).center()
                    what = "short" if not touching.is_empty() else f"closer than M1.b {r.um('M1.b'):g} um"
                    raise CompileError(f"{s.at()}: Metal1 of nets {a} and {b} {what} at ({where.x / 1000:g}, {where.y / 1000:g}) um")

    def _labels(self, s):
        t = self.t
        labels = [(pin.net, pin.site * t.site_width, pin.track * t.track) for pin in s.pins]
        labels += [("VDD", self.width // 2, t.height), ("VSS", self.width // 2, 0)]
        if missing := [p for p in s.ports if p not in {name for name, _, _ in labels}]:
            raise CompileError(f"{s.at()}: port {missing[0]} has no [[pin]]")
        for net in s.labels:  # an inner net's label: at the centre of a trapezoid of its Metal1, which lies inside it
            pieces = list(self.metal[net].decompose_trapezoids_to_region().each()) if net in self.metal else []
            if not pieces:
                raise CompileError(f"{s.at()}: the labelled net {net} has no Metal1")
            labels.append((net, pieces[0].bbox().center().x, pieces[0].bbox().center().y))
        return labels


def write_gds(compiled, path, layers):
    """Write one cell, its pins on Metal1.pin with labels on Metal1.text; the file is left alone where it holds the
    same bytes."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(compiled.cell)
    for name, region in compiled.shapes.items():
        top.shapes(layout.layer(*layers.gds(name))).insert(region.merged())
    top.shapes(layout.layer(*layers.gds("Metal1"))).insert(sum(compiled.metal.values(), db.Region()).merged())
    pins = layout.layer(*layers.gds("Metal1.pin"))
    for net in compiled.ports:
        if net in compiled.metal:
            top.shapes(pins).insert(compiled.metal[net])
    text = layout.layer(*layers.gds("Metal1.text"))
    for net, x, y in compiled.labels:
        top.shapes(text).insert(db.Text(net, db.Trans(x, y)))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.stem + ".partial.gds")  # KLayout writes the file itself: renamed when whole
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(partial), options)
    keep_changed(partial, path)


def report_text(compiled):
    return "# generated by ebbdelay.compile; do not edit\n" + "\n".join(compiled.report) + "\n"
