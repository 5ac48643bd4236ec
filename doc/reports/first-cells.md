# First cells

The first cells of the library are the bulk-driven input pair at three sizes. Each holds two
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
