import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "template.toml"
MU = ROOT / "tech" / "mu.toml"


class FrameError(ValueError):
    pass


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


@dataclass(frozen=True)
class Span:
    low: float
    high: float

    @property
    def size(self):
        return round(self.high - self.low, 6)


class Frame:
    """The cell frame of tech/template.toml with the edges every cell derives from it."""

    def __init__(self, data, mu=None):
        try:
            self.site = data["site"]
            self.rails = data["rails"]
            self.nwell = data["nwell"]
            self.tgo = data["thick_oxide"]["extension"]
            self.n_zone = data["n_zone"]
            self.tracks = data["tracks"]
            self.devices = data["devices"]
            self.rules = data["rules"]
            self.ring = data["ring"]
        except KeyError as missing:
            raise FrameError(f"template has no section {missing}") from None
        self.mu = mu
        self.height = self.site["height"]
        self.pitch = self.site["width"]
        self.unit = self.devices["unit"]

    def rule(self, name):
        if name not in self.rules:
            raise FrameError(f"template has no rule {name}")
        return self.rules[name]

    # wells and rails
    @property
    def nwell_span(self):
        try:
            low, high = float(self.nwell["low"]), float(self.nwell["high"])
        except (KeyError, TypeError, ValueError) as error:
            raise FrameError(f"template gives no NWell edges: {error}") from None
        if high <= low:
            raise FrameError(f"NWell band from {low} to {high} is empty")
        return Span(low, high)

    def rail_span(self, centre):
        half = self.rails["width"] / 2
        return Span(round(centre - half, 6), round(centre + half, 6))

    @property
    def vdd_rail(self):
        return self.rail_span(self.rails["vdd"])

    # plain zones
    @property
    def n_gates(self):
        """Where a plain nMOS channel may lie."""
        top = self.nwell_span.low - self.rule("nw_d1")
        return Span(self.n_zone["gate_bottom"], round(top, 6))

    @property
    def p_activ(self):
        """Where plain P+ Activ may lie."""
        well = self.nwell_span
        return Span(round(well.low + self.rule("nw_c1"), 6), round(well.high - self.rule("nw_c1"), 6))

    # guarded zones
    @property
    def ring_n_gates(self):
        """Where an nMOS channel may lie inside the p+ ring, with its gate contact above it."""
        ring_activ = self.nwell_span.low - self.rule("nw_f1") - self.ring["activ_width"]
        ring_psd = ring_activ - self.rule("psd_c1")
        by_implant = ring_psd - self.rule("psd_j1")
        by_contact = ring_activ - self.rule("cnt_e") - self.rule("cnt_a") - self.rule("cnt_e")
        return Span(self.n_zone["gate_bottom"], round(min(by_implant, by_contact), 6))

    @property
    def ring_p_lower(self):
        """Upper edge of the n+ ring's lower segment and of its pSD cut."""
        activ_top = self.nwell_span.low + self.rule("nw_e1") + self.ring["activ_width"]
        return round(activ_top, 6), round(activ_top + self.rule("psd_d1"), 6)

    @property
    def ring_p_drain_contact(self):
        """Lowest drain contact inside the n+ ring."""
        _, cut = self.ring_p_lower
        bottom = cut + self.rule("psd_c") + self.rule("cnt_c")
        return Span(round(bottom, 6), round(bottom + self.rule("cnt_a"), 6))

    @property
    def ring_p_gates(self):
        """Where a pMOS channel may lie inside the n+ ring, with its gate contact below it."""
        activ_top, cut = self.ring_p_lower
        by_implant = cut + self.rule("psd_i1")
        by_contact = activ_top + self.rule("cnt_e") + self.rule("cnt_a") + self.rule("cnt_e")
        upper_cut = self.nwell_span.high - self.rule("nw_e1") - self.ring["activ_width"] - self.rule("psd_d1")
        return Span(round(max(by_implant, by_contact), 6), round(upper_cut - self.rule("psd_i1"), 6))


def load(path=TEMPLATE, mu_path=MU):
    path = Path(path)
    if not path.is_file():
        raise FrameError(f"template not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FrameError(f"template {path} is not TOML: {error}") from None
    mu = None
    if mu_path is not None:
        mu_path = Path(mu_path)
        if not mu_path.is_file():
            raise FrameError(f"measured mu not found: {mu_path}")
        try:
            mu = float(tomllib.loads(mu_path.read_text())["mu"])
        except (tomllib.TOMLDecodeError, KeyError, ValueError) as error:
            raise FrameError(f"{mu_path} holds no mu: {error}") from None
        if not math.isfinite(mu) or mu <= 0:
            raise FrameError(f"{mu_path} holds a mu of {mu}")
    return Frame(data, mu)


def budget_faults(frame, cells):
    """Every way in which the planned cells do not fit the frame, as sentences; empty when all fit."""
    faults = well_faults(frame)
    low, high = frame.devices["width_min"], frame.devices["width_max"]
    zones = {
        ("n", False): frame.n_gates,
        ("p", False): frame.p_activ,
        ("n", True): frame.ring_n_gates,
        ("p", True): frame.ring_p_gates,
    }
    for cell in cells:
        for finger in cell.fingers:
            width = round(finger.width, 6)
            if width < low - 1e-9 or width > high + 1e-9:
                faults.append(f"{cell.name} {finger.device}: finger of {width} um is outside {low} to {high} um")
            zone = zones[(finger.kind, cell.ringed)]
            if width > zone.size + 1e-9:
                where = "ringed" if cell.ringed else "plain"
                faults.append(
                    f"{cell.name} {finger.device}: finger of {width} um does not fit the {where} "
                    f"{finger.kind} zone of {zone.size} um"
                )
        if cell.ringed:
            faults.extend(ring_contact_faults(frame, cell.name))
    return faults


def well_faults(frame):
    """Rows meet upright and flipped along the upper VSS rail, where each band hangs on its own VDD
    rail in the abutment array, so the two bands must keep NW.b1 between them."""
    gap = round(2 * (frame.height - frame.nwell_span.high), 6)
    if gap < frame.rule("nw_b1") - 1e-9:
        return [f"the NWell bands of two rows that meet at the upper VSS rail stand {gap} um apart, "
                f"less than NW.b1 ({frame.rule('nw_b1')} um)"]
    return []


def ring_contact_faults(frame, name):
    faults = []
    contact = frame.ring_p_drain_contact
    metal_top = contact.high + frame.rule("m1_c1")
    clearance = round(frame.vdd_rail.low - metal_top, 6)
    if clearance < frame.rule("m1_b") - 1e-9:
        faults.append(
            f"{name}: a drain contact inside the n+ ring leaves {clearance} um of Metal1 space "
            f"below the VDD rail, less than {frame.rule('m1_b')} um"
        )
    return faults
