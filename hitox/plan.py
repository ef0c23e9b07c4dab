from dataclasses import dataclass, field

from hitox import build
from hitox.template import snap


@dataclass(frozen=True)
class Finger:
    device: str
    kind: str
    width: float


@dataclass
class PlannedCell:
    name: str
    ringed: bool = False
    fingers: list = field(default_factory=list)

    def add(self, device, kind, width, count=1):
        for index in range(count):
            label = device if count == 1 else f"{device}.{index + 1}"
            self.fingers.append(Finger(label, kind, snap(width / count)))
        return self


def drawn_cell(name, frame, ringed=False):
    """A planned cell whose fingers are those its recipe draws."""
    cell = PlannedCell(name, ringed)
    for pull in build.recipe(name).networks(frame):
        for transistor in pull:
            cell.add(transistor.name, pull.kind, transistor.width, count=transistor.fingers)
    return cell


def planned_cells(frame):
    """Device fingers of every planned row cell with logic, sized at the frame's measured mu."""
    if frame.mu is None:
        raise ValueError("the frame carries no measured mu")
    u, mu = frame.unit, frame.mu
    wp = mu * u
    cells = []

    cells.append(PlannedCell("INV_X1").add("MN", "n", u).add("MP", "p", wp))

    # single-stage cells draw every device as one finger
    single = PlannedCell("AOI221_X1")
    for pin in "ABCD":
        single.add(f"MN{pin}", "n", 2 * u)
    single.add("MNE", "n", u)
    for pin in "ABCDE":
        single.add(f"MP{pin}", "p", 3 * wp)
    cells.append(single)

    split = PlannedCell("AOI221_SPLIT_X1")
    for pin in "ABCD":
        split.add(f"MN{pin}", "n", 2 * u)
        split.add(f"MP{pin}", "p", 3 * wp)
    for half in ("E1", "E2"):
        split.add(f"MN{half}", "n", u)
        split.add(f"MP{half}", "p", 1.5 * wp)
    cells.append(split)

    # drawn, so their recipes give the fingers
    cells.append(drawn_cell("AOI221_NAND_X1", frame))
    cells.append(drawn_cell("AOI221_HARD_X1", frame, ringed=True))

    cells.append(
        PlannedCell("BUF_X2").add("MN1", "n", u).add("MP1", "p", wp).add("MN2", "n", 2 * u).add("MP2", "p", 2 * wp)
    )
    return cells
