from .bulk_pair import BulkPair
from .rings import sub_ring, well_ring

# The m size of the pair is the first estimate of the OTA's input pair: 50 nA in each half,
# W/L = 40. The s and l sizes hold the same W/L at the same current on a quarter and four
# times the area. The ring cells follow the same steps around one device of W/L = 8, with
# 4 um fingers.
CELLS = {cell.name: cell for cell in (
    BulkPair("bulk_pair_s", w=20, l=0.5, nf=4, current=50e-9),
    BulkPair("bulk_pair_m", w=40, l=1, nf=8, current=50e-9),
    BulkPair("bulk_pair_l", w=80, l=2, nf=16, current=50e-9),
    sub_ring("sub_ring_s", w=4, l=0.5, nf=1),
    sub_ring("sub_ring_m", w=8, l=1, nf=2),
    sub_ring("sub_ring_l", w=16, l=2, nf=4),
    well_ring("well_ring_s", w=4, l=0.5, nf=1),
    well_ring("well_ring_m", w=8, l=1, nf=2),
    well_ring("well_ring_l", w=16, l=2, nf=4),
)}
