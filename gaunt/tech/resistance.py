"""Typical sheet resistances of SG13G2 metals and resistances of one via cut, for hand sums of wiring.

The values are those of the typical variant of the extraction section of the kit's Magic technology
file. The kit's interconnect technology file for the typical corner gives the same numbers, and
the kit's KLayout LVS deck the same sheet resistances.
"""

SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
             "TopMetal1": 0.018, "TopMetal2": 0.011}
CUT_OHM = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}
# One contact onto poly (pc, the resistors' heads) and onto diffusion (alldiffcont), from the same variant
CONTACT_OHM = {"poly": 15.0, "diffusion": 17.0}


def wire_ohm(metal: str, length: int, width: int) -> float:
    """A straight wire, length and width in the same unit."""
    if metal not in SHEET_OHM:
        raise ValueError(f"no sheet resistance for {metal}")
    if not length >= 0 or not width > 0:
        raise ValueError(f"{metal} wire of length {length} and width {width} has no resistance")
    return SHEET_OHM[metal] * length / width


def cuts_ohm(cut: str, count: int) -> float:
    """count cuts of one via layer in parallel."""
    if cut not in CUT_OHM:
        raise ValueError(f"no resistance for a {cut} cut")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"{count!r} {cut} cuts have no resistance")
    return CUT_OHM[cut] / count
