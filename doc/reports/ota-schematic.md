# OTA schematic and its benches

The OTA is now an xschem schematic, `blocks/ota/ota.sch`, with the devices, names and sizes
of the sized design in [../study/sizing.md](../study/sizing.md). Eight benches measure every
row of the specification except the layout's area, and CI runs them on the schematic
netlist through `signoff run signoff/ota.toml`. The main result is that the sized design
does not work. At every short-form corner its first stage latches, so the open-loop benches
print floored figures. In unity-gain feedback the outer loop holds it, and the slew and
offset benches measure it.

## The schematic

`blocks/ota/schematic.py` types out the schematic from a table of its own, and the file says
so in its first line. It uses the kit's `sky130_fd_pr` symbols only (`pfet_01v8_lvt`,
`nfet_01v8_lvt`, `res_xhigh_po` and `cap_mim_m3_1`), with a net label on every pin. Cc is six
separate 30 x 30 um MIM units, and every MOS device keeps the kit symbol's template, so the
netlist carries the junction geometry (ad, as, pd, ps) that the study netlist lacked (R32).

`make netlists` writes `build/netlist/ota.spice` with `bulkdrive netlist ota`, which runs
xschem with `set top_is_subckt 1` and the kit's xschemrc in a folder of its own with a fresh
HOME. It refuses a netlist whose ports are not `INP INN OUT IBIAS VDD VSS` in that order, a
missing symbol, a pin that no label reaches, and a multiplier other than 1, and it leaves no
netlist behind when it fails. `tests/test_schematic.py` holds the netlist's devices equal to
`ota_sized` in `blocks/ota/study/sized.spice`.

| port | direction | net inside |
|---|---|---|
| INP | input | well of M2 |
| INN | input | well of M1 |
| OUT | output | drains of M13 and M14, Cc |
| IBIAS | input | gate and drain of the diode Mb |
| VDD, VSS | supply | |

## The benches

Both benches instantiate the OTA as `xdut inp inn out ibias vdd 0 ota`, sink 35 nA from
IBIAS, load OUT with 15 pF and drive both inputs through 1 kOhm.

A DC loop holds OUT at VDD/2. It finds the input difference `e`, limited to 0.3 V by a tanh,
and splits it evenly, INP at `vicm + e/2` and INN at `vicm - e/2`, so the input common mode
stays at `vicm` whatever the offset (R25). A 1e12 H inductor and a 1e5 F capacitor pass DC
and cut the loop off in the AC sweep, which runs from 1 mHz to 100 MHz. `op.sp` prints
`idd_a`, the current into VDD. `ac.sp` prints `gain_db` at 1 mHz, and `ugf_hz` and `pm_deg`
at the last falling 0 dB crossing, with the phase from `cph()`. It also prints both input
voltages, `e`, OUT, the largest loop gain of the sweep and the phase at 1 mHz.

The gain counts only at a point the bench trusts. Otherwise the bench prints -600 dB, the
floor it also uses for a dead signal path, and no UGF or phase margin.

| condition | why |
|---|---|
| mean of the two inputs within 20 mV of `vicm` | the rail rows judge the gain at the rail they name (second review, case 1) |
| OUT within 10 mV of VDD/2 | a loop at its 0.3 V limit no longer holds OUT |
| loop gain below 1e-3 over the whole sweep | the loop then moves the gain at 1 mHz by under 0.01 dB |
| phase at 1 mHz within 90 degrees of 0 | INP must be the non-inverting input |

The last condition matters here. The DC loop also settles with an inverting amplifier, at a
point that is not stable, so the operating point alone cannot tell the two apart.

`tests/test_benches.py` runs both benches through `signoff sim` on `tests/cases/ota_benches.toml`,
with an ideal amplifier in place of the OTA (`tests/cases/ota_ideal.spice`). It has 60 dB of
gain, poles at 10 Hz and 15 kHz and a zero at 30 kHz, and the tests set its offset, gain and
first pole.

| test | what it shows |
|---|---|
| gain, UGF and phase margin | within 0.01 dB, 0.5 % and 0.5 degrees of the values worked out from the elements |
| supply current | 635 nA, as the ideal amplifier's resistor and the bias current give |
| dead signal path | -600 dB, no UGF, and the run completes |
| 42 mV of offset at `vicm` = 0 V | inputs at +21 and -21 mV, the true gain |
| loop that moves INN alone, 42 and 38 mV | common mode 21 mV off and the floored gain, or 19 mV off and the true gain |
| OUT 9 and 11 mV from VDD/2 | the true gain, or the floored one |
| loop gain 0.91e-3 and 1.09e-3 | the gain within 0.01 dB, or the floored one |
| phase at 1 mHz of -89 and +91 degrees | the true gain, or the floored one |

The copy that moves INN alone is made by `tests/cases/ac_moves_inn_alone.patch`, whose first
lines say it is a deliberate test bug.

## The other six benches

The open-loop benches `cmrr.sp`, `psrr.sp` and `noise.sp` use the DC loop of the ac bench
and count their figure only at a point it trusts, by the same four conditions. Otherwise
CMRR and PSRR print -600 dB and the noise 1 V/rtHz, so the row fails. Each also prints its
raw figure, which the hand checks and the pending list use while the design latches.

| bench | prints | how |
|---|---|---|
| cmrr | `cmrr_db`, and `cm_ratio`, `cm_gain_db`, `cm_phase_deg` | AC at 1 mHz on INP, then `alter` moves the source to both inputs. `cm_ratio` is the common-mode over the differential gain, signed |
| psrr | `psrr_db`, and `ps_ratio`, `ps_gain_db`, `ps_phase_deg` | the same, with the second source on VDD |
| noise | `vn_1hz`, and `vn_raw_1hz` | `.noise` at 1 Hz, referred to the source on INP. The 1 kOhm source resistors add 5.8 nV/rtHz |
| slew | `slew_v_per_ms`, and each edge | unity-gain follower, INP stepped from 0.1 V to 0.5 V at 0.1 ms and back at 2.1 ms, 10 % to 90 % of the output's own swing, the slower edge |
| offset | `vos_v` | unity-gain follower with INP at VDD/2, `v(out) - v(inp)`, signed |
| ibulk | `ibulk_max_a`, and each input's current at both ends | DC sweep of `vicm` from 0 V to VDD in steps of `vicm_step` (10 mV), OUT held, the largest magnitude into either input |

An edge of the slew bench counts only where the output settles within 1 mV before the next
step and its swing lies within 20 % of the 0.4 V step. Otherwise it prints 0 V/ms. The
edges run between the output's own levels, because at fs_85 the follower sits 47 mV below
0.1 V and a fixed 0.14 V threshold would time part of the edge only. The ibulk bench sets
abstol to 1e-16 A and gmin to 1e-18 S, since its currents are near 1 pA, the default
abstol, and the default gmin of 1e-12 S across every junction added about 0.8 pA at VDD.

Two details to know. The cmrr and psrr benches take the differential gain with the signal
on INP alone, as the ac bench does, so it holds half the common-mode gain as well, which at
70 dB moves CMRR by about 0.001 dB. And `vos_v` is `v(out) - v(inp)`, the opposite sense to
the ac bench's `e`.

The tests in `tests/test_benches.py` run the six benches on two stand-ins whose figures follow
from their elements. `ota_ideal.spice` gains a common-mode gain, a gain from VDD, a noise
resistor in series with INP and a conductance from each input, and
`tests/cases/ota_follower.spice` is a one-stage follower whose output current has its own
limit for each edge.

| test | what it shows |
|---|---|
| common-mode gain of either sign | CMRR, the signed ratio and the phase within 1e-4 dB of the elements |
| gain from VDD of either sign | the same for PSRR |
| 100 kOhm in series with INP | 43.09 nV/rtHz against 4kTR of every resistor at 27 C |
| phase at 1 mHz of -89 and +91 degrees | the true CMRR, PSRR and noise, or the floors |
| OUT 9 and 11 mV from VDD/2 | the same |
| loop gain 0.91e-3 and 1.09e-3 | the same |
| loop that moves INN alone, 42 and 38 mV, at `vicm` = 0 V | the same, with `tests/cases/open_loop_moves_inn_alone.patch` |
| rise 30 nA and fall 45 nA, and swapped | 2.0 and 3.0 V/ms, the slower edge picked in both orders |
| closed-loop gain 0.79, 0.81, 1.19 and 1.21 | swings just outside, inside, inside and outside 20 % |
| an edge that moves 1.2 or 0.8 mV in its last 0.1 ms, in both orders | slew 0, or the true slew |
| offset of +5 and -7 mV | `vos_v` of the opposite sign times A/(1 + A) |
| either input with the larger leak | the larger magnitude picked in both orders |
| a stand-in without its IBIAS port, and one with a garbled element | no judged figure from any bench, and the ngspice error in each log |

## The run in CI

`make check` runs `signoff run signoff/ota.toml` as its own stage, `signoff-ota`. The figures
below come from `.ci/run` on a clean clone of commit `81fa369` with an empty HOME, on
2026-12-25, with signoff 1.6c, held to two cores with `taskset -c 0,1`.

| stage | ngspice runs | time (s) |
|---|---|---|
| test | | 71 |
| signoff-ota | 105 | 13 |
| the whole `make check` | | 102 |

The 105 runs are the ac bench at 5 corners at VDD/2 and at both rails (15), the op, cmrr,
psrr, noise, slew and ibulk benches at 5 corners (30), and in each of the 10 mismatch samples
at tt_27 the ac bench three times and the op, cmrr and offset benches once (60). That is
about a quarter of a second of one core a run. RC extraction will lengthen the runs once
the layout exists.

| corner | idd (nA) | gain (dB) | phase at 1 mHz (deg) | e (mV) |
|---|---|---|---|---|
| tt_27 | 349.0 | -600 | -179.9 | 0.50 |
| ss_m20 | 324.2 | -600 | -179.9 | 4.46 |
| ff_85 | 387.9 | -600 | -179.9 | -0.09 |
| sf_m20 | 315.6 | -600 | -179.9 | 10.46 |
| fs_85 | 452.5 | -600 | -179.5 | 17.96 |

`idd` meets its row at every corner and in every sample (329 to 380 nA over the samples). The
gain is floored at all five corners and in all ten samples, so neither UGF nor phase margin
is measured. In the rail runs only ff_85 and fs_85 at `vicm` = 0 V keep the sense of INP,
with 73.0 and 57.6 dB.

CMRR, PSRR and the noise are floored at every corner for the same reason. The table gives
their raw figures, CMRR and PSRR from the printed ratios, and the figures of the closed-loop
benches.

| corner | CMRR, raw (dB) | PSRR, raw (dB) | noise, raw (uV/rtHz) | slew, rise and fall (V/ms) | largest input current (pA) |
|---|---|---|---|---|---|
| tt_27 | 72.5 | 37.1 | 16.9 | 5.18, 7.51 | 0.92 |
| ss_m20 | 52.7 | 28.7 | 14.8 | 4.63, 6.15 | 0.24 |
| ff_85 | 39.7 | 39.6 | 19.7 | 6.00, 5.38 | 8.97 |
| sf_m20 | 45.8 | 11.4 | 14.1 | 5.07, 4.89 | 0.92 |
| fs_85 | 23.7 | 41.5 | 20.9 | 6.25, 2.54 | 13.1 |

Over the ten samples the raw CMRR runs from 39.1 to 59.7 dB, and the offset from -16.6 to
+24.4 mV, a mean of 0.6 mV and a sigma of 13.0 mV. The raw CMRR equals the study's at every
corner, as it should, since both benches sit at the same unstable point.

| row | limit | figure | |
|---|---|---|---|
| cmrr, cmrr_mc | at least 70 dB | -600 dB, floored | pending with the raw figures |
| offset, stretch | 3 sigma at most 10 mV | 39.5 mV | missed |
| noise, stretch | at most 5 uV/rtHz | 1 V/rtHz, floored (raw 14.1 to 20.9) | missed |
| slew, stretch | at least 2 V/ms | 2.54 V/ms at fs_85 | met |
| psrr, stretch | at least 60 dB | -600 dB, floored (raw 11.4 to 41.5) | missed |
| ibulk, stretch | none | 13.1 pA at fs_85 | printed |
| area, stretch | at most 0.1 mm2 | no layout yet | not measured |

Each failing binding item stands in `signoff/pending` with its figure. The stretch rows gate
nothing, and signoff prints them as notes.

## The full acceptance

`make acceptance` runs `signoff run signoff/ota-full.toml` in the background, over the 15
corners of the full table and 40 mismatch samples at tt_27, and renders
[acceptance-schematic.md](acceptance-schematic.md) from signoff's report when it ends. We ran
it at commit 1148e57 on 2026-12-25 with signoff 1.6c on eight cores. That is 375 ngspice runs,
the ac bench three times and the op and cmrr benches once at each corner and in each sample,
the psrr, noise, slew and ibulk benches at each corner and the offset bench in each sample.
signoff took 11 s for them, and the verdict is OPEN, every miss on the pending list as an
`ota-full:` row.

The full table says what the short form says. The gain is floored at all 15 corners and in
all 40 samples, so neither UGF nor phase margin is measured, and the rail gain holds only at
ff_85 and fs_85 with vicm at 0 V (73.0 and 57.6 dB). The supply current meets its row
everywhere, 452.5 nA at most, at fs_85. Of the stretch rows, slew is least at fs_85 again
(2.54 V/ms). The offset over 40 samples has a sigma of 10.7 mV, so its 3 sigma is 32.1 mV
against 39.5 mV over the first ten. The largest input current is 237 pA at sf_85, a corner
the short form lacks, which [../study/bulk-current.md](../study/bulk-current.md) already
covers.

The cmrr bench prints the signed common-mode ratio beside its floored figure. From those
ratios, in the logs of the same run, the raw CMRR in dB at each corner is this:

| devices | -20 C | 27 C | 85 C |
|---|---|---|---|
| tt | 57.7 | 72.5 | 56.8 |
| ss | 52.7 | 60.6 | 71.7 |
| ff | 65.1 | 65.7 | 39.7 |
| sf | 45.8 | 58.8 | 71.8 |
| fs | 66.7 | 62.2 | 23.7 |

Over the 40 samples it runs from 38.4 to 67.2 dB. The four lowest corners of the table are
the short form's four extremes, so CI sees the worst CMRR of the full table.

The crossings of the resistor and MIM corners with the devices, and fast and hot at 0.57 V,
are in [crossings.md](crossings.md).

## The first stage latches

At the point where the loop holds OUT, the gain from INP is negative. The hand checks below
give the reason: the conductance at Y is negative, -17.5 nS at tt_27, so the first stage
is a latch held at its unstable middle point by the bench's loop. We also swept the input
difference once by hand, with the loop taken out, on the tt_27 deck of a signoff run of the
study netlist `blocks/ota/study/sized.spice`. Sweeping up, OUT stays near VSS up to 1.7 mV and then jumps to VDD.
Sweeping back down, it stays at VDD down to -2 mV, the end of the sweep.

The study's figures for gain, UGF, phase margin and CMRR come from the same point. Its bench
took the phase margin as 180 degrees plus the phase at the crossing and never looked at the
phase at low frequency. We ran the study's bench once more at tt_27 with that phase printed,
and it gives -179.9 degrees as well. So the 69.1 dB, 23.1 kHz and 79.6 degrees of
`doc/study/sizing.md`, and the CMRR figures of the study and of the variant runs behind
review findings R28 to R32, describe the unstable point and not a working amplifier.

The topology page warns that the fold conductance G must stay positive or the fold nodes
latch. G from the operating point is +0.28 uS, so that half-circuit misses the loop that
closes here, which runs through the load mirror to Y.

## Hand checks

`make handcheck` runs the benches at tt_27 on the schematic netlist, with an operating-point
dump, and writes [ota-handcheck.md](ota-handcheck.md), made at commit 7c4a10e. The hand column uses only the gm,
gmbs and gds of the dump, solved as a small-signal network. The same is done for a variant
with M7b and M8b at 10 units, where the OTA works, so that UGF and phase margin have a
bench figure to meet.

| figure | drawn design | variant 12:10 |
|---|---|---|
| idd, branch sum against the op bench | 349.0 against 349.0 nA | 349.4 against 349.4 nA |
| gain, nodal solve against AC at 1 mHz | -2850 against -2850 | 4515 against 4511 |
| UGF, Gm/(2 pi Cc) against the bench | none | 4.39 against 4.43 kHz |
| phase margin, output pole and zero against the bench | none | 100.3 against 98.4 degrees |

The phase-margin estimate takes only the output pole gm14/(2 pi CL) at 40.1 kHz and the zero
of Rc and Cc at 14.8 kHz, which lies in the left half plane since Rc is 1.25 MOhm against
1/gm14 of 265 kOhm. The poles at the load diode and the mirror gates are left out. A zero
in the right half plane would give about 67 degrees instead.

The hand checks of the other benches use the same dump. The nodal solve, with both inputs or
VDD at 1 V, gives the common-mode and supply gains. For the noise, each device alone at its
drain current gives gm times its gate noise at 1 Hz, and the nodal solve refers that current
to INP. The rising slew is M13's current into the load and Cc.

| figure | drawn design | variant 12:10 |
|---|---|---|
| common-mode over differential gain, nodal solve against the cmrr bench | -2.368e-4 against -2.368e-4 | 1.276e-4 against 1.275e-4 |
| tail per volt of common mode, the study's gmb1/(gm1 + gmb1 + gds1) against the nodal solve | 0.216 against 0.213 | 0.215 against 0.212 |
| VDD over differential gain, nodal solve against the psrr bench | 13.95e-3 against 13.95e-3 | -8.54e-3 against -8.55e-3 |
| gain from VDD, second stage times Y per volt of VDD, against the psrr bench | -40.2 against -39.7 | -39.0 against -38.6 |
| noise at 1 Hz, every device against the noise bench | 17.1 against 16.9 uV/rtHz | 14.5 against 14.3 uV/rtHz |
| rising slew, I13/(CL + Cc) against the slew bench | 5.38 against 5.18 V/ms | 5.38 against 4.13 V/ms |
| current out of INN at `vicm` = 0 V, M1's source diode against the ibulk bench | 0.915 against 0.917 pA | not worked |

So the PSRR is the output stage's: Y follows VDD almost one for one, through the load
mirror, and the second stage's gain of about -40 carries that to OUT. The input pair gives
only 5.4 uV/rtHz of the noise, its thermal part 0.53 uV/rtHz, and the four lower fold devices
give 14.1 uV/rtHz. Their flicker noise sets the noise row, as the study's area estimate
found. The rising edge of the variant is 23 % slower than I13/(CL + Cc), and we have no hand
figure for it or for the falling edges. Where M13's current is the limit, on the drawn
design, the two agree within 4 %.

For the signs, `tests/cases/ota_m1_wider.patch` draws M1 25 % wider than M2 in fingers of the
same width, on a copy of the schematic. M1's well is INN, so at equal wells M1 takes more of
the tail, and the follower must raise INN, which is OUT, to balance it. The offset then
moves up. `tests/test_handcheck.py` netlists the copy and runs the offset, cmrr and psrr
benches on it and on the drawn design. It holds the offset's shift within a factor of 1.5
of M1's extra current at the drawn design's voltages, referred through the nodal solve, and
the copy's two ratios within a factor of 1.5 of the nodal solve at its own operating point,
each of the same sign.

| figure, copy with M1 25 % wider | by hand | simulated |
|---|---|---|
| shift of the offset from the drawn design | +38.1 mV | +34.0 mV |
| common-mode over differential gain | 14.12e-3 | 14.12e-3 |
| VDD over differential gain | 14.27e-3 | 14.27e-3 |

A first try with M1 at 6 um fingers in place of 5 gave a shift of only 10.6 mV against a
hand figure of 30.5 mV. In the kit's models the wider finger has its own threshold, about 18
mV higher at the same bias, which the hand figure leaves out. So the patch adds fingers and
keeps their width.

The input current is worked by hand in [../study/bulk-current.md](../study/bulk-current.md),
which also estimates the substrate current that the models leave out. The pair cannot
trigger a latch: even the whole tail current in the substrate falls short of the trigger by
a factor of about 300.

## The lower-row ratio

A first look at where the latch ends, not a design step. On 2026-12-25 we ran both benches
at the five corners without mismatch on copies of the schematic netlist of commit `6622ce6`,
with M7b and M8b at 6, 8, 10 and 12 units, with signoff 1.6c. For 10 units the commands were
these.

```
sed -E "/^XM[78]b /s/W=10 nf=5 /W=20 nf=10 /" build/netlist/ota.spice > build/variants/ota_12_10.spice
signoff sim signoff/ota.toml op ac --samples 0 -D netlist=build/variants/ota_12_10.spice --out build/variants/run_12_10
```

| lower rows | corners where INP inverts | least gain (dB) | least UGF (kHz) | least PM (deg) |
|---|---|---|---|---|
| 12:5, as drawn | all five | | | |
| 12:6 | all but fs_85 | 75.4 at fs_85 | 5.14 at fs_85 | 98.5 at fs_85 |
| 12:8 | none | 65.9 | 3.65 | 93.2 |
| 12:10 | none | 62.0 | 2.93 | 93.1 |
| 12:12 | none | 59.7 | 2.50 | 92.8 |

Where INP keeps its sense at all five corners, the least gain and UGF are at fs_85 and the
least phase margin at ff_85, and the phase margin leaves room for a smaller Cc. The choice
belongs to the work on the OTA's bias and balance, and this report changes nothing in the
design.
