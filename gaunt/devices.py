"""laygo2 templates for the SG13_dev PCells, measured from the PCells in klayout.db."""

import functools
import sys
import tempfile

import klayout.db as db
import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import ParameterizedInstanceTemplate

from gaunt import tech

LIBRARY = "SG13_dev"


class DeviceError(ValueError):
    pass


@functools.cache
def pcell_library() -> db.Library:
    """The kit's SG13_dev PCell library, loaded into this process once."""
    base = tech.klayout_dir() / "python"
    for path in (base, base / "pycell4klayout-api" / "source" / "python"):
        if not path.is_dir():
            raise tech.KitError(f"kit folder {path} does not exist")
        if str(path) not in sys.path:
            sys.path.append(str(path))

    # The kit writes each PCell module to TEMP/NAME_pre.py and deletes it after the import, so two
    # builds that load the library at once (the fault copies do) race on one file. Each process
    # imports it from a folder of its own.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="gaunt-pcell-") as folder:
        tempfile.tempdir = folder
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared

    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise tech.KitError(f"the kit did not register the {LIBRARY} library")
    return library


def microns(value: float) -> str:
    """A length in um as the PCells take it ('4.5u')."""
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


# PARAMETER CHECKS
def npn13g2_params(Nx: int = 1) -> dict:  # noqa: N803  the PCell's own name
    if not isinstance(Nx, int) or isinstance(Nx, bool) or not 1 <= Nx <= 10:
        raise DeviceError(f"npn13G2 Nx = {Nx} is outside the kit's range 1 to 10")
    return {"Nx": Nx}


def resistor_params(kind: str, w: float, l: float) -> dict:
    minimum = {"rppd": (tech.rule("Rppd.a"), tech.rule("Rppd.e")),
               "rsil": (tech.rule("Rsil.a"), tech.rule("Rsil.f"))}
    if kind not in minimum:
        raise DeviceError(f"no resistor kind {kind}")
    min_w, min_l = (value * tech.DBU for value in minimum[kind])
    if not w >= min_w - 1e-9:
        raise DeviceError(f"{kind} width {w} um is under the kit's minimum {min_w} um")
    if not l >= min_l - 1e-9:
        raise DeviceError(f"{kind} length {l} um is under the kit's minimum {min_l} um")
    return {"w": microns(w), "l": microns(l)}


def ptap1_params(w: float = 0.78, l: float = 0.78) -> dict:
    if w < 0.78 - 1e-9 or l < 0.78 - 1e-9:
        raise DeviceError(f"ptap1 {w} x {l} um is under the kit's minimum 0.78 um")
    return {"w": microns(w), "l": microns(l)}


PARAMETERS = {"npn13G2": npn13g2_params, "rppd": lambda **p: resistor_params("rppd", **p),
              "rsil": lambda **p: resistor_params("rsil", **p), "ptap1": ptap1_params}

# Terminal names from the PCell's own labels. Resistor and tap pins carry none, so they are named
# by position: the resistor's lower contact is 1 and its upper one 2, as in the model's subckt.
LABELLED = {"npn13G2": {"C": "C", "B": "B", "E": "E"}}


# MEASUREMENT
@functools.cache
def _measure(cellname: str, key: tuple) -> tuple:
    params = dict(key)
    pcell_library()
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(cellname, LIBRARY, params)
    if cell is None:
        raise tech.KitError(f"PCell {cellname} is not in {LIBRARY}")
    bbox = cell.bbox()
    if bbox.empty():
        raise DeviceError(f"PCell {cellname} {params} drew nothing")
    texts = []
    text_layer = layout.find_layer(*tech.layer("TEXT"))
    if text_layer is not None:
        for shape in cell.begin_shapes_rec(text_layer).each():
            if shape.shape().is_text():
                texts.append((shape.shape().text_string, shape.shape().bbox().transformed(shape.trans()).center()))
    pins = []
    for metal in tech.METALS:
        index = layout.find_layer(*tech.layer(metal, "pin"))
        if index is None:
            continue
        for shape in cell.begin_shapes_rec(index).each():
            pins.append((metal, shape.shape().bbox().transformed(shape.trans())))
    names = LABELLED.get(cellname)
    named = {}
    if names:
        for label, position in texts:
            if label not in names:
                continue
            hits = [(metal, box) for metal, box in pins if box.contains(position)]
            if len(hits) != 1:
                raise DeviceError(f"PCell {cellname}: label {label} lies on {len(hits)} pin shapes")
            named[names[label]] = hits[0]
        if set(named) != set(names.values()):
            raise DeviceError(f"PCell {cellname}: pins {sorted(named)} found, {sorted(names.values())} expected")
    elif cellname in ("rppd", "rsil"):
        if len(pins) != 2:
            raise DeviceError(f"PCell {cellname}: {len(pins)} pin shapes, 2 expected")
        lower, upper = sorted(pins, key=lambda pin: pin[1].bottom)
        named = {"1": lower, "2": upper}
    elif cellname == "ptap1":
        if len(pins) != 1:
            raise DeviceError(f"PCell ptap1: {len(pins)} pin shapes, 1 expected")
        named = {"sub": pins[0]}
    # Origin at the lower-left corner of the bounding box, snapped to the placement grid.
    pitch = tech.PLACEMENT_PITCH
    origin = (bbox.left // pitch * pitch, bbox.bottom // pitch * pitch)
    size = (-(-(bbox.right - origin[0]) // pitch) * pitch, -(-(bbox.top - origin[1]) // pitch) * pitch)
    boxes = {name: (metal, (box.left - origin[0], box.bottom - origin[1], box.right - origin[0], box.top - origin[1]))
             for name, (metal, box) in named.items()}
    return origin, size, tuple(sorted(boxes.items()))


def measure(cellname: str, params: dict) -> dict:
    """Origin of the template in PCell coordinates, template size and pin boxes (database units)."""
    origin, size, pins = _measure(cellname, tuple(sorted(params.items())))
    return {"origin": origin, "size": size, "pins": dict(pins)}


# TEMPLATES
class DeviceTemplate(ParameterizedInstanceTemplate):
    """A kit PCell as a laygo2 template. Parameters are checked before the PCell is measured."""

    def __init__(self, cellname: str):
        self.check = PARAMETERS[cellname]
        super().__init__(LIBRARY, cellname, bbox_func=self._bbox_of, pins_func=self._pins_of)

    def pcell_params(self, params: dict) -> dict:
        return self.check(**(params or {}))

    def _bbox_of(self, params):
        size = measure(self.cellname, self.pcell_params(params))["size"]
        return np.array([[0, 0], list(size)])

    def _pins_of(self, params):
        pins = {}
        for name, (metal, box) in measure(self.cellname, self.pcell_params(params))["pins"].items():
            pins[name] = Pin(xy=np.array([[box[0], box[1]], [box[2], box[3]]]), layer=[metal, "pin"], netname=name)
        return pins

    def generate(self, name=None, shape=None, pitch=None, transform="R0", netmap=None, params=None):
        self.pcell_params(params)
        return super().generate(name=name, shape=shape, pitch=pitch, transform=transform, netmap=netmap,
                                params=dict(params or {}))


@functools.cache
def template(cellname: str) -> DeviceTemplate:
    if cellname not in PARAMETERS:
        raise DeviceError(f"no device template {cellname}")
    return DeviceTemplate(cellname)


RPPD_SHEET = 260.0     # ohm/sq, typical
RPPD_HEAD = 35e-6      # ohm m, each contact head
RPPD_WIDTH_GROWTH = 0.006  # um


def rppd_resistance(w: float, l: float) -> float:  # noqa: E741
    """Typical rppd resistance in ohm of one unbent resistor, w and l in um, with the typical model's values."""
    return RPPD_SHEET * l / (w + RPPD_WIDTH_GROWTH) + 2 * RPPD_HEAD / (w * 1e-6)
