# CMRR of the OTA over the corners and mismatch

The OTA has to reject its input common mode by 70 dB at every corner and in every mismatch
sample, and the drawn design (lower rows 11:9, two Cc units) does not. This note finds out why,
records the three attempts we made inside the reference paper's structure, and says what we
kept. The short answer is that the common-mode gain is the input offset times the slope of the
pair's transconductance over the common mode. The first attempt removes the systematic offset
and meets 70 dB at the five short-form corners, but it costs the loop margin of the
cross-coupled mirrors and the window of the well bias, so we did not carry it into the
schematic. The random offset sets CMRR over mismatch, and no attempt moved it. The drawn design
stays, and both CMRR rows stay open in `signoff/pending`.

## The runs

Every figure below comes from runs at commit 2bfa39f with signoff 1.6c on 2026-12-25, in a
clean work tree, from the project's root. The candidate netlists are in
`blocks/ota/study/cmrr/`, written by `python blocks/ota/study/cmrr/candidates.py` from the
drawn netlist, one line a device, which is kept beside them as `drawn.spice` (the schematic
netlist of commit db6402d, whose schematic is the one of 2bfa39f). Each candidate goes through
the project's own benches, the same short form that CI runs.

    signoff run signoff/ota.toml -j 8 --out build/cmrr/drawn
    signoff run signoff/ota.toml -D netlist=blocks/ota/study/cmrr/NAME.spice -j 8 --out build/cmrr/NAME
    python -m bulkdrive.cmrr rows build/cmrr/NAME --name NAME
    signoff sim blocks/ota/study/cmrr/headroom.toml headroom well --corner tt_27,ss_m20,ff_85,sf_m20,fs_85 \
        --samples 0 --schematic -D netlist=blocks/ota/study/cmrr/NAME.spice -j 8 --out build/cmrr/h_NAME
    python -m bulkdrive.cmrr devices -j 4

The tables of rows are printed by `python -m bulkdrive.cmrr rows` from each run's
`spec/values.csv` and run logs, and copied here as printed. The common-mode phase and e come
from the cmrr bench's log, e being the input difference that the DC loop applies to hold OUT
at VDD/2. The `well` bench only runs on the candidates that have the well net.

The loop figure of the cross-coupled mirrors comes from the committed tool, run at commit
95326a4,

    python -m bulkdrive.loop margin --netlist blocks/ota/study/cmrr/NAME.spice --corner sf_85 --samples 40 -j 8

and on every candidate it stops at the first sample with no operating point: the loop deck's
tanh-limited DC loop does not converge under the project's fixed gmin and source stepping once
the output stage is a PMOS driver, which all eight candidates have. A check that cannot run
fails, so no candidate shows the margin that the drawn design holds (mean 0.826 and peak 0.898
over 40 samples at sf_85, in `make check`). Where a figure for a candidate is given below, it
comes from a working copy of the deck and says so.

## The drawn design

| corner | gain (dB) | UGF (kHz) | PM (deg) | idd (nA) | rail gain at 0 and 0.6 V (dB) | CMRR (dB) | common-mode phase (deg) | e (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 74.8 | 13.32 | 82.0 | 349 | 75.8, 73.7 | 79.9 | 0.1 | -0.24 |
| ss_m20 | 72.3 | 12.95 | 89.0 | 325 | 74.1, 70.5 | 57.9 | 0.1 | -1.82 |
| ff_85 | 69.7 | 12.05 | 77.7 | 388 | 61.8, 72.1 | 43.5 | 0.1 | 9.55 |
| sf_m20 | 75.5 | 15.78 | 82.0 | 316 | 77.6, 72.9 | 54.0 | 0.1 | -2.33 |
| fs_85 | 62.6 | 8.89 | 86.4 | 453 | 54.3, 66.4 | 24.8 | 0.1 | 42.16 |

CMRR over the samples at tt_27 (dB): 38.9, 42.1, 48.6, 50.8, 52.1, 52.2, 52.6, 55.9, 59.7, 73.2
common-mode ratio over e in each sample (/V): -0.46, -0.48, -0.49, -0.58, -0.31, -0.39, -0.57, -0.33, -0.62, -0.27

## Why the common-mode gain is what it is

The DC loop of the benches holds OUT by applying e, which is the input offset. A common-mode
step then moves the output as much as a change of that offset would, so the common-mode gain
over the differential gain is e times d ln(Gm)/d vicm, the slope of the differential gain over
the input common mode. A bulk-driven pair has a large slope, because gmb/gm = n - 1 falls as
the well-to-source voltage grows, and the tail follows the wells by only (n - 1)/n.

Our hand estimate at tt_27 takes the operating point of the pair and the body-effect law.
At a fixed current the logarithm of gmb = (n - 1) gm falls by 1/(2 n (2 phiF + VWS)) per volt
of VWS, VWS moves by 1/n of vicm, and n of the pair is 1.284, so the slope is
-1/(2 n^2 (2 phiF + VWS)) = -0.350 /V with 2 phiF = 0.861 V and VWS = 6.5 mV.
The runs at vicm 0.28 and 0.32 V give -0.431 /V. With e = -0.235 mV that predicts a ratio of
+8.2e-5 by hand and +1.01e-4 from the measured slope, against +1.007e-4 from the run, which is
the 79.9 dB of the table. The same slope holds over mismatch: in the ten samples the ratio
over e lies between -0.27 and -0.62 /V (the last line of the table above).

So there are two parts. At the corners e is systematic. The load composite's gate X sits at
0.075 V at sf_m20 and 0.556 V at fs_85 while the NMOS M14 holds Y between 0.27 and 0.41 V, so the two
load devices see different drain voltages, and at fs_85 the DC loop needs 42 mV of input
difference, which with its slope gives 24.8 dB. Over mismatch e is random, and the slope does
not change, so CMRR follows the offset.

### Which device sets the random part

`python -m bulkdrive.cmrr devices` raises one device's threshold by the kit's one sigma at a
time, at tt_27, and prints how far e and the ratio move.

| device | flavour | W/L | sigma (mV) | shift of e (mV) | shift of the ratio | share |
|---|---|---|---|---|---|---|
| M2 | pfet_01v8_lvt | 40/1 | 1.72 | +5.65 | -3.128e-03 | 26.6 % |
| M1 | pfet_01v8_lvt | 40/1 | 1.72 | -5.65 | +3.118e-03 | 26.4 % |
| M02 | pfet_01v8_lvt | 9/2 | 2.57 | -4.11 | +1.923e-03 | 10.1 % |
| M01 | pfet_01v8_lvt | 9/2 | 2.57 | +4.08 | -1.911e-03 | 9.9 % |
| M7a | nfet_01v8_lvt | 22/2 | 0.82 | -3.32 | +1.504e-03 | 6.1 % |
| M8a | nfet_01v8_lvt | 22/2 | 0.82 | +3.29 | -1.497e-03 | 6.1 % |
| M7b | nfet_01v8_lvt | 18/2 | 0.91 | +3.00 | -1.363e-03 | 5.1 % |
| M8b | nfet_01v8_lvt | 18/2 | 0.91 | -2.97 | +1.347e-03 | 4.9 % |
| M12 | pfet_01v8_lvt | 18/2 | 1.81 | +1.82 | -8.648e-04 | 2.0 % |
| M11 | pfet_01v8_lvt | 18/2 | 1.81 | -1.82 | +8.624e-04 | 2.0 % |
| M6 | nfet_01v8_lvt | 33/1 | 0.95 | -0.79 | +3.400e-04 | 0.3 % |
| M5 | nfet_01v8_lvt | 33/1 | 0.95 | +0.77 | -3.308e-04 | 0.3 % |
| M10 | pfet_01v8_lvt | 36/1 | 1.81 | +0.27 | -1.263e-04 | 0.0 % |
| M9 | pfet_01v8_lvt | 36/1 | 1.81 | -0.26 | +1.232e-04 | 0.0 % |
| M4 | nfet_01v8_lvt | 33/1 | 0.95 | +0.12 | -3.368e-05 | 0.0 % |
| M3 | nfet_01v8_lvt | 33/1 | 0.95 | -0.10 | +2.895e-05 | 0.0 % |
| Mb | pfet_01v8_lvt | 18/2 | 1.81 | +0.02 | -8.866e-06 | 0.0 % |
| M14 | nfet_01v8_lvt | 14/1 | 1.46 | -0.01 | +4.547e-06 | 0.0 % |
| M0 | pfet_01v8_lvt | 54/2 | 1.05 | +0.01 | -3.513e-06 | 0.0 % |
| M13 | pfet_01v8_lvt | 72/2 | 0.91 | -0.00 | +2.087e-06 | 0.0 % |

root sum of squares of the ratio's shifts: 6.065e-03 (44.3 dB)
root sum of squares of the shifts of e: 12.04 mV
nominal: e = -0.235 mV, common-mode over differential gain +1.007e-04, tail 0.2935 V, n of the pair 1.284
slope d ln(gain) / d vicm: -0.431 /V from vicm 0.28 and 0.32 V, -0.350 /V by hand from the pair's body effect
e times the slope: +1.014e-04 (measured slope), +8.230e-05 (hand slope), against +1.007e-04 from the run

The input pair carries 53 % of the variance, M01 and M02 20 %, the lower rows 22 % and the
load composites 4 %. The spread of e from these runs is 12.0 mV, which the 40 samples of the
acceptance run confirm by a second simulation: their offset stretch row gives 31.5 mV at three
sigma, 10.5 mV at one. The pair's share is large because a bulk-driven pair refers its own
threshold offset to the input through gm/gmb, about 3.5 here.

### What 70 dB over mismatch takes

70 dB is a ratio of 3.2e-4. With a slope of 0.43 /V that allows 0.73 mV of offset, and the
worst of 40 samples lies near 2.2 sigma, so the offset sigma would have to fall from 12 mV to
0.33 mV, 36 times. By area alone that takes about 1300 times the matched gate area, far past
the 0.1 mm2 row (R37). Otherwise the slope has to fall to about 0.012 /V at today's offset,
36 times lower, which means a transconductance that changes by 1.2 % over a volt of common
mode. The third attempt tried to lower the slope and did not.

## Attempt 1, Y that tracks X

The idea is to let the second stage hold Y where the load's diode holds X, so that the two
load devices see the same drain voltage and the systematic offset goes away. We built it in
four steps.

| candidate | change |
|---|---|
| `driver` (1a) | M14 becomes a PMOS driver of 8 copies of the load composite (144/2 under 288/1 with today's loads, M14 under M15), with an NMOS sink M13 of 8 units of 2/2 mirrored from a 17.5 nA branch (M03, M16) |
| `driver_level` (1b) | 1a with the loads, and so the driver's copies, at 9/4 under 18/1, a higher inversion level |
| `driver_level_well` (1c) | 1a with the loads at 9/8 under 18/1 on one well net, which a loop biases forward when the loads are weak: a replica composite M17 and M18 fed 17.5 nA by M19, a detector M20 (nfet 1/8, gate at VDD, source on the replica) that pulls the well down, and a pull-up M21 (pfet 1/4) |
| `driver_level_well_11_10` (1d) | 1c with the lower rows at 11:10, to bring the loop gain down |

### 1a, the driver alone

| corner | gain (dB) | UGF (kHz) | PM (deg) | idd (nA) | rail gain at 0 and 0.6 V (dB) | CMRR (dB) | common-mode phase (deg) | e (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 78.8 | 12.64 | 69.3 | 362 | 79.8, 77.7 | 108.2 | 0.2 | -0.01 |
| ss_m20 | 75.1 | 12.28 | 74.8 | 330 | 77.0, 73.2 | 89.7 | -179.9 | 0.05 |
| ff_85 | 45.5 | 9.85 | 71.7 | 408 | 42.2, 45.6 | 59.6 | -179.8 | -2.79 |
| sf_m20 | 56.6 | 13.61 | 63.2 | 313 | 58.6, 54.0 | 68.0 | -179.8 | 0.55 |
| fs_85 | 25.8 | 3.86 | 89.6 | 485 | 18.3, 27.8 | 26.3 | -179.9 | -34.76 |

CMRR over the samples at tt_27 (dB): 39.0, 42.1, 48.4, 51.2, 51.8, 52.5, 53.1, 55.3, 60.1, 70.1
common-mode ratio over e in each sample (/V): -0.46, -0.48, -0.48, -0.59, -0.31, -0.39, -0.58, -0.34, -0.64, -0.31

Y now follows X, and e falls to a few tens of uV at tt_27 and ss_m20, where CMRR reaches 108
and 90 dB. But X still spans 0.082 to 0.542 V, and Y goes with it: at fs_85 only 33 mV are
left from Y to VDD and at sf_m20 28 mV from P2 to Y, so M10 and M4 leave saturation and the
gain falls to 25.8 and 56.6 dB (R34).

### 1b, loads at a higher level

| corner | gain (dB) | UGF (kHz) | PM (deg) | idd (nA) | rail gain at 0 and 0.6 V (dB) | CMRR (dB) | common-mode phase (deg) | e (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 82.6 | 12.46 | 68.3 | 361 | 83.3, 81.5 | 125.2 | 0.4 | -0.00 |
| ss_m20 | no value | no value | no value | 327 | 60.5, 57.0 | no value | -179.8 | 0.47 |
| ff_85 | 61.7 | 11.16 | 67.2 | 408 | 57.2, 62.2 | 73.8 | -179.8 | -0.30 |
| sf_m20 | 26.5 | 5.10 | 85.7 | 297 | 28.2, 24.9 | 35.7 | -179.8 | 26.36 |
| fs_85 | 47.4 | 7.66 | 81.0 | 483 | 40.6, 49.2 | 54.6 | -179.9 | -1.27 |

CMRR over the samples at tt_27 (dB): 39.0, 42.2, 47.9, 51.3, 51.9, 52.6, 53.3, 55.3, 58.7, 75.5
common-mode ratio over e in each sample (/V): -0.46, -0.48, -0.48, -0.59, -0.31, -0.39, -0.59, -0.34, -0.60, -0.23

Narrower loads lower X at the hot corners (0.495 V at fs_85) but also at the cold ones. At
sf_m20 X falls to 0.089 V and Y to 0.028 V, 1.8 mV above P2, and the gain collapses. The ac
and cmrr benches at ss_m20 end in an ngspice error, so those runs give no value. The load's
level moves both ends of X the same way, so it needs the cold-corner bias.

### 1c, with the cold-corner well bias

| corner | gain (dB) | UGF (kHz) | PM (deg) | idd (nA) | rail gain at 0 and 0.6 V (dB) | CMRR (dB) | common-mode phase (deg) | e (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 86.5 | 12.20 | 67.6 | 377 | 86.9, 85.6 | 128.9 | 179.7 | 0.00 |
| ss_m20 | 80.5 | 11.91 | 71.2 | 345 | 82.4, 78.4 | 95.8 | -179.9 | 0.02 |
| ff_85 | 73.5 | 10.97 | 65.8 | 427 | 65.9, 75.6 | 79.0 | -179.8 | -0.07 |
| sf_m20 | 80.7 | 13.09 | 59.3 | 333 | 83.0, 77.5 | 117.5 | -180.0 | 0.00 |
| fs_85 | 61.4 | 8.07 | 78.2 | 506 | 53.1, 64.3 | 72.5 | -179.8 | -0.12 |

CMRR over the samples at tt_27 (dB): 39.2, 42.5, 46.6, 51.2, 52.0, 52.2, 54.0, 55.4, 55.7, 67.6
common-mode ratio over e in each sample (/V): -0.46, -0.48, -0.48, -0.59, -0.40, -0.31, -0.60, -0.34, -0.56, -0.81

This is the first design that holds 70 dB at all five corners, from 72.5 dB at fs_85 up, with
gain, UGF, phase margin, current and rail gain met. The headroom benches show the window:

| corner | X (V) | Y (V) | Y over P2 (mV) | VDD over Y (mV) | YI over Y (mV) | well forward (V) | well current (pA) |
|---|---|---|---|---|---|---|---|
| tt_27 | 0.225 | 0.224 | 170.4 | 376.1 | 256.0 | 0.031 | -2.4 |
| ss_m20 | 0.151 | 0.146 | 101.2 | 453.9 | 346.4 | 0.343 | 3.7 |
| ff_85 | 0.402 | 0.407 | 342.7 | 192.8 | 69.6 | 0.001 | -9.0 |
| sf_m20 | 0.139 | 0.138 | 92.2 | 462.0 | 357.7 | 0.449 | 25.3 |
| fs_85 | 0.451 | 0.453 | 389.8 | 146.7 | 34.6 | 0.000 | -8.8 |

Y keeps 92 mV from P2 at sf_m20 against 87 mV of 4 UT, and 147 mV from VDD at fs_85 against
124 mV, so the check of R34 passes at the five corners. The well goes 0.449 V forward at
sf_m20 and 0.343 V at ss_m20, 31 mV at tt_27 and none at ff_85 and fs_85. The model's well
current is 25 pA at sf_m20. At tt_27 and the hot corners the well loses 2 to 9 pA to the
reverse-biased drain junctions, which the table gives as negative. CMRR over the ten samples stays at 39.2 to 67.6 dB, as the analysis predicts.

Three things stop it.

- The loop gain of the cross-coupled mirrors rises above its margin. Our committed loop deck
  finds no operating point of 1c at sf_85 with the project's count bounds, and a check that
  cannot run fails. The review ran the loop tool at commit 88225ae on a working copy whose
  loop deck had a linear DC loop and whose itl2 was raised to 1000, neither committed. Over
  40 samples at sf_85 it gave a mean of 0.943 with a standard deviation of 0.034, 36 samples at
  or above 0.9, and samples 8 and 30 at 1.026 and 1.046, which latch. The drawn design has a
  mean of 0.826 and a peak of 0.898 there. In sample 1 the fold devices keep their operating
  point, but the lower load device M12 leaves triode and its output conductance falls from 85
  to 9.6 nS. We read the rise as the higher impedance at Y feeding back into P2 through M4,
  which we have not traced further.
- The well bias leaves its window. It is 0.449 V forward at sf_m20, over the "at most about
  0.4 V" of R31, and the review found it at 27 C and 85 C too: 0.375 V at sf_27 and 0.237 V
  at sf_85, where the model's well current is 0.80 nA. The detector senses the load's level,
  not the temperature.
- The review ran the full table and found ff_m20 failing every bench that holds OUT, on a
  nonphysical DC solution with the well at 2.18 V, while a start-up transient from 0 V settles
  at the right point. The well has no DC path that keeps it between the rails.

The well loop itself was measured by the review's own decks on the candidate (at commit
88225ae, not committed). Broken at the replica's wells, its DC loop gain is 12.3 to 13.2 at
tt_m20, ss_27 and ss_m20, where it crosses 1 at 1.05 to 1.29 kHz with 94 degrees of phase
margin, inside the OTA's band, and only 0.31 to 0.95 at ff_m20, tt_27 and the sf corners, where
the ratio of M20 to M21 sets the well rather than the replica. A transient from all nodes at
0 V with a 1 us supply ramp, in unity gain for 40 ms, reaches the operating point at sf_m20,
ss_m20, ff_m20, tt_27, fs_85 and sf_85, and the loop's open-loop DC transfer crosses once at
tt_27, ss_m20, sf_m20, sf_85 and fs_85.

### 1d, lower rows at 11:10

| corner | gain (dB) | UGF (kHz) | PM (deg) | idd (nA) | rail gain at 0 and 0.6 V (dB) | CMRR (dB) | common-mode phase (deg) | e (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 78.7 | 10.84 | 70.5 | 377 | 79.6, 77.6 | 119.8 | 180.0 | 0.00 |
| ss_m20 | 73.9 | 10.49 | 74.0 | 345 | 75.6, 72.2 | 90.6 | -179.8 | 0.05 |
| ff_85 | 71.0 | 9.96 | 68.2 | 427 | 64.9, 72.3 | 79.7 | -179.8 | -0.09 |
| sf_m20 | 73.5 | 11.76 | 62.2 | 333 | 75.4, 71.2 | 117.2 | -179.9 | 0.00 |
| fs_85 | 60.3 | 7.43 | 79.2 | 506 | 52.7, 62.7 | 72.5 | -179.8 | -0.13 |

CMRR over the samples at tt_27 (dB): 39.3, 42.6, 47.2, 52.6, 53.0, 53.2, 53.5, 56.1, 59.1, 81.0
common-mode ratio over e in each sample (/V): -0.46, -0.48, -0.49, -0.62, -0.39, -0.30, -0.59, -0.33, -0.63, +0.44

The gain at fs_85 keeps 0.3 dB over its 60 dB row. The loop figure could not be settled. The
committed loop deck finds no operating point at sf_85, and on a working copy with the linear
DC loop, 50 gmin and 50 source steps and itl2 at 2000 (not committed), the normal samples
peaked at 0.871 while 7 of 40 gave an M8a-gate figure near 0.01 on points where the linear
loop had run off (e of -1.46 V in sample 35). The well window and the ff_m20 point are those of
1c. We stopped here.

## Attempt 2, loads driven through their wells

After the enhanced body-driven current mirrors of Della Sala et al. (Electronics, 2022), the
load composites take their gates from a fixed level and their diode connection on the n-well:
the loads' well is X. The level comes from a replica composite whose gate, drain and well are
one node, fed 17.5 nA by M19, so the well is forward biased by VDD minus X.

| candidate | change |
|---|---|
| `well_driven` (2a) | the loads of 1c with their gates on the replica's level and their well on X, and a driver of 8 copies of them with its gates at Y on the same well |
| `well_driven_driver` (2b) | 2a with the driver driven through a well of its own at Y, its gates on the level |

The runs of 2a:

| corner | gain (dB) | UGF (kHz) | PM (deg) | idd (nA) | rail gain at 0 and 0.6 V (dB) | CMRR (dB) | common-mode phase (deg) | e (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 87.2 | 7.19 | 24.0 | 379 | 87.6, 86.2 | 87.8 | 0.1 | -0.09 |
| ss_m20 | 82.8 | 6.74 | 24.8 | 346 | 84.8, 80.7 | 99.7 | 0.1 | -0.02 |
| ff_85 | 65.1 | 7.03 | 28.0 | 428 | 60.0, 65.9 | 66.0 | -179.8 | -0.80 |
| sf_m20 | 80.8 | 7.59 | 19.2 | 333 | 83.1, 77.6 | 85.5 | 0.2 | -0.07 |
| fs_85 | 52.8 | 5.77 | 44.6 | 507 | 45.6, 54.9 | 52.9 | -179.8 | -1.41 |

CMRR over the samples at tt_27 (dB): 39.1, 42.4, 46.7, 51.0, 51.8, 52.1, 53.9, 55.5, 55.6, 67.0
common-mode ratio over e in each sample (/V): -0.46, -0.48, -0.48, -0.58, -0.40, -0.31, -0.60, -0.34, -0.56, -0.77

The runs of 2b:

| corner | gain (dB) | UGF (kHz) | PM (deg) | idd (nA) | rail gain at 0 and 0.6 V (dB) | CMRR (dB) | common-mode phase (deg) | e (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 74.4 | 7.88 | 42.8 | 379 | 75.2, 73.4 | 105.1 | 0.2 | -0.01 |
| ss_m20 | 73.3 | 8.08 | 48.4 | 346 | 75.3, 71.3 | 91.5 | -179.8 | 0.04 |
| ff_85 | 52.7 | 6.87 | 43.7 | 428 | 48.0, 53.4 | 64.7 | -179.8 | -0.71 |
| sf_m20 | 71.3 | 9.20 | 41.8 | 333 | 73.5, 68.2 | 114.8 | -179.9 | 0.00 |
| fs_85 | 42.2 | 5.38 | 57.3 | 507 | 35.0, 44.3 | 53.0 | -179.8 | -1.36 |

CMRR over the samples at tt_27 (dB): 39.1, 42.4, 46.6, 51.1, 51.9, 52.0, 53.9, 55.3, 55.7, 67.4
common-mode ratio over e in each sample (/V): -0.46, -0.48, -0.48, -0.59, -0.40, -0.31, -0.60, -0.34, -0.56, -0.78

The headroom of 2a, where VDD over X is the loads' forward well bias:

| corner | X (V) | Y (V) | Y over P2 (mV) | VDD over Y (mV) | YI over Y (mV) | VDD over X (V) |
|---|---|---|---|---|---|---|
| tt_27 | 0.302 | 0.307 | 253.2 | 293.0 | 177.8 | 0.298 |
| ss_m20 | 0.179 | 0.176 | 130.8 | 424.2 | 318.3 | 0.421 |
| ff_85 | 0.438 | 0.454 | 389.4 | 145.8 | 36.5 | 0.162 |
| sf_m20 | 0.143 | 0.141 | 95.5 | 458.6 | 354.6 | 0.457 |
| fs_85 | 0.476 | 0.489 | 425.1 | 111.2 | 18.4 | 0.124 |

It fails for a structural reason. The well is also the mirror's drain, so the forward bias is
the composite's source-drain voltage: 0.457 V at sf_m20 and 0.421 V at ss_m20, over the
window, and 0.124 V at fs_85 and 0.162 V at ff_85, where there should be none. The phase
margin falls to 19 to 45 degrees in 2a. We take the cause to be a pole at X, where a body
transconductance of about (n - 1) gm drives the capacitance of every device on that well, but
we ran no pole analysis. A driver through its own well (2b) brings it
back to 42 to 57 degrees but costs 12 dB of gain, and fs_85 drops to 42.2 dB. The samples are
those of attempt 1.

## Attempt 3, the random part

The one-device runs name the pair, and its effect goes through the slope, so this attempt
aimed at the slope and, second, at the next largest contributors, M01 and M02.

| candidate | change |
|---|---|
| `tracking_gate` (3a) | 1c with the pair's gates on a replica diode from the tail (M22, 5/1 with its well on the tail, fed by M23), so that the pair's gate follows the tail and VWS stays near zero |
| `larger_bias` (3b) | 1c with M01 and M02 at 36/8, four times their area at the same current |

The runs of 3a:

| corner | gain (dB) | UGF (kHz) | PM (deg) | idd (nA) | rail gain at 0 and 0.6 V (dB) | CMRR (dB) | common-mode phase (deg) | e (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 84.6 | 11.17 | 68.7 | 378 | 85.0, 82.2 | 126.6 | -179.9 | 0.00 |
| ss_m20 | 79.9 | 11.49 | 71.2 | 347 | 82.1, 76.5 | 92.8 | -179.9 | 0.02 |
| ff_85 | 71.4 | 9.38 | 68.3 | 427 | 58.9, 74.9 | 69.2 | -179.8 | -0.09 |
| sf_m20 | 80.5 | 12.85 | 58.9 | 335 | 82.8, 76.6 | 117.6 | -179.8 | 0.00 |
| fs_85 | 60.3 | 7.17 | 78.8 | 506 | 48.2, 64.4 | 65.3 | -179.8 | -0.13 |

CMRR over the samples at tt_27 (dB): 36.7, 41.7, 43.1, 43.2, 46.2, 51.6, 54.2, 56.1, 59.6, 81.2
common-mode ratio over e in each sample (/V): -0.58, -0.51, -0.67, -0.77, -0.85, -0.41, -0.42, -0.47, -0.36, -0.20

The runs of 3b:

| corner | gain (dB) | UGF (kHz) | PM (deg) | idd (nA) | rail gain at 0 and 0.6 V (dB) | CMRR (dB) | common-mode phase (deg) | e (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 88.5 | 12.35 | 66.7 | 373 | 88.7, 87.6 | 113.8 | -180.0 | 0.01 |
| ss_m20 | 80.4 | 11.93 | 71.3 | 347 | 82.3, 78.3 | 98.5 | -179.9 | 0.02 |
| ff_85 | 74.9 | 10.98 | 64.6 | 416 | 66.4, 77.7 | 86.7 | 0.2 | 0.02 |
| sf_m20 | 80.0 | 13.05 | 59.8 | 337 | 82.3, 76.9 | 99.0 | 0.2 | -0.01 |
| fs_85 | 62.6 | 7.82 | 77.7 | 492 | 53.6, 66.3 | 62.8 | 0.2 | 0.31 |

CMRR over the samples at tt_27 (dB): 41.6, 41.7, 49.8, 51.8, 51.8, 58.0, 58.1, 59.5, 59.6, 60.4
common-mode ratio over e in each sample (/V): -0.46, -0.48, -0.41, -0.60, -0.56, -0.60, -1.02, -0.21, -0.40, -0.54

The tracking gate does not lower the slope. Over the samples the ratio over e is 0.20 to 0.85
/V, no better than the drawn design's 0.27 to 0.62, and the worst sample falls to 36.7 dB. We
have not traced where its slope comes from. Four times the area of M01 and M02 takes
their 20 % share down to about 5 %, which lifts the worst sample from 39.2 to 41.6 dB and
leaves the best at 60.4 dB. Both results follow the estimate above: the slope stays near
0.4 /V and the offset near 10 mV, and 70 dB needs 36 times less of their product.

## What we kept

No candidate holds CMRR with every other requirement met, so the schematic keeps the drawn
design, whose acceptance run stands (Acceptance of ota-full on the schematic, at commit
baae2e2). Attempt 1c shows that 70 dB at the corners is reachable in the structure once Y
tracks X, but only with a well bias that the window does not allow and a loop of the
cross-coupled mirrors without its margin, which our own loop deck cannot even measure on it.
Over mismatch, 70 dB is out of reach: it needs the
product of offset and slope 36 times smaller, and neither area within the area row nor a gate
that tracks the tail gives that. `signoff/pending` keeps both CMRR rows of each configuration
with the drawn design's figures.

The `m7b_double` copy of the drawn design, M7b at twice its width on one side, still fails the
CMRR row by far:

| corner | gain (dB) | UGF (kHz) | PM (deg) | idd (nA) | rail gain at 0 and 0.6 V (dB) | CMRR (dB) | common-mode phase (deg) | e (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 63.8 | 8.62 | 86.2 | 350 | 65.1, 62.7 | 27.3 | 0.1 | -97.36 |
| ss_m20 | 63.2 | 8.07 | 91.0 | 325 | 65.0, 61.7 | 26.5 | 0.1 | -85.11 |
| ff_85 | 60.9 | 8.49 | 82.4 | 389 | 57.6, 61.1 | 27.1 | 0.1 | -104.07 |
| sf_m20 | 64.7 | 9.81 | 87.3 | 317 | 66.5, 62.8 | 26.0 | 0.1 | -84.06 |
| fs_85 | 57.6 | 6.83 | 87.9 | 453 | 52.5, 59.0 | 21.6 | 0.1 | -68.46 |

CMRR over the samples at tt_27 (dB): 25.3, 26.4, 26.8, 27.2, 27.5, 27.8, 27.8, 27.9, 28.1, 29.3
common-mode ratio over e in each sample (/V): -0.44, -0.45, -0.45, -0.44, -0.45, -0.45, -0.45, -0.45, -0.44, -0.44

The input bulk current at 85 C and the latch-up margin of the drawn design, with its own tail
voltage at vicm = 0 V, are in the note Input bulk current at 85 C and the latch-up margin.
Since the design is unchanged, that estimate stands.
