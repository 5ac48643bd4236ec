# OTA schematic and its first benches

The OTA is now an xschem schematic, `blocks/ota/ota.sch`, with the devices, names and sizes
of the sized design in [../study/sizing.md](../study/sizing.md). Two benches measure its
first five binding rows, and CI runs them on the schematic netlist through `signoff run
signoff/ota.toml`. The main result is that the sized design does not work. At every
short-form corner its first stage latches, and the benches print the floored gain.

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

## The run in CI

`make check` runs `signoff run signoff/ota.toml` as its own stage, `signoff-ota`. The figures
below come from `.ci/run` on a clean clone of commit `6622ce6` with an empty HOME, on
2026-12-25, with signoff 1.6c, held to two cores with `taskset -c 0,1`. After that run the
pending reasons were shortened and `signoff/ota.toml` took the netlist from a `[vars]`
entry with the same default. The benches and the netlist did not change.

| stage | ngspice runs | time (s) |
|---|---|---|
| signoff-ota | 60 | 6 |
| the whole `make check` | | 38 |

The 60 runs are the ac bench at 5 corners at VDD/2 and at both rails (15), the op bench at 5
corners, and the same 4 runs in each of the 10 mismatch samples at tt_27 (40). That is about
0.2 s of one core a run, far below the 3.4 s the plan priced. RC extraction will lengthen
the runs once the layout exists.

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
with 73.0 and 57.6 dB. Each failing item stands in `signoff/pending` with its figure.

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

`make handcheck` runs both benches at tt_27 on the schematic netlist, with an operating-point
dump, and writes [ota-handcheck.md](ota-handcheck.md). The hand column uses only the gm,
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
