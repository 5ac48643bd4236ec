# Input bulk current at 85 C and the latch-up margin

The input pair M1 and M2 of the OTA are `pfet_01v8_lvt` 40/1 in 8 fingers, each in its own
n-well, and the wells are the inputs INN and INP. Their sources meet at `tail`, which M0 feeds
from VDD. At vicm = 0 V the wells sit near VSS while the tail sits above them, so each p+
source to n-well junction is forward biased. That p+ source over the n-well over the grounded
p-substrate is a vertical PNP, and its collector current goes to the substrate, which no
schematic simulation shows. The pfet models also leave out the n-well to substrate diode of
each input well.
This note gives the simulated input current, the operating point behind it, an estimate of
both missing currents from the kit's own models, and the latch-up margin, all on the OTA as
drawn at the time, with the lower mirror rows at 11:9 and two Cc units. The earlier figures of
this note were taken on the 12:5 design, which latched, and are replaced here. Since then the
schematic is written as its drawn units with the lower rows at 14:11, and its input current at
sf_85 is 640 pA, about three times the figure below ([sizing.md](sizing.md), Why 11:9 was left),
so the estimate here is to be made again on the extracted netlist.

## Simulated input current

The bench `benches/ota/ibulk.sp` holds OUT at VDD/2 with its DC loop, sweeps vicm from 0 V
to VDD and prints the current into each input. We ran it with signoff 1.6c on 2026-12-25 at
commit 081a5cc, from the project's root:

    signoff sim signoff/ota.toml ibulk --samples 0 -j 2 --out build/bulk/ibulk
    signoff sim signoff/ota.toml ibulk --corner ss_m20,sf_m20 --at temp=85 --samples 0 -j 2 --out build/bulk/ibulk-hot

The full table's two slow-PMOS hot corners put the tail highest at 85 C, so the second
command runs ss_m20 and sf_m20 at 85 C (marked * below, the full table's ss_85 and sf_85 with
the same resistor and capacitor corners). Their larger input currents, 84.8 and 216.5 pA,
are the figures the full acceptance gives at ss_85 and sf_85 (Acceptance of ota-full on the
schematic, the stretch rows). Currents are in pA, negative out of the pin.

| corner | INP at 0 V | INN at 0 V | INP at VDD | INN at VDD |
|---|---|---|---|---|
| tt_27 | -0.835 | -0.830 | 0.002 | 0.002 |
| ff_85 | -5.75 | -8.93 | 0.83 | 0.83 |
| fs_85 | -1.02 | -15.21 | 0.83 | 0.83 |
| ss_85 * | -84.2 | -84.8 | 0.83 | 0.83 |
| sf_85 * | -215.5 | -216.5 | 0.83 | 0.83 |

The bench sets gmin to 1e-18 S. With ngspice's default of 1e-12 S across each junction of
each device, copies of the same runs (in `build/bulk/gmin`, the option dropped) give 0.79 pA
at VDD at tt_27 and 1.6 to 1.8 pA at 85 C, mostly gmin, and figures at 0 V that differ by
5 % at most at 85 C and by a third at tt_27.

As a hand check at tt_27, the current is the source-to-well diode of BSIM4 with the kit's
parameters for these devices (`plowvt_model.12` in the kit's `models_fet.spice`, the bin of
L = 1 um and fingers of 5 to 7 um): jss = 2.1483e-5 A/m2, jsws = 1.4472e-10 A/m, njs = 1.3632,
xtis = 5.2, tnom = 30 C. The source has `as` = 7.25 um2 and 12.9 um of perimeter off the
gate (`ps` 52.9 um less 8 fingers of 5 um), so its saturation current is 2.02e-15 A at 30 C
and 1.39e-15 A at 27 C by BSIM4's temperature law. The bench's own operating point at
vicm = 0 V puts the tail at 225.42 mV and the wells at -0.10 mV (INP) and +0.10 mV (INN), so
M2 sees 225.53 mV and M1 225.32 mV. With njs times UT = 35.26 mV that gives 0.833 pA out of
INP and 0.828 pA out of INN, against 0.835 and 0.830 pA from the bench. We read that
operating point from the tt_27 run folder of the first command, with `alter vcommon dc=0`,
`op` and prints in place of its control section, under the run's own `.spiceinit`. Without
that file (`set ngbehavior=hsa`) ngspice gives 0.937 pA, so a deck run by hand must use it.
The junction is not what differs there: the tail sits 4.1 mV higher, at 229.48 mV, and
exp(4.06 mV / 35.26 mV) = 1.12 is the whole step.

## Operating point at vicm = 0 V

We copied each run's `run.sp` and `cells.spice` to a folder of its own under `build/bulk/op`,
replaced the control section by `alter vcommon dc=0`, `op` and prints of node voltages and of
the devices' `id`, `ibs` and `ibd`, and ran `ngspice -b` with the run's `.spiceinit` (one
thread), at the same commit as the bench. These runs keep the bench's gmin of 1e-18 S, so the
currents below carry no gmin share, and the op gives the same input currents as the sweep's
first point.

| corner | tail (V) | INP (mV) | INN (mV) | forward bias M1, M2 (V) | ID M1, M2 (nA) | ID M0 (nA) |
|---|---|---|---|---|---|---|
| tt_27 | 0.225 | -0.1 | 0.1 | 0.225, 0.226 | 53.3, 53.4 | 106.7 |
| ff_85 | 0.100 | 8.2 | -8.2 | 0.108, 0.092 | 61.1, 58.9 | 120.1 |
| fs_85 | 0.082 | 44.9 | -44.9 | 0.127, 0.037 | 75.8, 66.3 | 142.1 |
| ss_85 * | 0.203 | 0.1 | -0.1 | 0.203, 0.203 | 54.2, 54.2 | 108.6 |
| sf_85 * | 0.243 | 0.1 | -0.1 | 0.243, 0.242 | 53.0, 53.0 | 106.5 |

The wells sit at plus and minus half the loop's input difference, which is 89.8 mV at fs_85
(the weak point named in the sizing note, section Bias point and headroom). The study runs
give the same tail and difference at vicm = 0 V (Study runs of the OTA over the short-form
corners, section Sized design at the rails). Almost all of each input's current is the
source junction (`ibs` 13.1 pA of M1's 15.2 pA at fs_85). The drains at P1 and P2 add the
rest. They sit from 0.015 V (M2 at fs_85) to 0.11 V (M1 at fs_85) above the wells.

## The vertical PNP

The kit has two vertical PNPs of exactly our layers, p+ emitter, n-well base and p-substrate
collector, in `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice`.

| kit device (model) | emitter | is at 30 C | per area | per perimeter | bf at fs, ff |
|---|---|---|---|---|---|
| `sky130_fd_pr__pnp_05v5_W0p68L0p68` (`..._W0p68L0p68_model`) | 0.68 by 0.68 um | 1.40e-18 A | 3.0e-18 A/um2 | 5.1e-19 A/um | 30, 16 |
| `sky130_fd_pr__pnp_05v5_W3p40L3p40` (`..._W0p68L0p68par5x_model`) | 3.4 by 3.4 um | 7.15e-18 A | 6.2e-19 A/um2 | 5.3e-19 A/um | 35, 15 |

The saturation current grows with the perimeter (5.0 times), not with the area (25 times),
so the kit's PNP is mostly a sidewall device. bf moves with the n-well sheet resistance
factor of the corner (1.9 at fs, 0.8 at ff, 0.42 at sf).

We simulated both kit devices once at each corner's forward bias and 85 C with
`blocks/ota/study/pnp_estimate.spice`, base and collector at 0 V, and scaled them to one pair
device, whose source is `as` = 7.25 um2 and `ps` = 52.9 um in the netlist (5 stripes of 0.29
by 5 um). The deck is written for fs_85 and M1, with `veb` = 0.127 V from the table above.
For the other rows we changed the `.lib` section, `veb` and `tail_current` (M0's current) in
copies in the same folder. The kit's `.lib` sections take the nominal resistor corner, while
ff_85 and fs_85 take the low one, which would raise the PNP's `is` by 19 % (`sw_rdp` 166
against 197 Ohm/sq), and sf_85 the high one, 14 % lower. Both are small beside the spread of
the ranges below. We ran the deck and its copies at commit 081a5cc:

    mkdir -p build/bulk/pnp && cp blocks/ota/study/pnp_estimate.spice build/bulk/pnp && cd build/bulk/pnp
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
    ngspice -b pnp_estimate.spice

| corner, device | forward bias (V) | kit Ic, small and large (fA) | beta, small and large | Ic of the pair device (pA) |
|---|---|---|---|---|
| fs_85, M1 | 0.127 | 103, 714 | 1.6, 1.1 | 0.45 to 2.0 |
| fs_85, M2 | 0.037 | 4.3, 28 | 0.7, 0.5 | 0.018 to 0.083 |
| ff_85, M1 | 0.108 | 56, 382 | 1.3, 0.9 | 0.24 to 1.1 |
| ff_85, M2 | 0.092 | 33, 224 | 1.1, 0.8 | 0.14 to 0.64 |
| sf_85 *, M1 | 0.243 | 3970, 30100 | 4.2, 3.2 | 19 to 77 |
| sf_85 *, M2 | 0.242 | 3850, 29200 | 4.2, 3.1 | 18 to 75 |

The low end scales the large device by area, the high end the small one by perimeter (a fit
of area and perimeter to both devices lands at the high end). At these biases the beta is
near 1, not the bf of the table, because the kit's recombination term (`ise`, `ne` = 1.64)
carries most of the base current. As a hand check, the large device at fs_85 gives
is = 7.15e-18 A times 2.30 (xti 5) times 745 (eg 1.125 eV, 30 to 85 C) = 1.23e-14 A, and
exp(0.127 / 30.9 mV) = 61.2 with the reverse Early factor 1.03 gives 0.73 pA against the
simulated 0.714 pA.

So at the design's own tail voltage the substrate takes about 0.4 to 2.1 pA from the tail at
the short-form 85 C corners, both devices together, and up to 152 pA at sf_85. That is 3 to
35 % of what the simulation shows at the inputs, and about 1e-5 of the tail current (1.4e-3
at sf_85). It comes from M0, not from the inputs, so the input current the bench reports
stands.

The scaling has limits. A source stripe is 0.29 um wide beside two gates, and 50 of its
52.9 um of perimeter lie along a gate. Holes injected there go partly into the channel and to
the drain, the lateral PNP of the device, which is collected at P1 and P2 and is not in the
models either. So the perimeter rule overstates the substrate share and the area rule of the
large device is nearer a lower bound. The kit's devices were fitted at far higher currents,
and we extend the same exponential down to femtoamps. The pfet's own junction model gives
4 to 18 times more junction current than the kit PNP's emitter current at the same bias at
the short-form corners (2 to 9 times at sf_85), so the two models do not agree on the
junction itself.

## Latch-up margin

A latch needs the p+ tail, the input well, the substrate and an n+ source at VSS to form a
thyristor that holds itself on. The PNP's collector current would have to raise the substrate
next to an NMOS source by a forward voltage through the substrate's resistance to a tap. The
numbers:

| figure | value | source |
|---|---|---|
| current available at the emitter, M0 at vicm = 0 V | 142 nA at most (fs_85) | operating point above |
| PNP forward bias to carry all of it | 0.52 V (fs_85), 0.51 V (ff_85) | `pnp_estimate.spice`, large device at the source's density |
| NPN forward bias to carry all of it over the 16.8 um2 of NMOS source at VSS | 0.46 V (fs_85) | `pnp_estimate.spice`, kit NPN `sky130_fd_pr__npn_05v5_W1p00L1p00` (n+ in p-well) |
| distance from any diffusion to its tap | under 15 um | SkyWater periphery rules, latch-up rules LU.2 and LU.3, as checked by the kit's Magic DRC deck |
| p-well and substrate sheet resistance | 4.4 kOhm/sq | the kit's Magic extraction rules (`resist (pwell,isosub)/well`) |
| n-well sheet resistance | 950 Ohm/sq | the same rules |
| substrate doping | 8e14 /cm3, so about 20 Ohm cm | SkyWater design rules, Criteria and Assumptions, Table 3a (background concentration) |

We found no stated substrate resistivity or holding voltage for sky130. The 20 Ohm cm follows
from the background concentration with a hole mobility of about 400 cm2/Vs. For the
resistance from under an input well to the nearest p-tap we take 10 kOhm, from both 15 um of
4.4 kOhm/sq over a 5 um wide path (13 kOhm) and the spreading resistance of a 10 um well into
20 Ohm cm (rho/4a = 10 kOhm), and allow 1 to 100 kOhm.

- **Trigger.** Even if the whole tail current went to the substrate, 142 nA times 10 kOhm is
  1.4 mV against the 0.46 V the NPN needs, a factor of 320. On the 12:5 design it was 325,
  as its smaller NMOS sources at VSS needed 2 mV more. The substrate would need 3.2 MOhm to
  a tap, about 700 squares of p-well, which LU.2 rules out. With the estimated collector current (2.1 pA at
  the short-form corners, 152 pA at sf_85) the factor is 2.2e7 and 3.0e5.
- **Loop gain.** With both parasitic bases shunted, the loop gain is at most
  (I Rsub / UT)(I Rwell / UT). At I = 142 nA, UT = 30.9 mV and 10 kOhm for both, that is
  0.046 squared, 2.1e-3. It needs to reach 1. (The input well itself is less than one square
  of 950 Ohm/sq, so 10 kOhm is generous for Rwell.)
- **No collector voltage at vicm = 0 V.** The pair's own well is the NPN's collector and sits
  at VSS there, so that NPN has no collector-emitter voltage at all.
- **Holding.** The pair's thyristor is fed only through M0. To hold, its shunts would need
  about 0.46 V / 10 kOhm = 46 uA, 320 times what M0 can give, so it cannot hold. A thyristor
  fed from VDD (any PMOS source beside any NMOS at VSS, as in all CMOS) has an on-state
  voltage of about one junction drop plus a little. By the kit's PNP that drop at 46 uA and
  85 C is about 0.65 to 0.7 V (0.52 V plus UT ln(46 uA / 142 nA) = 0.70 V, a hand extension,
  and less for a larger emitter), barely above our 0.6 V. We do not count this as margin.
  The margin is the trigger's.

So within the bench's range, vicm from 0 V to VDD, the pair cannot trigger a latch. The trigger
margin is a factor of about 300 at the worst short-form corner, even if all of the tail
current went to the substrate, and the drawn design leaves that conclusion as it was. An
input driven below VSS would forward bias its well to the substrate and inject into it
directly. We did not study that, as it lies outside the input
range.

## The n-well diode of each input well

The pfet models have no n-well to substrate junction. The kit's model for it is
`sky130_fd_pr__model__parasitic__diode_pd2nw` in `models_diodes.spice` beside the bipolar
file ("Nwell to isolated Pwell Diode Model", converted from the n-well diode, js = 4.21e-18
A/um2, jsw = 4.94e-18 A/um, xti 5.2, eg 1.17 eV). `sky130_fd_pr__diode_pw2nd_05v5` is the n+
to p-well junction, so we did not use it. We assumed a well of 13.2 by 7.6 um, 100 um2 and
42 um of perimeter: the device's 10.6 by 5 um of stripes and gates with 1.3 um all round for
the well enclosure and an n-tap ring. `pnp_estimate.spice` gives 1.03 pA into each well at
0.6 V reverse and 85 C in the same run (0.55 pA of it the area part, which js A with the same
temperature law gives by hand). The input pair did not change, so neither did this figure.
At vicm = VDD and 85 C that brings the current into each input to about 0.83 + 1.03 =
1.9 pA, of which the bench shows the first part.
