.. -----------------------------------------------------------------------------
.. design_review.rst : findings of the plan's design review
.. -----------------------------------------------------------------------------

##################
Plan design review
##################

1. Findings
===========

The design review of the plan reported ten faults, each with a failing case
worked through the plan. Each fault is listed in the following table with its
severity, the fix taken into the plan and the test or run that covers it
today. Items that are not built yet are on the pending list,
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - In standby with CLK low, the RET device of RDFF_1 pulls its internal
       clock node to VGND while a VSSV-side driver of the same node is on, which
       joins VSSV to VGND through about 3.8 kohm per cell and keeps VSSV low.
       With CLK and RET both high, Q can change while RET is asserted.
     - high
     - The internal clock is a NOR2 of n1 and RET on VPWR and VGND, and its
       complement an inverter on VGND. RLAT4 builds its enable the same way.
     - For ISOLAT_2, which holds its latch on VGND with clocked stacks and no
       clamp, the power-cycle bench ``retention_isolat`` with rows
       isolat_vssv_standby and isolat_standby_current, met at all five
       corners. For RDFF_1, which builds the fix, the power-cycle bench
       ``retention_rdff`` with rows rdff_vssv_standby and
       rdff_standby_current, met at all five corners, and sign-off's logic
       check, whose vectors include CLK and RET high together. A schematic
       run with the clamp of this case put back (datasheet section 4.2)
       failed both rows at every corner. RLAT4 is not built yet (pending
       row ``rlat4_*``).
   * - 2
     - HOLDP on an SRISO_2 input that an RLAT4 output drives from VGND turns on
       at SLEEP_B low and fights every stored 0 for the whole standby. A
       stronger HOLDP writes a 1 into SRISO_2 before VSSV has risen.
     - high
     - Each isolator input is driven by an INV_4 on VSSV, and HOLDP is used
       only on a primary output driven from VSSV with no isolator.
     - The holdp rule of the block check on OpenROAD's database (``make
       defcheck`` in ``make check``, datasheet section 6.4), with the cases
       ``holdp_on_isolator.def`` and ``holdp_on_vgnd_output.def`` of
       ``tests/openroad/test_block_check.sh`` failing as they must. The routed block has no HOLDP yet, and every ISOLAT_2 input
       in it is an INV_4 output on VSSV. The block standby current is not
       built yet (``escrow_latch:spec:block_*``).
   * - 3
     - With R0 and MX rows each VSSV and VPWR rail is shared by one pair of rows
       only. Straps on VGND alone leave eight rows with five VSSV and four VPWR
       pieces, so routed LVS fails and rails without a footer float.
     - high
     - pdngen straps all three supplies on met2, and the footer count is taken
       for one shared VSSV net.
     - Sign-off's routed check on regfile4, whose LVS matched 376 devices
       with one net each for VPWR, VSSV and VGND, ``check_power_grid`` for
       each supply in the block's write step and in the block check, and
       the supply rule of the block check, which finds each supply one piece
       in its special wiring alone with a rail or VGND track on every row,
       and fails the cases ``supply_two_pieces.def``,
       ``vgnd_named_twice.def`` and ``vpwr_rail_removed.def``.
   * - 4
     - A sign-off configuration with only the central cells cannot judge a
       block that also uses INV_4, BUF_8, CONB, HOLDP and SCP_4, and the locked
       Liberty paths name cells it does not list.
     - high
     - One configuration, run whole. Cells join it, the Liberty and the block
       as they are drawn, the central cells first.
     - ``signoff/escrow_latch.toml`` is the one configuration, and CI runs it
       whole with ``signoff run signoff/escrow_latch.toml``.
   * - 5
     - A VGND track narrower than 0.26 um cannot hold a via1 with its met1
       enclosure (via.4a). pdngen then drops the via, which cuts rows without a
       footer off from VGND, or draws a pad that breaks met1 spacing.
     - medium
     - The VGND track is 0.26 um (y = 2.42 to 2.68 um), which leaves 0.14 um
       to minimum wires on the neighbouring tracks, and the pdngen stripe uses
       the same width.
     - The template, with sign-off's drc and abutment checks on FOOTER_8,
       SCP_4, TAP and FILL_1. FOOTER_8 carries a via1 with a met2 landing on
       the track and passes drc. In regfile4 the 0.26 um VGND stripes carry
       the vias of the met2 straps, and sign-off's routed check found no
       violation in Magic's or KLayout's DRC.
   * - 6
     - Magic rebuilds nsdm, psdm, hvtp and npc from the device types when it
       writes GDS. Full-width implant bands in the generated GDS then differ
       from Magic's output by strips of 0.05 to 0.2 um in each cell.
     - medium
     - The .mag writer emits the drawn nsdm, psdm, hvtp and npc as MASKHINTS
       and the outline as FIXED_BBOX. The PCells draw those layers to contain
       Magic's grown shapes.
     - ``make xor`` in ``make check``: Magic streams the .mag of every cell and
       every point of the three Release 1 sweeps, and ``scripts/klayout/xor.py``
       XORs each against the gds21 GDS on every layer of either file. All 70
       points give zero shapes.
   * - 7
     - Junction capacitance falls with reverse bias, and loads behind an on
       pull-down stop following VSSV near VPWR less a threshold. A charge taken
       at constant capacitance overstates the SCP pulse width by 1.4 to 2 times.
     - medium
     - The charge Q(V) is measured on the extracted block with a slow forced
       ramp, and the pulse width is the integral of dQ / (n I_SCP(V)).
     - Not built yet. The SCP sizing study (``roadmap:study:scp_sizing``).
   * - 8
     - A capacitance-only extraction of FOOTER_8 leaves out about 20 ohm of
       licon resistance. The on-resistance then reads low at ss, and a block
       near the limit gets one footer too few.
     - medium
     - FOOTER_8 and SCP_4 are extracted with resistance, and the hand check
       adds the contact count times the kit's contact resistance.
     - FOOTER_8 and SCP_4 are extracted with ``parasitics = "rc"`` in
       ``signoff/escrow_latch.toml`` (spec rows footer_ron and scp_on_current).
       The hand check ``escrow handcheck``, run by ``make check``, compares
       footer_ron at tt with a single-device DC run plus the contact count
       times the licon and mcon resistance read from the kit's Magic
       technology file.
   * - 9
     - Stacking the G2 nMOS of SRISO_2 moves the fence level by tens of
       millivolts on a slow ramp. A design with enough mismatch margin still
       holds X, so a pass or fail row on X alone misses the fault.
     - medium
     - The race bench prints race_margin_mv (the flip level of G1 less the
       fence level) against a binding minimum, and the fault must fail that
       row.
     - Not built yet. Spec row sriso_race_margin and the ``[[fault]]`` entry
       ``tests/faults/sriso_g2_stacked.patch``.
   * - 10
     - Bisection to 1 ps meets sign-off's rule (works at the value, disturbed
       30% short of it) only for constraints of 3.3 ps or more. The kit's own
       tables hold setup and hold values near 1 ps.
     - medium
     - Constraint bisections run to 0.1 ps.
     - ``escrow characterize`` bisects to 0.1 ps. The test
       ``finds_a_sub_picosecond_setup_to_a_tenth`` (characterize crate) finds
       a 0.37 ps setup of a synthetic latch to 0.1 ps, and sign-off's arcs
       check finds ISOLAT_2 working at each listed setup and hold and disturbed
       30% short of it, at tt and ss.

The review also raised points that it could not show without simulation and
left to the benches of the plan. One of them is built. tapcell drops a tap
that would overlap a FIXED footer or SCP without a message, so ``escrow
block`` computes tapcell's sites and refuses a power-cell column on one, and
the taps rule of the block check counts the taps and measures the latch-up
distance of every cell (case ``taps_dropped.def``).

2. Second round
===============

The plan was changed after the first cells landed and reviewed a second time,
with short single-thread ngspice runs on the extracted cells. Seven faults
were reported, two of them measured by the project's own benches before the
round. Each is listed in the following table with the test or run that covers
it today. A fault whose cell, bench or study is not built yet is marked so and
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 11
     - With one FOOTER_8 and one SCP_4 both off, leakage alone holds VSSV in
       standby. The nfet_01v8 footer leaks more than the pull-ups of the
       VSSV domain, so VSSV settles at 86% of VDD at tt and 51% at sf
       (bench ``standby_settle``), which reopens SRISO_2 and starves the
       VSSV-domain drivers of retained inputs.
     - high
     - FOOTER_8 holds a standby keeper, one pfet_01v8_hvt from VPWR to VSSV
       gated by SLEEP_B, which supplies the footer's own off current.
     - Row ``standby_settled_vssv`` (bench ``standby_settle``, one FOOTER_8
       and one SCP_4 off with an INV_4 load in each input state), which gates
       at a minimum of 97% of VDD, and the keeper's own rows
       ``footer_keeper_leakage`` (at most 1 nA with SLEEP_B high) and
       ``footer_keeper_crowbar`` (at most 1% of the footer's on current), all
       met at the five corners.
   * - 12
     - A 10 ns cycle's charge at the 1% average drop arriving in 0.3 ns lifts
       VSSV over one FOOTER_8 by 35% to 44% of VDD (bench ``footer_burst``),
       above the 20% bounce that the SRISO_2 bench applies.
     - high
     - The footer count is the larger of the 1% count and the count that
       keeps the block's measured peak 100 mV below the fence level, and the
       bounce bench applies the larger of 20% of VDD and that peak.
     - Row ``footer_burst_peak``, which gates and stays open in
       ``signoff/pending`` under its own key until the block study replaces
       the synthetic burst with the block's measured bounce. The footer
       sizing study is not built yet (``roadmap:study:footer_sizing``).
   * - 13
     - Q(V) is measured with footers and SCPs off, so every keeper conducts
       (30 to 90 uA each at L 0.15 um) and the forcing source of a slow ramp
       sinks many times the charging current. In the transient the keepers
       add current that the integral leaves out, so the 20% agreement fails.
     - high
     - Q(V) is the difference of two forced ramps at different rates, or the
       ramp current less a DC sweep in the same state. The integral divides
       by n I_SCP(V) + n_footer I_keep(V). The keeper is the weakest that
       holds 97% of VDD.
     - Not built yet. The SCP sizing study (``roadmap:study:scp_sizing``) and
       row ``block_scp_charge``.
   * - 14
     - The active-mode bounce and the power-down race both start with fence
       low and VSSV rising, so both depend on the rising trip level of G2.
       At ss one footer's peak needs a trip level above the flip level of G1,
       and hysteresis changes neither bound.
     - medium
     - No hysteresis in G2. The window from the larger of 20% of VDD and the
       measured peak, plus 0.1 V, up to the flip level of G1 less the race
       margin is checked at each corner before the footers are counted.
     - Not built yet. Rows ``sriso_race_margin`` and ``sriso_bounce`` with
       SRISO_2 (``escrow_latch:spec:sriso_*``).
   * - 15
     - SRISO_2 is transparent at VSSV = 0, so a search that ramps VSSV from 0
       mixes the capture race into the hold margin and disagrees with the
       butterfly.
     - medium
     - The value is written and VSSV raised above the fence level with the
       offsets at zero, then the offset is applied and VSSV ramps to VDD. The
       butterfly is taken at VSSV = VDD.
     - Not built yet. Row ``sriso_margin`` with SRISO_2. The search of
       ``escrow margin`` that ISOLAT_2 and RDFF_1 use takes each cell's
       write and hold sequence from ``benches/margin/CELL.sp``, so SRISO_2
       gets the sequence of this fix in its own file.
   * - 16
     - A common offset is a different number of sigma for each device, and
       a Monte Carlo that only counts retained samples passes whether the
       margin is 4 or 30 sigma.
     - medium
     - The statistical figure is the butterfly noise margin under the kit's
       mismatch models at tt, as mean over sigma, from at least 30
       fixed-seed draws.
     - Rows ``isolat_snm_sigmas`` and ``rdff_snm_sigmas`` (benches
       ``snm_isolat`` and ``snm_rdff``, 30 draws as copies in one deck, two
       samples at tt, at least 6), met at 40.5 and 23.5 in the worst sample.
       The butterfly margin at tt agrees with the offset search of rows
       ``isolat_margin`` and ``rdff_margin`` within 0.3%, and the means of
       the draws within 2.5% (datasheet sections 4.4 and 4.5). SRISO_2 and
       RLAT4 are not built yet.
   * - 17
     - The CI budget had no line for the Monte Carlo or the block's sizing and
       standby runs. Power-cycle samples that each load the models again cost
       more than the remaining minutes.
     - high
     - The Monte Carlo runs the butterfly on parallel copies in one deck, and
       the budget gains lines for it and for the block benches.
     - The budget table of the datasheet (section 7), each CI step timed on
       two cores. The Monte Carlo took 22 s of two cores in sign-off for
       ISOLAT_2 and RDFF_1. The block benches are not built yet, so their
       lines are not measured.

3. Characteriser case
=====================

The answer to the second reading also raised one case in the characteriser,
which is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - A constraint bisection that passes whenever the output finally settles
       converges on the edge of metastability. Clock-to-output there is about
       100 ps above the Liberty delay, so timing with zero slack can fail.
     - high
     - A setup run passes only when the output settles correctly and its
       delay stays within 5% of the early-data delay, and a hold run only
       when the stored value never moves by more than a quarter of the
       supply. Sign-off's 30% check stays. RDFF_1 and RLAT4 will use the
       same search.
     - ``verdict`` and ``held`` in the characteriser, with the tests
       ``a_late_or_wrong_output_fails_the_run`` and
       ``held_output_limit_in_both_directions``, and sign-off's arcs check on
       ISOLAT_2 at tt and ss.

4. Third round
==============

The plan changed after the landed cells were measured against runs made
apart from the project's own: the margin search ramps its offsets in after
retention, kit figures are simulated, the block check moves onto OpenROAD's
database with a tap rule and antenna data, and a step for RDFF_1's delay and
area joins the order. One reviewer read the changed plan and the issues drawn
from it, and reported the five faults of the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 18
     - A power-cycle bench copied from ``retention_isolat`` restores the
       VSSV-domain data 10 ns after SLEEP_B rises. SRISO_2 has no FENCE and
       reopens about 1 ns after SLEEP_B rises, so X follows the turned-over
       input and a correct cell reads as lost at every corner.
     - high
     - The SRISO_2 bench restores the VSSV-domain inputs before SLEEP_B
       rises, judges X against the stored value until then, and after wake
       requires only that X follows A.
     - Not built yet. SRISO_2 and its bench ``retention_sriso`` (rows
       ``escrow_latch:spec:sriso_*`` and ``roadmap:cell:SRISO_2``).
   * - 19
     - ISOLAT_2 at tt holds to 732 mV. A probe at 750 mV ramped in over 1 us
       passes 732 mV at 0.976 us and the latch flips there, before the
       offsets are full and before VSSV moves. A rule that refuses such a
       flip refuses every flipping probe, and the margin rows fail.
     - high
     - A flip during either ramp is a retention flip, and the offset and
       VSSV at the flip are printed. Only a flip before the offset ramp
       starts, with the sources at zero, is refused as a capture failure.
     - The unit tests of ``crates/studies/src/margin.rs``: a flip before
       the offset ramp is refused as a capture failure, a flip during the
       offset ramp (400 mV at 0.9 us) and one during the VSSV ramp (0.9 V
       at 6.1 us) are retention flips, and missing, garbled or empty
       waveforms fail. The ngspice test
       ``a_flip_before_the_offset_ramp_is_refused`` (studies crate), and
       ``the_isolator_margin_is_printed_after_its_stored_values`` (escrow
       crate), which checks the printed offset and VSSV at the flip against
       the ramps by hand. Rows isolat_margin and rdff_margin are met at the
       five corners, with retention flips at 1.090 to 1.120 us.
   * - 20
     - INV_4 A, ISOLAT_2 A and FOOTER_8 SLEEP_B were li1 from y 2.815 to
       3.145 um above the VGND track. An mcon on track 8 (y 2.89 um) has a
       met1 pad that reaches 0.095 um from the VGND track against the kit's
       0.14 um, so a count of on-track access points counts a point that no
       router can use.
     - medium
     - Only a via whose met1 pad clears the rails and the VGND track by the
       met1 spacing counts. Tracks 6 and 8 hold wires but no via, and a pin
       in the gap reaches track 9 or moves below the track.
     - ``make pins`` in ``make check`` prints the on-track access points
       of every pin in R0 and MX and fails a pin with none, and
       ``tests/openroad/test_pins.sh`` covers the rule: a pin 0.01 um below
       track 9 fails and 0.01 um above passes, a pad on track 8 beside the
       VGND track fails, and a pad exactly 0.14 um from the track passes
       where 0.13 um fails.
   * - 21
     - Sign-off simulates only the library's own cells, and dfxtp_1's CLK to
       Q delays at 0.1 ns and 5 fF are only 4.3% apart, so any tolerance
       wide enough for the gap between the kit's Liberty and simulation also
       passes swapped edges.
     - medium
     - A separate hand-written ngspice deck on the same extracted kit
       netlist and models, within 2%, with each edge nearer its own value
       than the other's.
     - Not built yet. The kit comparison reads the kit's tt Liberty, and the
       simulated kit figures are on the pending list
       (``roadmap:study:kit_comparison``).
   * - 22
     - With RLAT4 in regfile4, WE[3:0] are primary inputs and the SDC
       declares only CLK. OpenSTA then leaves every RLAT4 latch unclocked and
       its D pins unconstrained, and a gate that fails only on a negative
       slack passes whatever the D to WE timing is.
     - medium
     - The SDC declares every WE[i] as a clock with its edges stated against
       CLK, and the timing gate also fails on an unclocked register or latch
       pin and on an unconstrained endpoint (``check_setup``).
     - The timing gate of ``make timing`` (datasheet section 6.3), with the
       cases of ``tests/openroad/test_block_timing.sh``: a dropped clock, two
       clocks on one port, a loop, a D pin without an input delay and a
       latch whose enable has no clock all fail, as does a row of
       ``signoff/pending`` under which nothing fails. RLAT4 is not in the
       block yet, so no WE clock is declared. In regfile4 today the FENCE
       pins of ISOLAT_2 and the RET pins of RDFF_1 have no clock and the A
       pins of ISOLAT_2 are unconstrained, because they change only in the
       power-down and power-up orders. They stand in ``signoff/pending``
       under ``misses:case:timing:regfile4``.

5. Repairs after the held-out block
===================================

A block of about 120 instances placed by OpenROAD at 68% to 88% use, in four
orientations, routed and signed off like regfile4, and a read and probe of the
code, found the faults of the following table in the project's own checks and
views. Each is listed with its fix and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The DEF check passed a routed block with every footer three sites
       right, one footer or a whole column deleted, a second PULSE_B net fed
       by an INV_4, a second VGND entry holding a detached stripe, a row
       without its VPWR rail, and footers over tap sites so that tapcell
       placed 3 taps of 9.
     - high
     - The check runs on OpenROAD's database, with every column checked at
       every row against the description, names given twice refused, every
       special-wiring entry of a supply counted with a rail on every row and
       ``check_power_grid`` beside it, and a taps rule that measures the
       latch-up distance (LU.2, LU.3) of every cell. ``escrow block``
       refuses a power-cell column on a tap site. The DEF reader is retired.
     - ``tests/openroad/test_block_check.sh`` in ``make check``: the
       seventeen earlier cases keep their results, and ``footers_shifted``,
       ``footer_deleted``, ``footer_column_deleted``, ``pulse_named_twice``,
       ``vgnd_named_twice``, ``vpwr_rail_removed`` and ``taps_dropped`` fail
       their rules. ``taps_just_past`` (15.01 um) fails and
       ``taps_just_under`` (14.57 um) passes, and the script runs ``escrow
       block`` with a column one site clear of a tap site and on it.
   * - R2
     - A ``clean`` gate existed in the block step script, but no step called
       it, so a warning such as a pin left unplaced passed.
     - medium
     - Each step's whole log is screened, and any warning, error or critical
       message that is not on the accepted list (DRT-0349 in the route step,
       with its reason) fails the step and removes its database.
     - ``tests/openroad/test_block_steps.sh`` in ``make check``: a copied
       floorplan with a planted warning, an untagged warning line, an error
       on standard error and a Tcl error all fail.
   * - R3
     - ``make timing`` printed MISS for a negative slack and exited 0.
     - medium
     - A negative slack or a ``check_setup`` finding fails ``make timing``
       and so ``make check``, unless a row of ``signoff/pending`` lists it
       with its reason.
     - ``tests/openroad/test_block_timing.sh``: a clock period that the pair
       cannot meet and a copy that drops the clock both fail.
   * - R4
     - No LEF held ANTENNAGATEAREA or ANTENNADIFFAREA, so ``check_antennas``
       reported no violation while it checked no gate.
     - medium
     - The LEF writer traces each signal pin through the drawn layers and
       writes the gate area of an input and the diffusion area of an
       output. ``check_antennas`` runs after detailed routing and fails on a
       violation or on an input pin that it did not check.
     - ``crates/library/tests/antenna.rs`` (INV_4 and RDFF_1 pins against
       hand sums of W times L), ``crates/geometry/tests/antenna.rs`` and
       ``tests/openroad/test_block_antennas.sh`` (a gate area made too small
       fails the block, and deleted antenna data fails as unchecked pins).
   * - R5
     - Five signal pins could not hold a whole mcon on a met1 track, SCP_4
       PULSE_B was 0.17 um wide, and RDFF_1's met1 covered 14 of its 16
       tracks.
     - medium
     - INV_4 A, ISOLAT_2 A and FOOTER_8 SLEEP_B reach track 9 on li1, RDFF_1
       RET holds an mcon on track 5, and SCP_4 PULSE_B sits on its li1 grid
       line with its poly contact beside the device. RDFF_1's C and CB lines
       moved to free track 13, so 3 of its 16 met1 tracks are free. More
       needs the two-tier layout of the plan's RDFF_1 step.
     - ``make pins`` in ``make check`` prints the on-track access points
       of every pin in R0 and MX and fails a pin with none, and
       ``tests/openroad/test_pins.sh`` covers the rule: a pin 0.01 um below
       track 9 fails and 0.01 um above passes, a pad on track 8 beside the
       VGND track fails, and a pad exactly 0.14 um from the track passes
       where 0.13 um fails. Two further cases count
       the free met1 tracks of INV_4 under planted obstructions.
   * - R6
     - The margin search applied its offsets from the start of the run, so
       the published figure was the margin at the edge that closes the
       latch, not in retention.
     - medium
     - The cell is put in retention with the sources at zero, the offsets
       ramp in over 1 us, and VSSV then ramps to VDD in 10 us. The offset and
       VSSV at the flip are printed. A second search in the same ngspice
       session applies the offsets from the start, and its result is printed
       as the edge margin beside the row's retention margin.
     - The unit tests of ``crates/studies/src/margin.rs``: a flip before
       the offset ramp is refused as a capture failure, a flip during the
       offset ramp (400 mV at 0.9 us) and one during the VSSV ramp (0.9 V
       at 6.1 us) are retention flips, and missing, garbled or empty
       waveforms fail. The ngspice test
       ``a_flip_before_the_offset_ramp_is_refused`` (studies crate), and
       ``the_isolator_margin_is_printed_after_its_stored_values`` (escrow
       crate), which checks the printed offset and VSSV at the flip against
       the ramps by hand. Rows isolat_margin and rdff_margin are met at the
       five corners, with retention flips at 1.090 to 1.120 us. The edge margin lies below the
       retention margin for RDFF_1 at ss and ISOLAT_2 at fs (datasheet
       section 4.4).
   * - R7
     - The Monte Carlo accepted a draw with a lobe at or below zero, and 29
       draws at 720 mV with one dead draw still gave a mean over sigma of
       5.3 (9.9 among 100 draws).
     - medium
     - A draw with a lobe at or below zero fails its run, and the least
       draw of each cell is an own row with the specification's 100 mV
       margin floor.
     - ``a_dead_draw_fails_first_or_last`` (studies crate, 30 and 100 draws,
       the dead draw first and last, -3.1 mV fails and +1 uV passes) and
       ``mean_sigma_and_the_least_draw`` (unequal least draws in both
       orders). Rows isolat_snm_least and rdff_snm_least are met in both
       samples.
   * - R8
     - RDFF_1's Q tables held the whole energy of the clock edge that moves
       Q while the CLK pin's own tables booked the clock's share again on
       every edge.
     - medium
     - An output's table holds the energy of the edge that moves it less
       the related pin's own table at the same slew, because OpenSTA adds an
       input pin's table on every edge of that pin. The characteriser keeps
       the whole-edge energy and books it so when it writes the Liberty.
     - ``tests/openroad/test_power.sh`` in ``make check``: OpenSTA's
       ``report_power`` on a one-cell netlist against an ngspice transient
       of the same sequence on the extracted netlist at tt, within 10% for
       RDFF_1 and ISOLAT_2, while a copy with the old double booking misses
       by about 18%. The unit tests
       ``an_output_books_its_edge_less_the_related_pins_own_energy`` and
       ``the_clock_share_is_left_on_the_clock_pin`` (characterize crate).
