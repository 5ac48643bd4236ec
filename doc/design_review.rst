Findings of the plan's review
=============================

This table holds the findings of the plan's review, R1 to R17, each with the test or run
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
     - yes for the limits. The OTA runs that would show it wait for the OTA schematic
       (step 4).
   * - R2
     - high
     - The ring cells hold no device, and signoff's LVS fails a cell whose schematic holds
       none, so they could never pass.
     - Each ring cell is drawn and netlisted around the device it guards, an
       ``nfet_01v8`` in the substrate ring and a ``pfet_01v8_lvt`` in the well ring.
     - LVS of ``sub_ring_*`` and ``well_ring_*`` in ``signoff run
       signoff/primitives.toml``, run by ``make check``.
     - not yet, the ring cells (step 2, the next step)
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
     - yes for the stages we have. The OTA stages do not exist yet, so the OTA's share of
       the budget is not shown yet (step 4 onwards).
   * - R4
     - high
     - Judging the schematic run in project code would rebuild a check signoff already
       makes, and ``signoff sim`` returns 1 on any miss, even a pending one, which would
       keep CI red.
     - CI gates only on signoff's own exit codes. Before the layout exists ``signoff run``
       judges the schematic as ``ROW/schematic``. Afterwards ``make acceptance`` records
       the exit status of ``signoff sim --schematic``, and its misses stand as
       ``schematic:`` rows.
     - The report of ``make acceptance``.
     - not yet, ``make acceptance`` (step 6)
   * - R5
     - high
     - The ratio mirror could draw only 2:1 or 3:1, so neither the OTA's 2.4 ratio nor the
       doubled M7b of the fault could be drawn.
     - The mirror takes unit counts nA:nB (12:5 for the OTA, 12:10 with M7b doubled). The
       assembly derives the counts from the netlist widths and refuses a width that is not
       a whole number of units.
     - The mirror bench in ``signoff run signoff/primitives.toml``, and the
       ``m7b_double`` fault run.
     - not yet, the mirror bench (step 7) and the ``m7b_double`` fault (step 11)
   * - R6
     - high
     - With one input well shorted to VDD the AC output is dead, and ngspice then fails its
       measures, which voids the run instead of counting as a catch. ``m7b_double`` would
       also rebuild the layout from a stale netlist.
     - The ac bench always prints ``gain_db`` from a magnitude floored at -600 dB, measures
       ``ugf_hz`` and ``pm_deg`` only at a 0 dB crossing (listed in ``may_fail``), and
       takes the phase with ``cph()``. ``ota.gds`` depends on ``ota.spice``, which
       depends on ``ota.sch``.
     - The fault runs ``well_short_gain``, ``cc_open_pm`` and ``m7b_double``.
     - not yet, the OTA's ac bench (step 4) and the faults (steps 11 and 12)
   * - R7
     - high
     - xschem with the planned flags writes the ``.subckt ota`` line commented out, so
       netgen and the benches find no ``ota`` cell.
     - Netlisting adds ``--tcl 'set top_is_subckt 1'``.
     - A unit test that the OTA netlist holds ``.subckt ota`` with the ports in the order
       INP INN OUT IBIAS VDD VSS.
     - not yet, the OTA schematic and its netlist test (step 4)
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
     - The equations test.
     - not yet, the equations (step 13)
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
     - The sizing study.
     - not yet, the sizing study (step 3)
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

The plan's review left a few cases open. Each is taken up by a later step.

- How the ring check treats the rings Magic draws around each device is open, and the
  ring step (step 2) takes it up.
- What ``make check-layout`` does before the OTA layout exists is open, and the ring step
  (step 2) takes it up.
- Harvest power-up with an ideal bias sink against an empty store is open, and the
  harvesting node (step 16) takes it up.
- The bulk current at ``vicm`` = 0 V and 85 C is open, and the OTA benches take it up
  with the ibulk bench (step 5).
- The noise budget against the area budget is open, and the sizing study (step 3) takes
  it up.
- The headroom of ``nfet_01v8`` at ss_m20 is open, and the sizing study (step 3) takes it
  up.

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
     - not built yet (the OTA benches). The case is on the pending list in the reason of
       ``unbuilt:ota_benches``.
   * - The cascode and mirror cells cannot be joined into the OTA
     - the primitives ``cascode`` and ``ratio_mirror``
     - M3 to M12, with M7 and M8 split, are twelve devices in six composites. M7a with
       M7b and M8a with M8b must also be ratioed mirrors, so four devices would belong to
       two cells at once. The composite's ports D G S B also hide the inner node that the
       input pair folds into.
     - The cascode composite brings its inner node out as a port. The ratioed mirror is
       built of composite units whose inner nodes are ports, so each device of M3 to M12
       belongs to exactly one cell.
     - not built yet. The case is on the pending list in the reasons of
       ``unbuilt:cascode`` and ``unbuilt:ratio_mirror``.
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
