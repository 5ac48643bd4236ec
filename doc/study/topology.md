# OTA topology

The reference paper, "A Low-Power, High-Gain Amplifier with Rail-to-Rail Operating
Capability" (Faraji Baghtash and Pakdel), describes its amplifier in section 2 and sizes it in
Table 1, but the text we have does not hold its Figure 1. We rebuilt the circuit from the
text, from the device names of Table 1 and from equations (1) to (6), and then held the
netlist to the equations term by term. This page gives the circuit, what maps and what does
not, and the readings we tried and dropped. The sizes for our process are in
[sizing.md](sizing.md).

## The circuit

A PMOS pair takes the signal on its n-wells and folds its drain currents into the inner nodes
P1 and P2 of four NMOS composites. Each composite is a lower device at VSS and an upper
device above it, with one gate for both. The four composites form two mirrors of ratio N,
M7a:M7b and M8a:M8b. The diode side of each mirror (M7b under M5, M8b under M6) takes a small
current from M01 or M02 at its top, so its gate follows its fold node. The output side of
mirror 7 (M7a under M3) sits on the other fold node, so each side's input current is copied
N times into the other side. M3 and M4 carry the result up to a PMOS load mirror built of two
more composites, M11 under M9 as the diode and M12 under M10 as the output. The first stage
ends at node Y, which drives the common-source output stage M14 with its load M13, and Rc in
series with Cc closes the Miller loop from Y to OUT.

| device | flavour | drain | gate | source | bulk | role | Table 1 |
|---|---|---|---|---|---|---|---|
| Mb | pfet_01v8_lvt | IBIAS | IBIAS | VDD | VDD | bias diode, takes Ibias | 150/3 |
| M0 | pfet_01v8_lvt | tail | IBIAS | VDD | VDD | tail, 3 Ibias | 450/3 |
| M01 | pfet_01v8_lvt | g7 | IBIAS | VDD | VDD | feeds the diode composite of mirror 7 | 60/9 |
| M02 | pfet_01v8_lvt | g8 | IBIAS | VDD | VDD | feeds the diode composite of mirror 8 | 60/9 |
| M1 | pfet_01v8_lvt | p1 | see below | tail | INN | input device | none |
| M2 | pfet_01v8_lvt | p2 | see below | tail | INP | input device | none |
| M7a | nfet | p1 | g7 | VSS | VSS | lower device, output side of mirror 7 | 73/3 |
| M3 | nfet | x | g7 | p1 | VSS | upper device over M7a, to the load diode | none |
| M7b | nfet | p2 | g7 | VSS | VSS | lower device, diode side of mirror 7 | 30/3 |
| M5 | nfet | g7 | g7 | p2 | VSS | upper device over M7b, closes the diode | 19.2/5 |
| M8a | nfet | p2 | g8 | VSS | VSS | lower device, output side of mirror 8 | 73/3 |
| M4 | nfet | y | g8 | p2 | VSS | upper device over M8a, to the first-stage output | none |
| M8b | nfet | p1 | g8 | VSS | VSS | lower device, diode side of mirror 8 | 30/3 |
| M6 | nfet | g8 | g8 | p1 | VSS | upper device over M8b, closes the diode | 19.2/5 |
| M11 | pfet_01v8_lvt | xi | x | VDD | VDD | lower device of the load diode | 185/3 |
| M9 | pfet_01v8_lvt | x | x | xi | VDD | upper device of the load diode | 380/1.6 |
| M12 | pfet_01v8_lvt | yi | x | VDD | VDD | lower device of the load output | 185/3 |
| M10 | pfet_01v8_lvt | y | x | yi | VDD | upper device of the load output | 380/1.6 |
| M13 | pfet_01v8_lvt | OUT | IBIAS | VDD | VDD | output load | 180/1.5 |
| M14 | nfet_01v8_lvt | OUT | y | VSS | VSS | output driver | none |
| Rc | res_xhigh_po | y to c | | | VSS | zero of the compensation | 700 kOhm |
| Cc | cap_mim_m3_1 | c to OUT | | | | Miller capacitor | 4.5 pF |

The NMOS flavour is `nfet_01v8` in the netlist at the paper's sizes and `nfet_01v8_lvt` in the
sized netlist. Table 1 gives no size for M1 to M4 or M14.

The six composites of the text are (M7a, M3), (M7b, M5), (M8a, M4), (M8b, M6), (M11, M9) and
(M12, M10). The first four are the two ratioed mirrors of the plan, the upper row of each
(M3:M5 and M4:M6) with counts of its own, and their inner nodes P1 and P2 are where the
input pair folds in. The last two are the PMOS load, a ratioed mirror of its own at 1:1
(`ratio_mirror_pmos_m`, see [the mirror's report](../reports/ratio-mirror.md)). So each of M3
to M12 belongs to one cell, as the plan's primitives need.

The input gates are not named in the text. At the paper's sizes we tie them to VSS. In the
sized design they sit on P1, which keeps the tail node away from both rails over the corners
(see [sizing.md](sizing.md)). Both inputs share one gate, so the pair cell keeps its single
G port.

M2's well is INP and M1's is INN. A rising INP lowers M2's current, Y falls, and OUT rises, so
INP is the non-inverting input. The run of the paper's sizes below shows the low-frequency
phase near 0 degrees.

## Normal operation

With equal inputs each input device carries half the tail, I = 52.5 nA at the paper's ratio
of M0 to Mb. The diode composites carry the small current Ib0 of M01 and M02 in their upper
devices, and the upper devices M3 and M4 carry Ic, set by the upper-row ratio against M5 and
M6 because they share gate and source with them. Each fold node then sinks I + Ic + Ib0
through its two lower devices, and the lower-row ratio splits it as J = (I + Ic + Ib0)/(N+1)
in the diode side and NJ in the output side. The load mirror carries Ic on both sides.

For a differential signal the diode gates follow their fold nodes, and each output lower
device is driven from the other side. Seen from P1, a rise of P1 raises g8 and lowers g7,
so the lower devices at P1 take gm8b + gds8b + gds7a more current and gm7a less, while M3
gives 2 gm3 less. The half-circuit gives

    Gm = gmb1 * 2 gm3 / G,    G = gm8b + gds8b + gds7a + 2 gm3 - gm7a

where gds of the lower devices is their triode conductance at the fold voltage. The term
-gm7a is the recycling: the current of one side, copied N times into the other, returns to
the first side with the sign that adds. G is a difference of terms several times larger
than itself, which makes Gm high and sensitive, and G must stay positive at every corner and
over mismatch, or the fold nodes latch. A positive G is not enough, though. The first sizing,
with the lower rows at 12:5, had G = +0.28 uS at the point where the benches held it and still
latched. What decides is the loop of the cross-coupled mirrors (P2, composite 7, M7a into P1,
composite 8, M8a into P2), whose gain at DC we take as the larger of its return ratios with
the loop opened at the gate of M7a or of M8a. Above 1 the first stage latches.
[latch.md](latch.md) gives that figure at every corner and over mismatch, and
[sizing.md](sizing.md) how it bounds N. For a common-mode signal the gates move with both
fold nodes together, G has +gm7a instead, and the two sides' currents cancel at Y when the
halves are equal and the load mirror copies with a gain of 1.

## The equations term by term

| equation and term | in our netlist | maps |
|---|---|---|
| (1) N | M7a:M7b and M8a:M8b lower-row ratio, 11:9 in the sized design and 14:11 in the schematic | yes |
| (1) (N+1) gmb1 | Gm = gmb1 2 gm3/G from the half-circuit above; (N+1) is not a factor of it | no, see below |
| (1) gm14, go13 + go14 | output driver M14 and load M13 at OUT | yes |
| (1) L + K | conductance at Y | yes, with L short of the cross-coupling |
| (2) go4 | M4, upper device over M8a, drain at Y | yes |
| (2) gm5 + gmb5 | M5, whose source is P2, the source node of M4 | yes |
| (2) GO: go2, go5, go7b, go8a | M2, M5, M7b and M8a, all at P2 | yes |
| (2) GO: go1 | M1's drain is P1, not P2 | no |
| (3) K | M10 over M12, the load output composite, M12 in triode | yes |
| (4) go0 / (go0 + gmb1 + gmb2) | common-mode current let through the tail M0 | yes |
| (4) gm4 gm10 gm14 over (gm7b go4 go10 + gm4 go10 go14) | the go14 of the output stage inside the first stage's common-mode gain has no place in our netlist | no |
| (5) gmb1 / (gm8b + gm3) | split of P1's current between the mirror diode M8b and M3 | yes, without the triode gds and the cross-coupling |
| (5) gm8a and gm3 gm12/gm11 | the path through M8a and M4 to Y, and the path through M3 and the load mirror M11:M12 to Y | paths yes, signs no |
| (5) gm4 and gm7a gm12/gm11 | the same two paths from P2 | paths yes, signs no |
| (6) CMRR | differential over common-mode gain | yes |
| balance gm8a/gm3 = gm4/gm7a = gm12/gm11 | our balance is equal halves and a load mirror gain of 1 | no |

Where the terms do not map, this is why.

- **(N+1).** In our netlist the recycling gain is 2 gm3 / G. It equals N+1 only for one
  ratio of currents and triode conductances, not in general. On the working design at tt_27
  it is 0.92 against N+1 = 2.22, from the operating point in [corners.md](corners.md) (2 gm3
  = 1.038 uS over G = 1.124 uS). The first sizing's 3.6 against 3.4 was taken at the unstable
  point of its latch and is withdrawn. The split
  input of the recycling folded cascode would give N+1 exactly, but the text names only M1
  and M2 as inputs, so we kept them whole.
- **L and the cross-coupling.** L treats P2 as a node held by gm5 + gmb5 + GO. In our
  netlist P2 also feeds back through g7, M7a, P1, g8 and M8a to itself, with a loop gain of
  0.74 at tt_27 ([latch.md](latch.md)), which raises its impedance and with it the
  cascode's output resistance. From the operating point at tt_27, L = 4.45 nS and K = 2.78
  nS, which with the hand checks' Gm of 0.318 uS give 32.9 dB for the first stage. The run
  gives 42.8 dB, and the nodal solve of the hand checks, which keeps the cross-coupling,
  finds 2.30 nS at Y and the same 42.8 dB. The first sizing's 37.1 dB against 45.7 dB was
  taken at the unstable point of its latch and is withdrawn.
- **go1 in GO.** M1 drains into P1. We read go1 as a half-circuit lumping of both input
  devices and keep it out.
- **go14 in (4).** The output stage does not load the first stage at low frequency, so the
  term cannot come from our netlist. We read it as a misprint and leave it out.
- **Signs and balance of (5).** As printed, each bracket of (5) vanishes at the balance. The
  circuit is linear, so brackets that vanish for a common-mode signal also vanish for a
  differential one, and the differential gain would be zero too. In our netlist both paths
  from one fold node push Y the same way, and the common-mode currents cancel between side 1
  and side 2. That needs equal halves (mirror 7 equal to mirror 8, M3 equal to M4) and a load
  mirror whose small-signal gain gm12/gm11 is 1, which holds only while Y sits at the voltage
  of X. So the balance we design to is symmetry and Y at X. The paper's condition would also
  need I8a = I3 in weak inversion, which our currents do not meet (NJ = 48.2 nA against
  Ic = 17.5 nA in the sized design).

## Readings tried and rejected

- **Mirror diodes at the fold nodes.** The plainest reading of "M7a:M7b mirror" puts the gate
  of M7a and M7b on M7b's drain, P2, and likewise for mirror 8, with M5 and M6 as cascodes.
  We ran it at the paper's sizes. The fold nodes then sit a gate-source voltage above VSS,
  above the tail node, the input pair turns off, and the gain at 1 mHz is -72.9 dB. Two
  cross-coupled diodes of ratio N above 1 also form a latch. The composite diode, with its
  gate at the top of the composite, keeps the fold nodes about 2 UT above VSS instead.
- **The signs of (5) as printed.** Rejected by the linearity argument above.
- **The input gates at VSS** and **a PMOS output stage** are choices of the sizing, not of
  the topology, and [sizing.md](sizing.md) gives their runs.
- **A PMOS output driver that tracks the load, loads driven through their wells, and the
  pair's gates on a replica diode from the tail** keep the paper's structure and were the
  attempts of the CMRR study. None is carried, for the reasons in [cmrr.md](cmrr.md), so the
  output stage stays M14 on its load M13.

## The paper's sizes in sky130

`blocks/ota/study/paper_ratios.spice` holds the circuit above in kit devices at Table 1's
sizes, with M1 and M2 at 40/1 (the pair cell's m size), M3 and M4 at 46.7/5 (M5 scaled by
the mirror ratio), M14 at 20/1 as a first guess, Rc as a 0.35 by 95 um `res_xhigh_po` and Cc
as one 47.4 um square `cap_mim_m3_1`. Its own bench holds OUT at the input common mode with
a DC loop and runs AC from INP at tt, 27 C, VDD 0.6 V and 35 nA. The study run (`make study`
at commit 081a5cc, [corners.md](corners.md)) gives, as it did at f3ec1df:

| figure | value |
|---|---|
| current from VDD | 251.8 nA |
| gain at 1 mHz | 84.9 dB |
| phase at 1 mHz | 0.1 degrees, so INP is non-inverting |
| unity-gain frequency | 5.41 kHz |
| phase margin | 17.4 degrees |

So the rebuilt circuit amplifies with the right sign. The phase margin is far short,
because the mirror nodes carry a few nanoamps into gates hundreds of square microns wide,
and sizing for our process starts there.
