"""Row template of ebbdelay: the site, rails, wells, implants and the bands where devices sit.

Every number is derived from the kit's rule table (ebbdelay.rules) and the kit's technology LEF at run
time. Each entry of the template names the rule that binds it; check() refuses a template in which any
entry falls short of its bound, so a template edited by hand cannot drift below a rule.
Units: nm, cell origin at the lower left, VSS rail on the bottom edge, VDD rail on the top edge.
"""

import dataclasses

from . import rules as rules_mod
from . import techlef

COUNTS = {"tracks", "gate_track_low", "gate_track_high", "tap_pitch_sites"}
WN_MAX, WP_MAX = 1000, 2000  # the widest devices the template must hold ("The design of ebbdelay", Stages)


class TemplateError(Exception):
    pass


def tech_pitches(path=None):
    """(Metal2 pitch, Metal1 pitch) in nm from the kit's technology LEF: the site width and the track."""
    tech = techlef.Tech(path, TemplateError)
    metal1, metal2 = (tech.length(layer, "PITCH") for layer in ("Metal1", "Metal2"))
    return metal2, metal1

@dataclasses.dataclass(frozen=True)
class Entry:
    name: str
    value: int      # nm
    bound: int      # nm: the least value the rules allow (or the greatest, when upper is set)
    rule: str       # the rules (or LEF facts) that bind it, as the kit's Layout Rules name them
    why: str
    upper: bool = False
    count: bool = False  # a whole count (tracks, sites), not a length


def _whole_tracks(value, track):
    return -(-value // track) * track


def derive(r, pitches=None):
    """The row template from a rules.Rules table. Returns {name: Entry}."""
    site_w, track = pitches or tech_pitches()
    e = {}

    def put(name, value, bound, rule, why, upper=False):
        count = name in COUNTS
        e[name] = Entry(name, value, bound, rule, why, upper, count)
        return value

    put("site_width", site_w, site_w, "tech LEF Metal2 PITCH", "one vertical Metal2 track per site")
    put("track", track, track, "tech LEF Metal1 PITCH", "horizontal Metal1 track; the height is a whole number of these")
    # Rails: the widest rail that leaves the first inner track free for a least-width Metal1 wire.
    rail = 2 * (track - r.nm("M1.a") // 2 - r.nm("M1.b"))
    put("rail_width", rail, r.nm("M1.a"), "M1.a; M1.b with the first track",
        "Metal1 rail centred on the edge; rail/2 + M1.b + M1.a/2 = one track")
    put("rail_track_room", track - rail // 2 - r.nm("M1.a") // 2, r.nm("M1.b"), "M1.b",
        "space from a rail to a least-width wire on the first inner track")
    side = put("activ_side", rules_mod.snap_up(r.nm("Act.b") // 2), (r.nm("Act.b") + 1) // 2, "Act.b",
               "Activ inset from the left and right edges: half of Act.b, so abutted cells keep Act.b")
    n0 = put("nactiv_bottom", r.nm("Gat.c") + rules_mod.snap_up(r.nm("Gat.b") // 2), r.nm("Gat.c") + (r.nm("Gat.b") + 1) // 2,
             "Gat.c, Gat.b", "NMOS Activ above the bottom edge: end cap plus half the poly space to the flipped row below")
    n1 = put("nactiv_top", n0 + WN_MAX, n0 + WN_MAX, "template", f"NMOS band holds Wn up to {WN_MAX / 1000:g} um")
    nw0 = put("nwell_bottom", n1 + r.nm("NW.d1"), n1 + r.nm("NW.d1"), "NW.d1",
              "NWell lower edge: NW.d1 above the NMOS band (N+Activ inside ThickGateOx)")
    put("psd_bottom", nw0, n1 + max(r.nm("pSD.j1"), r.nm("pSD.d")), "pSD.j1, pSD.d",
        "pSD band lower edge, shared with NWell; pSD.j1 from the NFET gates")
    p0 = put("pactiv_bottom", nw0 + max(r.nm("NW.c1"), r.nm("pSD.i1")), nw0 + max(r.nm("NW.c1"), r.nm("pSD.i1")),
             "NW.c1, pSD.i1", "PMOS band lower edge: NW.c1 inside NWell")
    top_room = max(r.nm("pSD.i1"), r.nm("Gat.c") + (r.nm("Gat.b") + 1) // 2)
    height = _whole_tracks(p0 + WP_MAX + top_room, track)
    put("height", height, p0 + WP_MAX + top_room, "pSD.i1 (band ends at the top edge); Gat.c, Gat.b",
        f"a whole number of tracks holding Wp up to {WP_MAX / 1000:g} um")
    put("tracks", height // track, -(-(p0 + WP_MAX + top_room) // track), "height / track", "the height in tracks")
    p1 = put("pactiv_top", height - top_room, p0 + WP_MAX, "template; pSD.i1 (see psd_top)",
             "PMOS band upper edge: pSD.i1 below the top edge, where the pSD band ends")
    put("psd_top", height, p1 + r.nm("pSD.i1"), "pSD.i1", "pSD band upper edge: the top edge, never past it, "
        "so a tie of the flipped row above keeps pSD.d1")
    put("psd_side", r.nm("pSD.c") - side, r.nm("pSD.c") - side, "pSD.c",
        "pSD band reaches past the left and right edges, so P+Activ beside a tap keeps pSD.c")
    put("nwell_side", r.nm("NW.c1") - side, r.nm("NW.c1") - side, "NW.c1, NW.e1",
        "NWell reaches past the left and right edges, so P+Activ and ties at a row's end keep NW.c1")
    put("nwell_top", r.nm("NW.c1") - (height - p1), r.nm("NW.c1") - (height - p1), "NW.c1, NW.e1",
        "NWell reaches past the top edge (the flipped row above merges with it)")
    tgo = max(r.nm("TGO.a") - side, r.nm("TGO.c") - n0)
    put("tgo_past_edge", tgo, tgo, "TGO.a, TGO.c, TGO.e",
        "ThickGateOx covers the cell and reaches past every edge, so abutted cells merge (no TGO.e gap)")
    # Gate contacts between the bands, on horizontal tracks.
    cont, cnt_e = r.nm("Cnt.a"), r.nm("Cnt.e")
    rows = [j for j in range(1, height // track) if j * track - cont // 2 >= n1 + cnt_e and j * track + cont // 2 <= p0 - cnt_e]
    if not rows:
        raise TemplateError("no horizontal track between the NMOS and PMOS bands can hold a gate contact (Cnt.e)")
    put("gate_track_low", rows[0], rows[0], "Cnt.e",
        "lowest track whose poly contact keeps Cnt.e from both bands at their full width")
    put("gate_track_high", rows[-1], rows[-1], "Cnt.e", "highest such track", upper=True)
    # The tap's ties.
    psd_in = max(rules_mod.snap_up((r.nm("pSD.b") + 1) // 2), r.nm("pSD.d") - side)
    put("ptap_psd_side", psd_in, max((r.nm("pSD.b") + 1) // 2, r.nm("pSD.d") - side), "pSD.b, pSD.d",
        "the tap's pSD inset from its sides: two taps abut at pSD.b, a neighbour's N+Activ keeps pSD.d")
    put("ptap_activ_side", psd_in + r.nm("pSD.c1"), psd_in + r.nm("pSD.c1"), "pSD.c1", "ptap Activ inside its pSD")
    put("ntap_activ_side", max(side, e["psd_side"].value + r.nm("pSD.d1")),
        max(side, e["psd_side"].value + r.nm("pSD.d1")), "pSD.d1, Act.b",
        "ntap Activ inset: a neighbour's pSD band reaches psd_side into the tap")
    # A tie carries pSD along the top edge, above its ntap1, so that every row's pSD reaches the top edge at
    # every x: two rows that share an NWell then join along the whole edge, and taps one tap width apart
    # diagonally leave no neck between their neighbours' bands (pSD.a; "The first routed block", tap corner).
    strip = put("tie_psd_strip_bottom", p1 + r.nm("pSD.d1"), p1 + r.nm("pSD.d1"), "pSD.d1",
                "a tie's pSD strip runs from here to the top edge: pSD.d1 above the ntap1 Activ")
    put("tie_psd_strip_height", height - strip, r.nm("pSD.a"), "pSD.a",
        "the strip alone keeps pSD.a, so a tap corner in flipped rows leaves no pSD neck")
    lu = min(r.nm("LU.a"), r.nm("LU.b"))
    put("tap_pitch_sites", (2 * lu) // site_w, (2 * lu) // site_w, "LU.a, LU.b",
        "taps at most this many sites apart: every cell within LU.a/LU.b of a tie", upper=True)
    check(e, r)
    return e


def check(e, r=None):
    """Refuse a template in which any entry falls short of its bound (or past it, for upper bounds)."""
    for entry in e.values():
        if not entry.count and entry.value % rules_mod.GRID_NM:
            raise TemplateError(f"row template: {entry.name} = {entry.value} nm is off the 5 nm grid")
        if (entry.value > entry.bound) if entry.upper else (entry.value < entry.bound):
            show = (lambda v: f"{v}") if entry.count else (lambda v: f"{v / 1000:g} um")
            raise TemplateError(f"row template: {entry.name} = {show(entry.value)} breaks {entry.rule}: "
                                f"{'at most' if entry.upper else 'at least'} {show(entry.bound)}")
    if e["height"].value % e["track"].value:
        raise TemplateError(f"row template: height {e['height'].value / 1000:g} um is no whole number of tracks")
    return e


@dataclasses.dataclass(frozen=True)
class Template:
    """Attribute access to a derived template (values in nm)."""
    entries: dict

    def __getattr__(self, name):
        try:
            return self.entries[name].value
        except KeyError:
            raise AttributeError(name) from None


def template(r=None):
    return Template(derive(r or rules_mod.load()))
