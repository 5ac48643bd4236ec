# OTA at the corner crossings

The specification holds the supply at 0.6 V, but it lets the resistor and MIM corners move
apart from the devices. The full table ties them together (ss with high R and C, ff with low,
sf with high R and low C, fs the other way), so we also ran the crossings: slow devices with
low R and C, fast devices with high R and C, each at its own worst temperature, and sf and
fs with their passives swapped. A harvested rail sags, so fast and hot runs once more at
0.57 V, 5 % low. That run lies outside the specification and gates nothing.

In the OTA the passives are Rc, one `res_xhigh_po` of 0.35 by 170 um, and Cc, two
`cap_mim_m3_1` units of 30 by 30 um. Neither carries DC current, so a crossing can move only
the frequency response.

## The runs

`signoff/ota-crossings.toml` includes the short-form limits and the shared benches and adds
six corners. `make crossings` runs the op and ac benches at those corners on the schematic
netlist, with no mismatch:

    signoff sim signoff/ota-crossings.toml op ac --corner ss_m20_rc_low,ff_85_rc_high,sf_m20_rc_swapped,fs_85_rc_swapped,ff_85_vdd_0v57,ff_85_rc_high_vdd_0v57 --samples 0 --schematic -j 4 --out build/signoff/ota-crossings

We ran it with `make crossings JOBS=8` at commit 800e887, on the design written as units with
the lower rows at 14:11 and two Cc units, on 2026-12-25 with signoff 1.6c. That is 24 ngspice runs, the op bench
and the ac bench at VDD/2 and at both rails at each corner. signoff sim exits 0, as no row
misses.

| corner | devices, temperature | R, C | VDD (V) | inside the specification |
|---|---|---|---|---|
| ss_m20_rc_low | ss, -20 C | low, low | 0.6 | yes |
| ff_85_rc_high | ff, 85 C | high, high | 0.6 | yes |
| sf_m20_rc_swapped | sf, -20 C | low, high | 0.6 | yes |
| fs_85_rc_swapped | fs, 85 C | high, low | 0.6 | yes |
| ff_85_vdd_0v57 | ff, 85 C | low, low | 0.57 | no |
| ff_85_rc_high_vdd_0v57 | ff, 85 C | high, high | 0.57 | no |

## Results on the drawn design

INP keeps its sense at every crossing, so every run gives its gain, UGF and phase margin.

| corner | idd (nA) | phase at 1 mHz (deg) | gain (dB) | UGF (kHz) | PM (deg) | gain at vicm 0 V (dB) | gain at vicm 0.6 V (dB) |
|---|---|---|---|---|---|---|---|
| ss_m20_rc_low | 324.0 | 0.08 | 71.2 | 14.77 | 76.7 | 73.1 | 69.4 |
| ff_85_rc_high | 389.6 | 0.08 | 68.7 | 9.56 | 86.7 | 61.6 | 70.6 |
| sf_m20_rc_swapped | 316.1 | 0.07 | 72.9 | 11.30 | 81.8 | 75.0 | 70.4 |
| fs_85_rc_swapped | 456.1 | 0.08 | 62.3 | 11.14 | 86.7 | 54.2 | 65.8 |
| ff_85_vdd_0v57 | 387.6 | 0.08 | 67.8 | 11.47 | 77.3 | 61.0 | 69.7 |
| ff_85_rc_high_vdd_0v57 | 387.6 | 0.08 | 67.8 | 9.41 | 86.7 | 61.0 | 69.7 |

The supply current and the DC gains equal those of the corner with the same devices and
temperature in the full acceptance run ([acceptance-schematic.md](acceptance-schematic.md)),
since the passives carry no DC current. Every row holds at the four crossings inside the
specification. The least UGF among them is 9.56 kHz at ff_85 with high R and C, still above
the 8.75 kHz of fs_85 with its own passives, which is the least of the full table. So no
crossing binds, and none joins the short form.

| crossing | UGF (kHz) | PM (deg) | same devices with their own passives | UGF (kHz) | PM (deg) |
|---|---|---|---|---|---|
| ss_m20_rc_low | 14.77 | 76.7 | ss_m20 | 12.35 | 88.0 |
| ff_85_rc_high | 9.56 | 86.7 | ff_85 | 11.64 | 77.2 |
| sf_m20_rc_swapped | 11.30 | 81.8 | sf_m20 | 14.41 | 81.8 |
| fs_85_rc_swapped | 11.14 | 86.7 | fs_85 | 8.75 | 86.0 |

The UGF moves by up to 27 % and the phase margin by up to 11.3 degrees, and the least phase
margin of any crossing, 76.7 degrees, stays far from the 50 degree row. At 0.57 V the rail
runs still put vicm at 0 and 0.6 V, which is 30 mV above VDD, as the row's points are fixed in
volts.

### Hand check of the UGF against Cc

Above the first pole the open-loop gain is about Gm/(2 pi Cc), so the UGF should move with
1/Cc. Each MIM unit is camimc times its area plus cpmimc times its perimeter, with the kit's
edge terms `m3_dw` (-0.025 um) and `tol_m3` added to each side. The values come from the
kit's `r+c` files in `libs.tech/ngspice`.

| R and C corner | camimc (fF/um2) | cpmimc (fF/um) | tol_m3 (um) | Cc, two units (pF) |
|---|---|---|---|---|
| low, low | 1.778 | 0.03 | +0.0455 | 3.212 |
| high, high | 2.231 | 0.35 | -0.0455 | 4.081 |
| low R, high C | 2.231 | 0.35 | +0.065 | 4.111 |
| high R, low C | 1.778 | 0.03 | -0.065 | 3.188 |

| crossing against its own corner | Cc ratio by hand, base over crossing | UGF ratio simulated, crossing over base |
|---|---|---|
| ss_m20_rc_low | 1.270 | 1.196 |
| ff_85_rc_high | 0.787 | 0.821 |
| sf_m20_rc_swapped | 0.776 | 0.784 |
| fs_85_rc_swapped | 1.289 | 1.273 |

The UGF follows 1/Cc within 6 % at every crossing. The rest fits the zero of Rc and Cc, which
lies in the left half plane and moves down in frequency as Rc and Cc grow together. Where R
and C move the same way (ss and ff), the crossing's UGF moves less than Cc alone would give,
and the phase at the crossing moves by about 10 degrees. Where they move apart (sf and fs), the
two ratios agree within 2 %.

## What stands

No crossing needs a change of its own, and `signoff/pending` holds no `ota-crossings:` row.
The 0.57 V runs lie outside the specification and gate nothing. Once the CMRR work changes the
design, we run `make crossings` again, and a crossing that then misses a row becomes a corner
of the short-form configuration.
