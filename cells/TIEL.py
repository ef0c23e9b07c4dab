from hitox.layout import Box, Drawing, diffusion_contacts, drain_limit, gate_column, single_column
from hitox.schematic import Device
from hitox.template import snap

NAME = "TIEL"
FUNCTION = "0"
PINS = {"Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE"
SITES = 3


def devices(frame):
    lengths = frame.devices
    return [
        Device("MN", "n", "Y", "H", "VSS", "VSS", frame.unit, lengths["length_n"]),
        Device("MP", "p", "H", "Y", "VDD", "VDD", snap(frame.mu * frame.unit), lengths["length_p"]),
    ]


def draw(frame):
    cell = Drawing(frame, NAME, SITES)
    cell.standard_frame()
    n_device, p_device = devices(frame)
    rule = frame.rule

    # columns and strips
    x, left, right, n_strip, p_strip = single_column(cell, n_device.width, p_device.width)

    # supplies, with the pull-up turned so that H and Y do not cross
    ground = diffusion_contacts(cell, left, n_strip.y0, n_strip.y1, reach=frame.rail_span(0).high)
    diffusion_contacts(cell, right, p_strip.y0, p_strip.y1, reach=frame.vdd_rail.low)

    # Both gates are contacted between the strips. Their Metal1 is capped sideways, because the
    # ground strap below and the VDD source column above leave no room for a cap in y.
    contact = rule("cnt_a") / 2
    landing = contact + rule("m1_c1")

    # H from the pull-up drain to the pull-down gate
    h_contact = snap(max(n_strip.y1 + rule("cnt_e"), ground.y1 + rule("m1_b")) + contact)
    gate_column(cell, x, n_strip, None, h_contact)
    h_drain = diffusion_contacts(cell, left, p_strip.y0, min(p_strip.y1, drain_limit(frame)))
    cell.rect("Metal1", h_drain.x0, h_contact - contact, h_drain.x1, h_drain.y1)
    cell.rect("Metal1", h_drain.x0, h_contact - contact, x + landing, h_contact + contact)

    # Y from the pull-down drain to the pull-up gate
    y_contact = snap(p_strip.y0 - rule("cnt_e") - contact)
    poly = frame.devices["length_p"] / 2
    cell.rect("GatPoly", x - poly, y_contact - contact - rule("cnt_d"), x + poly, p_strip.y1 + rule("gat_c"))
    cell.contact(x, y_contact)
    n_drain = diffusion_contacts(cell, right, n_strip.y0, n_strip.y1)
    output = Box(n_drain.x0, n_drain.y0, cell.width - 0.11, y_contact + contact)
    cell.pin("Y", output)
    cell.rect("Metal1", x - landing, y_contact - contact, output.x0, output.y1)
    return cell
