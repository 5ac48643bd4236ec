# The cascode composite and the R-C cell

These are the last two primitives of the library. The stacked cascode is the composite M3
over M7a that the OTA uses four times, and the R-C cell is the OTA's compensation, Rc in
series with Cc. This note says how we draw them, what the sign-off of commit 6ffc4a7 gave
for them (`signoff run signoff/primitives.toml` in `.ci/run` on a clean clone, held to two
cores), and how the bench figures compare with hand figures.

## The cascode composite

Two `nfet_01v8_lvt` share the gate G and the bulk B. The upper device runs from D to X and
the lower one from X to S. X is a port, because the OTA's input pair folds its current into
that node (p1 or p2 in the OTA).

| port | what it is |
|---|---|
| D | drain of the upper device |
| G | both gates |
| X | inner node, source of the upper and drain of the lower device |
| S | source of the lower device |
| B | bulk, the p+ ring and every dummy |

| cell | upper, units of W/L | lower, units of W/L | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|
| `cascode_s` | 3 of 5.5/0.5 | 14 of 1/1 | 32.9 x 13.4 | 440.1 | 34.7 |
| `cascode_m` | 3 of 11/1 | 14 of 2/2 | 48.9 x 19.9 | 971.9 | 57.0 |
| `cascode_l` | 3 of 22/2 | 14 of 4/4 | 80.9 x 32.9 | 2659.7 | 101.8 |

The m size is the OTA's M3 over M7a as the schematic has it now, 3 units of 11/1 over 14
units of 2/2. The plan still says 11 units below, which was M7a before the loop margin chose
14:11. `tests/test_cascode.py` reads both counts from a freshly written OTA netlist, so a
change of the OTA shows there. The s and l sizes keep both W/L on a quarter and four times
the gate area. Every unit is an instance of its own at nf = 1, as in the OTA's schematic.
The lower units lie in one row and the upper units in another, each row with a dummy on B at
either end, a tap strip between them and the p+ ring on B around both. The rows, channels,
risers and gate plate are the ratio mirror's own code.

## The R-C cell

A `res_xhigh_po` runs from A to the MIM's top plate, and the `cap_mim_m3_1` bottom plate is
B. The resistor's body sits on the substrate, inside a p+ ring on VSS.

| port | what it is |
|---|---|
| A | the resistor's free end, on met1 |
| B | the MIM's bottom plates, on met4 |
| VSS | the ring, and so the resistor's body |

| cell | resistor, W/L as bodies | MIM units | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|
| `rc_comp_s` | 0.35/42.5 as 5 of 8.5 | 2 of 15 x 15 | 52.6 x 26.2 | 1374.7 | 68.6 |
| `rc_comp_m` | 0.35/170 as 10 of 17 | 2 of 30 x 30 | 86.7 x 41.2 | 3568.5 | 221.6 |
| `rc_comp_l` | 0.35/680 as 20 of 34 | 8 of 30 x 30, 2 rows | 161.1 x 77.3 | 12448 | 855.6 |

The m size is the OTA's Rc and Cc. The s and l sizes have a quarter and four times its R,
and a quarter (within 2 %, as two 15 x 15 units carry more perimeter) and four times its C.

Magic draws this resistor only at fixed widths, so the netlist's `res_xhigh_po` at W = 0.35
is drawn by the kit's `_0p35` generator with `snake 0` and `guard 0`. Its bodies stand side
by side, and the cell joins them in series on met1 at alternate ends. A snaked body would
extract about 0.26 um longer at each bend (finding L4), while a chain of straight bodies
extracts as bodies of exactly l / n, which LVS adds up and compares with the netlist's one
device. We tried that comparison once by hand, with the netlist of `rc_comp_m` changed to
L = 175 in a scratch configuration, and LVS failed with "XR is res_xhigh_po W=0.35 L=175 in
the schematic and W=0.35 L=170 in the layout".

Each MIM unit is one call of the kit's generator. The generator's own arrays leave their
units unjoined, so the cell joins the top plates on met4 below each row and the bottom-plate
strips on met4 above it. The top plates' bar and riser are 3.2 um wide, because a 1 um bar
meeting the plates' edge broke Magic's met4.5a, which judges narrow metal attached to metal
wider than 3 um. The top plate comes down to met1 in a via stack more than 5 um clear of
every capm, past the 1.34 um of capm.11.

Passives take their own path through the device code (finding L3). `Passive` in
`bulkdrive.magic` maps the resistor to the generator of its width and refuses any width the
kit has no generator for, listing those it has. `bulkdrive.tech` checks each size against
the generator's own defaults in the kit's Magic file (the MIM from 2 to 30 um on each side,
the resistor from 0.5 um long), and each cached GDS against its own layers, poly and no
diffusion for the resistor and met3, capm and met4 and no poly for the MIM. `tech.py` now
has via2, met3, via3, met4 and capm with their rule names.

## Sign-off

All six cells pass DRC (Magic's full rules and the kit's KLayout deck), LVS and extraction.
LVS matches the cascodes with 21 devices and 5 ports, `rc_comp_s` and `rc_comp_m` with 3
devices and `rc_comp_l` with 9, each resistor chain merged into one device. `make
check-layout` reports one closed ring around every device in each cell, p+ on B for the
cascodes and p+ on VSS for the R-C cells. It now counts resistor bodies and MIM plates as
devices beside the gates, so a ring around the resistor alone fails.

## The cascode bench

`benches/primitives/cascode.sp` sinks 17.7 nA at D, the current of the OTA's M3 at tt_27,
and feeds 31.5 nA more into X, so that the lower row carries the 49.2 nA of M7a, where the
input pair folds in. The three sizes have the same W/L in each row, so the same currents put
them at the same inversion level. A DC servo holds D at 0.31 V, the OTA's node x at tt_27.
A second instance of each size with D tied to X leaves the upper row idle and so is the lower
row alone, at the same 49.2 nA and drain voltage. `cascode_rout` is the composite's output
resistance at 1 Hz over that of the lower row alone, on the extracted cells.

| corner | s | m | l |
|---|---|---|---|
| tt_27 | 9.46 | 7.40 | 7.16 |
| ss_m20 | 9.74 | 7.20 | 7.03 |
| ff_85 | 9.24 | 7.76 | 7.36 |

The gain is modest for a cascode, because the two rows share one gate. X settles 48 mV
above S at m and tt_27, as in the OTA, less than two thermal voltages, so the lower row is
near its linear region and its own output resistance in the composite is 3.8 MOhm, against
60.8 MOhm alone at 0.31 V.

`python -m bulkdrive.cascode` compares the m size at tt_27 with a hand figure from the same
run's operating point on the schematic netlist, ro_upper + ro_lower (1 + (gm_upper +
gmb_upper) ro_upper) over 1 / gds of the lower row alone, each row summed over its units.

| row | gm (nS) | gmb (nS) | gds (nS) | ro (MOhm) |
|---|---|---|---|---|
| upper | 521.9 | 106.4 | 7.533 | 132.7 |
| lower | 1431.1 | 301.3 | 265.8 | 3.762 |
| lower alone | | | 16.44 | 60.83 |

That gives 450.3 MOhm for the composite and a ratio of 7.402 by hand, against 7.401
simulated. `tests/test_cascode_hand.py` holds the two within 5 %, and a factor of 2 in any
term, or the rows swapped, falls outside it.

## The R-C bench

`benches/primitives/rc.sp` drives A with an AC source and returns B through a 0 V source,
with VSS at ground, and takes Z = v(A) / i(B) at one frequency near each size's corner at tt
(550 kHz, 35 kHz and 2.2 kHz). R is Re Z and C is -1 / (omega Im Z). The same deck holds the
kit's own resistor and MIM units at the netlist's W and L, and each figure is the error
against them in the same run and corner, because the resistor's corners alone move R by 15 %.

| corner | R error s, m, l (%) | C error s, m, l (%) |
|---|---|---|
| tt_27 | 0.41, 0.17, 0.11 | 4.99, 4.62, 4.72 |
| ss_m20 | 0.33, 0.13, 0.09 | 4.46, 4.15, 4.24 |
| ff_85 | 0.49, 0.20, 0.13 | 5.65, 5.19, 5.31 |

`rc_r` is met at the three corners. `rc_c` is met at tt_27 and ss_m20 and misses at ff_85 at
every size.

The whole C error is one wiring capacitor of the extracted netlist, between top and B, of
45.4 fF in `rc_comp_s`, 166.2 fF in `rc_comp_m` and 680.8 fF in `rc_comp_l`. Magic counts
met4 over met3 at 84.03 aF/um2 in the kit's extraction rules, and the MIM's met4 over its
capm is 876.8 um2 a unit, so 73.7 fF a unit comes from the plate area alone and the side
overlap adds about 9 fF. But capm, the MIM's top plate, lies between met4 and met3 at
met4's potential, so that field ends on capm, and the MIM model already holds the plates'
capacitance. The kit's rules take no plane of the capacitor layers as a shield between met3
and met4. Taking the capacitor out, the C error is 0.02 to 0.09 % at every size and corner.
Since signoff's extraction, not the cell, makes the miss, `rc_c` stands in `signoff/pending`
as a `tool:` row, and `tests/test_rc_comp.py::test_drawn_plates_are_the_netlist_units`
stands in, holding every drawn capm to the netlist's units. We kept the kit's MIM as it
draws it rather than thin its met4 to shrink the count. The OTA's Cc will read the same 4.6 %
high after extraction.

`bulkdrive.rc` gives the hand figures from the kit's model files. R is the sheet resistance
`sw_sky130_fd_pr__res_xhigh_po_rs` (2000 ohm per square) over the effective length and width
of `models_resistors.spice`, plus the model's head resistance `rhead0` at each end. C is
`sw_cap_mim_ca` (2 fF/um2) over the plate grown by `sw_cap_mim_dw` (0.15 um). For the m size
at tt that is 1253.7 kOhm and 3.636 pF, against 1254.6 kOhm and 3.636 pF for the kit's
devices in the bench. `tests/test_rc.py` holds all three sizes at the three corners within
1 %.

## Tests

| file | what it holds |
|---|---|
| `tests/test_cascode.py` | the netlist's units, the m size against the OTA, the s and l steps, bad counts and `nokit`, the drawn rows and ring, a ring opened by one grid step |
| `tests/test_rc_comp.py` | the netlist, the m size against the OTA's Rc and Cc, the s and l steps, bad sizes, the drawn bodies adding up to L, the drawn plates, the labels, the ring around every device |
| `tests/test_tech.py`, `tests/test_magic.py` | the generator of each width, each passive range one grid step past its end, a garbled or missing Magic file, cached passives with wrong layers |
| `tests/test_primitive_benches.py` | both benches through `signoff sim` on stand-ins, R and C errors just inside and just past 5 % on each side with R and C unequal, cascode ratios of 42, 62 and 82, and broken stand-ins that leave no figure |
| `tests/test_cascode_hand.py`, `tests/test_rc.py` | the hand figures, a factor of 2 and a swap outside the tolerance, and the hand figure against the bench on the kit's devices |

## What is left

The hand check of the cascode reads device names, so it runs on the schematic netlist only.
In ngspice 45 the kit's xhigh_po resistor does not move with temperature. A deck of one
0.35/170 resistor at tt, run at -20, 27 and 85 C with `option temp`, gave 1253.69, 1253.69 and
1253.68 kOhm, although the model's body carries tc1 = -2.47e-3/K. Both sides of the
R-C bench lose it alike, so the rows do not move, but the OTA's zero moves less over
temperature in simulation than it would on silicon.
