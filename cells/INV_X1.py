from hitox.layout import Box, Drawing, diffusion_contacts, drain_limit, gate_column, input_pin, single_column
from hitox.schematic import Device
from hitox.template import snap

NAME = "INV_X1"
FUNCTION = "!A"
PINS = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE"
SITES = 3


def devices(frame):
    lengths = frame.devices
    return [
        Device("MN", "n", "Y", "A", "VSS", "VSS", frame.unit, lengths["length_n"]),
        Device("MP", "p", "Y", "A", "VDD", "VDD", snap(frame.mu * frame.unit), lengths["length_p"]),
    ]


def draw(frame):
    cell = Drawing(frame, NAME, SITES)
    cell.standard_frame()
    n_device, p_device = devices(frame)
    rule = frame.rule

    # columns and strips
    x, left, right, n_strip, p_strip = single_column(cell, n_device.width, p_device.width)

    # gate
    contact_y = snap(frame.p_activ.high + rule("cnt_e") + rule("cnt_a") / 2)
    gate_column(cell, x, n_strip, p_strip, contact_y)
    cell.pin("A", input_pin(frame, x, contact_y))

    # supplies
    diffusion_contacts(cell, left, n_strip.y0, n_strip.y1, reach=frame.rail_span(0).high)
    diffusion_contacts(cell, left, p_strip.y0, p_strip.y1, reach=frame.vdd_rail.low)

    # output
    n_drain = diffusion_contacts(cell, right, n_strip.y0, n_strip.y1)
    p_drain = diffusion_contacts(cell, right, p_strip.y0, min(p_strip.y1, drain_limit(frame)))
    cell.pin("Y", Box(n_drain.x0, n_drain.y0, cell.width - 0.11, p_drain.y1))
    return cell
