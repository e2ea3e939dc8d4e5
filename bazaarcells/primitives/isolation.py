from dataclasses import dataclass

from ..layout import RuleError, check_grid
from .guard_ring import MAX_WIDTH, GuardRing, grow
from .rows import Track, via_column

MAX_SPACE = 4.0
SUBSTRATE_RING = 0.5


@dataclass(frozen=True)
class Isolation:
    """An NWell ring with an n+ tie over an nBuLay floor, which isolates the p-well inside it,
    and a p+ substrate ring around the NWell.

    space is the gap from the p+ ring on the body to the NWell, and tie the
    width of the n+ tie.
    """

    tie: float = 0.5
    space: float = 0.39
    net: str = "ISO"
    substrate: str = "VSS"

    def limits(self, kit):
        """The least and greatest tie width and space, and the rules that set them."""
        least_tie = GuardRing(kind="n").limits(kit)[0]
        # the body ring is a substrate tie outside ThickGateOx (NW.f) and Iso-PWell-Activ (nmosi.c)
        least_space = max(kit.rule("nmosi_c"), kit.rule("NW_f"))
        return (round(least_tie, 6), MAX_WIDTH), (round(least_space, 6), MAX_SPACE)

    def check(self, kit):
        (least_tie, most_tie), (least_space, most_space) = self.limits(kit)
        for name, value in (("tie", self.tie), ("space", self.space)):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise RuleError(f"isolation {name} must be a number of microns, got {value!r}")
            check_grid("isolation", name, value)
        if not least_tie - 1e-9 <= self.tie <= most_tie + 1e-9:
            raise RuleError(f"isolation tie {self.tie} um is outside {least_tie:g} to {most_tie:g} um "
                            "(one contact with Activ and Metal1 enclosure at the least)")
        if not least_space - 1e-9 <= self.space <= most_space + 1e-9:
            raise RuleError(f"isolation space {self.space} um is outside {least_space:g} to {most_space:g} um "
                            "(nmosi.c and NW.f at the least)")

    def geometry(self, kit):
        """The nBuLay reach into the NWell, the NWell width and the space from the NWell to the substrate ring."""
        reach = max(kit.rule("nmosi_d"), kit.rule("nmosi_b") - self.space)
        width = max(self.tie + 2 * kit.rule("NW_e"), reach, kit.rule("NW_a"))
        # the nBuLay stops inside the NWell, so the ring keeps NBL.f to the nBuLay and NW.f to the NWell
        outside = max(kit.rule("NW_f"), kit.rule("NBL_f") - (width - reach), GuardRing().limits(kit)[1])
        return round(reach, 6), round(width, 6), round(outside, 6)

    def enclose(self, canvas, cell, box, tracks):
        """Draws the isolation around the outer edge of the body ring and returns the outer edge of the substrate ring."""
        kit = canvas.kit
        self.check(kit)
        reach, width, outside = self.geometry(kit)

        well_inner = grow(box, self.space)
        well_outer = grow(well_inner, width)
        canvas.ring(cell, "NWell", well_outer, well_inner)
        canvas.box(cell, "nBuLay", *grow(well_inner, reach))

        tie = GuardRing(width=self.tie, clearance=round(self.space + kit.rule("NW_e"), 6), net=self.net, kind="n")
        tie_outer = tie.enclose(canvas, cell, box, label=False)
        substrate = GuardRing(width=SUBSTRATE_RING, clearance=outside, net=self.substrate)
        outer = substrate.enclose(canvas, cell, well_outer, label=False)

        # each ring meets its trunk at its bottom left corner, as the body ring does
        for net, edge, ring_width in ((self.net, tie_outer, self.tie), (self.substrate, outer, SUBSTRATE_RING)):
            via_column(canvas, cell, "Via1", edge[0] + ring_width / 2, edge[1], edge[1] + ring_width, metal1=False)
            tracks.append(Track(net, edge[1], edge[1] + ring_width, edge[0], edge[0] + ring_width))
        return outer
