import math
from dataclasses import dataclass, field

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


def fingers_needed(width, zone):
    return max(1, math.ceil(width / zone - 1e-9))


def nand_scale(mu, length_n, length_p):
    """Width scale of AOI221_NAND_X1's first stage that gives pin A the gate area of AOI221_X1's pin A."""
    single = 2 * length_n + 3 * mu * length_p
    nand = 2 * length_n + mu * length_p
    return single / nand


def nand_stages(frame, fanout=4):
    """Size factors of the NAND2, NAND3 and output inverter of AOI221_NAND_X1 by logical effort.

    The NAND2 matches AOI221_X1's pin gate area; the NAND3 and the inverter share the
    remaining effort of the path to a load of four unit inverters equally.
    """
    mu, length_n, length_p = frame.mu, frame.devices["length_n"], frame.devices["length_p"]
    unit_gate = length_n + mu * length_p
    nand2 = nand_scale(mu, length_n, length_p)
    effort_nand2 = (2 + mu) / (1 + mu)
    effort_nand3 = (3 + mu) / (1 + mu)
    input_gate = nand2 * (2 * length_n + mu * length_p)
    path = effort_nand2 * effort_nand3 * fanout * unit_gate / input_gate
    stage = path ** (1 / 3)
    inverter = fanout / stage
    nand3 = effort_nand3 * inverter * unit_gate / stage / (3 * length_n + mu * length_p)
    return {"nand2": nand2, "nand3": nand3, "inverter": inverter, "stage_effort": stage}


def planned_cells(frame):
    """Device fingers of every planned row cell with logic, sized at the frame's measured mu."""
    if frame.mu is None:
        raise ValueError("the frame carries no measured mu")
    u, mu = frame.unit, frame.mu
    wp = mu * u
    cells = []

    cells.append(PlannedCell("INV_X1").add("MN", "n", u).add("MP", "p", wp))

    single = PlannedCell("AOI221_X1")
    for pin in "ABCD":
        single.add(f"MN{pin}", "n", 2 * u, count=2)
    single.add("MNE", "n", u)
    for pin in "ABCDE":
        single.add(f"MP{pin}", "p", 3 * wp, count=2)
    cells.append(single)

    split = PlannedCell("AOI221_SPLIT_X1")
    for pin in "ABCD":
        split.add(f"MN{pin}", "n", 2 * u, count=2)
        split.add(f"MP{pin}", "p", 3 * wp, count=2)
    for half in ("E1", "E2"):
        split.add(f"MN{half}", "n", u)
        split.add(f"MP{half}", "p", 1.5 * wp)
    cells.append(split)

    nand = PlannedCell("AOI221_NAND_X1")
    stages = nand_stages(frame)
    for pin in "ABCD":
        width = 2 * u * stages["nand2"]
        nand.add(f"MN{pin}", "n", width, count=fingers_needed(width, frame.n_gates.size))
        width = wp * stages["nand2"]
        nand.add(f"MP{pin}", "p", width, count=fingers_needed(width, frame.p_activ.size))
    nand.add("MNEI", "n", u).add("MPEI", "p", wp)
    for gate in ("AB", "CD", "EI"):
        width = 3 * u * stages["nand3"]
        nand.add(f"MN3{gate}", "n", width, count=fingers_needed(width, frame.n_gates.size))
        width = wp * stages["nand3"]
        nand.add(f"MP3{gate}", "p", width, count=fingers_needed(width, frame.p_activ.size))
    for kind, width in (("n", u * stages["inverter"]), ("p", wp * stages["inverter"])):
        zone = frame.n_gates.size if kind == "n" else frame.p_activ.size
        nand.add(f"M{kind.upper()}Y", kind, width, count=fingers_needed(width, zone))
    cells.append(nand)

    hard = PlannedCell("AOI221_HARD_X1", ringed=True)
    ring_n, ring_p = frame.ring_n_gates.size, frame.ring_p_gates.size
    for pin in "ABCD":
        hard.add(f"MN{pin}", "n", 2 * u, count=fingers_needed(2 * u, ring_n))
    hard.add("MNE", "n", u, count=fingers_needed(u, ring_n))
    for pin in "ABCDE":
        hard.add(f"MP{pin}", "p", 3 * wp, count=fingers_needed(3 * wp, ring_p))
    cells.append(hard)

    cells.append(
        PlannedCell("BUF_X2").add("MN1", "n", u).add("MP1", "p", wp).add("MN2", "n", 2 * u).add("MP2", "p", 2 * wp)
    )
    return cells
