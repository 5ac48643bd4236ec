# OTA schematic and its benches

The OTA is an xschem schematic, `blocks/ota/ota.sch`, with the devices, names and sizes of
the sized design in [../study/sizing.md](../study/sizing.md). Eight benches measure every
row of the specification except the layout's area, and CI runs them on the schematic
netlist through `signoff run signoff/ota.toml`. With the lower rows of its mirrors at 14:11
and two Cc units, the schematic meets every binding row but CMRR at the five short-form
corners and over the ten samples, and also at the 15 corners and 40 samples of the full
table. The first sizing, at 12:5 with six Cc units, latched, and the section on it below says
how the benches showed that.

## The schematic

`blocks/ota/schematic.py` types out the schematic from a table of its own, and the file says
so in its first line. It uses the kit's `sky130_fd_pr` symbols only (`pfet_01v8_lvt`,
`nfet_01v8_lvt`, `res_xhigh_po` and `cap_mim_m3_1`), with a net label on every pin. Cc is two
separate 30 x 30 um MIM units, and every MOS device keeps the kit symbol's template, so the
netlist carries the junction geometry (ad, as, pd, ps) that the study netlist lacked (R32).

Every MOS device is written as the units its layout draws, one instance per finger at nf = 1,
with xschem's bus notation on the instance name: `M7a[13:0]` is fourteen units of 2/2, which
the netlist names `XM7a_13_` to `XM7a_0_`. Magic extracts one device per finger, and the kit
scales each instance's corner shift of the threshold with its width, so only this form
simulates the devices that the layout will have ([../study/sizing.md](../study/sizing.md),
Why 11:9 was left). The brackets are replaced in the netlist because ngspice cannot address a
device whose name holds one.

`make netlists` writes `build/netlist/ota.spice` with `bulkdrive netlist ota`, which runs
xschem with `set top_is_subckt 1` and the kit's xschemrc in a folder of its own with a fresh
HOME. It refuses a netlist whose ports are not `INP INN OUT IBIAS VDD VSS` in that order, a
missing symbol, a pin that no label reaches, a multiplier other than 1, and a MOS device that
is not its units at the unit width of `OTA_UNITS` and nf = 1, and it leaves no netlist behind
when it fails. `tests/test_schematic.py` holds every transistor of the netlist to one unit and
its devices, units taken together, equal to `ota_sized` in `blocks/ota/study/sized.spice` but
for the lower rows, which the study keeps at 11:9.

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
raw figure, which the hand checks and the pending list use.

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

`make check` runs `signoff run signoff/ota.toml` as its own stage, `signoff-ota`, after the
`loop-margin` stage that holds the loop gain of the cross-coupled mirrors at the 15 corners
and over 200 samples at sf_85 ([../study/latch.md](../study/latch.md)). The figures below come
from `signoff run signoff/ota.toml -j 3` on a clean tree at commit 800e887 on 2026-12-25, with
signoff 1.6c. The stage times of a whole CI run are in the README.

The run makes 105 ngspice runs: the ac bench at 5 corners at VDD/2 and at both rails (15),
the op, cmrr, psrr, noise, slew and ibulk benches at 5 corners (30), and in each of the 10
mismatch samples at tt_27 the ac bench three times and the op, cmrr and offset benches once
(60).

| corner | idd (nA) | phase at 1 mHz (deg) | e (mV) | gain (dB) | UGF (kHz) | PM (deg) | CMRR (dB) |
|---|---|---|---|---|---|---|---|
| tt_27 | 349.6 | 0.08 | -0.28 | 73.4 | 12.72 | 81.3 | 78.0 |
| ss_m20 | 324.0 | 0.07 | -2.17 | 71.2 | 12.35 | 88.0 | 56.3 |
| ff_85 | 389.6 | 0.09 | 10.16 | 68.7 | 11.64 | 77.2 | 44.0 |
| sf_m20 | 316.1 | 0.07 | -3.40 | 72.9 | 14.41 | 81.8 | 51.0 |
| fs_85 | 456.1 | 0.08 | 43.57 | 62.3 | 8.75 | 86.0 | 24.6 |

INP is the non-inverting input at every corner, and gain, UGF, phase margin, supply current
and rail gain meet their rows at all five. The least margins are the gain at fs_85 (2.3 dB)
and, far behind, the UGF at fs_85 and the phase margin at ff_85. The rail gain is least at
fs_85 with vicm at 0 V, 54.2 dB. Over the ten samples the gain runs from 71.6 to 75.2 dB, the
UGF from 11.73 to 13.07 kHz, the phase margin from 79.1 to 82.8 degrees, the rail gain from
70.5 to 76.2 dB and the supply current from 335 to 364 nA, all inside their rows.

CMRR meets its row at tt_27 alone and in no sample (39.3 to 61.3 dB over the ten). Those items
stand in `signoff/pending` with their figures, and the CMRR study finds the row over mismatch
out of reach. The stretch rows:

| row | limit | figure | |
|---|---|---|---|
| offset | 3 sigma at most 10 mV | 36.6 mV, mean 7.9 mV and sigma 9.6 mV over the ten samples | missed |
| noise | at most 5 uV/rtHz | 11.7 to 17.5 uV/rtHz, most at fs_85 | missed |
| slew | at least 2 V/ms | 5.40 V/ms at fs_85, the falling edge | met |
| psrr | at least 60 dB | 22.8 to 44.6 dB, least at sf_m20 | missed |
| ibulk | none | 66.6 pA at fs_85 | printed |
| area | at most 0.1 mm2 | no layout yet | not measured |

## The full acceptance

`make acceptance` runs `signoff run signoff/ota-full.toml` in the background, over the 15
corners of the full table and 40 mismatch samples at tt_27, and renders
[acceptance-schematic.md](acceptance-schematic.md) from signoff's report when it ends. We ran
it with `make acceptance JOBS=4` at commit cd6d85a on 2026-12-25 with signoff 1.6c, on a clean
tree. That is 375 ngspice runs, and the verdict is OPEN, every miss on the pending list as an
`ota-full:` row.

Every binding row but CMRR holds at the 15 corners and over the 40 samples. The gain is least
at fs_85, 62.3 dB, as is the UGF, 8.75 kHz, and the phase margin is least at ff_27, 76.9
degrees. The rail gain is least at fs_85 with vicm at 0 V, 54.2 dB, and the supply current
largest at fs_85, 456.1 nA. Over the samples the gain runs from 70.8 to 75.2 dB. CMRR misses
at 9 of the 15 corners, from 24.6 dB at fs_85 to 69.1 dB at fs_m20, and in all 40 samples
(38.1 to 68.1 dB). Of the stretch rows, the offset's 3 sigma over 40 samples is 37.1 mV, and
the largest input current is 640.2 pA at sf_85, about three times the figure that
[../study/bulk-current.md](../study/bulk-current.md) worked on, since the schematic was
written as units ([../study/sizing.md](../study/sizing.md), Why 11:9 was left).

The crossings of the resistor and MIM corners with the devices, and fast and hot at 0.57 V,
are in [crossings.md](crossings.md). Every row holds at the crossings inside the
specification.

## The latch of the first sizing

Our first sizing, with the lower rows at 12:5 and six Cc units, did not work. At the point
where the DC loop held OUT, the gain from INP was negative at every corner and in every
sample (phase -179.9 degrees at 1 mHz at tt_27), so the ac bench floored the gain and gave no
UGF or phase margin. The hand checks found a conductance of -17.5 nS at Y at tt_27, and a DC
sweep of the input difference with the loop taken out showed more than 3.7 mV of hysteresis.
The study bench, which never looked at the phase at low frequency, had measured that design at
the same unstable middle point of its latch.

The loop that latches is that of the cross-coupled mirrors, and
[../study/sizing.md](../study/sizing.md) says how we measure its gain, why the study bench
missed it, and how we chose 14:11 and two Cc units from nine candidates. The gain of that loop
is 0.71 at tt_27 and peaks at 0.835 over 200 samples at sf_85 ([../study/latch.md](../study/latch.md)).
`tests/cases/ota_lower_row_12_5.patch`, a deliberate test bug, puts the lower rows back at
12:5 on a copy of the schematic, and `tests/test_loop.py` holds its loop gain above 1 and
the margin check that CI runs failing on it.

## Hand checks

`make handcheck` runs the benches at tt_27 on the schematic netlist, with an operating-point
dump, and writes [ota-handcheck.md](ota-handcheck.md), made at commit f666dec. The hand column
uses only the gm, gmbs and gds of the dump, solved as a small-signal network.

| figure | by hand | simulated |
|---|---|---|
| idd, branch sum against the op bench | 349.6 nA | 349.6 nA |
| gain, nodal solve against AC at 1 mHz | 4679 | 4665 |
| UGF, Gm/(2 pi Cc) against the bench | 13.31 kHz | 12.72 kHz |
| phase margin, output pole and zero against the bench | 88.4 degrees | 81.3 degrees |

The phase-margin estimate takes only the output pole gm14/(2 pi CL) at 40.1 kHz and the zero
of Rc and Cc at 44.3 kHz, which lies in the left half plane since Rc is 1.25 MOhm against
1/gm14 of 265 kOhm. The poles at the load diode and the mirror gates are left out, and they
take the other 7 degrees.

The hand checks of the other benches use the same dump. The nodal solve, with both inputs or
VDD at 1 V, gives the common-mode and supply gains. For the noise, each device alone at its
drain current gives gm times its gate noise at 1 Hz, and the nodal solve refers that current
to INP. The rising slew is M13's current into the load and Cc.

| figure | by hand | simulated |
|---|---|---|
| common-mode over differential gain, nodal solve against the cmrr bench | 1.261e-4 | 1.260e-4 |
| tail per volt of common mode, the study's gmb1/(gm1 + gmb1 + gds1) against the nodal solve | 0.215 | 0.212 |
| VDD over differential gain, nodal solve against the psrr bench | -8.240e-3 | -8.264e-3 |
| gain from VDD, second stage times Y per volt of VDD, against the psrr bench | -39.0 | -38.6 |
| noise at 1 Hz, every device against the noise bench | 14.08 uV/rtHz | 13.83 uV/rtHz |
| rising slew, I13/(CL + Cc) against the slew bench | 7.49 V/ms | 6.81 V/ms |

So the PSRR is the output stage's: Y follows VDD almost one for one, through the load
mirror, and the second stage's gain of about -39 carries that to OUT. The input pair gives
5.41 uV/rtHz of the noise, its thermal part 0.54 uV/rtHz, and the four lower fold devices
give 11.70 uV/rtHz. Their flicker noise sets the noise row. The rising edge is 9 % slower than
I13/(CL + Cc), and we have no hand figure for the falling edge.

For the signs, `tests/cases/ota_m1_wider.patch` draws M1 25 % wider than M2, ten units of the
same width in place of eight, on a copy of the schematic. M1's well is INN, so at equal wells M1 takes more of
the tail, and the follower must raise INN, which is OUT, to balance it. The offset then
moves up. `tests/test_handcheck.py` netlists the copy and runs the offset, cmrr and psrr
benches on it and on the drawn design. It holds the offset's shift within a factor of 1.5
of M1's extra current at the drawn design's voltages, referred through the nodal solve, and
the copy's two ratios within a factor of 1.5 of the nodal solve at its own operating point,
each of the same sign.

| figure, copy with M1 25 % wider | by hand | simulated |
|---|---|---|
| shift of the offset from the drawn design | +38.3 mV | +34.2 mV |
| common-mode over differential gain | 14.46e-3 | 14.46e-3 |
| VDD over differential gain | -7.580e-3 | -7.603e-3 |

A first try with M1 at 6 um fingers in place of 5 gave a shift of only 10.6 mV against a
hand figure of 30.5 mV. In the kit's models the wider finger has its own threshold, about 18
mV higher at the same bias, which the hand figure leaves out. So the patch adds units and
keeps their width.

The input current is worked by hand in [../study/bulk-current.md](../study/bulk-current.md),
which also estimates the substrate current that the models leave out and the latch-up
margin of the input pair.
