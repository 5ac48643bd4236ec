# bulkdrive-cells

bulkdrive-cells is a Python library of SKY130 layout primitives for sub-microwatt analog
design, and the blocks we build from them. The reference block is a two-stage bulk-driven
folded-cascode OTA at 0.6 V, after "A Low-Power, High-Gain Amplifier with Rail-to-Rail
Operating Capability" (Faraji Baghtash and Pakdel).

Each primitive is one Python object that gives both its layout and its netlist. Magic's
sky130 generators draw the devices, klayout.db places them and draws wells, rings, straps,
vias and labels, and the netlist comes from the parameters alone, so LVS compares two views
that were written apart.

## Set-up

On a fresh machine with the tools below, two commands do all the set-up.

| command | what it does |
|---|---|
| `make` | the main job: netlists, layouts, `signoff run` on every configuration, then the pending list |
| `make check` | the tests: unit tests, netlists, layouts, the ring check, the loop margin of the OTA's cross-coupled mirrors, sign-off of the primitives, of the PMOS mirror and of the OTA, then the pending list, with the time of each stage |

Both first make a virtual environment in `build/venv` from `$PYTHON_EXE` (or `python3`) and
install the package with its test extra. Every Python package the plan names (numpy, scipy,
sympy, jinja2, klayout, pytest) is served by PyPI, so nothing stands in for another.
`.ci/run` is what CI runs: it checks the tools, makes `$HOME/.xschem`, and runs `make check`.
On a clean clone at commit a39e321, with an empty HOME and held to two cores by `taskset -c
0,1`, it took 26 min 34 s on 2026-12-25. The OTA's stage is most of it, 22 minutes against
24 s when it judged the schematic. Magic's RC extraction leaves 6121 resistors in the OTA,
most of them on VSS and VDD, and each of the 105 bench runs takes some 25 s of one core.

| stage | time (s) |
|---|---|
| install | 14 |
| test, 1188 tests | 167 |
| netlists, layout, check-layout | 24 |
| loop-margin, 215 ngspice runs | 34 |
| signoff-primitives, 18 cells | 23 |
| signoff-mirror-pmos | 5 |
| signoff-ota: DRC 6, LVS 2, RC extraction 8, 105 bench runs 1327 | 1327 |

## Tools

| tool | use |
|---|---|
| Magic 8.3 | device generation, and extraction inside signoff |
| KLayout (klayout.db) | assembly of each cell, and the kit's DRC deck inside signoff |
| ngspice 45 | benches |
| netgen | LVS inside signoff |
| xschem | the OTA schematic and its netlist |
| OpenVAF | the behavioural model (a later step) |
| `signoff` | the project's sign-off |

`signoff` is the project's sign-off, and we need it to land anything. It judges DRC, LVS,
extraction and every row of the locked specification in `signoff/*.limits.toml`. Only a last
line of `SIGNOFF PASS` signs a block off. `SIGNOFF OPEN` means that everything still failing
is on the pending list `signoff/pending`, which `make check` prints at the end.

## Cells

| cell | ports | devices |
|---|---|---|
| `bulk_pair_s` | D1 D2 G S B1 B2 VSS | two `pfet_01v8_lvt`, W/L 20/0.5 in 4 fingers |
| `bulk_pair_m` | D1 D2 G S B1 B2 VSS | two `pfet_01v8_lvt`, W/L 40/1 in 8 fingers |
| `bulk_pair_l` | D1 D2 G S B1 B2 VSS | two `pfet_01v8_lvt`, W/L 80/2 in 16 fingers |
| `ratio_mirror_s` | DA XA DB XB G S B | `nfet_01v8_lvt`, 14:11 units of 1/1 under 14:11 units of 5.5/0.5 |
| `ratio_mirror_m` | DA XA DB XB G S B | `nfet_01v8_lvt`, 14:11 units of 2/2 under 14:11 units of 11/1 |
| `ratio_mirror_l` | DA XA DB XB G S B | `nfet_01v8_lvt`, 14:11 units of 4/4 under 14:11 units of 22/2 |
| `ratio_mirror_pmos_m` | DA XA DB XB G S B | `pfet_01v8_lvt`, 2:2 units of 9/2 under 4:4 units of 9/1 |
| `cascode_s` | D G X S B | `nfet_01v8_lvt`, 3 units of 5.5/0.5 over 14 units of 1/1 |
| `cascode_m` | D G X S B | `nfet_01v8_lvt`, 3 units of 11/1 over 14 units of 2/2 |
| `cascode_l` | D G X S B | `nfet_01v8_lvt`, 3 units of 22/2 over 14 units of 4/4 |
| `rc_comp_s` | A B VSS | `res_xhigh_po` W/L 0.35/42.5 as 5 bodies in series, two `cap_mim_m3_1` units of 15 x 15 |
| `rc_comp_m` | A B VSS | `res_xhigh_po` W/L 0.35/170 as 10 bodies in series, two `cap_mim_m3_1` units of 30 x 30 |
| `rc_comp_l` | A B VSS | `res_xhigh_po` W/L 0.35/680 as 20 bodies in series, eight `cap_mim_m3_1` units of 30 x 30 |
| `sub_ring_s` | D G S VSS | one `nfet_01v8`, W/L 4/0.5 in 1 finger |
| `sub_ring_m` | D G S VSS | one `nfet_01v8`, W/L 8/1 in 2 fingers |
| `sub_ring_l` | D G S VSS | one `nfet_01v8`, W/L 16/2 in 4 fingers |
| `well_ring_s` | D G S NW | one `pfet_01v8_lvt`, W/L 4/0.5 in 1 finger |
| `well_ring_m` | D G S NW | one `pfet_01v8_lvt`, W/L 8/1 in 2 fingers |
| `well_ring_l` | D G S NW | one `pfet_01v8_lvt`, W/L 16/2 in 4 fingers |

Each device of the pair sits in its own n-well, which is its bulk port (B1, B2), and one p+
substrate ring on VSS surrounds both wells. The m size is our first estimate of the OTA's
input pair, and s and l keep its W/L and its 50 nA per device on a quarter and four times
its area.

The ratioed mirror has two composite sides, A and B. Each side is a lower device (drain XA
or XB, source S) under an upper device (drain DA or DB, source XA or XB), all on one gate G
and bulk B, and the inner nodes XA and XB are ports because the OTA folds current into them.
Each device is a number of unit fingers, each drawn as a device of its own. The lower
devices share one row, the upper devices another, and each row puts both sides on one centre
with a dummy at either end (and one at the centre when both counts are odd). A row of dummies
lies below the lower row and above the upper row, every dummy is tied to B, and a tap ring on
B with three strips across it holds every diffusion within the latch-up distance of a tap.
The cells keep the upper counts in the ratio of the lower ones, so the copy is the unit ratio
nA/nB. The m size carries the OTA's units and lower counts, and s and l keep its ratio and
current density on a quarter and four times its area. `ratio_mirror_pmos_m` is the OTA's
load, in one n-well tied to B, and `signoff/mirror-pmos.toml` signs it off apart, because
the locked primitive list holds the NMOS sizes only. The OTA's own mirrors come from the
same code, `bulkdrive.primitives.ota_mirrors`, which reads their four counts from the OTA's
netlist and refuses a width that is not a whole number of units, naming the device.

The stacked cascode is two devices on one gate G and bulk B, the upper from D to X and the
lower from X to S. X is a port, because the OTA's input pair folds into it. The m size is the
OTA's M3 over M7a, and s and l keep both W/L on a quarter and four times the area. Each unit
is an instance of its own in the netlist, as in the OTA's schematic. The lower units lie in one
row and the upper units in another, each with a dummy tied to B at either end, a tap strip
between the rows, and a p+ ring on B around both. The cells are 32.9 x 13.4 um (s), 48.9 x
19.9 um (m) and 80.9 x 32.9 um (l), implants included. `tests/test_cascode.py` compares the
m size with the unit counts of M3 and M7a in a freshly written OTA netlist, so a change of the
OTA shows there.

The R-C cell is the OTA's compensation. Its resistor runs from A to the MIM's top plate, the
bottom plate is B, and the resistor's body sits on the substrate inside a p+ ring on VSS.
The m size is the OTA's Rc and Cc, and s and l have a quarter and four times its R and C.
Magic draws the resistor only at fixed widths, so the netlist's `res_xhigh_po` at W = 0.35
is drawn by the `_0p35` generator, as straight bodies that the cell joins in series on met1
at alternate ends. A snaked body would extract about 0.26 um longer at every bend, while
LVS adds up a series chain and compares its length with the netlist's one device. The MIM
units are the kit's, one generator call each, with their top plates joined on met4 below
each row and their bottom plates on met4 above it. The top plates come down to met1 beside
the capacitor in a via stack that keeps `capm.11` from every plate. Passives have their own
path through the device code (`Passive` in `bulkdrive.magic`). Each size is checked against
the generator's own defaults in the kit's Magic file, and each cached GDS against its own
layers, poly with no diffusion for the resistor and the MIM plates with no poly for the
capacitor.

Each primitive has a bench in `benches/primitives/` that `signoff run
signoff/primitives.toml` runs on the extracted cells at tt_27, ss_m20 and ff_85: the pair's
imbalance, the mirror's ratio error, the cascode's output resistance over that of its lower
row alone, and the R-C cell's R and C against the kit's own devices at the netlist's sizes.
`doc/reports/cascode-rc.md` gives the figures of the last two with their hand checks. The R-C
cell's C reads 4.2 to 5.7 % high there, all of it a capacitance that Magic's extraction counts
between met4 and met3 through the MIM's own top plate, so `rc_c` stands as a `tool:` row in
`signoff/pending`.

The ring cells hold one device inside a closed tap ring, 0.5 um clear of it on every side,
and the ring is the device's only body contact. In `sub_ring_*` a p+ ring on VSS ties the
substrate. In `well_ring_*` an n+ ring on NW ties the n-well that holds the device and the
ring. Magic draws these devices without a ring of their own.

`make check-layout` prints, for every cell, the guard rings drawn in the cell itself (p+ or
n+, closed or open, the net each is tied to), the n-wells with the port each is tied to, and
the smallest spacing between wells against `nwell.2a`. The rings Magic draws around each
device of the pair are listed apart and are not counted. It exits 1 with `guard ring
missing: CELL` when a cell has no closed ring of the kind it needs around all its devices
(gates, resistor bodies and MIM plates), and
also when a ring is on the wrong net, a well port has no well or two wells are too close.

The OTA's bias array, `bulkdrive.primitives.bias_array`, is no library cell, because it
takes its devices from the OTA's netlist: `bias_array_from_netlist` reads the units and the
drain of Mb, M0, M01, M02 and M13, all `pfet_01v8_lvt` units of 9/2 on gate IBIAS with
source and body on VDD, and refuses a device of another size, flavour or net by name. The
cell `ota_bias` lays the 18 units in one common-centroid row with a dummy at either end, M01
and M02 on the two middle slots and the even counts mirrored about the centre. Below the row
one met2 track a drain runs free of other met2 out to the n+ ring on both sides, so the OTA
carries each out sideways. `python -m bulkdrive.checks.centroid --gds GDS --netlist
build/netlist/ota.spice --cell CELL` reads the array back from a GDS, the units as the gates
on IBIAS named by their drains and the dummies as the gates of their row with every terminal
on VDD. It prints each slot and each device's centroid offset in pitches, and exits 1 when a
centroid lies more than half a pitch from the array's centre, an end dummy is missing, the
slots are off the pitch, or anything cannot be read.

To draw one cell by hand, run `build/venv/bin/bulkdrive layout bulk_pair_m` and
`build/venv/bin/bulkdrive netlist bulk_pair_m`. Device GDS files are cached in
`build/devices` under a hash of their parameters, the kit's files and Magic's version, so a
kit or Magic update draws every device again. `make clean` removes all of `build/`.

## OTA

The OTA is drawn as an xschem schematic, `blocks/ota/ota.sch`, which
`blocks/ota/schematic.py` types out with the devices and sizes of the study. Every MOS device
is written as the units its layout draws, one instance per finger at nf = 1 (M7a[13:0] in xschem, `XM7a_13_` to `XM7a_0_` in the netlist),
because Magic extracts one device per finger and the kit's corner shift of the threshold
depends on each instance's width. Each device's unit is in `OTA_UNITS` of
`bulkdrive.schematic`. `make netlists` writes `build/netlist/ota.spice` through `bulkdrive
netlist ota`, which runs xschem and refuses a netlist whose ports are not `INP INN OUT IBIAS
VDD VSS` in that order, or whose MOS devices are not those units.

`make layout` draws `build/gds/ota.gds` with `bulkdrive layout ota`, which reads every size
and unit count from that netlist. The matched groups sit on one vertical axis: mirrors 7 and
8 on the floor, mirror 8 the mirror image of mirror 7, the input pair in the corridor
between them, the load above the pair and the bias array above the load. M14 and
`rc_comp_m` sit on the right. One p+ ring on VSS surrounds the block, and each port is
labelled on metal at the cell's edge. The cell is 228.5 x 88.4 um, 20,210 um2.
`doc/reports/ota-layout.md` shows the picture and the floorplan, and `make check-layout`
reports the OTA's rings, the split of its input wells and the bias array's centroid.

`make check` runs `signoff run signoff/ota.toml` on the layout with the eight benches in
`benches/ota/` (op, ac, cmrr, psrr, noise, slew, offset and ibulk), at the five short-form
corners and over ten mismatch samples. signoff checks DRC with the kit's full deck (no
density, as the OTA is no finished tile) and LVS against the flat netlist, extracts the
layout with Magic's RC extraction, and judges every row on the extracted netlist, never on
the schematic.

| port | direction | note |
|---|---|---|
| INP, INN | input | n-wells of M2 and M1 |
| OUT | output | drives 15 pF |
| IBIAS | input | drain of the diode Mb, the benches sink 35 nA from it |
| VDD, VSS | supply | 0.6 V |

The lower rows of the two cross-coupled mirrors are 14:11 units of 2/2 and Cc is two MIM
units. On the schematic every binding row but CMRR holds at the five short-form corners and
over the ten samples, and at the 15 corners and 40 samples of the full table (`make
acceptance` at commit cd6d85a).

| figure | limit | worst on the schematic |
|---|---|---|
| gain | at least 60 dB | 62.3 dB at fs_85 |
| UGF | at least 5 kHz | 8.75 kHz at fs_85 |
| phase margin | at least 50 degrees | 76.9 degrees at ff_27 |
| supply current | at most 0.8 uA | 456.1 nA at fs_85 |
| gain at either rail | at least 40 dB | 54.2 dB at fs_85, vicm 0 V |
| CMRR | at least 70 dB | 24.6 dB at fs_85, short at 9 of 15 corners and in all 40 samples |

After extraction every binding row but CMRR holds too, at the five short-form corners and over
the ten samples, and CMRR misses where it misses on the schematic
([doc/reports/ota-layout.md](doc/reports/ota-layout.md) sets both views side by side). The CMRR
items stand in `signoff/pending` with their figures. The CMRR study
(`doc/study/cmrr.md`) made three attempts at them and kept none, and it finds 70 dB over
mismatch out of reach, since the common-mode gain is the input offset times the slope of the
gain over the input common mode. `doc/reports/ota-schematic.md`
gives the runs, the benches and their tests, and the hand checks that `make handcheck` writes
into `doc/reports/ota-handcheck.md`. To run a changed netlist through the same benches, give
it with `signoff sim signoff/ota.toml op ac -D netlist=PATH`.

The two mirrors form a positive-feedback loop, and our first sizing, at 12:5, latched. `make
check` holds the loop's gain below 0.9 at the 15 corners and in each of 200 mismatch samples
at sf_85, its peak corner, with `python -m bulkdrive.loop margin`. Over those samples the mean
plus three standard deviations must stay below 0.9 too, and the mean must lie at least five
standard deviations below 1. On the drawn design the peak is 0.835 (sample 74), the mean plus
three standard deviations 0.842 and the mean 9.3 standard deviations below 1
([doc/study/latch.md](doc/study/latch.md), `make latch` at commit 728ef05). We left our
earlier 11:9 because one of its 200 samples, sample 24, reaches 0.902, and 14:11 has the most
gain of the candidates that hold the margin ([doc/study/lower-rows.md](doc/study/lower-rows.md),
`make lower-rows` at commit ffa3d21, and `doc/study/sizing.md`).

Three more targets run outside `make check`, over all of the machine's cores (`JOBS=N` sets
fewer). The three OTA configurations share their benches and netlist through
`signoff/ota.benches.toml`.

| command | what it does |
|---|---|
| `make acceptance` | `signoff run signoff/ota-full.toml` in the background, at 15 corners and over 40 mismatch samples, with its log in `build/acceptance/ota-full.log`. When the run ends, `python -m bulkdrive.acceptance` renders `doc/reports/acceptance-schematic.md` from signoff's `report.json` and `spec/values.csv` |
| `make crossings` | the op and ac benches through `signoff sim signoff/ota-crossings.toml` at the corners where the resistor and MIM corners move apart from the devices, and fast and hot at 0.57 V, reported in `doc/reports/crossings.md` |
| `make layout-report` | once the OTA has a layout and `make signoff-ota` has run, every bench of `signoff/ota.toml` through `signoff sim --schematic` in `build/layout-report/schematic`, a picture of `build/gds/ota.gds` by `python -m bulkdrive.picture` into `doc/reports/ota-layout.png`, and `doc/reports/ota-layout.md` from both runs: area, DRC, LVS and extraction of `ota`, and each row's worst value on the schematic and the extracted netlist side by side |

## OTA study

The circuit, rebuilt from the reference paper, is in `doc/study/topology.md`, and its sizes
for sky130 at 0.6 V in `doc/study/sizing.md`. `doc/study/bulk-current.md` estimates the
input pair's substrate current and the latch-up margin at 85 C, and `doc/study/cmrr.md`
records the attempts at CMRR. The targets and commands below, outside `make check`, make the
figures these pages use.

| command | what it does |
|---|---|
| `make sweeps` | gm/ID, gmb/ID and gds/ID of `pfet_01v8_lvt`, `nfet_01v8_lvt` and `nfet_01v8` at the five process corners and three temperatures, into `doc/study/sweeps/` (15 ngspice runs) |
| `make study` | the sized netlist and its variants at the short-form corners, the paper's sizes at tt, 27 C, into `doc/study/corners.md` (43 ngspice runs) |
| `make latch` | the loop gain of the cross-coupled mirrors at the 15 corners and over 200 samples at tt_27 and at sf_85, by an AC break and a nodal solve, into `doc/study/latch.md` (415 ngspice runs) |
| `make lower-rows` | nine candidates for the lower rows of both mirrors, each with the loop's margin (215 ngspice runs) and the op and ac benches through `signoff sim`, and the choice, into `doc/study/lower-rows.md` |
| `python -m bulkdrive.cmrr devices` | one-device mismatch runs at tt_27, each device's threshold raised by the kit's one sigma alone, and the slope of the gain over vicm, measured and by hand (23 ngspice runs) |
| `python -m bulkdrive.cmrr rows RUN` | every row of a `signoff run signoff/ota.toml` by corner, with the common-mode phase, e and the ratio over e in each sample |

The first two spread their runs over 4 workers, one ngspice thread each, and take `-j` through
`SWEEPS_FLAGS` and `STUDY_FLAGS`. `make latch` and `make lower-rows` run over all of the
machine's cores, and `JOBS=N` sets fewer. `python -m bulkdrive.sim DECK -o DUMP` writes the
operating point (gm, gmbs, gds, id, vgs, vds and vth) of every MOS device of a deck, which
`bulkdrive.sim.read_op` reads back.

Every ngspice run that bulkdrive starts ends on counts, not seconds. `bulkdrive.sim` adds the
operating-point, sweep and time-point iteration limits, fixed gmin and source step counts,
and a largest number of points per analysis to every deck, turns off ngspice's transient
search for an operating point, and refuses a deck that sets a bound of its own. A run that
reaches a bound fails with a message naming the deck and the bound. Magic and xschem run
with a fixed script and a closed stdin, so neither can wait for input.

## Repository

| path | contents |
|---|---|
| `bulkdrive/` | the library: kit data and rules (`tech`), Magic runner and device cache (`magic`), drawing (`draw`), placement (`place`), netlists (`netlist`), xschem netlisting (`schematic`), primitives, the ring check (`checks.rings`), the bias array's centroid check (`checks.centroid`), ngspice runs and operating points (`sim`), the device sweeps (`sweeps`), the OTA study runs (`study`), the loop gain of the OTA's mirrors (`loop`), the candidates for their lower rows (`lower_rows`), the OTA hand checks (`handcheck`), the CMRR study (`cmrr`), the acceptance report (`acceptance`, with its template in `templates/`), the command line |
| `blocks/ota/` | the OTA schematic and the script that types it out |
| `blocks/ota/study/` | the OTA at the paper's sizes, the sized OTA, the study bench, the loop-gain deck, the single-device noise deck, the PNP estimate deck, the CMRR deck, and in `cmrr/` the CMRR study's candidates with the script that writes them, the netlist they were written from and its headroom benches |
| `benches/primitives/`, `benches/ota/` | ngspice decks of the primitive benches and of the OTA benches |
| `signoff/` | configurations, the locked specification and the pending list |
| `doc/` | the project's review table, reports, and the OTA study in `doc/study/` |
| `tests/` | pytest, with `cases/` for inputs we write and `faults/` for the planted faults that signoff applies to a copy |
