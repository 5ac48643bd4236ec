from .bulk_pair import BulkPair

# The m size is the first estimate of the OTA's input pair: 50 nA in each half, W/L = 40.
# The s and l sizes hold the same W/L at the same current on a quarter and four times the area.
CELLS = {cell.name: cell for cell in (
    BulkPair("bulk_pair_s", w=20, l=0.5, nf=4, current=50e-9),
    BulkPair("bulk_pair_m", w=40, l=1, nf=8, current=50e-9),
    BulkPair("bulk_pair_l", w=80, l=2, nf=16, current=50e-9),
)}
