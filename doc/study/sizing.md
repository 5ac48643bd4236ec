# OTA sizing for sky130 at 0.6 V

We size the circuit of [topology.md](topology.md) for VDD = 0.6 V, 35 nA sunk from IBIAS and
15 pF on OUT, against the short-form rows of `signoff/ota.limits.toml`. The sized netlist is
`blocks/ota/study/sized.spice`. The schematic `blocks/ota/ota.sch` holds the same devices
written as the units its layout draws, with the lower rows of both mirrors at 14:11, chosen
again in the last sections.
Device data come from the sweeps in [sweeps/](sweeps/) (`make sweeps` at commit 89cd31a).
Every simulated figure below comes from the study run in [corners.md](corners.md) (`make
study` at commit 081a5cc), which runs the sized netlist and two variants at the five
short-form corners with the kit's continuous models, no mismatch, or from the loop-gain run
in [latch.md](latch.md) (`make latch` at commit 728ef05).

Our first sizing, with the lower rows of both mirrors at 12:5 and six Cc units, latched.
The last sections say how we found it, why our study bench missed it, and how we chose the
lower rows at 11:9 and two Cc units instead, and then at 14:11 once the loop's margin took 200
samples. The study runs and the figures before those sections are of the 11:9 design written
one line a device, as in `sized.spice`.

## What the process allows

All devices run in weak inversion, so we size by inversion level ID/(W/L). What sets the
design is how far a device's gate-source voltage moves over the corners at a fixed level.
From the sweeps (|VDS| = 0.2 V, VSB = 0):

| device kind | level (nA) | tt_27 | ss_m20 | ff_85 | sf_m20 | fs_85 |
|---|---|---|---|---|---|---|
| pfet_01v8_lvt, L 2, bias unit | 3.9 | 0.314 | 0.503 | 0.106 | 0.559 | 0.045 |
| pfet_01v8_lvt, L 1, input | 1.31 | 0.247 | 0.440 | 0.035 | 0.496 | below the sweep |
| pfet_01v8_lvt, L 2, load lower | 1.95 | 0.283 | 0.474 | 0.070 | 0.530 | 0.009 |
| nfet_01v8_lvt, L 2, fold lower | 4.39 | 0.295 | 0.364 | 0.215 | 0.315 | 0.264 |
| nfet_01v8_lvt, L 1, fold upper | 0.53 | 0.243 | 0.325 | 0.146 | 0.273 | 0.199 |
| nfet_01v8_lvt, L 1, M14 | 10 | 0.347 | 0.414 | 0.269 | 0.362 | 0.321 |
| nfet_01v8, L 1, fold upper | 0.53 | 0.334 | 0.416 | 0.236 | 0.372 | 0.280 |

|VGS| in volts. The PMOS moves by half a volt out of our 0.6 V, the NMOS by about 0.15 V. In
this kit's models the `sf` section makes the PMOS slow and the NMOS fast, and `fs` the
reverse, although the comment at the top of the kit's library says the opposite (see the
sweeps' README). So sf_m20 is the slow, cold PMOS corner and fs_85 the fast, hot one.

Three rules follow. A node set by a PMOS diode may take any voltage, but nothing may hang
from it in series. The nodes that must stay inside a window (the fold nodes, the tail, the
first-stage output Y) are set by NMOS devices or by differences of two PMOS voltages. And
all NMOS are `nfet_01v8_lvt`, because `nfet_01v8` would put the mirror gates about 0.09 V
higher (0.416 V against 0.325 V for the upper devices at ss_m20), which leaves M01 about
0.13 V.

At the levels we use, the small-signal ratios at tt_27 are:

| device kind | gm/ID (1/V) | gmb/ID (1/V) | gds/ID (1/V) |
|---|---|---|---|
| input, pfet_01v8_lvt L 1 at 1.31 nA | 22.63 | 6.37 | 0.794 |
| fold lower, nfet_01v8_lvt L 2 at 4.39 nA | 29.07 | 6.06 | 0.38 |
| fold upper, nfet_01v8_lvt L 1 at 0.53 nA | 29.29 | 6.18 | 0.474 |
| load upper, pfet_01v8_lvt L 1 at 0.49 nA | 24.16 | 6.93 | 0.799 |
| M14, nfet_01v8_lvt L 1 at 10 nA | 27.05 | 5.35 | 0.465 |
| bias unit, pfet_01v8_lvt L 2 at 3.9 nA | 21.34 | 6.03 | 0.405 |

The input's gmb/ID is 6.4 /V at tt_27 and 5.7 to 6.9 /V over the corners, above the 4 to
5 /V the plan took from the paper's figures. Our Gm still comes out below the plan's 0.8 uS,
at 0.32 uS, because the fold's recycling gain is near 1 and not N+1 (see the hand estimates),
so two Cc units, 3.6 pF, put the UGF near 13 kHz at tt_27.

## Sizes

Every mirror is built of equal units, and a finger is a unit, so nf counts units. The PMOS
bias unit is 9/2 at 17.5 nA, the fold lower unit is 2/2, and N is 11:9 in the lower rows of
both mirrors. The upper rows are 1:1 (M3:M5 and M4:M6), which sets the load current Ic equal
to the current Ib0 of M01 and M02.

| device | flavour | W/L (um) | fingers | current (nA) | level (nA) | bin: L, W per finger (um) |
|---|---|---|---|---|---|---|
| Mb | pfet_01v8_lvt | 18/2 | 2 | 35 | 3.9 | 2 to 4, 7 to 1010 |
| M0 | pfet_01v8_lvt | 54/2 | 6 | 105 | 3.9 | 2 to 4, 7 to 1010 |
| M01, M02 | pfet_01v8_lvt | 9/2 | 1 | 17.5 each | 3.9 | 2 to 4, 7 to 1010 |
| M1, M2 | pfet_01v8_lvt | 40/1 | 8 | 52.5 each | 1.31 | 1 to 1.5, 5 to 7 |
| M7a, M8a | nfet_01v8_lvt | 22/2 | 11 | 48.2 each | 4.39 | 2 to 4, 1 to 3 |
| M7b, M8b | nfet_01v8_lvt | 18/2 | 9 | 39.4 each | 4.39 | 2 to 4, 1 to 3 |
| M3, M4, M5, M6 | nfet_01v8_lvt | 33/1 | 3 | 17.5 each | 0.53 | 1 to 2, 7 to 1010 |
| M11, M12 | pfet_01v8_lvt | 18/2 | 2 | 17.5 each | 1.95 | 2 to 4, 7 to 1010 |
| M9, M10 | pfet_01v8_lvt | 36/1 | 4 | 17.5 each | 0.49 | 1 to 1.5, 7 to 1010 |
| M13 | pfet_01v8_lvt | 72/2 | 8 | 140 | 3.9 | 2 to 4, 7 to 1010 |
| M14 | nfet_01v8_lvt | 14/1 | 2 | 140 | 10 | 1 to 2, 7 to 1010 |
| Rc | res_xhigh_po | 0.35 by 170 | | | | 1.25 MOhm |
| Cc | cap_mim_m3_1 | two of 30 by 30 | | | | 3.64 pF |

Each bin runs from its lower bound up to, not including, the upper one. The test
`test_every_device_inside_its_bin` in `tests/test_study.py` holds every MOS device of
`sized.spice` and `paper_ratios.spice` to the kit's bins through `bulkdrive.tech`. The MIM
unit is the largest square Magic's generator draws.

## Currents

Every current from VDD comes from a PMOS mirror of Mb, and M3 and M4 copy M01 and M02, so
the total follows Ibias.

| branch | units of 17.5 nA | current (nA) |
|---|---|---|
| Mb, the bias branch | 2 | 35 |
| M0, the tail | 6 | 105 |
| M01 and M02, the mirror diodes | 1 + 1 | 35 |
| M11 and M12, the load composites (through M3 and M4) | 1 + 1 | 35 |
| M13, the output stage | 8 | 140 |
| total | 20 | 350 |

The study run gives 349.2, 324.5, 388.2, 316.4 and 452.8 nA at tt_27, ss_m20, ff_85, sf_m20
and fs_85, all under 0.8 uA. At fs_85 the fast PMOS puts the diode Mb at 1.9 UT, where its
channel current is short of its saturation value, so every mirror of it runs 29 % high.

## Bias point and headroom

The tail node sits a source-gate voltage above the input gates, and that voltage moves with
the wells: in the study run at tt_27 the tail is at 0.225 V for vicm = 0 V and 0.354 V for
vicm = 0.6 V. It has to stay a few UT above the fold nodes and below VDD at both rails and
every corner, while the input's own |VGS| moves from 0.035 V to 0.5 V over the corners. With
the gates at VSS the tail falls to the fold nodes at the hot corners, and the pair runs in
its linear region. We tie the gates to the fold node P1 instead, which lifts the tail by the
fold voltage (43 to 67 mV) just where that is short, and costs nothing at the slow corners,
where the tail has room. Both inputs see the same gate, so a differential signal on P1
moves both input currents together and the pair rejects it.

| corner | tail at vicm 0 V | tail at vicm 0.6 V | gain at 0 V (dB) | gain at 0.6 V (dB) |
|---|---|---|---|---|
| tt_27 | 0.225 | 0.354 | 75.8 | 73.7 |
| ss_m20 | 0.353 | 0.493 | 73.8 | 70.5 |
| ff_85 | 0.100 | 0.201 | 61.8 | 72.1 |
| sf_m20 | 0.388 | 0.532 | 76.3 | 72.9 |
| fs_85 | 0.082 | 0.162 | 54.3 | 66.4 |

The rail gain stays above the 40 dB row everywhere. The weak point is fs_85 at vicm = 0 V,
where the tail is still only 15 mV above P1, the loop needs 90 mV of input difference and the
UGF drops to 5.21 kHz (the UGF rows are judged at VDD/2 only).

Headroom of each stack at ss_m20 and ff_85, as |VDS| in UT at vicm = 0.3 V from the study
run. The lower fold devices sit near 2.1 UT by design: they are the linear-region halves of
their composites.

| stack, from VDD down | ss_m20 | ff_85 |
|---|---|---|
| input: M0, M1, lower fold | 7.8, 17.7, 2.0 | 14.6, 2.7, 2.1 |
| load diode: M11, M9, M3, lower fold | 3.0, 18.7, 3.8, 2.0 | 1.7, 1.2, 14.4, 2.1 |
| first-stage output: M12, M10, M4, lower fold | 2.7, 5.9, 16.7, 2.1 | 2.3, 8.3, 6.8, 2.0 |
| mirror diode: M01, M5, M7b | 10.3, 15.1, 2.1 | 12.1, 5.3, 2.0 |
| output: M13, M14 | 13.8, 13.8 | 9.7, 9.7 |
| bias: Mb | 22.9 | 3.5 |

The tight ones are M3 at ss_m20 (X is at 0.126 V because the slow load diode needs 0.47 V,
and at sf_m20 M3 drops to 1.4 UT), and at ff_85 the input pair at 2.7 UT and the load diode
M9 at 1.2 UT.

## Hand estimates at tt_27

Each estimate uses the sweep ratios above and the designed currents, and we compare it with
the study run at the same corner. Where the operating point of the run is needed, it is the
table in [corners.md](corners.md).

| figure | hand estimate | study run |
|---|---|---|
| current from VDD | 350 nA | 349.2 nA |
| fold voltage | 75 mV | 54 mV |
| Gm | 0.354 uS, or 0.317 uS from the run's operating point | 0.309 uS |
| second-stage gain | 29.9 dB | 32.0 dB |
| first-stage gain | 32.9 dB from L + K | 42.8 dB |
| UGF | 13.8 kHz | 13.33 kHz |
| phase margin | 88.3 degrees, output pole and zero only | 82.4 degrees |
| CMRR | 50.6/Δ, so 70 dB needs Δ below 1.6 % | 79.9 dB |
| slew rate | 4.8 to 19 V/ms falling, 9.3 V/ms rising | not run |
| loop input difference e | -0.25 mV | -0.24 mV |

**Fold voltage.** The diode composite carries J = (I + Ic + Ib0)/(N+1) = 39.4 nA below and
Ib0 = 17.5 nA above, so with x the fold voltage in UT and n = 1.34 for the lower device,
(1 - e^-x) e^(x/n) = (J/Ib0)(S5/S7b) = (39.4/17.5)(33/9) = 8.3, which gives x = 2.9. The run
has x = 2.1, because the 1 um upper devices lose some of their gate voltage to the drain
(DIBL), which the relation leaves out.

**Gm.** From the half-circuit in [topology.md](topology.md), Gm = gmb1 2 gm3 / G with
G = gm8b + gds8b + gds7a + 2 gm3 - gm7a. With the sweep ratios, gmb1 = 0.334 uS,
gm3 = 0.513 uS, gm8b = 1.145 uS and gm7a = 1.399 uS, and the linear-region gds of the lower
devices at x = 2.9 is 2.25 /V times their current, so G = 0.969 uS and Gm = 0.354 uS. With the
run's own operating point G = 1.130 + 0.156 + 0.192 + 1.038 - 1.392 = 1.124 uS and
Gm = 0.317 uS. The run's Gm, from its gain at 100 Hz (42.6 dB) times 2 pi 100 Hz Cc, is
0.309 uS. G is now about as large as its largest term, so Gm no longer hangs on a small
difference of large terms, as it did in the first sizing. The recycling gain 2 gm3/G is 0.92,
so the fold gives Gm about the input pair's own gmb.

**Gain.** The second stage gives gm14/(go13 + go14) = 27.05/(0.405 + 0.465) = 31.1, that is
29.9 dB. The first stage gives Gm/(L + K), and the paper's L and K from the run's operating
point give 4.45 and 2.78 nS, so 32.9 dB (see [topology.md](topology.md)). The run has 42.8 dB.
L leaves out the cross-coupling of the fold nodes, whose loop gain of 0.74 raises the
impedance at P2 and with it the output resistance of M4. The nodal solve of the hand checks
([../reports/ota-handcheck.md](../reports/ota-handcheck.md)), which keeps it, finds 2.30 nS at
Y and the run's 42.8 dB.

**UGF and phase margin.** Gm/(2 pi Cc) = 13.8 kHz with the run's Gm and Cc = 3.64 pF, the
two units as the run measures them. Rc = 1.254 MOhm is above 1/gm14 = 265 kOhm, so the zero
is in the left half plane at 1/(2 pi Cc (Rc - 1/gm14)) = 44.3 kHz, and the output pole
gm14/(2 pi CL) is at 40.1 kHz. Those two alone give 88.3 degrees at 13.9 kHz, as the hand
checks work it. The poles at the load diode and the mirror gates, which they leave out, take
the other 6 degrees.

**CMRR.** A common-mode step moves the tail by gmb1/(gm1 + gmb1 + go1) = 0.214 of itself,
and the tail conductance go0 = 29.3 nS lets i_cm = 0.214 go0 / 2 = 3.13 nA per volt into
each fold node. If the two halves' paths to Y differ by a fraction Δ, CMRR = Gm/(2 i_cm Δ)
= 50.6/Δ. The run's 79.9 dB at tt_27 means Δ = 0.51 %. At the other corners the run gives
57.9, 43.5, 54.1 and 24.8 dB, so with the same factor Δ grows to between 6 % and 290 %: the
load diode leaves saturation at the hot corners (M9 at 1.2 UT at ff_85), and M3 at the cold
ones, so the load mirror no longer copies with a gain of 1. The CMRR row is the main open
risk of this design. The CMRR study ([cmrr.md](cmrr.md)) reads the same figures more
simply, as the loop's input difference e times the slope of the gain over vicm, -0.431 /V at
tt_27.

As a second look at the same figure, the DC loop's input difference e shifts between the
rail runs by 1/CMRR of the 0.6 V step. From the rail table in corners.md this gives 80,
58.4, 38.2, 55.1 and 20.7 dB at the five corners, against 79.9, 57.9, 43.5, 54.1 and 24.8 dB
from AC at 0.3 V. The two agree within about 1 dB where the input stage stays linear between
the rails (at tt_27 e is printed to 0.01 mV, so the first figure is good to about 1.5 dB), and
part by 4 to 5 dB at the hot corners, where vicm = 0 V pushes the pair towards its linear
region.

**Loop input difference.** M14 needs Y at 0.345 V, while the load mirror balances with Y at
the voltage of X, 0.310 V. The first stage must hold that 35 mV difference, which takes
35 mV / 138 (its gain of 42.8 dB) = 0.25 mV at the input. From INP to Y the first stage
inverts, so INP sits 0.25 mV below INN, and e is negative. The first sizing's +0.50 mV was
taken at the unstable point, where INP inverts and the sign of e turns over with it.

**Slew rate.** A rising OUT takes M13's 140 nA into 15 pF, 9.3 V/ms, less the share that
charges Cc. A falling OUT is set by how fast Y can charge Cc, between Ic/Cc = 4.8 V/ms and
(Ic + I)/Cc = 19 V/ms, depending on how far the fold steers. The stretch row asks for 2 V/ms
on the slower edge, and the slew bench gives 5.46 V/ms at fs_85, its least corner, in the
full acceptance.

**Noise.** Flicker noise dominates at 1 Hz. From `device_noise.spice` in the study run, the
input device's gate noise is 1.08 uV/rtHz, and referred to its well it is multiplied by
gm/gmb = 3.5, which gives 5.35 uV/rtHz for the pair. A lower fold device at 48.2 nA has
1.68 uV/rtHz at its gate, 2.35 pA/rtHz at its drain. The hand checks refer every device's
noise to INP through the nodal solve and find 14.97 uV/rtHz against the noise bench's 14.73,
with 5.40 from the pair, 13.02 from the four lower fold devices and 5.0 from the rest. The
first sizing's estimate of 29 uV/rtHz counted every lower device's noise in full, and we did
not work it again.

## Noise against area

The stretch row is 5 uV/rtHz. Flicker noise falls with the square root of gate area, and with
three groups of noise sources each would have to fall below about 2.9 uV/rtHz. That takes
about 3.5 times the pair's area, 20 times the 160 um2 of gate of the lower fold devices and 3
times the rest. So much gate on g7 and g8 would load the mirror gates with several
picofarads and pull their pole down towards the UGF. So we hold the noise row out of reach
with this architecture at this current, and record it. The area row (0.1 mm2) is not what
stops it.

## Variants in the study run

Two variants at vicm = 0.3 V test the choices above.

| variant | what changes | result |
|---|---|---|
| `gates_vss` | input gates at VSS | fs_85: 54.3 dB, UGF 4.92 kHz, e 86.2 mV, CMRR 13.0 dB. ff_85: 62.5 dB, UGF 8.68 kHz |
| `pmos_output` | M14 a PMOS copy of the load composites, M13 an NMOS on its own diode | tt_27: CMRR 108.2 dB with e -0.01 mV, as Y then sits at X. sf_m20: OUT is not held at VDD/2. ff_85 and fs_85: 45.5 and 25.8 dB |

So the gates stay on P1, where fs_85 keeps its UGF, and the output stage stays an NMOS
driver, whose gate window (0.27 to 0.41 V at 10 nA over the corners) fits between the fold
nodes and VDD. The PMOS output stage shows that Y at the voltage of X is what the CMRR needs,
but it loses the gain at the hot corners and the loop does not hold OUT at sf_m20. The
bounded operating point finds a second DC point there, with OUT 1.2 mV off VDD/2 and the
loop's correction at its limit.

## Results at the corners

| corner | idd (nA) | gain (dB) | UGF (kHz) | PM (deg) | CMRR (dB) |
|---|---|---|---|---|---|
| tt_27 | 349.2 | 74.8 | 13.33 | 82.4 | 79.9 |
| ss_m20 | 324.5 | 72.3 | 12.96 | 89.4 | 57.9 |
| ff_85 | 388.2 | 69.7 | 12.06 | 78.0 | 43.5 |
| sf_m20 | 316.4 | 75.5 | 15.79 | 82.4 | 54.1 |
| fs_85 | 452.8 | 62.6 | 8.89 | 86.6 | 24.8 |

Gain, UGF, phase margin, current and the rail gain meet their rows at all five corners
without mismatch, with the least margin in the gain at fs_85 (2.6 dB). CMRR meets its row at
tt_27 only. The phase at 1 mHz lies within 0.1 degrees of 0 at every corner, so INP is the
non-inverting input everywhere. The schematic step judges the same rows with signoff's own
benches, over mismatch too ([../reports/ota-schematic.md](../reports/ota-schematic.md)).

## The latch of the first sizing

Our first sizing had the lower rows at 12:5 and six Cc units, and the study run gave it 69.1
dB of gain, 23 kHz of UGF and 80 degrees of phase margin at tt_27. The schematic run of the
project's benches showed that it latched instead ([../reports/ota-schematic.md](../reports/ota-schematic.md)).
Three things gave it away at tt_27. The ac bench found the phase at 1 mHz at -179.9 degrees,
so INP inverted where its DC loop held OUT. The nodal solve of the hand checks found a
conductance of -17.5 nS at Y. And a DC sweep of the input difference with the loop taken out
left OUT near VSS up to +1.7 mV and near VDD down to -2 mV, a hysteresis of more than 3.7 mV.

The latch is the loop of the cross-coupled mirrors, P2, composite 7, M7a into P1,
composite 8, M8a and back into P2. Its gain at DC grows with N and with the share of each
fold node's current that the diode composite takes. We measure it with `bulkdrive.loop`,
which holds OUT with the ac bench's DC loop, opens the loop for AC alone at the gate of M7a,
then at the gate of M8a, and takes each return ratio at 1 mHz. The loop gain is the larger
of the two, because where the loop is opened changes the figure, and opening it at all the
gates on g8 at once gives a negative figure that would pass any design (R35 of the plan's
review). A nodal solve from the same run's operating point gives the same figure, within
0.13 % at every corner and sample of [latch.md](latch.md) (`make latch` at commit 728ef05). On the copy of the schematic that
`tests/cases/ota_lower_row_12_5.patch` puts back at 12:5, the loop gain is 3.25 at tt_27 and
4.75 at sf_85, 1.04 at fs_85, its least corner, and from 2.86 to 6.43 over 40 samples at tt_27
and sf_85 (`python -m bulkdrive.loop report --netlist` on that copy, with the code of commit 0b9ac1c).

Our study bench missed the latch because its DC loop, like the ac bench's, is part of the
operating point, and ngspice's operating point is only a solution of the DC equations. It says
nothing about stability, so the loop holds OUT just as well at the unstable middle point of a
latch. The bench then took the phase margin as 180 degrees plus the phase at the crossing and
never looked at the phase at low frequency, so the inverted gain read as a working amplifier.
The study bench now prints the phase at 1 mHz, and `bulkdrive.study` marks a run where it lies
more than 90 degrees from 0 as one where INP inverts, whose figures do not count. The ac
bench floors such a point, and the loop gain measures the cause directly. Every study figure
of the first sizing is withdrawn, the CMRR table and the variant runs behind findings R28 to
R31 of the plan's review among them.

## Choosing N and Cc

We kept M7a and M8a near 12 units and varied the lower-row counts nA:nB of both mirrors,
with the upper rows at 3:3 units, Rc at 0.35 by 170 um and two Cc units. The loop's margin
comes first. Every corner's nominal loop gain stays below 0.9, and over 200 samples at sf_85,
the peak corner of every candidate, every sample stays below 0.9, the mean plus three
standard deviations stays below 0.9 and the mean lies at least five standard deviations below
1. Then, among the candidates that hold it and every binding row of the op and ac benches at
the five short-form corners and the ten samples, we take the one with the largest least
margin over gain, UGF and phase margin, each margin as (value - limit)/limit in the row's own
unit. CMRR is left to its own study.

`make lower-rows` sets each candidate's lower rows in the schematic netlist
(`bulkdrive.schematic.resized`), runs the loop at the 15 corners and the 200 samples and the op
and ac benches through `signoff sim`, and writes the table to [lower-rows.md](lower-rows.md),
here its run at commit ffa3d21. Gain sets the least margin of every candidate, and it falls
as nB/nA grows while the loop gain falls with it. Four candidates miss the loop's margin.
12:9 and 10:8 miss all three sample conditions or two of them, 13:10 misses the mean plus
three standard deviations (0.903), and 11:9 has one sample of 200 above the limit, sample 24
at 0.902. The best of the five that hold is 14:11, so we drew it.

| figure of 14:11 | value |
|---|---|
| loop gain, peak of the 15 corners | 0.769 at sf_85 |
| loop gain over 200 samples at sf_85 | mean 0.766, standard deviation 0.0253, peak 0.835 at sample 74 |
| mean plus three standard deviations | 0.842 |
| mean below 1 | 9.3 standard deviations |
| least margin | 3.8 %, gain 62.3 dB at fs_85 |

### Why 11:9 was left

We first chose 11:9 with a margin of every sample below 0.9 over 40 fixed seeds at sf_85,
where it peaked at 0.898. That is no margin (L1 of the layout plan's review): seeds 1001 to
1200 gave sample 1153 at 0.925, and the same netlist with its device lines in reverse order
peaked at 0.904 within seeds 1 to 40, because the kit draws each device's mismatch in the
order of the netlist. Extraction renumbers the devices, so the extracted netlist is such a
new draw. The margin therefore takes 200 samples and two conditions on their spread, and
`make check` runs it on every landing (`make loop-margin`).

The schematic also changed form (L2). Magic extracts one device per finger, and the kit scales
each instance's corner shift of vth0 with its total width (`delvto` carries a factor 0.017 x
7/w + 0.983 for `nfet_01v8_lvt`), so a device of W = 22 in 11 fingers and eleven units of
W = 2 see different corners. The schematic now writes every MOS device as the units its
layout draws, one instance per finger at nf = 1 (M7a[13:0] in xschem, XM7a_13_ to XM7a_0_ in
the netlist), and `bulkdrive netlist ota` refuses a netlist whose devices are not those units.
On the 11:9 design the unit form moved the loop gain at sf_85 from 0.818 to 0.803 and the gain
at sf_m20 from 75.5 to 74.6 dB (`signoff sim signoff/ota.toml op ac` on the netlist of commit
2beb149), and over seeds 1 to 200 it put sample 24 at 0.902, so 11:9 misses on either form.
One thing the unit form does not copy from the layout: the kit symbol's template gives each
unit its own source and drain diffusion, while the input pair's fingers share theirs, so the
schematic now overstates the pair's junctions by 1.6 to 2 times. The stretch row of the input
current rose more than that. On 11:9 the unit form alone takes it at sf_85 from 216 to 720 pA
(the ibulk bench through `signoff sim signoff/ota-full.toml ibulk --corner sf_85` on both
netlists), and the full acceptance of 14:11 gives 640 pA there. We have not traced the rest of
the rise, and the extracted netlist, with the drawn junctions, will settle it.

### Cc and Rc

Cc and Rc do not move the gain, so on 11:9 every choice of them tied on the least margin, and
we broke the tie on the next least one. The table is of that design, with the worst phase
margin and UGF over the corners and samples:

| Cc units, Rc length | PM (deg) | UGF (kHz) | next least margin |
|---|---|---|---|
| 1, 120 um | 54.5 | 16.57 | 9 % (PM) |
| 1, 170 um | 59.6 | 16.72 | 19 % (PM) |
| 1, 240 um | 64.6 | 17.05 | 29 % (PM) |
| 2, 170 um | 77.7 | 8.89 | 55 % (PM) |
| 3, 170 um | 85.1 | 6.02 | 20 % (UGF) |

So Cc is two units and Rc stays at 170 um. On 14:11 the phase margin keeps 76.9 degrees at
its least, so it asks for no other Cc. We confirmed the design on the full table and the
crossings. `make acceptance` at commit cd6d85a holds every binding row but CMRR at the 15
corners and over 40 samples, least gain 62.3 dB and least UGF 8.75 kHz at fs_85, least phase
margin 76.9 degrees at ff_27 ([../reports/acceptance-schematic.md](../reports/acceptance-schematic.md)),
and `make crossings` at commit 800e887 holds every row at the four crossings inside the
specification ([../reports/crossings.md](../reports/crossings.md)).

## CMRR over mismatch

The row `cmrr_mc` asks for 70 dB in each of ten fixed-seed samples at tt_27. On the drawn
14:11 design the OTA run of `make check` gives 39.3 to 61.3 dB over the samples, all ten
short, against 78.0 dB without mismatch (`signoff run signoff/ota.toml` at commit 800e887),
and the full acceptance 38.1 to 68.1 dB over 40 samples. We record each attempt at the row
here, since it may stand at a release only after three recorded attempts. The attempts below
ran on the 11:9 design, written one line a device, before the lower rows moved.

| attempt | what changed | CMRR without mismatch | CMRR over the ten samples |
|---|---|---|---|
| 1 | M7b and M8b at 10 units in place of 5, the 12:10 ratio that keeps INP non-inverting | 77.9 dB | 39.1 to 69.8 dB, no sample at 70 dB |

Attempt 1 ran at commit 993dae0 on the schematic netlist of the first sizing with both
lower-row devices doubled:

    sed -E "/^XM[78]b /s/W=10 nf=5 /W=20 nf=10 /" build/netlist/ota.spice > build/variants/ota_12_10.spice
    signoff sim signoff/ota.toml cmrr --corner tt_27 --samples 10 -D netlist=build/variants/ota_12_10.spice

The samples' ratios spread with a sigma of 4.95e-3 about a mean near zero, which alone is
46 dB. So the row is set by mismatch between the two halves and not by the systematic
common-mode gain, and a ratio or bias change that only moves the nominal point cannot meet
it. The 11:9 design tells the same story. The CMRR study ([cmrr.md](cmrr.md)) then made
three attempts of its own on the 11:9 design. None holds the row with every other requirement,
and over mismatch it finds 70 dB out of reach: the offset times the slope of the gain over vicm
has to fall 36 times, which neither area within the area row nor a gate that tracks the tail
gives. The drawn design stays. The move to 14:11 units leaves that reasoning as it was, since
it changes neither the pair nor the bias devices that carry most of the mismatch.
