"""One guarded nMOS finger and one guarded pMOS finger in the frame planned for AOI221_HARD_X1.

python tech/ring_slice.py build/gds/RING_SLICE.gds [tech/template.toml]
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hitox import template  # noqa: E402
from hitox.layout import Box, Drawing, contact_centres  # noqa: E402
from hitox.template import snap  # noqa: E402

SITES = 8
WIDTH_N = 0.30
WIDTH_P = 0.78


def ring(cell, outer, inner, contact_x):
    """An Activ ring as four rectangles, with contact columns on its vertical sides."""
    cell.rect("Activ", outer.x0, outer.y0, inner.x0, outer.y1)
    cell.rect("Activ", inner.x1, outer.y0, outer.x1, outer.y1)
    cell.rect("Activ", inner.x0, outer.y0, inner.x1, inner.y0)
    cell.rect("Activ", inner.x0, inner.y1, inner.x1, outer.y1)
    half = cell.frame.rule("cnt_a") / 2
    cap = cell.frame.rule("m1_c1")
    for x in contact_x:
        centres = contact_centres(inner.y0, inner.y1, cell.frame)
        for y in centres:
            cell.contact(x, y)
        cell.rect("Metal1", x - half, centres[0] - half - cap, x + half, centres[-1] + half + cap)


def draw(frame):
    rule = frame.rule
    cell = Drawing(frame, "RING_SLICE", SITES)
    cell.outline()
    cell.rails()
    cell.wells()
    well = frame.nwell_span
    side = frame.ring["contact_width"]
    segment = frame.ring["activ_width"]
    centre = snap(cell.width / 2)
    half_n, half_p = frame.devices["length_n"] / 2, frame.devices["length_p"] / 2
    sd = rule("cnt_c") + rule("cnt_a") + rule("cnt_f")
    drain_p = rule("gat_d") + rule("cnt_c") + rule("cnt_a") + rule("cnt_c")

    # p+ ring round the nMOS, its lower side the ptap under the VSS rail
    rail = frame.rail_span(0)
    lower = Box(0, -segment, cell.width, segment)
    cell.box("Activ", lower)
    cell.rect("pSD", -rule("psd_c1"), lower.y0 - rule("psd_c1"), cell.width + rule("psd_c1"), lower.y1 + rule("psd_c1"))
    for site in range(SITES):
        cell.contact(snap(frame.pitch / 2 + site * frame.pitch), 0)
    top = snap(well.low - rule("nw_f1"))
    reach = snap(half_n + sd + rule("psd_d") + rule("psd_c1") + side)
    outer = Box(centre - reach, lower.y1, centre + reach, top)
    inner = Box(outer.x0 + side, lower.y1, outer.x1 - side, top - segment)
    cell.rect("Activ", outer.x0, outer.y0, inner.x0, outer.y1)
    cell.rect("Activ", inner.x1, outer.y0, outer.x1, outer.y1)
    cell.rect("Activ", inner.x0, inner.y1, inner.x1, outer.y1)
    # ring pSD kept off the nMOS, its upper segment widened away from it to pSD.a
    enclosure = rule("psd_c1")
    for x0, x1 in ((outer.x0, inner.x0), (inner.x1, outer.x1)):
        cell.rect("pSD", x0 - enclosure, lower.y1, x1 + enclosure, outer.y1 + enclosure)
    cell.rect("pSD", outer.x0 - enclosure, inner.y1 - enclosure, outer.x1 + enclosure, inner.y1 - enclosure + rule("psd_a"))
    for x in (outer.x0 + side / 2, outer.x1 - side / 2):
        centres = contact_centres(rail.high, inner.y1, frame)
        for y in centres:
            cell.contact(x, y)
        cell.rect("Metal1", x - rule("cnt_a") / 2, 0, x + rule("cnt_a") / 2, centres[-1] + rule("cnt_a") / 2 + rule("m1_c1"))

    # guarded nMOS, gate contact between channel and ring
    n_gate = frame.ring_n_gates
    channel_n = Box(centre - half_n - sd, n_gate.low, centre + half_n + sd, n_gate.low + WIDTH_N)
    cell.box("Activ", channel_n)
    n_contact_y = snap(channel_n.y1 + rule("cnt_e") + rule("cnt_a") / 2)
    pad = rule("cnt_a") / 2 + rule("cnt_d")
    cell.rect("GatPoly", centre - half_n, channel_n.y0 - rule("gat_c"), centre + half_n, n_contact_y + pad)
    cell.contact(centre, n_contact_y)
    source_x = snap(centre - half_n - rule("cnt_f") - rule("cnt_a") / 2)
    drain_x = snap(centre + half_n + rule("cnt_f") + rule("cnt_a") / 2)
    for x in (source_x, drain_x):
        cell.contact(x, channel_n.cy)
    metal = rule("cnt_a") / 2
    cell.rect("Metal1", source_x - metal, 0, source_x + metal, channel_n.cy + metal + rule("m1_c1"))

    # n+ ring round the pMOS, pSD cut 0.03 round it
    low_activ = snap(well.low + rule("nw_e1"))
    high_activ = snap(well.high - rule("nw_e1"))
    reach = snap(half_p + max(sd, drain_p) + rule("psd_c") + rule("psd_d1") + side)
    outer_p = Box(centre - reach, low_activ, centre + reach, high_activ)
    inner_p = Box(outer_p.x0 + side, low_activ + segment, outer_p.x1 - side, high_activ - segment)
    ring(cell, outer_p, inner_p, [outer_p.x0 + side / 2, outer_p.x1 - side / 2])
    # pSD outside the ring only at the cell's sides, because a strip along a 0.15 um
    # segment would stand closer than pSD.b to the pSD inside
    cut = outer_p.grow(rule("psd_d1"))
    cell.rect("pSD", 0, well.low, cut.x0, well.high)
    cell.rect("pSD", cut.x1, well.low, cell.width, well.high)
    cell.box("pSD", inner_p.grow(-rule("psd_d1")))

    # guarded pMOS, drain contact below the VDD rail, gate contact below the channel
    p_gate = frame.ring_p_gates
    channel_p = Box(centre - half_p - sd, p_gate.low, centre + half_p + drain_p, p_gate.low + WIDTH_P)
    cell.box("Activ", channel_p)
    contact = frame.ring_p_drain_contact
    drain_activ = Box(centre + half_p + rule("gat_d"), contact.low - rule("cnt_c"), channel_p.x1, channel_p.y0)
    cell.box("Activ", drain_activ)
    p_drain_x = snap(drain_activ.x0 + rule("cnt_c") + rule("cnt_a") / 2)
    cell.contact(p_drain_x, contact.low + rule("cnt_a") / 2)
    p_contact_y = snap(channel_p.y0 - rule("cnt_e") - rule("cnt_a") / 2)
    cell.rect("GatPoly", centre - half_p, p_contact_y - pad, centre + half_p, channel_p.y1 + rule("gat_c"))
    cell.contact(centre, p_contact_y)
    p_source_x = snap(centre - half_p - rule("cnt_f") - rule("cnt_a") / 2)
    cell.contact(p_source_x, frame.rails["vdd"])

    # gates and drains joined in Metal1
    cell.rect("Metal1", centre - metal, n_contact_y - metal - rule("m1_c1"), centre + metal, p_contact_y + metal + rule("m1_c1"))
    cell.rect("Metal1", drain_x - metal, channel_n.cy - metal - rule("m1_c1"), p_drain_x + metal, contact.high + rule("m1_c1"))
    return cell


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python tech/ring_slice.py OUT.gds [TEMPLATE.toml]", file=sys.stderr)
        return 2
    frame = template.load(*argv[1:])
    Path(argv[0]).parent.mkdir(parents=True, exist_ok=True)
    draw(frame).write(argv[0])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
