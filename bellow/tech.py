"""SG13G2 layers, design rules and grid."""

import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .errors import Refusal

KIT = "ihp-sg13g2"
GRID_NM = 5
DBU_UM = 0.001

# Rule values in um, named as in the SG13G2 layout rules
RULES = {
    "Act.a": 0.15,   # Activ width
    "Act.b": 0.21,   # Activ space or notch
    "Act.c": 0.23,   # Activ drain/source extension past GatPoly
    "Act.d": 0.122,  # Activ area, um2
    "Act.e": 0.15,   # Activ enclosed area, um2
    "Gat.a": 0.13,   # GatPoly width, 1.2 V gate length
    "Gat.b": 0.18,   # GatPoly space or notch
    "Gat.c": 0.18,   # GatPoly end cap past Activ
    "Gat.d": 0.07,   # GatPoly space to Activ
    "Gat.e": 0.09,   # GatPoly area, um2
    "Cnt.a": 0.16,   # Cont size, exact
    "Cnt.b": 0.18,   # Cont space
    "Cnt.b1": 0.20,  # Cont space in arrays of more than 4 by 4, one direction
    "Cnt.c": 0.07,   # Activ enclosure of Cont
    "Cnt.d": 0.07,   # GatPoly enclosure of Cont
    "Cnt.e": 0.14,   # Cont on GatPoly to Activ
    "Cnt.f": 0.11,   # Cont on Activ to GatPoly
    "M1.a": 0.16,    # Metal1 width
    "M1.b": 0.18,    # Metal1 space or notch
    "M1.c": 0.0,     # Metal1 enclosure of Cont
    "M1.c1": 0.05,   # Metal1 end-cap enclosure of Cont
    "M1.d": 0.09,    # Metal1 area, um2
    "M1.e": 0.22,    # Metal1 space where one line is wider than M1.e_w, run over 1 um
    "M1.e_w": 0.30,  # Metal1 width above which M1.e holds
    "M1.f": 0.60,    # Metal1 space where one line is wider than M1.f_w, run over 10 um
    "M1.f_w": 10.0,  # Metal1 width above which M1.f holds
    "V1.a": 0.19,    # Via1 size, exact
    "V1.b": 0.22,    # Via1 space
    "V1.c": 0.01,    # Metal1 enclosure of Via1
    "V1.c1": 0.05,   # Metal1 end-cap enclosure of Via1
    "M2.a": 0.20,    # Metal2 width
    "M2.b": 0.21,    # Metal2 space or notch
    "M2.c": 0.005,   # Metal2 enclosure of Via1
    "M2.c1": 0.05,   # Metal2 end-cap enclosure of Via1
    "M2.d": 0.144,   # Metal2 area, um2
    "TV1.a": 0.42,   # TopVia1 size, exact (Vmim on MIM)
    "TV1.b": 0.42,   # TopVia1 space
    "TV1.c": 0.10,   # Metal5 enclosure of TopVia1
    "TV1.d": 0.42,   # TopMetal1 enclosure of TopVia1
    "TM1.a": 1.64,   # TopMetal1 width
    "TM1.b": 1.64,   # TopMetal1 space or notch
    "MIM.a": 1.14,   # MIM width
    "MIM.b": 0.60,   # MIM space
    "MIM.c": 0.60,   # Metal5 enclosure of MIM
    "MIM.d": 0.36,   # MIM enclosure of TopVia1 (Vmim)
    "MIM.e": 0.60,   # TopMetal1 space to MIM
    "MIM.f": 1.30,   # MIM area per device, least, um2
    "MIM.g": 5625.0, # MIM area per device, greatest, um2
    "Mn.a": 0.20,    # Metal2 to Metal5 width
    "Mn.b": 0.21,    # Metal2 to Metal5 space or notch
    "Mn.d": 0.144,   # Metal2 to Metal5 area, um2
    "Mn.f": 0.60,    # Metal2 to Metal5 space where one line is wider than 10 um, run over 10 um
    "M4.c1": 0.05,   # Metal4 end-cap enclosure of Via3
    "Vn.a": 0.19,    # Via2 to Via4 size, exact
    "Vn.b": 0.22,    # Via2 to Via4 space
    "Vn.c": 0.005,   # Metal(n) enclosure of Via(n)
    "Vn.c1": 0.05,   # Metal(n) end-cap enclosure of Via(n)
    "pSD.a": 0.31,   # pSD width
    "pSD.b": 0.31,   # pSD space or notch
    "pSD.c": 0.18,   # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,  # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,   # pSD space to unrelated N+Activ in PWell
    "pSD.d1": 0.03,  # pSD space to N+Activ in NWell
    "pSD.i": 0.30,   # pSD enclosure of PFET gate
    "pSD.j": 0.30,   # pSD space to NFET gate
    "pSD.k": 0.25,   # pSD area, um2
    "pSD.l": 0.25,   # pSD enclosed area, um2
    "NW.a": 0.62,    # NWell width
    "NW.b1": 1.80,   # NWell space between regions on different nets (PWell width)
    "NW.c": 0.31,    # NWell enclosure of P+Activ
    "NW.d": 0.31,    # NWell space to external N+Activ
    "NW.e": 0.24,    # NWell enclosure of NWell tie
    "NW.f": 0.24,    # NWell space to substrate tie
    "Sal.a": 0.42,   # SalBlock width
    "Sal.b": 0.42,   # SalBlock space or notch
    "Sal.c": 0.20,   # SalBlock extension over Activ or GatPoly
    "Sal.d": 0.20,   # SalBlock space to unrelated Activ or GatPoly
    "Sal.e": 0.20,   # SalBlock space to Cont
    "EXTB.a": 0.31,  # EXTBlock width
    "EXTB.b": 0.31,  # EXTBlock space or notch
    "EXTB.c": 0.31,  # EXTBlock space to pSD
    "pSD.n": 0.18,   # pSD enclosure of p-type poly resistors
    "Rppd.a": 0.50,  # rppd GatPoly width
    "Rppd.b": 0.18,  # rppd pSD enclosure of GatPoly
    "Rppd.c": 0.20,  # rppd SalBlock space to Cont, exact
    "Rppd.d": 0.18,  # rppd EXTBlock enclosure of GatPoly
    "Rppd.e": 0.50,  # rppd SalBlock length
    "LU.a": 20.0,    # P+Activ in NWell to an NWell tie, max
    "LU.b": 20.0,    # N+Activ in PWell to a substrate tie, max
    "LU.d": 6.0,     # NWell tie Activ extension beyond Cont, max (LU.d1, the substrate tie's, is the same)
}

# Valid range of the 1.2 V MOS model, from the header of the kit's model parameters, um per finger
MOS_MODEL_RANGE = {"w": (0.15, 10.0), "l": (0.13, 10.0)}

# Least rppd from the layout rules, largest from the kit's rppd device parameters (rppd_maxW, rppd_maxL),
# um; the rppd model card states no range
RPPD_RANGE = {"w": (RULES["Rppd.a"], 1000.0), "l": (RULES["Rppd.e"], 1000.0)}

# Layers that the generators draw, by their names in the kit's layer properties
LAYER_NAMES = {
    "activ": "Activ.drawing",
    "gatpoly": "GatPoly.drawing",
    "polyres": "PolyRes.drawing",
    "cont": "Cont.drawing",
    "psd": "pSD.drawing",
    "salblock": "SalBlock.drawing",
    "extblock": "EXTBlock.drawing",
    "nwell": "NWell.drawing",
    "metal1": "Metal1.drawing",
    "metal1_pin": "Metal1.pin",
    "metal1_text": "Metal1.text",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "metal2_pin": "Metal2.pin",
    "metal2_text": "Metal2.text",
    "via2": "Via2.drawing",
    "metal3": "Metal3.drawing",
    "metal3_pin": "Metal3.pin",
    "metal3_text": "Metal3.text",
    "via3": "Via3.drawing",
    "metal4": "Metal4.drawing",
    "metal4_text": "Metal4.text",
    "via4": "Via4.drawing",
    "metal5": "Metal5.drawing",
    "metal5_pin": "Metal5.pin",
    "metal5_text": "Metal5.text",
    "mim": "MIM.drawing",
    "vmim": "Vmim.drawing",
    "topvia1": "TopVia1.drawing",
    "topmetal1": "TopMetal1.drawing",
    "topmetal1_pin": "TopMetal1.pin",
    "topmetal1_text": "TopMetal1.text",
}


class TechError(Refusal):
    """A kit, a layer or a value that the technology cannot give."""


def kit_root(kit=KIT):
    if kit != KIT:
        raise TechError(f"unknown kit {kit!r}: bellow draws for {KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError(f"PDK_ROOT is not set; set it to the folder that holds {kit}")
    folder = Path(root) / kit
    if not folder.is_dir():
        raise TechError(f"PDK_ROOT is {root}, which holds no {kit}")
    return folder


def layer_properties_path(kit=KIT):
    return kit_root(kit) / "libs.tech/klayout/tech/sg13g2.lyp"


def read_layer_properties(path):
    """{name: (layer, datatype)} from a KLayout .lyp file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise TechError(f"cannot read the layer properties {path}: {error}") from error
    found = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source:
            continue
        try:
            layer, datatype = source.split("@")[0].split("/")
            found[name.strip()] = (int(layer), int(datatype))
        except ValueError as error:
            raise TechError(f"{path}: layer {name!r} has a source {source!r} that is no layer/datatype") from error
    return found


def load_layers(path=None):
    table = read_layer_properties(path or layer_properties_path())
    missing = [name for name in LAYER_NAMES.values() if name not in table]
    if missing:
        raise TechError(f"the layer properties lack {', '.join(missing)}")
    return {key: table[name] for key, name in LAYER_NAMES.items()}


_layers = None


def layer(key):
    """(layer, datatype) of a drawn layer, read from the kit on first use."""
    global _layers
    if _layers is None:
        _layers = load_layers()
    return _layers[key]


def rule(name):
    return RULES[name]


def nm(value_um):
    """A length in um as integer nm, which must lie on the 5 nm grid."""
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % GRID_NM:
        raise TechError(f"{value_um} um is off the {GRID_NM} nm grid")
    return value


def rule_nm(name):
    return nm(RULES[name])


def snap_up(value_nm):
    return -(-value_nm // GRID_NM) * GRID_NM


def snap_down(value_nm):
    return (value_nm // GRID_NM) * GRID_NM
