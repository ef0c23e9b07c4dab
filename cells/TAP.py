from hitox.layout import Drawing, contact_centres
from hitox.template import snap

NAME = "TAP"
FUNCTION = None
PINS = {"VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE WELLTAP"
SITES = 4


def devices(frame):
    return []


def draw(frame):
    cell = Drawing(frame, NAME, SITES)
    cell.outline()
    cell.rails()
    cell.wells()
    rule = frame.rule
    well = frame.nwell_span

    # ntap under VDD, kept NW.e1 from the well's ends at a row end
    size = rule("cnt_a") + 2 * rule("cnt_c")
    x0, x1 = rule("nw_e1"), cell.width - rule("nw_e1")
    y0 = snap(frame.rails["vdd"] - size / 2)
    ntap = cell.rect("Activ", x0, y0, x1, y0 + size)
    for x in contact_centres(ntap.x0, ntap.x1, frame):
        cell.contact(x, frame.rails["vdd"])

    # pSD band with its cut round the ntap
    cut = ntap.grow(rule("psd_d1"))
    cell.rect("pSD", 0, well.low, cut.x0, well.high)
    cell.rect("pSD", cut.x1, well.low, cell.width, well.high)
    cell.rect("pSD", cut.x0, well.low, cut.x1, cut.y0)
    cell.rect("pSD", cut.x0, cut.y1, cut.x1, well.high)

    # ptap under both VSS rails, contacts on site centres for the flipped row
    half = size / 2
    for centre in frame.rails["vss"]:
        cell.rect("Activ", 0, centre - half, cell.width, centre + half)
        cell.rect("pSD", -rule("psd_c1"), centre - half - rule("psd_c1"), cell.width + rule("psd_c1"), centre + half + rule("psd_c1"))
        for site in range(SITES):
            cell.contact(snap(frame.pitch / 2 + site * frame.pitch), centre)
    return cell
