from hitox.layout import Drawing

NAME = "FILL1"
FUNCTION = None
PINS = {"VDD": "INOUT", "VSS": "INOUT"}
CLASS = "CORE SPACER"
SITES = 1


def devices(frame):
    return []


def draw(frame):
    cell = Drawing(frame, NAME, SITES)
    cell.standard_frame()
    return cell
