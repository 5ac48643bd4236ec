# OTA at the corner crossings

The specification holds the supply at 0.6 V, but it lets the resistor and MIM corners move
apart from the devices. The full table ties them together (ss with high R and C, ff with low,
sf with high R and low C, fs the other way), so we also ran the crossings: slow devices with
low R and C, fast devices with high R and C, each at its own worst temperature, and sf and
fs with their passives swapped. A harvested rail sags, so fast and hot runs once more at
0.57 V, 5 % low. That run lies outside the specification and gates nothing.

In the OTA the passives are Rc, one `res_xhigh_po` of 0.35 by 170 um, and Cc, six
`cap_mim_m3_1` units of 30 by 30 um. Neither carries DC current, so a crossing can move only
the frequency response.

## The runs

`signoff/ota-crossings.toml` includes the short-form limits and the shared benches and adds
six corners. `make crossings` runs the op and ac benches at those corners on the schematic
netlist, with no mismatch:

    signoff sim signoff/ota-crossings.toml op ac --corner ss_m20_rc_low,ff_85_rc_high,sf_m20_rc_swapped,fs_85_rc_swapped,ff_85_vdd_0v57,ff_85_rc_high_vdd_0v57 --samples 0 --schematic -j 8 --out build/signoff/ota-crossings

We ran it at commit 1148e57 on 2026-12-25 with signoff 1.6c. That is 24 ngspice runs, the op
bench and the ac bench at VDD/2 and at both rails at each corner. signoff sim exits 1, as
rows miss.

| corner | devices, temperature | R, C | VDD (V) | inside the specification |
|---|---|---|---|---|
| ss_m20_rc_low | ss, -20 C | low, low | 0.6 | yes |
| ff_85_rc_high | ff, 85 C | high, high | 0.6 | yes |
| sf_m20_rc_swapped | sf, -20 C | low, high | 0.6 | yes |
| fs_85_rc_swapped | fs, 85 C | high, low | 0.6 | yes |
| ff_85_vdd_0v57 | ff, 85 C | low, low | 0.57 | no |
| ff_85_rc_high_vdd_0v57 | ff, 85 C | high, high | 0.57 | no |

## Results on the drawn design

| corner | idd (nA) | phase at 1 mHz (deg) | gain (dB) | gain at vicm 0 V (dB) | gain at vicm 0.6 V (dB) |
|---|---|---|---|---|---|
| ss_m20_rc_low | 324.2 | -179.9 | -600 | -600 | -600 |
| ff_85_rc_high | 387.9 | -179.9 | -600 | 73.0 | -600 |
| sf_m20_rc_swapped | 315.6 | -179.9 | -600 | -600 | -600 |
| fs_85_rc_swapped | 452.5 | -179.6 | -600 | 57.6 | -600 |
| ff_85_vdd_0v57 | 385.9 | -179.9 | -600 | 71.9 | -600 |
| ff_85_rc_high_vdd_0v57 | 385.9 | -179.9 | -600 | 71.9 | -600 |

The first stage latches at every crossing, as it does at every corner of the full table (see
[ota-schematic.md](ota-schematic.md)). INP inverts at the point where the DC loop holds OUT,
so the gain is floored and there is no UGF or phase margin at VDD/2. The supply current and
the DC gains equal those of the corner with the same devices and temperature to the printed
digits, since the passives carry no DC current. The supply current meets its row at every
crossing, 452.5 nA at most against 800 nA.

Only two rail runs keep the sense of INP, with vicm at 0 V at the hot fast-PMOS corners. There
the crossings move the unity-gain frequency, which the ugf row does not judge at the rails.

| run at vicm 0 V | UGF (kHz) | PM (deg) | same devices with their own passives | UGF (kHz) | PM (deg) |
|---|---|---|---|---|---|
| ff_85_rc_high | 4.31 | 101.6 | ff_85 | 5.24 | 92.5 |
| fs_85_rc_swapped | 3.01 | 97.4 | fs_85 | 2.35 | 94.6 |
| ff_85_vdd_0v57 | 5.13 | 92.4 | | | |
| ff_85_rc_high_vdd_0v57 | 4.22 | 101.3 | | | |

The ff_85 and fs_85 figures come from the full acceptance run, `make acceptance` at the same
commit. At 0.57 V the rail runs still put vicm at 0 and 0.6 V, which is 30 mV above VDD, as
the row's points are fixed in volts. That run misses gain, UGF and phase margin at VDD/2 like
every other, and its supply current is 385.9 nA.

## A first look on the 12:10 variant

The drawn design gives no UGF at VDD/2, so we also ran the crossings on the variant with M7b
and M8b at 10 units, which works at all five short-form corners (see the section on the
lower-row ratio in [ota-schematic.md](ota-schematic.md)). This is not the drawn design and it
decides nothing. It shows which crossing would bind once the latch is gone. The command ran at
commit 1148e57, on the netlist that the sed line of that section writes:

    signoff sim signoff/ota-crossings.toml op ac --corner ss_m20_rc_low,ff_85_rc_high,sf_m20_rc_swapped,fs_85_rc_swapped,ff_85_vdd_0v57,ff_85_rc_high_vdd_0v57,ss_m20,ff_85,sf_m20,fs_85 --samples 0 --schematic -j 8 -D netlist=build/variants/ota_12_10.spice --out build/variants/crossings_12_10

| crossing | UGF (kHz) | PM (deg) | same devices with their own passives | UGF (kHz) | PM (deg) |
|---|---|---|---|---|---|
| ss_m20_rc_low | 5.17 | 95.4 | ss_m20 | 4.25 | 103.9 |
| ff_85_rc_high | 3.28 | 99.9 | ff_85 | 4.05 | 93.1 |
| sf_m20_rc_swapped | 4.05 | 96.9 | sf_m20 | 5.32 | 101.3 |
| fs_85_rc_swapped | 3.78 | 99.3 | fs_85 | 2.93 | 95.9 |
| ff_85_vdd_0v57 | 3.99 | 93.0 | | | |
| ff_85_rc_high_vdd_0v57 | 3.23 | 99.8 | | | |

The gain and supply current are again those of the corner with the same devices. The phase
margin stays above 92 degrees everywhere, so no crossing brings the loop near its 50 degree
row. The UGF moves by up to 24 %. The variant misses the 5 kHz row at several corners
already, and its lowest UGF stays at fs_85 with its own passives (2.93 kHz). But ff_85 with
high R and C loses 19 % against ff_85, so a design that meets the row at ff_85 with less
margin than that would miss at this crossing.

### Hand check of the UGF against Cc

Above the first pole the open-loop gain is about Gm/(2 pi Cc), so the UGF should move with
1/Cc. Each MIM unit is camimc times its area plus cpmimc times its perimeter, with the kit's
edge terms `m3_dw` (-0.025 um) and `tol_m3` added to each side. The values come from the
kit's `r+c` files in `libs.tech/ngspice`.

| R and C corner | camimc (fF/um2) | cpmimc (fF/um) | tol_m3 (um) | Cc, six units (pF) |
|---|---|---|---|---|
| low, low | 1.778 | 0.03 | +0.0455 | 9.636 |
| high, high | 2.231 | 0.35 | -0.0455 | 12.242 |
| low R, high C | 2.231 | 0.35 | +0.065 | 12.332 |
| high R, low C | 1.778 | 0.03 | -0.065 | 9.565 |

| crossing against its own corner | Cc ratio by hand, base over crossing | UGF ratio simulated, crossing over base |
|---|---|---|
| ss_m20_rc_low, variant | 1.270 | 1.216 |
| ff_85_rc_high, variant | 0.787 | 0.809 |
| sf_m20_rc_swapped, variant | 0.776 | 0.761 |
| fs_85_rc_swapped, variant | 1.289 | 1.291 |
| ff_85_rc_high at vicm 0 V, drawn | 0.787 | 0.823 |
| fs_85_rc_swapped at vicm 0 V, drawn | 1.289 | 1.282 |

The UGF follows 1/Cc within 5 % at every crossing. The rest fits the zero of Rc and Cc, which
lies in the left half plane and moves down in frequency as Rc and Cc grow together. Where R
and C move the same way (ss and ff), the crossing's UGF moves less than Cc alone would give,
and the phase at the crossing moves by 7 to 9 degrees. Where they move apart (sf and fs), the
zero moves less, the phase by about 4 degrees, and the two ratios agree within 2 %.

## What stands

No crossing needs a change of its own. Each miss inside the specification is the latch that
every corner of the full table shows, and it stands in `signoff/pending` as an
`ota-crossings:` row (gain, UGF, phase margin and the rail gain). The 0.57 V runs have no
rows, as they lie outside the specification. Once the OTA's bias and balance are chosen we
run `make crossings` again, and a crossing that then misses a row becomes a corner of the
short-form configuration. By the variant's figures, ff_85 with high R and C is the first
candidate, for the UGF.
