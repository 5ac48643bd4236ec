Findings of the plan's review
=============================

These tables hold the findings of the plan's review, R1 to R37, of the review of the CMRR
attempts, C1 to C9, and of the review of the layout plan, L1 to L6, each with the test or run
in this repository that covers it. A row names its test by file and test function, or by
the make target and the configuration it runs. Where the test or run does not exist yet,
the last column says which step of the plan's order of work, or which part, it waits for.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 23 10

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - exists
   * - R1
     - high
     - A row with ``samples`` runs only at the first typical corner, so an OTA with a poor
       phase margin at ff_85 would still pass if its only margin row were sampled.
     - Every binding row of the locked OTA limits runs at the corners (``gain``), and its
       mismatch twin (``gain_mc``) is a row of its own.
     - The locked limits ``signoff/ota.limits.toml`` and ``signoff/ota-full.limits.toml``,
       and the corners each ``signoff run`` lists for a row.
     - yes. ``signoff run signoff/ota.toml``, run by ``make check``, judges ``gain`` at
       the five corners and ``gain_mc`` over ten samples at tt_27 as separate items on the
       schematic. ``make acceptance`` at commit baae2e2 judged them at the 15 corners and
       over 40 samples, ``doc/reports/acceptance-schematic.md``.
   * - R2
     - high
     - The ring cells hold no device, and signoff's LVS fails a cell whose schematic holds
       none, so they could never pass.
     - Each ring cell is drawn and netlisted around the device it guards, an
       ``nfet_01v8`` in the substrate ring and a ``pfet_01v8_lvt`` in the well ring.
     - LVS of ``sub_ring_*`` and ``well_ring_*`` in ``signoff run
       signoff/primitives.toml``, run by ``make check``, where each cell matches one device
       and four ports.
     - yes
   * - R3
     - high
     - CI was planned at 65 to 80 minutes against the specification's 60, and seven fault
       builds each redrew every cell.
     - CI runs the short form, and the full table runs in ``make acceptance`` outside CI.
       Layouts and netlists are per-cell file targets with the device cache under
       ``build/``, and each CI stage prints its time.
     - The stage times in the CI log. ``make check`` prints ``stage test: N s`` and so on
       for each stage, and ``.ci/run`` prints its own stages. The primitives stage runs
       ``signoff run signoff/primitives.toml``.
     - yes for the stages we have. ``make check`` prints ``stage signoff-ota`` for the OTA
       run on the extracted netlist, 1327 s of a whole ``.ci/run`` of 26 min 34 s on two
       cores at commit a39e321 (the README's table). The fault entries of the OTA are not in
       it yet.
   * - R4
     - high
     - Judging the schematic run in project code would rebuild a check signoff already
       makes, and ``signoff sim`` returns 1 on any miss, even a pending one, which would
       keep CI red.
     - CI gates only on signoff's own exit codes. Before the layout exists ``signoff run``
       judges the schematic as ``ROW/schematic``. Afterwards ``make acceptance`` records
       the exit status of ``signoff sim --schematic``, and its misses stand as
       ``schematic:`` rows.
     - The report of ``make acceptance``, ``doc/reports/acceptance-schematic.md``, which
       names signoff's exit status.
     - yes for the schematic before the layout. ``make acceptance`` at commit baae2e2 ran
       ``signoff run signoff/ota-full.toml``, exit status 0 with every miss an ``ota-full:``
       row. No project code judges a figure. Since the layout, ``make layout-report`` runs
       ``signoff sim --schematic`` on the short form and sets it beside the extracted run in
       ``doc/reports/ota-layout.md``, with the pass or miss of each view as signoff gives it.
       The full table's schematic half and its ``schematic:`` rows wait for the extracted
       acceptance.
   * - R5
     - high
     - The ratio mirror could draw only 2:1 or 3:1, so neither the OTA's 2.4 ratio nor the
       doubled M7b of the fault could be drawn.
     - The mirror takes unit counts nA:nB (12:5 for the OTA, 12:10 with M7b doubled). The
       assembly derives the counts from the netlist widths and refuses a width that is not
       a whole number of units.
     - ``tests/test_ratio_mirror.py``: ``test_both_sides_share_the_row_centre`` draws every
       count from 1:1 to 16:16 on one centre or refuses it with the counts to draw instead,
       ``test_m7b_double_copy_maps_to_counts_without_a_refusal`` takes the OTA's 14:11 to
       14:22, and ``test_width_of_one_and_a_half_units_is_refused_with_the_device_name``.
       Later, the ``m7b_double`` fault run.
     - yes for the counts, now 14:11 after the loop's margin of L1 and 14:22 with M7b
       doubled, read from the units of the netlist, and for the mirror bench in ``signoff
       run signoff/primitives.toml``. The fault waits for its entry
       (``unbuilt:fault_m7b_double``). A scratch
       configuration under ``build/``, not committed, drew the doubled mirror 7 at 14:22
       clean in DRC, LVS and extraction.
   * - R6
     - high
     - With one input well shorted to VDD the AC output is dead, and ngspice then fails its
       measures, which voids the run instead of counting as a catch. ``m7b_double`` would
       also rebuild the layout from a stale netlist.
     - The ac bench always prints ``gain_db`` from a magnitude floored at -600 dB, measures
       ``ugf_hz`` and ``pm_deg`` only at a 0 dB crossing (listed in ``may_fail``), and
       takes the phase with ``cph()``. ``ota.gds`` depends on ``ota.spice``, which
       depends on ``ota.sch``.
     - ``tests/test_benches.py``: ``test_dead_signal_path_prints_the_floored_gain_and_no_ugf``
       runs ``benches/ota/ac.sp`` through ``signoff sim`` on an ideal amplifier with no
       gain, which prints -600 dB and no UGF and completes. The ``Makefile`` makes
       ``build/netlist/ota.spice`` from ``blocks/ota/ota.sch``. Later, the fault runs
       ``well_short_gain``, ``cc_open_pm`` and ``m7b_double``.
     - yes for the bench and the netlist's dependency. The faults wait for the layout
       (steps 11 and 12), and ``ota.gds`` does not exist yet.
   * - R7
     - high
     - xschem with the planned flags writes the ``.subckt ota`` line commented out, so
       netgen and the benches find no ``ota`` cell.
     - Netlisting adds ``--tcl 'set top_is_subckt 1'``.
     - ``tests/test_schematic.py``: ``test_netlist_holds_the_subckt_line`` netlists
       ``blocks/ota/ota.sch`` with xschem and finds ``.subckt ota INP INN OUT IBIAS VDD VSS``,
       and ``bulkdrive netlist ota`` refuses a netlist without that line or with other ports
       (``test_netlist_without_the_subckt_fails``, ``test_schematic_without_ibias_pin_fails``,
       ``test_schematic_with_swapped_pins_fails``).
     - yes
   * - R8
     - high
     - ``nfet_03v3_nvt`` is modelled only for L from 0.5 um to 0.908 um. At L = 1 um Magic
       draws it and DRC and LVS pass, but every bench stops because ngspice finds no model
       bin.
     - The library reads each flavour's model bins from the kit and refuses a size outside
       them, naming the range.
     - ``tests/test_tech.py::test_nvt_refused_at_one_micron``, with
       ``test_nvt_one_grid_step_past_lmax``, ``test_lmin_one_grid_step_below``,
       ``test_lmax_is_exclusive`` and ``test_width_per_finger`` for the other edges of the
       bins.
     - yes
   * - R9
     - high
     - A primitives configuration of kind analog with no bench row is an error, because no
       binding row would be measured by a bench.
     - The primitive rows are locked. They are the pair's imbalance, the mirror's ratio
       error and the R-C cell's R and C, with the pair's spread and the composite's
       output-resistance gain as stretch rows.
     - The ``pair`` bench (``benches/primitives/pair.sp``) measures the binding row
       ``pair_match`` in ``signoff run signoff/primitives.toml``, run by ``make check``.
     - yes
   * - R10
     - medium
     - signoff refuses a pending row under which nothing fails, so rows for cells not built
       yet would be struck and the list would hide unbuilt work.
     - Anything not built has an ``unbuilt:`` row, and rows keyed by a configuration's name
       hold only its failing items.
     - ``signoff/pending`` keeps an ``unbuilt:`` row for every cell, bench, view, study and
       fault that does not exist yet. The rows keyed ``primitives:`` hold only the failing
       items of the primitives run, which are the cells not drawn yet and the benches not
       written yet. ``make check`` runs signoff on every landing and prints the list.
     - yes
   * - R11
     - medium
     - Issues that bundle the topology study, sizing, the schematic, eight benches and the
       full schematic run, or the whole OTA layout with extraction and six faults, cannot
       fit in three hours.
     - The order of work is split into seventeen steps of about three hours each, and long
       commands run in the background.
     - none, it shapes the order of work
     - no test
   * - R12
     - medium
     - The LEF's ``[[rebuilt]]`` check fails when ``make check`` never builds the views.
     - ``make check`` builds the views before ``make signoff``.
     - The CI run after the LEF lands.
     - not yet, the LEF (step 14)
   * - R13
     - medium
     - Equation (5) nearly cancels at the balance point, so a predicted CMRR is
       ill-conditioned and the 6 dB comparison can fail on sensitivity alone.
     - The equations are compared at the nominal design and on the ``m7b_double`` copy,
       and the study records the sensitivity.
     - The equations test, and ``doc/study/sizing.md`` for the sensitivity.
     - The study part yes: ``doc/study/sizing.md`` writes CMRR as 134/Δ for a fraction Δ
       between the two halves' paths, and finds the differential path as sensitive, since
       the fold conductance G is a difference of terms six times its size. The equations
       test waits for the equations (step 13).
   * - R14
     - low
     - FOM (7) from the paper's figures gives 140.677, not the published 140.67.
     - The test accepts the published precision, a tolerance of 0.01.
     - The equations test.
     - not yet, the equations (step 13)
   * - R15
     - low
     - The UGF estimate used a gmb/ID about twice what the paper's own figures imply.
     - The plan now estimates gmb/ID near 4 to 5 /V and a UGF near 25 kHz.
     - The sizing study ``doc/study/sizing.md``, from ``make sweeps`` and ``make study``.
     - yes. The sweeps give 6.4 /V for the input at its level at tt_27 (5.7 to 6.9 /V over
       the corners), above the plan's 4 to 5, and the study run gives a UGF of 23.1 kHz at
       tt_27 with Cc = 10.8 pF.
   * - R16
     - low
     - ``make mc`` sharded by sample index cannot work, because ``signoff sim`` has no
       start index.
     - Sharding is on paper only, and the plan names that limit.
     - none yet, sharding is on paper only
     - not yet, a start index in ``signoff sim``
   * - R17
     - low
     - An ``out_of_reach`` record given as a second row of the same name is refused,
       because it needs a name of its own.
     - Out-of-reach records go into the locked row itself, through the specification's
       owner.
     - The locked row that first needs such a record.
     - not yet, waits until a row first needs an ``out_of_reach`` record

Cases not reached by the plan's review
--------------------------------------

The plan's review left a few cases open. Each is taken up by a later step, the first two
by the ring step and the last two by the sizing study.

- The ring check counts as a guard ring only tap drawn in the cell's own top, and a ring
  counts only if it is closed and holds every gate of the cell. The rings Magic draws
  around each device lie in the device's subcell, so the report lists them apart and does
  not count them. ``tests/test_rings.py`` has
  ``test_ring_drawn_inside_a_device_cell_is_not_the_guard_ring`` for this, and the pair
  cells show it in every ``make check-layout``.
- ``make check-layout`` checks the library's cells first and then the OTA, with its outer
  ring, its input wells and its bias array's centroid. The ``ring_removed`` fault in
  ``signoff/primitives.toml`` shows that it fails on a pair drawn without its substrate
  ring. Its copy builds the cells alone, since the OTA's own build refuses such a pair.
- Harvest power-up with an ideal bias sink against an empty store is open, and the
  harvesting node (step 16) takes it up.
- The bulk current at ``vicm`` = 0 V and 85 C: ``benches/ota/ibulk.sp`` prints the
  largest input current over ``vicm`` at every corner of the OTA run, and
  ``doc/study/bulk-current.md`` estimates the vertical PNP's current and the latch-up
  margin beside it, for the drawn design's tail voltage.
- The noise budget against the area budget: ``doc/study/sizing.md`` estimates that the
  noise stretch row would need about twice the pair's area and about 60 times the lower
  fold devices' area, whose gate capacitance the phase margin cannot carry, so the row is
  out of reach with this architecture at this current. The area row is not what stops it.
- The headroom of ``nfet_01v8`` at ss_m20: from the sweeps it would put the mirror gates
  about 0.09 V above ``nfet_01v8_lvt``, leaving M01 about 0.13 V, so the sized design uses
  ``nfet_01v8_lvt`` for every NMOS, and ``doc/study/sizing.md`` lists the headroom of each
  stack at ss_m20 and ff_85.

Second review of the plan
-------------------------

A second reading of the plan and the specification found the cases below, with nothing
simulated by the reviewer. Each is entered here with the rule it sets for the part that
takes it up, so that the part is built to the rule from the start. The pending list cites
them as case 1 to case 3, in the order of the table. Cases 1 and 2 need parts that do not
exist yet, so we ran nothing for them. For case 3 we ran one study deck at tt and 27 C.

.. list-table::
   :header-rows: 1
   :widths: 18 16 28 24 14

   * - case
     - where
     - the case in brief
     - rule for the part
     - status
   * - Rail gain can pass with one input far from the rail
     - the ac bench, row ``gain_rails``
     - The DC loop of the open-loop bench moves INN to whatever voltage brings OUT to
       VDD/2. At ``vicm`` = 0 V the real input common mode can then sit well away from the
       rail while ``gain_db`` still passes the row.
     - In the rail runs the ac bench prints the floored ``gain_db`` unless the DC voltages
       of both inputs lie within 20 mV of ``vicm``.
     - built. ``benches/ota/ac.sp`` prints the floored gain unless the mean of the two
       inputs lies within 20 mV of ``vicm``, in every run and not only at the rails, and
       it prints both input voltages and ``e``. ``tests/test_benches.py`` holds it to the
       rule with ``test_offset_in_a_rail_run_keeps_the_common_mode_and_the_true_gain`` and
       ``test_loop_that_moves_inn_alone_floors_the_gain_past_20_mv`` (R25).
   * - The cascode and mirror cells cannot be joined into the OTA
     - the primitives ``cascode`` and ``ratio_mirror``
     - M3 to M12, with M7 and M8 split, are twelve devices in six composites. M7a with
       M7b and M8a with M8b must also be ratioed mirrors, so four devices would belong to
       two cells at once. The composite's ports D G S B also hide the inner node that the
       input pair folds into.
     - The cascode composite brings its inner node out as a port. The ratioed mirror is
       built of composite units whose inner nodes are ports, so each device of M3 to M12
       belongs to exactly one cell.
     - built. ``ratio_mirror_*`` has ports DA XA DB XB G S B, and
       ``bulkdrive.primitives.ota_mirrors`` puts M3, M5, M7a and M7b in mirror 7, M4, M6, M8a
       and M8b in mirror 8 and M9 to M12 in the load, one cell each
       (``tests/test_ratio_mirror.py::test_ota_mirrors_from_the_drawn_schematic``).
       ``cascode_*`` has ports D G X S B with X between the two devices
       (``tests/test_cascode.py``), and passes DRC, LVS and extraction in ``signoff run
       signoff/primitives.toml`` (``doc/reports/cascode-rc.md``).
   * - The rectifier passes charge back from the store, and one touch of 0.6 V passes
     - the harvesting node and its bench
     - Cross-coupled MOS switches conduct both ways, so once the store is near 0.6 V they
       return charge to the source whenever it is below the store. With strong switches
       the store settles near the rectified mean and only touches 0.6 V at ripple peaks,
       which a first-touch rule passes.
     - The rectifier has a reverse-blocking device between the bridge and the store, and
       the bench requires the rail's minimum at or above 0.6 V from OTA enable to the end
       of the transient.
     - not built yet. The study deck ``blocks/harvest/study/bridge_case.sp`` (see
       ``bridge_case.md``) shows the charge going back every cycle. At its first-guess
       sizes the store stays above 0.6 V, and with the bridge devices four and sixteen
       times wider it dips below 0.6 V after the first touch. The case is on the pending
       list in the reasons of ``unbuilt:rectifier`` and ``unbuilt:harvest_bench``.

Review of the first cells and of the plan change
------------------------------------------------

The rows R18 to R27 are the second-round findings of the plan's review, after the first
cells had landed, and the findings of the review of the plan change that followed. The
last row is a finding of the review of the first cells that has no number in the plan's
review. The specification's part of each fix is in the locked limits, which the project
copies unchanged.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 23 10

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - exists
   * - R18
     - high
     - The stretch row ``pair_sigma`` asked for a sigma over ``pair.imbalance_pct``, which
       the pair bench prints three times a run, while signoff's statistic takes one value a
       sample. The row was never measured, and the project had listed it as a fault of
       signoff, though the fault was in the specification.
     - Three locked stretch rows ``pair_sigma_s``, ``pair_sigma_m`` and ``pair_sigma_l``,
       on ``imbalance_s_pct``, ``imbalance_m_pct`` and ``imbalance_l_pct``, which the pair
       bench prints once a run beside its three ``imbalance_pct`` lines. The ``tool:`` row
       and the project's own stand-in (``make pair-sigma`` and ``bulkdrive/spread.py``) are
       gone.
     - ``signoff run signoff/primitives.toml``, run by ``make check``, prints a measured
       sigma for each of the three rows. ``doc/reports/first-cells.md`` sets them against
       a hand estimate.
     - yes
   * - R19
     - high
     - The OTA locks left extraction at signoff's default, capacitance only, so the series
       resistance of Rc's routing and of long well straps would go unseen, and a project
       file could pick either.
     - ``parasitics = "rc"`` in ``[library]`` of both OTA locks. An included file cannot be
       overridden, so no project configuration can set it back.
     - ``signoff validate`` of both OTA locks, and ``signoff lock``, which CI runs inside
       every ``signoff run``. The pex log of ``signoff run signoff/ota.toml`` in ``make
       check`` shows Magic's RC extraction of ``ota``, on which every OTA row is judged.
     - yes
   * - R20
     - medium
     - The device cache key held the flavour and the parameters only. After a kit or Magic
       update a build reused the old device GDS, and DRC and LVS judged geometry that the
       current tools never drew.
     - The key holds a digest of the kit (its release record ``.config/nodeinfo.json`` and
       Magic's device generator and technology files) and Magic's version from ``magic
       --version`` as well. A kit file that cannot be read, or a Magic that is missing or
       prints no version, fails the build with its name.
     - ``tests/test_magic.py``: ``test_cache_key_is_the_same_for_the_same_inputs``,
       ``test_cache_key_changes_with_kit_or_magic``,
       ``test_kit_version_changes_when_a_generator_file_changes``,
       ``test_newer_magic_does_not_reuse_the_cache``, and the tests of a missing kit file
       and of a missing or garbled Magic version.
     - yes
   * - R21
     - medium
     - ``place_device`` sorted a device's met1 by its position against the diffusion, so a
       gate pad drawn below the diffusion was read as a tap bar. A device drawn that way
       would be wired wrong, and only LVS would say so, late.
     - A met1 shape above the diffusion must lie over a gate, one below must lie over the
       tap and not over a gate, and one on the diffusion must not cross its edge. A device
       with no gate pad, or whose met1 breaks any of these, fails with a message that names
       the device.
     - ``tests/test_place.py``, with one small GDS for each case written into the test's
       own folder (a gate pad below, a shape across the edge and one grid step past it, no
       gate pad, met1 above off the gate) and one that is accepted, and one test on a
       device that Magic draws with its gate contacts at the bottom.
     - yes
   * - R22
     - high
     - ``pair_match``, ``mirror_ratio``, ``rc_r`` and ``rc_c`` bounded signed figures with
       a maximum only, so a pair 5 % off the other way, a mirror 10 % short of its ratio or
       a resistor 30 % low all passed.
     - Each row has a minimum of minus its maximum in the locked limits. This tightens the
       rows and eases none.
     - ``signoff run signoff/primitives.toml`` through each primitive's bench.
     - yes. ``tests/test_primitive_benches.py`` holds ``rc_r`` and ``rc_c`` just inside and
       just past both bounds on stand-ins. On the extracted cells ``rc_r`` is met and
       ``rc_c`` stands as a ``tool:`` row (``doc/reports/cascode-rc.md``).
   * - R23
     - high
     - The short form held ``cmrr_mc`` alone over mismatch, so CI never saw gain or phase
       margin over mismatch, and neither lock held the rail gain over mismatch, where an
       input offset matters most.
     - The short form holds ``gain_mc``, ``ugf_mc``, ``pm_mc``, ``idd_mc`` and
       ``gain_rails_mc`` over 10 samples, and the full form adds ``gain_rails_mc`` over 40.
     - ``signoff run signoff/ota.toml`` in ``make check``.
     - yes. The short form runs ``gain_mc``, ``ugf_mc``, ``pm_mc``, ``idd_mc`` and
       ``gain_rails_mc`` over 10 samples at tt_27 on the schematic. ``cmrr_mc`` waits for
       the cmrr bench.
   * - R24
     - high
     - The mirror drew both devices of a composite side from one unit count, so the
       ``m7b_double`` copy, which doubles M7b alone, would either be refused by the
       assembly or double its partner too, which fails LVS and leaves CMRR unjudged.
     - Each level of the stack has its own counts, nA:nB in the lower row and mA:mB in the
       upper, and the assembly derives all four from the netlist.
     - ``tests/test_ratio_mirror.py``: ``test_m7b_double_copy_maps_to_counts_without_a_refusal``
       netlists the schematic patched by ``tests/cases/ota_m7b_double.patch`` with xschem
       and maps mirror 7 to 11:18 under 3:3 with mirror 8 unchanged.
       ``test_upper_row_changes_alone`` moves M5 alone, and the refusals name the device.
       Later, the ``m7b_double`` fault run.
     - yes for the unit tests. The fault run waits for its entry (``unbuilt:fault_m7b_double``).
   * - R25
     - high
     - The DC loop moved INN alone, so a sample with more than 20 mV of offset put the
       common mode over 20 mV from the rail and printed the floored gain whatever its real
       gain. With an offset sigma of 8 to 10 mV a sound OTA would often fail
       ``gain_rails_mc``.
     - The loop splits its correction, INP at ``vicm + e/2`` and INN at ``vicm - e/2``. The
       rail rule checks the mean of the two inputs, and the bench prints ``e``.
     - ``tests/test_benches.py``: ``test_offset_in_a_rail_run_keeps_the_common_mode_and_the_true_gain``
       (42 mV keeps the inputs at +21 and -21 mV and the true gain), and
       ``test_loop_that_moves_inn_alone_floors_the_gain_past_20_mv`` on a copy patched by
       ``tests/cases/ac_moves_inn_alone.patch`` (floored at 42 mV, true gain at 38 mV).
     - yes
   * - R26
     - medium
     - Enabling the OTA charges 15 pF and Cc to mid-rail, about 6 mV from 1 nF, with up to
       4 mV more between charging peaks, so a start-up threshold of exactly 0.6 V fails the
       rail minimum at every corner.
     - The threshold is at least 0.61 V at its lowest corner, the bridge and blocking
       device drop at most about 0.34 V at the worst corner, and the threshold window is
       locked with the harvest limits.
     - The harvest bench.
     - not yet, the harvesting node
   * - R27
     - medium
     - The short form makes about 105 bench runs, not 70, plus about 60 for the fault
       entries, and RC extraction lengthens each deck, so the budget table no longer held.
     - The table is recounted, and the budget is priced again from the first timed OTA
       stage, whose time and run count are recorded.
     - The OTA schematic report and the CI log.
     - yes for the schematic run. The README records the 105 ngspice runs of all eight
       benches in 19 s on two cores, and ``doc/reports/ota-schematic.md`` counts them. The
       fault entries and the extracted runs are not priced yet.
   * - paths
     - low
     - ``blocks/harvest/study/bridge_case.md`` gave the commands of its run with one
       machine's absolute paths, and the two study decks loaded the models from an
       absolute kit path, so neither ran as written on another machine.
     - The commands are given from the project root, and both study decks load the models
       from ``$PDK_ROOT``, which ngspice expands in ``.lib``.
     - The commands in ``bridge_case.md``, run as written from the project root.
     - yes

Review of the CMRR change
-------------------------

The rows R28 to R32 are the findings of the review of the CMRR change in the plan. They
all rest on variant runs of the study bench. The OTA schematic run later showed that the
study's first sizing, with the lower rows at 12:5, latches, and that the study bench
measured it at its unstable middle point, where INP inverts (``doc/reports/ota-schematic.md``).
So the runs behind R28 to R31 were taken at that point, and their figures are withdrawn as
evidence. R29's rule that a null of the common-mode gain is not a margin, and R31's well
currents, taken on single devices, still hold. The CMRR study took these rows up again on
the working design, with the lower rows at 11:9 (``doc/study/cmrr.md``).

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 23 10

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - exists
   * - R28
     - high
     - At sf_m20, ss_m20, and at tt_27 with ``vicm`` 0.6 V the regulated tail's gate node
       sits at VSS, and the phase margin at sf_m20 is then 48.2 degrees.
     - The plan says where the loop regulates and where it does not, and Cc is sized for
       the state where it does not.
     - The runs of the CMRR attempts at all five corners with every row, and the OTA run in
       CI.
     - yes. No attempt of the CMRR study regulates the tail. Its runs give every row at the
       five corners for each candidate (``python -m bulkdrive.cmrr rows``), and the OTA run
       in CI judges the drawn design.
   * - R29
     - high
     - The 77.4 dB at fs_85 with the gates at 0.25 V is a null of the common-mode gain, and
       at ff_85 no tail voltage reaches 70 dB.
     - The figure is dropped as evidence, and a load at a higher inversion level is a
       candidate.
     - The CMRR study, which reports the common-mode phase beside each CMRR.
     - yes. The CMRR study prints the common-mode phase beside each CMRR, and counts no
       null as a margin.
   * - R30
     - high
     - Holding Y at X through the second stage puts M14's gate at X, which draws 17.5 uA at
       ff_85 and 7.4 pA at sf_m20.
     - A stacked output driver is struck as a candidate.
     - The plan, and the CMRR study, which names it as rejected.
     - yes, withdrawn. The study's attempt 1 runs the PMOS driver of 8 load composites on
       the 11:9 design. It lifts CMRR at four corners and is not carried for the reasons of
       C1 to C3 below.
   * - R31
     - medium
     - A forward well bias of the load composite lifts X at sf_m20 but leaves Y where it
       was, and at the hot corners it leaves 16 to 39 mV across the composite.
     - The well bias has a window, forward only where the load's VGS is large, capped near
       0.4 V and zero at ff and fs.
     - The CMRR study, with the well current at each corner.
     - yes. Attempt 1c of the CMRR study prints the forward bias and the well current at the
       five corners (``blocks/ota/study/cmrr/well.sp``). It breaks the window, 0.449 V at
       sf_m20, and is not carried.
   * - R32
     - low
     - A lifted tail raises the source-well forward bias at fs_85 and ``vicm`` 0 V, and
       the study netlists gave no junction geometry, so the runs showed no junction
       current.
     - Study netlists give the junction geometry that the kit's xschem symbols write, and
       the bulk-current estimate is written for the design's own tail voltage.
     - The input bulk-current bench, and the written estimate in the CMRR study.
     - yes. The OTA schematic keeps the kit symbols' ad, as, pd and ps, so its netlist and
       every signoff run of it carry the junction geometry, and so do the CMRR study's
       candidates, which are written from it. ``benches/ota/ibulk.sp`` prints the input
       current in the OTA run. The CMRR study keeps the drawn design, and
       ``doc/study/bulk-current.md`` gives the estimate for its own tail voltage. The older
       study netlists (``blocks/ota/study/sized.spice``) still lack the geometry.

The latch and the review of the latch and CMRR change
-----------------------------------------------------

R33 is the finding of the schematic run, which showed that the study's first sizing latches.
R34 to R37 are the findings of the review of the plan's change that followed. R34 and R37
belong to the CMRR work and stand in the next section.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 23 10

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - exists
   * - R33
     - high
     - With the lower rows at 12:5, INP inverts at the point where the DC loop holds OUT, at
       every corner and in every sample (phase -179.9 degrees at 1 mHz at tt_27, -17.5 nS at
       Y). The study bench accepted that inverted point and printed gain, UGF, phase margin
       and CMRR there.
     - The ac bench floors a point where INP inverts, and the study marks it. The loop gain
       of the cross-coupled mirrors bounds N with a margin, and the lower rows are 14:11,
       first 11:9 (L1). Figures from before are withdrawn.
     - ``tests/test_benches.py::test_inverting_amplifier_floors_the_gain`` holds the ac
       bench's phase condition at -89 and +91 degrees. ``tests/test_study.py::test_point_where_inp_inverts_is_not_held`` holds the
       study's. ``tests/test_loop.py::test_study_copy_at_12_5_latches`` gives a loop gain
       above 1 on the copy that ``tests/cases/ota_lower_row_12_5.patch`` puts back at 12:5,
       and ``test_margin_misses_on_the_study_copy_at_two_corners`` a missed margin. ``make latch``
       reports the figure at every corner and sample, ``doc/study/latch.md``.
     - yes
   * - R35
     - high
     - The loop gain depends on where the loop is broken (0.70 at M7a's gate, 0.54 at
       M8a's, -0.40 at all g8 gates at once, 12:10 at tt_27), and it peaks at sf_85, a
       corner the locked rows do not sample, where 12:9 reached 0.987 over 40 samples.
     - The figure is the larger of the M7a-gate and M8a-gate return ratios, computed by an AC
       break and by a nodal solve, and its samples run at tt_27 and sf_85. The margin (below
       0.9 everywhere, the mean over the samples at the peak corner five standard deviations
       below 1, and since L1 over 200 samples with the mean plus three standard deviations
       below 0.9) is applied before the choice of N.
     - ``make loop-margin``, a stage of ``make check``, runs the 15 corners and 200 samples
       at sf_85 and fails when the margin is missed. ``tests/test_loop.py`` holds the larger break and the
       peak in both orders, the limits one step either side, and the nodal solve against
       AC on the drawn design. ``doc/study/latch.md`` gives both methods at every point.
     - yes
   * - R36
     - medium
     - The mirror with a 1:1 upper row over a 12:10 lower row copies 1.135, not the 1.2 of
       its lower row, so the locked ratio row with its 2 % bound would fail.
     - Mirror cells keep mA:mB equal to nA:nB. The OTA's own instances come from the same
       code and are judged by the OTA's LVS and rows.
     - The mirror bench at three sizes in ``signoff run signoff/primitives.toml``, and
       ``signoff run signoff/mirror-pmos.toml`` for the PMOS cell, both in ``make check``.
       ``tests/test_ratio_mirror.py::test_upper_row_keeps_the_lower_row_ratio`` holds the
       counts, and ``python -m bulkdrive.mirror`` puts the OTA's mirror 7 (3:3 over 14:11)
       on the bench, where it copies 7.89 % short by simulation and 7.96 % by hand.
     - yes. ``mirror_ratio`` is met at the three corners at every size of the 14:11 cells,
       within 2.1e-6 % (``doc/reports/ratio-mirror.md``).

The CMRR attempts and their review
----------------------------------

The CMRR study (``doc/study/cmrr.md``) made three attempts on the working design and kept
none of them. R34 and R37 are the plan review's findings for this work. The first attempt
changes the output stage and adds a bias loop, so one reviewer who had no part in it read the
requirements and the candidate (attempt 1c, a PMOS driver of 8 load composites, loads at 9/8
under 18/1 and a replica loop that biases their well) before anything was built, and ran its
own decks: the short form, the full table and the crossings on the candidate, operating points
at the 15 corners, the loop tool at sf_85 over 40 samples, and decks of its own for the well
loop's return ratio, its open-loop transfer and its start-up from all nodes at 0 V. C1 to C9
are its findings. Since the candidate is not carried, each is covered by the study's record
of it and not by a test of the design.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 23 10

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - exists
   * - R34
     - high
     - A PMOS driver with Y at X leaves too little across M4 or M10 at sf_m20 and fs_85, so
       Y must stay within about 0.13 to 0.48 V while X spans 0.47 V.
     - The tracking driver, the load's inversion level and a cold-corner forward well bias
       form one attempt, checked first by operating point for 4 UT on M4 and M10.
     - The CMRR study's first attempt and its headroom table (``blocks/ota/study/cmrr/headroom.sp``).
     - yes. The driver alone leaves 28 mV from P2 to Y at sf_m20 and 33 mV from Y to VDD at
       fs_85. With the loads at 9/8 under 18/1 and the well bias (1c), Y keeps 92 mV from P2
       at sf_m20 and 147 mV from VDD at fs_85, against 87 and 124 mV of 4 UT.
   * - R37
     - medium
     - Area alone cannot buy CMRR over mismatch. From 39 dB to 70 dB the mismatch share of
       the common-mode gain must fall 25 to 58 times, far past the area row.
     - No attempt on area alone. The mismatch attempt starts with one-device mismatch runs
       that find the dominant device.
     - The CMRR study's one-device runs (``python -m bulkdrive.cmrr devices``, with
       ``tests/test_cmrr.py``) and its third attempt.
     - yes. The pair carries 53 % of the variance of the common-mode ratio, M01 and M02 20 %.
       70 dB over 40 samples needs the product of offset and slope 36 times smaller, about
       1300 times the matched area by area alone. Neither a gate that tracks the tail nor
       four times the area of M01 and M02 gets near it.
   * - C1
     - high
     - At ff_m20 of the full table the candidate fails every bench that holds OUT: the DC
       solution is nonphysical, with Y at 3.32 V and the well at 2.18 V, while the same
       bench without the well loop holds OUT with 366 nA, and a start-up transient settles at
       the right point.
     - The well needs a DC path that keeps it between the rails, proved on the unchanged
       benches. Not done, the candidate is not carried.
     - The review's run of ``signoff/ota-full.toml`` on the candidate, recorded in the study.
     - yes, as a reason in the study
   * - C2
     - high
     - The loop margin of the cross-coupled mirrors is lost: at sf_85 over 40 samples the
       mean is 0.943, 1.7 standard deviations below 1, and samples 8 and 30 give 1.026 and
       1.046. The committed loop deck finds no operating point of the candidate.
     - Bring the margin back before any further run. The study's 1d (lower rows at 11:10)
       tried and left 0.3 dB of gain at fs_85 and a loop figure that our decks could not
       settle.
     - The review's loop run and the study's 1d, in ``doc/study/cmrr.md``.
     - yes, as a reason in the study
   * - C3
     - high
     - The well bias leaves its window: 0.449 V forward at sf_m20 (0.447 to 0.456 V over ten
       samples), and forward bias also at 27 C and 85 C, 0.375 V at sf_27 and 0.237 V at
       sf_85.
     - The detector would have to sense temperature as well as the load's level, and the
       forward bias be clamped at 0.4 V. Not done.
     - The study's well table of 1c and the review's probe at the 15 corners.
     - yes, as a reason in the study
   * - C4
     - medium
     - The well loop hardly regulates at the sf corners: its DC loop gain is 0.45 at sf_m20,
       0.50 at sf_27 and 0.95 at sf_85, so the well there is set by the ratio of two small
       unmatched devices, M20 and M21. Where it exceeds 1 it crosses at 1.05 to 1.29 kHz,
       inside the OTA's band, and the schematic has no n-well capacitance.
     - A gain stage between the replica and the well, a crossover a decade below the UGF,
       and the n-well capacitance and diode of the drawn wells. Not done.
     - The review's return-ratio deck, recorded in the study.
     - yes, as a reason in the study
   * - C5
     - medium
     - M10 leaves saturation at the fast hot corners: YI over Y is 34.6 mV at fs_85 while
       VDD over Y is 147 mV, and M4 has 88.1 to 96.3 mV from P2 to Y over ten samples at
       sf_m20, against 87 mV. The gain at fs_85 keeps 1.4 dB.
     - The 4 UT window is stated per device, for M4, M10 and M12 each.
     - The headroom table of the study, which prints YI over Y.
     - yes
   * - C6
     - medium
     - The well current and the vertical PNP of the forward-biased well are not written: 25
       pA at sf_m20, 0.25 nA at sf_27 and 0.80 nA at sf_85 in the model, which has no PNP.
       The driver's drain is on the same well.
     - Write both at each corner, or keep the driver off the biased well.
     - The study's well table gives the well current at the five corners. The PNP estimate
       is not made, as the candidate is not carried.
     - in part
   * - C7
     - medium
     - Layout can move the well: a gradient between the single replica composite and the
       loads, and the offsets of M20 and M21 where the loop gain is below 1, go into the well
       unreduced.
     - The replica in the loads' common centroid, and the well tied at several points.
     - None, as the candidate is not carried.
     - no, reasoning only
   * - C8
     - low
     - The loop deck and the count bounds were changed in the working tree to get the
       candidate to converge (a linear DC loop, itl2 at 1000), which the committed tool does
       not do.
     - Neither change was committed. The committed deck and bounds stay, and the study says
       which runs used the changed copy.
     - ``doc/study/cmrr.md``, section Attempt 1.
     - yes
   * - C9
     - low
     - The phase margin falls to 58.1 degrees at ss_m20_rc_low and 62.7 degrees over 40
       samples, still above 50.
     - None beyond C1.
     - The review's crossing and full-table runs.
     - yes, as a reason in the study

The review of the layout plan
-----------------------------

One reviewer who had no part in the plan read it with its Layout section and the two new
primitives, the project's device code and the kit's Magic, netgen and model files, and ran
small decks and extractions of its own. L1 and L2 change the drawn design before its layout,
L3 and L4 are met in the R-C cell and the OTA, L5 in the OTA's layout, and L6 waits for the
OTA's faults.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 23 10

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - exists
   * - L1
     - high
     - The loop gain's margin was every one of 40 fixed-seed samples below 0.9, and 11:9
       peaked at 0.898. Seeds 1001 to 1200 at sf_85 put sample 1153 at 0.925, and the same
       netlist with its lines reversed peaked at 0.904 within seeds 1 to 40. Extraction
       renumbers the devices, so the extracted netlist is a new draw.
     - Over 200 samples at sf_85, every sample below 0.9, the mean plus three standard
       deviations below 0.9 and the mean five standard deviations below 1, with every
       corner below 0.9. The lower rows are chosen again with it.
     - ``make loop-margin``, a stage of ``make check``, runs ``python -m bulkdrive.loop
       margin`` and fails on a miss. ``tests/test_loop.py`` holds each sample condition just
       past and just inside its limit (``test_every_sample_below_the_limit``,
       ``test_mean_plus_three_standard_deviations_below_the_limit``,
       ``test_mean_five_standard_deviations_below_one``) and refuses fewer than 200 samples
       (``test_fewer_samples_than_the_margin_needs_miss``,
       ``test_margin_refuses_fewer_than_200_samples_before_any_run``). ``make lower-rows``
       at commit ffa3d21 (``doc/study/lower-rows.md``) chose 14:11, and ``make latch`` at
       commit 728ef05 (``doc/study/latch.md``) reports it. Later, the loop figure on the
       extracted netlist in the acceptance.
     - yes on the schematic. 14:11 peaks at 0.835 (sample 74), with the mean plus three
       standard deviations at 0.842 and the mean 9.3 standard deviations below 1. 11:9
       misses with sample 24 at 0.902. The loop figure on the extracted netlist waits for the
       extracted acceptance.
   * - L2
     - medium
     - The kit scales each instance's corner shift of vth0 with its total width, and Magic
       extracts one device per finger, so the schematic (W = 54, nf = 6) and the layout (six
       w = 9) simulate different corners.
     - The schematic writes every device as its drawn units, one instance per finger at
       nf = 1.
     - ``tests/test_schematic.py::test_every_transistor_is_one_unit_of_its_device`` on a
       fresh netlist of the schematic, and ``bulkdrive netlist ota`` refuses a device that is
       not its units (``test_a_device_that_is_not_its_units_is_refused``,
       ``test_a_schematic_with_fingers_in_place_of_units_fails``). The schematic acceptance
       made again on the unit form, ``make acceptance`` at commit cd6d85a
       (``doc/reports/acceptance-schematic.md``). The OTA's LVS in ``signoff run
       signoff/ota.toml``, a stage of ``make check``, matches the layout's units to that
       netlist, and ``make layout-report`` (``doc/reports/ota-layout.md``) sets each row of
       the short form on the schematic beside the extracted netlist.
     - yes for the schematic and for the short form on both views. On 11:9 the unit form
       moved the loop gain at sf_85 from 0.818 to 0.803 and the gain at sf_m20 from 75.5 to
       74.6 dB (``doc/study/sizing.md``). The full table on both views waits for the
       extracted acceptance (``unbuilt:ota_acceptance``).
   * - L3
     - medium
     - The device path cannot draw either passive. Magic has no generator for
       ``sky130_fd_pr__res_xhigh_po`` itself, only for fixed widths such as ``_0p35``, the
       size check knows MOS flavours only, the cached-GDS check requires diff and poly, and
       ``tech.py`` has no met3, via3, met4 or capm.
     - Passives take their own path with their own layer checks, and ``tech.py`` gains the
       four layers with their rule names.
     - DRC and LVS of ``rc_comp_{s,m,l}`` in ``signoff run signoff/primitives.toml``
       (``doc/reports/cascode-rc.md``). ``tests/test_tech.py`` maps the netlist's name to the
       ``_0p35`` generator, lists the widths the kit draws for any other, holds each size one
       grid step past its generator's range and refuses ``nokit``.
       ``tests/test_magic.py::test_cached_passive_with_wrong_layers_fails`` refuses a cached
       resistor with diffusion or without poly and a cached MIM with poly or without capm.
     - yes
   * - L4
     - medium
     - A snaked Rc of 10 x 17 um extracts as one device of l = 172.37 um, 1.4 % over the
       netlist and outside LVS's size tolerance.
     - Rc is drawn as straight segments joined on met1, which extract as a series chain that
       LVS reduces to L = 170.
     - LVS of ``rc_comp_m`` and of ``ota``. ``rc_comp_m`` extracts as ten bodies of
       l = 17 that LVS matches to the netlist's one device of L = 170
       (``doc/reports/cascode-rc.md``), and so does Rc in the OTA, whose LVS runs in
       ``signoff run signoff/ota.toml`` in ``make check`` (``doc/reports/ota-layout.md``).
       ``tests/test_rc_comp.py::test_drawn_bodies_add_up_to_the_netlist_length`` reads the
       drawn bodies of each size from the layout.
     - yes
   * - L5
     - low
     - The layout table put M8a and M8b under M6 and M4, but M4 sits on M8a at p2 and M6 on
       M8b at p1, so mirror 8 built that way would short p1 to p2.
     - M8a and M8b lie under M4 and M6.
     - LVS of ``ota`` in ``signoff run signoff/ota.toml``, a stage of ``make check``
       (``doc/reports/ota-layout.md``). The mirror code pairs M8a with M4 and M8b with M6
       (``OTA_MIRRORS`` in ``bulkdrive.primitives``), and the OTA's layout draws mirror 8 from
       it as the mirror image of mirror 7, with XA on p2 and XB on p1.
     - yes
   * - L6
     - medium
     - With Cc disconnected its floating plate has no DC path, so the faulted operating point
       is singular, the phase margin goes unmeasured and signoff counts the crash as no
       catch.
     - Every node of the benches has a DC path that moves no figure of the good design
       beyond its printed precision.
     - The ``cc_open`` fault entry on ``spec:pm``.
     - no, waits for the fault entries (``unbuilt:fault_cc_open``)
