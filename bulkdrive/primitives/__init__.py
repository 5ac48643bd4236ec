from ..schematic import OTA_UNITS
from .bulk_pair import BulkPair
from .cascode import Cascode
from .rc_comp import RcComp
from .ratio_mirror import Counts, RatioMirror, Sides, Unit, counts_from_netlist
from .rings import sub_ring, well_ring


def ota_unit(device):
    return Unit(OTA_UNITS[device].w, OTA_UNITS[device].l)


# The OTA's cross-coupled mirrors are NMOS in units of 2/2 (lower) and 11/1 (upper) and its
# load is PMOS in units of 9/2 and 9/1. Each mirror's counts come from the OTA's netlist.
NMOS_UNITS = (ota_unit("M7a"), ota_unit("M3"))
PMOS_UNITS = (ota_unit("M11"), ota_unit("M9"))
OTA_MIRRORS = {
    "mirror7": ("nfet_01v8_lvt", NMOS_UNITS, Sides("M7a", "M7b", "M3", "M5")),
    "mirror8": ("nfet_01v8_lvt", NMOS_UNITS, Sides("M8a", "M8b", "M4", "M6")),
    "load": ("pfet_01v8_lvt", PMOS_UNITS, Sides("M11", "M12", "M9", "M10")),
}


def ota_mirrors(text, cell="ota"):
    """The OTA's three mirrors as cells, with the counts of its netlist."""
    mirrors = {}
    for name, (flavour, (lower, upper), sides) in OTA_MIRRORS.items():
        counts = counts_from_netlist(text, cell, sides, lower, upper, flavour)
        mirrors[name] = RatioMirror(f"{cell}_{name}", flavour, lower, upper, counts)
    return mirrors


# The OTA's composite M3 over M7a, as 3 units of 11/1 over 14 units of 2/2.
CASCODE_UNITS = (ota_unit("M7a"), ota_unit("M3"))
CASCODE_COUNTS = (14, 3)

# The m size of the pair is the first estimate of the OTA's input pair: 50 nA in each half,
# W/L = 40. The s and l sizes hold the same W/L at the same current on a quarter and four
# times the area, and so do those of the mirror and the cascode. The ring cells follow the
# same steps around one device of W/L = 8, with 4 um fingers.
CELLS = {cell.name: cell for cell in (
    BulkPair("bulk_pair_s", w=20, l=0.5, nf=4, current=50e-9),
    BulkPair("bulk_pair_m", w=40, l=1, nf=8, current=50e-9),
    BulkPair("bulk_pair_l", w=80, l=2, nf=16, current=50e-9),
    RatioMirror("ratio_mirror_s", "nfet_01v8_lvt", Unit(1, 1), Unit(5.5, 0.5), Counts(14, 11, 14, 11)),
    RatioMirror("ratio_mirror_m", "nfet_01v8_lvt", *NMOS_UNITS, Counts(14, 11, 14, 11)),
    RatioMirror("ratio_mirror_l", "nfet_01v8_lvt", Unit(4, 4), Unit(22, 2), Counts(14, 11, 14, 11)),
    RatioMirror("ratio_mirror_pmos_m", "pfet_01v8_lvt", *PMOS_UNITS, Counts(2, 2, 4, 4)),
    Cascode("cascode_s", "nfet_01v8_lvt", Unit(1, 1), Unit(5.5, 0.5), *CASCODE_COUNTS),
    Cascode("cascode_m", "nfet_01v8_lvt", *CASCODE_UNITS, *CASCODE_COUNTS),
    Cascode("cascode_l", "nfet_01v8_lvt", Unit(4, 4), Unit(22, 2), *CASCODE_COUNTS),
    RcComp("rc_comp_s", l=42.5, segments=5, w_capacitor=15, rows=1, columns=2),
    RcComp("rc_comp_m", l=170, segments=10, w_capacitor=30, rows=1, columns=2),
    RcComp("rc_comp_l", l=680, segments=20, w_capacitor=30, rows=2, columns=4),
    sub_ring("sub_ring_s", w=4, l=0.5, nf=1),
    sub_ring("sub_ring_m", w=8, l=1, nf=2),
    sub_ring("sub_ring_l", w=16, l=2, nf=4),
    well_ring("well_ring_s", w=4, l=0.5, nf=1),
    well_ring("well_ring_m", w=8, l=1, nf=2),
    well_ring("well_ring_l", w=16, l=2, nf=4),
)}
