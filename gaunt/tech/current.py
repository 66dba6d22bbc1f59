"""Largest continuous currents of SG13G2 wires, cuts, resistors and HBTs, for the primitives' guards.

The limits are those of the SG13G2 Process Specification: section 2.15 for metals, contacts and
vias and section 2.8 for rppd, both stated for 11 years at 105 C, and section 3.1 for ICMAX.
"""

import math

from gaunt import tech

# mA per um of width, for wires wider than NARROW_UM
METAL_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
                   "TopMetal1": 15.0, "TopMetal2": 16.0}
# A narrower wire carries a fixed current: (widest such wire in um, its current in mA)
NARROW = {"Metal1": (0.36, 0.36), "Metal2": (0.3, 0.6), "Metal3": (0.3, 0.6), "Metal4": (0.3, 0.6),
          "Metal5": (0.3, 0.6)}
CUT_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
RPPD_MA_PER_UM = 1.2
ICMAX_MA = 3.5                  # npn13G2, a 0.07 um x 0.9 um emitter


def wire_ma(metal: str, width: int) -> float:
    """The largest current of a wire of the given width in database units."""
    if metal not in METAL_MA_PER_UM:
        raise ValueError(f"no current limit for {metal}")
    microns = width * tech.DBU
    narrow = NARROW.get(metal)
    if narrow is not None and microns <= narrow[0] + 1e-9:
        return narrow[1]
    return METAL_MA_PER_UM[metal] * microns


def cuts_for(cut: str, current_ma: float) -> int:
    """The least number of contacts or via cuts that carry current_ma."""
    if cut not in CUT_MA:
        raise ValueError(f"no current limit for {cut}")
    return max(1, math.ceil(current_ma / CUT_MA[cut] - 1e-9))


def check_wire(what: str, metal: str, width: int, current_ma: float) -> None:
    most = wire_ma(metal, width)
    if current_ma > most + 1e-9:
        raise ValueError(f"{current_ma:g} mA: {what} on {metal} is {width * tech.DBU:g} um wide and carries at most "
                         f"{most:g} mA")


def check_cuts(what: str, cut: str, count: int, current_ma: float) -> None:
    most = count * CUT_MA[cut]
    if current_ma > most + 1e-9:
        raise ValueError(f"{current_ma:g} mA: {what} has {count} {cut} cuts and carries at most {most:g} mA")


def check_emitters(what: str, nx: int, current_ma: float) -> None:
    """Each of an npn13G2's nx emitters stays under ICMAX."""
    if current_ma > nx * ICMAX_MA + 1e-9:
        emitters = "one emitter" if nx == 1 else f"{nx} emitters"
        raise ValueError(f"{current_ma:g} mA: {what} has {emitters} of at most {ICMAX_MA:g} mA each")
