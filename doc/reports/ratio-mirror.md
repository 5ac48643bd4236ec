# The ratioed mirror

The N:1 mirror is the primitive the OTA needs three times: mirror 7 (M3, M5, M7a, M7b), mirror
8 (M4, M6, M8a, M8b) and the PMOS load (M9 to M12). This note says how we draw it, how its
counts come from a netlist, and what the sign-off and the hand check gave at commit 444388c.
Commit bd52bb9 moved the NMOS cells from 11:9 to 14:11 in both rows, so every NMOS figure below
was made again on the 14:11 cells. The PMOS cell did not change, and neither did its figures.

## The design

Each cell has two composite sides, A and B. A side is a lower device (drain XA or XB, source
S) under an upper device (drain DA or DB, source XA or XB), all on one gate G and bulk B. The
inner nodes are ports because the OTA folds the input pair's current into them.

| port | what it is |
|---|---|
| DA, DB | drains of the upper devices, B's is the diode side on the bench |
| XA, XB | inner nodes, drain of the lower and source of the upper device of each side |
| G | all gates |
| S | sources of the lower devices |
| B | bulk, the guard ring, every dummy and, for PMOS, the n-well |

Every device is a whole number of unit fingers, and each unit is a Magic device of its own,
so a side can grow one unit at a time and the extracted netlist holds identical units. The
lower devices share one row and the upper devices another. Each row puts both sides on one
centre: even counts mirror about the middle, an odd count puts one unit there, and two odd
counts (11:9, or the OTA's 3:3) leave the middle slot to a dummy and place three units of
each side so that both sums of positions come to zero. A row has a dummy at each end, a row
of dummies lies below the lower row and above the upper row, and every dummy has gate, drain
and source on B. The two rows face each other with their gate pads, under one met2 plate
that is G. Each row's drains and sources drop to met2 tracks in a channel beside it, and two
met1 risers join the XA and XB tracks of both channels. A tap ring on B, with a strip across
the cell in each gap between rows, keeps every diffusion within the 15 um that latch-up rule
LU.2 allows. A PMOS cell sits in one n-well, tied to B through its n+ ring and strips.

| cell | flavour | lower row, units of W/L | upper row, units of W/L |
|---|---|---|---|
| `ratio_mirror_s` | `nfet_01v8_lvt` | 14:11 of 1/1 | 14:11 of 5.5/0.5 |
| `ratio_mirror_m` | `nfet_01v8_lvt` | 14:11 of 2/2 | 14:11 of 11/1 |
| `ratio_mirror_l` | `nfet_01v8_lvt` | 14:11 of 4/4 | 14:11 of 22/2 |
| `ratio_mirror_pmos_m` | `pfet_01v8_lvt` | 2:2 of 9/2 | 4:4 of 9/1 |

The m size has the OTA's units and the lower counts of its cross-coupled mirrors, and s and
l keep its ratio and current density on a quarter and four times its area. The cells keep
the upper counts in the ratio of the lower ones, so they copy nA/nB, which is what the locked
`mirror_ratio` row judges (R36). The plan speaks of 12:10, the ratio before the sizing that
stopped the first stage from latching. That sizing chose 11:9, and a loop-gain margin over
200 mismatch samples then chose the lower rows again at 14:11 (commit edb8ea7), because 11:9
missed it at sf_85. The OTA is now 14:11, and so is the m size.

## Counts from a netlist

`bulkdrive.primitives.ota_mirrors` reads the four counts of each of the OTA's mirrors from
the widths in its netlist, and each mirror is then a cell of the same code. A width that is
not a whole number of units, another length or another flavour is refused with the device's
name. On the drawn schematic mirror 7 and mirror 8 are 14:11 under 3:3 and the load is 2:2
under 4:4. The `m7b_double` copy (`tests/cases/ota_m7b_double.patch`, M7b alone at twice its
width) maps to 14:22 under 3:3 in mirror 7, with mirror 8 unchanged, and a width of 1.5 units
is refused (`tests/test_ratio_mirror.py`).

## Sign-off

`signoff run signoff/primitives.toml` at commit 444388c passed DRC, LVS and extraction for
the three NMOS sizes, and `signoff run signoff/mirror-pmos.toml` at the same commit ended in
SIGNOFF PASS. `make check-layout` reports one closed ring on B around every gate in each
cell, and the PMOS cell's n-well on B.

| cell | area (um2) | wiring (fF) | ratio error at tt_27 (%) | at ss_m20 (%) | at ff_85 (%) |
|---|---|---|---|---|---|
| `ratio_mirror_s` | 1286.3 | 127.1 | 8.0e-08 | 6.6e-08 | 1.8e-07 |
| `ratio_mirror_m` | 2981.7 | 209.6 | 3.1e-07 | 7.8e-07 | 9.4e-08 |
| `ratio_mirror_l` | 8478.6 | 377.8 | 7.8e-07 | 2.0e-06 | -4.3e-08 |
| `ratio_mirror_pmos_m` | 1050.1 | 186.0 | -1.5e-07 | 2.7e-08 | -1.3e-07 |

The ratio error comes from `benches/primitives/mirror.sp` (40 nA into side B) and
`benches/primitives/mirror_pmos.sp` (17.5 nA out of side B), with the output drain held at the
diode's drain voltage, on the extracted netlists. The `mirror_ratio` row is met at every
corner, and the l size at tt_27 and the m size at ss_m20 printed the same figure. The errors
are this small because the extracted units are identical. The schematic netlist is not: it
has one instance per side, and the kit's corner shift of the threshold scales with an
instance's total width, so A and B get different thresholds at the process corners. `signoff sim
signoff/primitives.toml mirror --schematic` at the same commit gives 0.197, 0.085 and 0.039 %
at ss_m20 and -0.147, -0.065 and -0.030 % at ff_85 for s, m and l. A hand sum of those
threshold shifts, worked on the cells of bd52bb9 and not kept as a check, gave 0.199, 0.085 and
0.039 % at ss_m20 and -0.147, -0.064 and -0.029 % at ff_85. It takes each lower device's
shift from the kit's delvto, which depends on the instance's whole width, times the pair's
gm/ID, and adds gds/ID times the difference of the simulated drain voltages.

The OTA's own instances, mirror 7 and mirror 8 at 14:11 under 3:3, the load and mirror 7 with
M7b doubled at 14:22 under 3:3, were drawn from the same code as bd52bb9 and passed DRC,
LVS and extraction in a scratch configuration under `build/`. That run is not in CI. The
OTA's own LVS and rows will judge them once the OTA has a layout.

## Hand check

`python -m bulkdrive.mirror` runs the bench's circuit for the m size at tt, 27 C and compares
the simulated ratio error with a figure from the lower devices' operating point in the same
run. The two sides share gate and source, so per unit of width their currents differ only
through the drain voltage, (gds/ID)(V_XA - V_XB), and the threshold, -(gm/ID)(vth_A - vth_B).
BSIM4's gds already holds the threshold's drain dependence, and the module checks on one
lower unit alone that the reported vth does not move with the drain, so the two terms add.
The cell itself gives zero both ways, so we also run mirror 7 of the OTA in its place (upper
3:3 over lower 14:11) and the m cell with 2 mV more threshold on its lower A device.

| point | V_XA - V_XB (mV) | drain term (%) | vth_A - vth_B (mV) | threshold term (%) | by hand (%) | simulated (%) |
|---|---|---|---|---|---|---|
| `ratio_mirror_m` | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | -0.0002 |
| mirror 7 of the OTA | -4.509 | -8.296 | 0.000 | 0.000 | -7.961 | -7.894 |
| m with lower A 2 mV higher | +1.496 | +0.406 | +2.000 | -5.833 | -5.282 | -5.276 |

Hand and simulation agree within 5 % of the simulated figure at every point, tight enough to
catch either term doubled, halved or of the wrong sign, which `tests/test_mirror.py` holds.
Mirror 7 copies 7.89 % short of 14/11 because its 1:1 upper row pulls XA 4.5 mV below XB, as
R36 found for 12:10. That is why the cells keep the upper counts in the lower ratio.

## Bench tests

`tests/test_mirror_bench.py` runs both benches through `signoff sim` at tt_27 on ideal
stand-ins with known ratios: +1.9, +2.1, -1.9 and -2.1 % at each size, where each figure is
read back within 1e-6 points and the row is met inside 2 % and missed past it. A stand-in
without its XB port leaves no figure, and signoff reports the row as not measured. A stand-in
with an open diode side has no DC solution, ngspice falls back to its transient search and
prints 5e+07 %, which the row misses. That fallback is ngspice's, left on in signoff's runs,
and a circuit with no DC point could in principle print a plausible figure that way.

## Not done

We did not measure the ratio's spread over mismatch, because the locked row has no samples
and the issue asks for none. The cells' schematic lines carry no junction areas, so schematic
runs of the cells have no junction capacitance or leakage. The extracted netlists that
signoff judges do have them.
