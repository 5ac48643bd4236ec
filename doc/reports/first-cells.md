# First cells

The first cells of the library are the bulk-driven input pair and the two guard-ring cells,
each at three sizes. The ring cells have a section of their own at the end. Each pair holds two
`pfet_01v8_lvt`, each device in its own n-well that is its bulk port, with a common gate and
a common source, and one p+ substrate ring on VSS around both wells. Magic's generator draws
each device with its own n+ tap ring, which ties its well. The two wells sit 1.27 um apart
(`nwell.2a`), and the second device is the mirror image of the first.

## The run

The cell, layout and sign-off figures below come from one run of `.ci/run` on a clean clone
of commit `44d46ba`, with an empty HOME, on 2026-12-25, which ran `signoff run
signoff/primitives.toml` (signoff 1.6c). The layout times come from the same clone, where we
removed `build/devices` and `build/gds` and timed `build/venv/bin/python -m bulkdrive.cli
layout CELL` for each cell, then once more with the device cache filled, and then `make
layout` with both removed again.

The mismatch spread comes from a later run of `.ci/run` on a clean clone of commit `7d64c4d`,
with an empty HOME, on 2026-12-25. It ran the same configuration, `signoff/primitives.toml`,
with signoff 1.6c, after the lock gave the spread rows of their own. The sign-off items came
out as in the first run.

## Cells

| cell | W/L of each device | fingers | devices in LVS | area (um2) | wiring (fF) |
|---|---|---|---|---|---|
| `bulk_pair_s` | 20/0.5 | 4 | 2 | 105.33 | 24.0 |
| `bulk_pair_m` | 40/1 | 8 | 2 | 225.91 | 53.6 |
| `bulk_pair_l` | 80/2 | 16 | 2 | 669.14 | 151.5 |

The area is signoff's `area_um2` and the wiring capacitance its `wiring_fF` from Magic's
extraction, with capacitance only. Magic extracts each finger as a device, and netgen merges
them, so LVS compares two devices a cell.

## Layout time

| cell | layout, empty cache (s) | of which Magic (s) | layout, cache filled (s) |
|---|---|---|---|
| `bulk_pair_s` | 0.65 | 0.36 | 0.28 |
| `bulk_pair_m` | 0.67 | 0.37 | 0.30 |
| `bulk_pair_l` | 0.73 | 0.40 | 0.28 |

`make layout` for all three took 1.77 s with an empty cache, and the CI log gave the layout
stage 2 s. About half of a cold build is Magic, and the rest is Python start-up and klayout.db.
With the cache filled, Magic does not start at all.

## Sign-off items

| cell | drc | lvs | pex | `pair_match` at tt_27, ss_m20, ff_85 |
|---|---|---|---|---|
| `bulk_pair_s` | pass | pass | pass | pass |
| `bulk_pair_m` | pass | pass | pass | pass |
| `bulk_pair_l` | pass | pass | pass | pass |

signoff's DRC runs both the kit's KLayout deck and Magic's full rules. The run ended
`SIGNOFF OPEN`, since the other fifteen cells of the configuration and the mirror and R-C
benches do not exist yet and stand on the pending list.

`pair_match` is the imbalance ID1/ID2 - 1 at 50 nA per device, with both wells at VDD/2, the
gate at VSS and both drains at 0.1 V. On the extracted netlists it lies within 3e-9 % of zero
at every corner, because the two halves are mirror images and the extraction holds no
resistance.

## Mismatch spread of the pair

signoff measures the spread of each size as the stretch rows `pair_sigma_s`, `pair_sigma_m`
and `pair_sigma_l`, the sigma over ten mismatch samples at tt_27 of the figures
`imbalance_s_pct`, `imbalance_m_pct` and `imbalance_l_pct`, which the pair bench prints once
a run. The rows have no limit.

For a hand estimate we take the kit's threshold mismatch, 10.89 mV um divided by the square
root of W L, for each device, and the gm/ID of one device at the bench's point from
`benches/primitives/study/pair_gm.sp` (ngspice at tt and 27 C on the netlists of the three
cells). The imbalance spread is then 100 x sqrt(2) x sigma(Vth) x gm/ID, in percent.

| cell | gm/ID (1/V) | sigma(Vth) per device (mV) | hand estimate (%) | signoff's row | signoff, 10 samples (%) |
|---|---|---|---|---|---|
| `bulk_pair_s` | 23.3 | 3.44 | 11.4 | `pair_sigma_s` | 10.71 |
| `bulk_pair_m` | 23.1 | 1.72 | 5.6 | `pair_sigma_m` | 4.10 |
| `bulk_pair_l` | 22.8 | 0.86 | 2.8 | `pair_sigma_l` | 2.59 |

A sigma from ten samples is itself uncertain by about 24 % (one standard error,
1/sqrt(2 x 9)). signoff's figures lie 6 % and 7 % under the estimate for s and l, well inside
that, and 27 % under it for m, just over one standard error. The estimate halves with each
fourfold step in area. The samples fall by 2.6 times from s to m and by 1.6 times from m to
l, about a factor of 2 each once the error of ten samples is allowed for. A spread of several percent at nominal 0 % is what a bulk-driven
pair deep in weak inversion costs. It bears on the OTA's offset, which is a stretch row of its
own and is studied with the OTA.

The hand estimate leaves out the kit's oxide-thickness mismatch, and we ran it at tt and 27 C
only.

## Guard-ring cells

Each ring cell holds one device inside a closed tap ring, which is the device's only body
contact. `sub_ring_*` holds an `nfet_01v8` in a p+ ring on VSS, and `well_ring_*` a
`pfet_01v8_lvt` in an n+ ring on NW, with one n-well under both device and ring. Magic draws
the devices without a ring of their own. The ring keeps 0.5 um from everything the device
and its straps draw, which leaves room for one met1 track inside. The sizes follow the
pair's steps, W/L = 8 with 4 um fingers, on a quarter and four times the area of m.

The figures below come from the run of `.ci/run` on a clean clone of commit `321fdaa`, with
an empty HOME, on 2026-12-25 (signoff 1.6c). The ring boxes come from `make check-layout`
in the same run, and the openings subtract the ring's width, 0.41 um, on each side.

| cell | device, W/L | fingers | ring | ring outside (um) | opening (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|
| `sub_ring_s` | `nfet_01v8`, 4/0.5 | 1 | p+ on VSS | 3.15 x 6.41 | 2.33 x 5.59 | 22.64 | 1.90 |
| `sub_ring_m` | `nfet_01v8`, 8/1 | 2 | p+ on VSS | 4.94 x 6.41 | 4.12 x 5.59 | 34.57 | 3.48 |
| `sub_ring_l` | `nfet_01v8`, 16/2 | 4 | p+ on VSS | 11.52 x 6.41 | 10.70 x 5.59 | 78.39 | 8.30 |
| `well_ring_s` | `pfet_01v8_lvt`, 4/0.5 | 1 | n+ on NW | 3.26 x 6.635 | 2.44 x 5.815 | 25.32 | 6.41 |
| `well_ring_m` | `pfet_01v8_lvt`, 8/1 | 2 | n+ on NW | 5.05 x 6.635 | 4.23 x 5.815 | 37.84 | 9.79 |
| `well_ring_l` | `pfet_01v8_lvt`, 16/2 | 4 | n+ on NW | 11.63 x 6.635 | 10.81 x 5.815 | 83.87 | 21.21 |

By hand, the area of `sub_ring_s` is the ring's outside grown by the p+ implant's 0.125 um
on each side, 3.40 x 6.66 = 22.64 um2, and that of `well_ring_s` is its n-well, which
encloses the ring by 0.18 um, 3.62 x 6.995 = 25.32 um2. Both equal signoff's `area_um2`.
The well rings carry more wiring capacitance, and more than half of it is the n-well's to
the substrate, on NW (4.48 fF of 6.41 fF in `well_ring_s`, from signoff's extraction).

All six cells pass drc, lvs and pex in that run, and LVS matches one device and four ports
in each. The m sizes are a first guess, and the sizing study will set the devices that the
OTA's rings hold.

## Ring and well report

`make check-layout` passed on all nine cells in the same run. Each cell has one guard ring
of its own, closed and on the net it needs, around every gate.

| cells | guard ring | rings of the devices, not counted | n-wells | smallest well spacing |
|---|---|---|---|---|
| `bulk_pair_*` | p+ closed on VSS | 2 n+ closed | B1 and B2 | 1.270 um, B1 to B2 |
| `sub_ring_*` | p+ closed on VSS | none | none | |
| `well_ring_*` | n+ closed on NW | none | NW | |

The pair's spacing is the drawn gap: each well's inner edge sits half of `nwell.2a` from the
cell's axis, at -0.635 um and 0.635 um, and `tests/test_rings.py` compares the two on a
freshly built `bulk_pair_s`.

In the same run signoff's `ring_removed` fault applied `tests/faults/ring_removed.patch` to a
copy, rebuilt it with `make layout netlists`, and `make check-layout` failed there with
`guard ring missing` for the three pair cells, while the clean copy passed.
