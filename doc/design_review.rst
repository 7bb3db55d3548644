Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it and reported only faults they could show. A second reading of the plan added five cases (R1 to R5 below). The first cut was then read against the specification and its benches, with a few diagnostic runs of the slice, which gave R6 to R21. The later changes of principle (the reset devices in the replicas' copies, the monitor circuits on VDDM, the amplifier's local enable and the strobe loads) were read by a reviewer who had no part in them and got only the specification and the design, and its cases follow from R22. The error register's LOW path, redesigned to cut the monitor's energy, was read the same way by another reviewer, by reading the netlists only, and its cases follow from R24. The drawn column's extraction was then put into the slice and its failures, with a reading of the revised plan, gave R32 to R44. The LOW path was replaced by the monitors' own completion (DONE), a change of principle that a reviewer with no part in it read from the specification and the design alone, with its own schematic runs, and its cases follow from R45. R24 to R31 concern the LOW path and are kept as a record. This table keeps each finding, what was done about it and where it is checked now. Status words: *fixed* (in the circuit and shown by the named run), *built* (the part or bench exists and runs, its figures are in ``signoff/pending`` or the datasheet), *bounded* (the effect stays and a note bounds it at every corner), *open* (listed in ``signoff/pending``), *removed* (the circuit that the case concerned no longer exists).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - 1
     - The 3x deadline was counted from the 80% point, so at the slowest corner the latch set after the capture.
     - serious
     - Deadline counted from V_H with path delay, D and register setup. T_h at most 0.6 ns, high phase at least 4.75 ns.
     - ``detect`` prints ``lead_ns``, the latch set before the capture, at every corner: 0.95 ns at ss_cold is the smallest in CI's run.
     - fixed
   * - 2
     - ERR went silent for very slow and dead cells, because the overlap came after the capture or never.
     - serious
     - The err_register also flags a read in which neither bitline passed its low switching point (the LOW outputs).
     - Monitor block bench (dead cell sets ERR at every corner). Trip search fails on ERR that is not monotonic (``tests/search.test``). The 1x to 20x and dead-cell sweep is not built.
     - built
   * - 3
     - No bench showed that a flag clears, so a sticky latch passed.
     - serious
     - ``detect`` interleaves degraded reads of both values with healthy reads, a write and an idle cycle, and counts a degraded read only if the healthy read after it is low. The start-up bench needs the healthy read after a flagged one to be clear too.
     - Planted fault ``tests/faults/clear_disconnected.patch``, aimed at the own row ``startup_cycles`` because that bench is five times shorter than the detect search.
     - fixed
   * - 4
     - The detector's switching points could not sit at 0.65 and 0.30 VDD, and k moves with the corner.
     - serious
     - W = k T + s with k and s from a block bench at every corner. First stages skewed by stacking the weak device.
     - ``benches/blocks/detector.sp`` at the five corners (note Monitor block benches).
     - built
   * - 5
     - The threshold was budgeted as D over W_h, and a long-channel delay tracked the wrong threshold.
     - serious
     - D is sized on the trip search. The delay element is a pair of replica bitlines discharged through half-width copies of the cell's read stack, the first from PULSE's rise through a copy of the low-point path, the second from PULSE's fall through a copy of the high-point path, so the first stages' lags cancel at the trip point.
     - ``benches/blocks/delay.sp`` and ``trip_blocks.sp`` at five corners, ``trip`` on the slice at five corners. The sweep over processes, supplies and temperatures is not built.
     - built
   * - 6
     - 150 mV at ss_cold cannot give 120 mV at mean minus 3 sigma.
     - serious
     - Wider and longer access device (0.6/1.5 um) and an SAE delay through a copy of the read stack, giving several hundred mV nominal.
     - ``readmc`` with 30 samples at tt and ss_cold. The 300-sample run is not built.
     - built
   * - 7
     - The degraded cell left the model's width range and became unwritable.
     - serious
     - Access 0.6 um wide and pull-up 0.5 um long, so a copy narrowed 4x stays at the model's 0.15 um minimum and still writes at ff_hot and sf_hot. Every trial writes, reads back, checks the data and measures the bitline that fell.
     - ``trip`` and ``detect``; ``benches/blocks/write_weak_cell.sp``.
     - fixed
   * - 8
     - The CI budget did not add up.
     - minor
     - Recounted budget, short decks.
     - The README records the CPU and wall time of a whole CI run.
     - built
   * - 9
     - The loading row could not see load, because SAE comes from a fixed chain.
     - minor
     - ``increase_pct`` is the access time at equal sensing margin, with the plain CLK-to-Q change and the differential lost beside it.
     - ``loading``. The run with 5 fF more on each monitor input is not made.
     - built
   * - 10
     - SAE fired in writes, so Q changed in writes.
     - minor
     - SAE gated by RD.
     - ``checkerboard`` checks that Q holds through writes and idle cycles and takes ``t_access_ns`` only from reads that toggle Q.
     - fixed
   * - 11
     - The input latches reopened while the wordline fell, so a new address could pulse the next row.
     - minor
     - LCLK opens the latches only after a replica wordline has fallen.
     - ``checkerboard`` writes the inverse to the next row and prints the peak of every unselected wordline. ``benches/blocks/control_decoder.sp`` prints the highest row when LCLK falls.
     - fixed
   * - 12
     - Slow was paired with cold and fast with hot, so the worst races may lie at crossings.
     - minor
     - Each block's shortest bench runs once at ss 1.08 V 105 C, ff 1.32 V -40 C, fs 1.08 V and sf 1.32 V before the corners count as closed.
     - The column periphery and the control with decoder at all four crossings (note Corner crossings). The monitor blocks and the macro rows are not run there yet.
     - open
   * - 13
     - ERR could rise at power-up.
     - minor
     - Every bench starts in the low phase with its latches defined. The datasheet now states ERR from the start-up bench (R15).
     - Every bench, and ``benches/startup.tcl``.
     - fixed
   * - 14
     - The hold-leakage stretch row is out of reach, and its remedy was wrong.
     - minor
     - The remedy was dropped and the row is expected unmet.
     - ``leakage`` at ff_hot.
     - built
   * - 15
     - A duty cycle under 50% shortens the high phase.
     - minor
     - The datasheet states a high phase of at least 4.75 ns.
     - The datasheet, Operating conditions.
     - fixed
   * - R1
     - A cell just below the trip point at sf_hot gives a small differential at a fixed SAE, which the amplifier's offset can overturn with ERR low.
     - serious
     - The offset was cut from 55.9 to 23.9 mV sigma at tt by sizes and a local enable in the amplifier, and a cell at 2.7 times the healthy fall still gives more than 3 sigma of offset plus margin at SAE at every corner. Taken further as R9.
     - Own rows ``silent_reads`` (five corners) and ``silent_reads_mismatch`` (30 samples at tt).
     - fixed
   * - R2
     - A cell about 5x slow passes V_L just before the capture while its flag sets just after it, so ERR stays low.
     - serious
     - The err_register sees 'passed V_L' only through a copy of the second replica (the latest point at which a flag can still set), so a cell that passes V_L just before the capture is reported either by its flag or by the dead-cell term.
     - ``benches/blocks/trip_blocks.sp`` prints the margin of the LOW path over the latest flag set at five corners (63 ps at fs_cold is the smallest). The sweep with fine steps around the capture is not built.
     - fixed
   * - R3
     - The macro has no input setup or hold limits, and every bench gives 0.3 ns of hold.
     - serious
     - Setup and hold of EN, WE, A and D characterized on the control block, decoder and write driver at the five corners, 50 ps resolution. Largest figures are 100 ps of setup (EN, WE, A) and 200 ps of hold (D at ss_cold). The datasheet states 0.2 ns of setup and 0.25 ns of hold, and every bench now changes its inputs 0.25 ns after the rising edge.
     - ``make setup-hold`` (``benches/blocks/setup_hold.sp``), recorded in the note Input setup and hold.
     - fixed
   * - R4
     - The column is never checked or extracted as one layout.
     - serious
     - The drawn column is not built yet. Every row is met on the schematic only.
     - None.
     - open
   * - R5
     - A slow clock can let a healthy read's floating bitline drift through V_H at ff_hot and raise a false flag.
     - serious
     - Wrong for this design. The selected cell holds the high bitline at about 0.8 VDD (1.055 V at ff_hot, settled within 80 ns), well above V_H, so the pulse never starts. The datasheet states a high phase of at most 100 ns, the longest that was simulated.
     - Own row ``slow_clock_false_flags``: ``benches/slowclock.sp`` at ff_hot, a 100 ns high phase with the other 15 cells of the column holding the opposite value.
     - fixed
   * - R6
     - The first read after start-up missed a 3x cell at ss_cold (ERR 0, 1, 1 over three reads), so the trip search, which measures first reads, gave 3.50.
     - serious
     - The inner nodes of the three-PMOS stacks in the replicas' copies floated and kept the charge of the last discharge for many cycles at -40 C, which made the first replica 82 ps late. A 0.15/0.13 um PMOS ties each inner node to VDDM during the clear (note First read after start-up missed at ss_cold). ERR is valid from the first read at every corner, so the searches need no warm-up cycles.
     - Own row ``startup_cycles`` (``benches/startup.tcl``, supplies ramped with CLK high, no initial conditions) at five corners.
     - fixed
   * - R7
     - Only the BL monitor was ever searched, so the BLB monitor's trip point was unknown.
     - serious
     - ``trip`` searches both data values and prints ``ratio_0``, ``ratio_1`` and ``ratio``, the one farther from the centre of the window (2.1). Every trial writes its cell from the opposite value.
     - ``trip`` at five corners. ``tests/search.test`` checks the choice of the worse ratio in both orders.
     - fixed
   * - R8
     - Mismatch of the detector's first stages and of their copies spreads the trip ratio past the window (about 0.36 sigma estimated at ss_cold).
     - serious
     - Not fixed. Widening the copies moved the trip point (to 2.82 at tt), because the replica's charge sits mostly in gates that are in inversion at the rest level (note Widened replica copies moved the trip point), so the copies stay at the detector's sizes. A widened copy must be matched on the detector bench first.
     - ``make trip-mismatch`` (block search, 30 samples) on the present monitor: tt mean 2.21 and sigma 0.31, ss_cold mean 2.52 and sigma 0.56 with 10 of 30 samples above 2.7, smallest LOW margin 109 ps (note Trip ratio under mismatch).
     - open
   * - R9
     - A slow cell below the trip point can be read wrong with ERR low, because the amplifier's offset was about 56 mV sigma against a 15 mV budget.
     - serious
     - Enable switches 4/0.13 um on a local copy of SAE, regeneration two slow inverters later, latch NMOS 2.4/0.3 um and a dummy load that balances the latch outputs. 23.9 mV sigma at tt remains, most of it the triode input pair, so the 15 mV budget is still missed and SAE was checked against the 2.7x cell instead (note Column periphery).
     - Own rows ``silent_reads`` and ``silent_reads_mismatch``: ``benches/silent.tcl`` reads a 2.7x cell of both values at every corner and, under 30 mismatch samples at tt, cells at 2.7x and just below the trip point, with no silent read in the sign-off run on commit dbc6dfd. The nominal reads use one scale a corner, so the region between the trip point and 2.7x is read only under mismatch at tt. ``benches/blocks/sense_amp_offset.sp`` under 30 samples.
     - fixed
   * - R10
     - Monitor power is over the limit under a full account (the err_register on VDD and the strobe drivers were left out).
     - serious
     - The err_register and the ARM, CLR and ECLK drivers are on VDDM. ``monpower`` prints ``uw_per_bitline``, the column's monitor energy over a read cycle plus a sixteenth of the strobe drivers' energy, over two bitlines at 100 MHz, and ``uw_per_column``. The energy was then cut from 421 to 268 fJ a read (note Monitor power): the error register's replica stops with CLK and runs on a gate capacitor without a charge share, its skew chain is five stacked stages, its logic is minimum devices, and the pulse detector's replicas are narrower. 14.94 uW at tt leaves 0.4 % of margin.
     - ``monpower`` at tt (row ``monitor_power``).
     - fixed
   * - R11
     - Writes that change nothing: the checkerboard's and readmc's first writes put into the cells what they already held.
     - serious
     - The checkerboard now writes 1 to row 15 and 0 to row 14 first, readmc writes 1 first, and the critical cell starts at 0, so every write flips its cell. The slow-clock contents start the critical cell at 1 for its write of 0.
     - ``checkerboard``, ``readmc``, ``slowclock``. ``make stimulus-check`` keeps the generated contents in step.
     - fixed
   * - R12
     - The differential at SAE had no sign, so a sample whose cell flipped passed with a large differential.
     - serious
     - ``dv_sae_mv`` is BL minus BLB signed by the data expected, positive when the read is right, and a flipped read makes it negative.
     - Own row ``wrong_reads`` (30 samples at tt and ss_cold). ``tests/score.test`` checks both signs, both values and a garbled differential. Nominal ``readmc`` gives +509 mV at tt and +546 mV at ss_cold.
     - built
   * - R13
     - The crossings were not the specification's: fast and hot at low supply and the passives against the transistors were missing.
     - serious
     - The crossings are corners of the block configuration ``benches/blocks/blocks.toml`` (ff 1.08 V 105 C, ss -40 C with bcs passives, ff 105 C with wcs passives, and the earlier four), which also lists the macro's checkerboard, trip and detect.
     - The checkerboard passes at all seven. Trip and detect pass at ss -40 C bcs and ff 105 C wcs. At ff 1.08 V 105 C the trip ratio is 1.97, but the degraded cell cannot reach a 3x fall, so detect has no figure there (note Corner crossings). The rest is not run.
     - open
   * - R14
     - The slice under-loaded the strobes, so CLR's release before the row was not shown at the real load.
     - serious
     - Each strobe's lumped load is 15 times one column's measured load plus wire, and the CLR, ECLK and RD drivers were widened. CLR leads the row by at least 103 ps (ff_hot).
     - ``benches/blocks/strobe_loads.sp`` and ``benches/blocks/strobe_lead.sp`` at five corners (note The slice under-loaded the strobes).
     - fixed
   * - R15
     - With CLK high at power-up the flag latch and RD may come up set, so "ERR valid after one whole low phase" was unproven.
     - minor
     - The start-up bench ramps the supplies with CLK high and reads ERR in every cycle. ERR after the power-up high phase is 0 and ERR is valid from the first read at every corner, which the datasheet states.
     - Own row ``startup_cycles`` at five corners.
     - fixed
   * - R16
     - Only the cells had a defined start, so the amplifier's output latch and the ERR flip-flop started wherever the operating point left them.
     - minor
     - The generated contents also set the input latches, the write driver's data latch, the amplifier's output latch (Q at the critical cell's start value), both monitor latches and the ERR flip-flop.
     - ``make stimulus-check``, and every macro bench that includes the contents.
     - fixed
   * - R17
     - NaN passed as a number, and a worst could be picked over it.
     - minor
     - ``::gourd::measure::finite`` rejects nan and inf, and ``read_table``, ``worst``, ``peak`` and ``trip_ratio`` use it.
     - ``tests/measure.test`` (nan and inf waveforms in ``tests/cases/``).
     - fixed
   * - R18
     - The trip-ratio formula, detect's cycle classification, the cycle windows without a following edge and the ngspice log scan had no test.
     - minor
     - Known-answer tests for each. The log scan is a proc of its own (``::gourd::slicerun::check_log``), and ``::gourd::score::flagged`` now fails on an ERR level other than 0 or 1.
     - ``tests/measure.test``, ``tests/score.test``, ``tests/slicerun.test`` with logs in ``tests/cases/``.
     - fixed
   * - R19
     - The delay element is not the specification's plain buffer, and no comparison showed that it tracks better.
     - minor
     - A plain buffer chain sized for 2x at tt runs on the same block bench. Its D/T_h spans 0.69 to 1.29 over the five corners against 0.89 to 1.06 for the replica element, and by formula it would leave the window at ss_cold, ff_hot and sf_hot, so the replica element stays (note Plain buffer beside the replica delay element).
     - ``make plain-buffer``, schematic, on the monitor before the start-up fix.
     - fixed
   * - R20
     - The discharged bitline undershoots to -194 mV at the end of each access at tt, cause not traced.
     - minor
     - The source is the channel charge of the selected cell's 0.6/1.5 um access device, about half of which leaves onto the undriven bitline as the row falls. The dip is bounded at 225 mV (fs_cold), below the junctions' turn-on, and the unselected cells holding 1 lose at most 31 mV (note Bitline undershoot below ground). It is not removed, because the access device sets the healthy fall.
     - ``benches/blocks/undershoot.sp`` at five corners, on the periphery before the strobe changes.
     - bounded
   * - R21
     - CI takes 37 minutes and 13,900 core-seconds on the schematic alone.
     - minor
     - A 100 ps step, reltol 3e-4 where no figure moves by 1 % (1e-4 kept for the search trials, loading and monpower), stops right after the last needed edge, and the planted fault aimed at the short start-up row (note CI time).
     - The README records the CPU and wall time of a whole CI run: 9,353 core-seconds on a clean clone of commit 1aefdc1, against 9,000.
     - open
   * - R22
     - VDDM ramped up inside the high phase of a healthy read (tt) sets both flag latches, and nothing clears them before the falling edge, so that read returns ERR = 1 with the right data. The ERR flip-flop, now on VDDM, also loses its state whenever VDDM is cycled.
     - minor
     - Not fixed. The proposed fix holds CLR and the flip-flop's reset from a VDDM power-good until one low phase has passed. The datasheet states instead that ERR is not valid in the first cycle after VDDM comes up, so a sequencer must skip that cycle.
     - A slice bench with VDDM ramped inside a read's high phase at every corner, not built.
     - open
   * - R23
     - With VDDM at 0 V and VDD on, reads stay correct (501 mV at SAE, tt) but ERR reads 0 in every cycle, so a switched-off monitor looks exactly like a healthy memory.
     - minor
     - Not fixed. The proposed fix is a monitor-valid output made in the VDD domain from VDDM, or an ERR forced high from the VDD domain while VDDM is off. The datasheet states that ERR means nothing while VDDM is off.
     - A slice bench with VDDM at 0 V, not built.
     - open
   * - R24
     - The error register's replica is precharged by ECLK itself while the capture flip-flop is clocked one inverter later, and the replica's small node reaches the low switching point within tens of ps, so a healthy read with RD still high could raise D of the flip-flop inside its hold window (fast corner, 1.32 V, slow ECLK fall).
     - serious
     - Not changed, because the race is not there. The precharge device and the register's clock inverter follow the same ECLK edge, and ``none`` sits two gates behind the replica, so D of the flip-flop rises 123 ps or more after its clock, while the flip-flop's hold window closes 49 to 67 ps before its clock (note Error register cases). The LOW path was removed when ERR took the monitors' own completion (R32).
     - ``make err-eclk-fall`` (``err_eclk_fall`` and ``err_flop_hold``): ECLK's fall from 52 to 595 ps through the control block's driver scaled, ff 1.32 V at -40 and 105 C, D rises 123 to 200 ps after the clock and ERR stays 0 (commit 69e7933, schematic).
     - removed
   * - R25
     - The LOW path's delay grew (five stages of three stacked minimum devices, and a replica that swings from the supply to its switching point through a 0.15/1.5 um stack), so at ss 1.08 V the path may not end before the capture and a healthy read would be flagged.
     - serious
     - Not changed; the healthy read's LOW path ends at least 1.77 ns before the capture at the five corners on the block bench (note Monitor power). The LOW path was removed when ERR took the monitors' own completion (R32).
     - Checkerboard and detect at the five corners (commit fc9da8e), no false flag. At the ss 1.08 V 105 C crossing (commit 43ab0f5) the checkerboard has no false flag either, but in a 3x read the flag sets 54 ps after the capture and ERR comes from the LOW path alone (note Corner crossings).
     - removed
   * - R26
     - The LOW path no longer copies the pulse detector's second replica, so its margin over the latest flag does not track; a cell just above the trip point whose flag sets late could see the LOW path end first and go unreported at a corner where the stacks are fast against the flag (fs or ff, -40 C, 1.32 V), or under mismatch.
     - medium
     - Not changed; the margin is 146 to 418 ps at the five corners on the block bench, from a cut-down deck that is not kept (note Monitor power). The LOW path was removed when ERR took the monitors' own completion (R32).
     - trip, detect and silent at the five corners pass on commit fc9da8e. At the seven crossings (commit 43ab0f5) the block search's LOW margin is 113 to 333 ps where the flag sets first (113 ps at ff 1.32 V -40 C), and at ss 1.08 V 105 C the LOW path ends first but flags the read itself (note Corner crossings). The margin under mismatch is 94 ps at least at ss_cold (note Trip ratio under mismatch) and is not measured at the crossings.
     - removed
   * - R27
     - The inner nodes of the chain's stacked stages are never reset, so the LOW path's delay depends on history (the first read after power-up at -40 C, or after a long low phase at 105 C).
     - medium
     - Not changed. A 1 us clock-low hold, or the operating point, slows the LOW path by 7 ps (ff_hot), 39 ps (sf_hot) and 78 ps (ss_hot), which moves ``none`` away from the latest flag, and the healthy read's ``none`` still falls before the capture. After power-up at -40 C the path is within 2 ps of its steady value from the first cycle (note Error register cases). The LOW path was removed when ERR took the monitors' own completion (R32).
     - ``make err-history`` (``err_history`` at ff_hot, sf_hot and ss_hot, ``err_powerup`` at ss_cold, fs_cold and ff_cold), healthy and 3.6x-narrowed cells read in turn, ERR right in every read (commit 69e7933, schematic).
     - removed
   * - R28
     - At 200 MHz the 2.5 ns high phase is shorter than the LOW path plus the healthy low crossing, so ERR rises on every read.
     - minor
     - Stated: ERR is valid only with a high phase of at least 4.75 ns; the 200 MHz row is a stretch row on access alone. With ERR from the monitors' own completion (R32) the 200 MHz checkerboard at tt gives no false flag (``signoff sim signoff/gourd.toml checkerboard --corner tt`` on commit f218335, schematic).
     - checkerboard at tclk = 5 ns flags every read at tt, ss_cold and sf_hot (commit fc9da8e).
     - fixed
   * - R29
     - ECLK and RD come from the VDD domain into PMOS gates on VDDM, so with VDDM above VDD the replica's precharge device and two others are not fully off and leak.
     - minor
     - Not changed. ERR is right in healthy and 3.6x-narrowed reads of both values with VDDM at 1.32 V and VDD at 1.08 V and the opposite. At ff 105 C the column's static VDDM current is 1.58 uA with VDD at 1.08 V against 0.39 uA with both at 1.32 V, about 1.2 uA from PMOS gates driven from VDD, and under 0.01 uA more at -40 C. VDDM stays tied to VDD in use (note Error register cases).
     - ``make err-supplies`` (``err_supplies`` on the slice) at ff 1.08 V 105 C, ss_cold and sf_hot (VDDM 1.32 V) and ff_hot, fs_cold and ff 1.32 V -40 C (VDDM 1.08 V) (commit 69e7933, schematic).
     - bounded
   * - R30
     - The replica pull-down now stops when LOW recovers, so a precharge that starts before the capture could let the replica recover and flag a healthy read.
     - minor
     - Not changed, because the replica is at 0 V for more than a nanosecond before an early precharge stops its pull-down, and only the off precharge device can lift it (1.8 mV at most before ECLK falls, ss_hot). No healthy read is flagged with PCHB's start from 300 ps before to 300 ps after ECLK's (note Error register cases). The LOW path was removed when ERR took the monitors' own completion (R32).
     - ``make err-precharge-lead`` (``err_precharge_lead``) at tt, ss_cold, ff_hot, sf_hot, fs_cold, ff_cold and ss_hot, nine shifts each, ERR 0 in every read (commit 69e7933, schematic).
     - removed
   * - R31
     - With a dead cell and a very long high phase at -40 C, gate leakage of the replica's gate capacitor could take the replica below its switching point, so the dead cell goes unreported. The old register had the same exposure.
     - minor
     - Not changed in the circuit. The replica does leak, 0.40 V in 10 us and to its switching point near 60 us at ff 1.32 V -40 C, but the dead cell is lost first by the floating bitlines, which pass V_L at 76 us after the pulse detectors' resting replicas have passed V_H (33 us), so no flag sets and the LOW path runs. ERR is 1 up to 60 us at ff_cold, fs_cold and ff_hot and 0 at 100 us at ff_cold, where with the drawn column's bitline wire the register's own replica is the first to fail (note Dead cell unreported in a 100 us high phase). A fix lies outside the error register. The datasheet's high phase is at most 100 ns.
     - ``make err-dead-cell`` (``err_dead_cell``, 1 to 100 us) at ff_hot, ff_cold and fs_cold (commit 69e7933, schematic).
     - open
   * - R32
     - On the drawn column's extraction the error register's LOW path (a chain of stacked minimum stages and a replica matched to the pulse detector) ends after the capture, so every healthy read raises ERR.
     - serious
     - The matched chain and its replica are removed. Each pulse detector raises DONE once its second replica is past V_H and its own bitline past V_L, and the error register captures RD and (FLAG_T or FLAG_C or not (DONE_T xor DONE_C)) in a flip-flop. No delay is matched to the pulse detector.
     - trip, detect, startup and the checkerboard on the schematic; ``make extracted-reads`` and ``make wire-scale`` on the present drawing's extraction (note Slice on the extracted column).
     - fixed
   * - R33
     - On the extraction the flag path never fires for a 3.6x cell, because the replica nodes and the low-point copy carry wire that the detector's own path does not see.
     - serious
     - Each threshold-setting stage drives only the gate beside it, and each copy sees the gate load of the path it copies. With the present drawing's monitor wire scaled to the 55 fF budget the flag path works at tt and ss_cold, but doubling that wire moves the read of 1's trip ratio by 0.29 at tt and 0.17 at ss_cold against the limit of 0.15 (note Read of 1 trip ratio moves with the monitor's wire). The drawing itself carries 1,212 fF of toggling monitor wire a column, about 22 times the budget.
     - ``make wire-report`` and the wire-scale runs of the note Slice on the extracted column (commit 0b092fa, extracted layout).
     - open
   * - R34
     - The monitor's energy has no room for wire: the schematic met the power row by 0.05 uW and the first drawing drew 43 uW per bitline.
     - serious
     - The error register's chain, replica and kit flip-flop are replaced by DONE and a minimum-device flip-flop (90 to 16 fJ a column read at tt). The strobe drivers are sized for the column's measured loads and the set-time skew uses held-on stages, which brought the schematic to 11.65 uW per bitline at tt against the 10 uW budget after three recorded attempts; the rest of the energy sets the threshold and its matching (note Monitor power). The present drawing's extraction draws 17.97 uW per bitline at tt.
     - ``monpower`` on the schematic in CI; ``make extracted-monpower`` on the present drawing (commit 0b092fa).
     - open
   * - R35
     - The layout is a netlist-driven placer and track router, so its wire is everywhere (53 stack nodes without shared diffusion, the replicas 100 um from the cell they copy, MBL and MBLB 7 to 10 fF, a 280 um bitline).
     - serious
     - The column is now drawn by hand: each block one function with fixed coordinates and explicit wires, stacked by one assembly function, with no placer or router (note Drawn column). The bitline is 23.7 to 24.7 fF and the monitor's toggling wire 450.5 fF a column, still over its 55 fF budget (note Hand-drawn monitor).
     - ``signoff run signoff/column.toml`` and ``make wire-report`` (commit 8210e17, extracted layout).
     - built
   * - R36
     - The slice kept its 6 fF bitline estimate on the extraction, and its strobe loads for the other 15 columns are about five times lighter than the drawing's.
     - serious
     - The slice's command benches drop the bitline estimate when the netlist holds the extracted column (``bitline_wire=0``). The other columns' strobe loads are now measured from the column's schematic at five corners (note Monitor power), not yet from an extraction.
     - ``make extracted-reads``; the deck benches and the strobe loads stay on the schematic.
     - open
   * - R37
     - Mismatch takes the trip ratio out of its window at ss_cold (sigma 0.51, 7 of 30 samples outside 1.5 to 2.7), and a 3.05x to 3.16x cell went unflagged in 2 of 60 reads.
     - serious
     - Larger first stages within the loading budget, and the replicas' copies and loads drawn twice in parallel (note Trip ratio under mismatch). Samples still fall outside 1.5 to 2.7 at tt and ss_cold (note Matching attempts).
     - ``make trip-mismatch`` at tt and ss_cold; ``make silent-mismatch`` at ss_cold and sf_hot (commit 0b092fa: no wrong and no silent read in 60, two reads at ss_cold unflagged, note Silent reads under mismatch).
     - open
   * - R38
     - The trip ratio scales as 1/C_BL, and the drawn bitline carries 33 to 36 fF against the 23 fF the replica was sized for.
     - serious
     - The hand-drawn column holds the bitline at 23.7 to 24.7 fF over the five corners, 3 to 7 % above the 23 fF on which the replicas were sized; the replicas have not been resized on the drawn bitline, and the trip ratio on the extraction with the monitor's wire at its budget is 1.49 to 1.65.
     - ``signoff run signoff/column.toml`` (bitline_capacitance) and the wire-scale runs of the note Slice on the extracted column (commit 8210e17).
     - open
   * - R39
     - The energy plan did not add up: the named levers give about 100 fJ per bitline, not 80, and the per-node wire limits added to about 100 fF a column.
     - minor
     - The budgets are 100 fJ per bitline on the schematic and 55 fF of toggling wire a column, with per-node limits that add up to it.
     - ``monpower``; ``make wire-report``.
     - open
   * - R40
     - DONE from either monitor could report a decision never made: an idle-bitline pulse that recovers, two falling bitlines, a shared delay element started by the idle side, or a second replica resting below V_H.
     - serious
     - DONE needs the bitline past V_L (LOW low) as well as the decision, ERR uses not (DONE_T xor DONE_C), and each monitor keeps its own delay element.
     - ``make err-cases`` at the five corners and seven crossings (commit 0b092fa, note Error register cases): the idle-bitline pulse with a dead cell gives ERR = 1 everywhere; two healthy rows give ERR = 0 at sf_hot and sf 1.32 V 105 C, where DONE_C rises and falls again before the capture (note Two selected rows read with ERR low).
     - built
   * - R41
     - The offset budget named a differential that the built amplifier does not give, and the silent-read bench applied mismatch only at tt, while the slowest unflagged cell reaches about 3.2x at ss_cold.
     - minor
     - The budget names the built differential and the slowest unflagged cell under mismatch.
     - ``make silent-mismatch``: 30 samples at ss_cold and sf_hot with cells at about 2.7x, 3.0x and 3.3x.
     - built
   * - R42
     - DONE is the monitor's longest path, and on the first drawing a healthy DONE would have come about 0.5 ns after the capture.
     - minor
     - The capture follows the replica wordline's fall, and the first drawn monitor is checked on its extraction at ss_cold.
     - ``make extracted-reads`` prints DONE against the capture at tt and ss_cold (commit 0b092fa): on the drawing as it is no DONE rises before the capture; with its monitor wire at the budget a healthy read's DONE leads by 3.2 ns or more.
     - open
   * - R43
     - A 1 ns DONE lead for a healthy read lets the deadline trip near 2.5 and tie the trip point to the clock.
     - minor
     - detect prints the DONE lead of the 3x reads (at least 0.3 ns is the budget) and the reads whose DONE is late, and trip prints which term raised ERR at its first flagged scale.
     - ``detect`` (``done_lead_ns``, ``done_late_reads``) and ``trip`` (``trip_by_flag_0``, ``trip_by_flag_1``) at the five corners.
     - fixed
   * - R44
     - A level latch cannot capture ERR, because the condition is true at the start of every read.
     - minor
     - A static master-slave flip-flop of minimum devices captures the condition at the falling edge of ECLK.
     - The checkerboard's false flags and detect at the five corners.
     - fixed
   * - R45
     - At ss 1.08 V 105 C with a 30 fF bitline, a cell only 1.44 times slow raised ERR through the completion term: its DONE came about 0.3 ns before the capture on CLK, and the error condition's four-high PMOS stack took another 0.3 ns, so the trip point fell below 1.5 and was set by the clock.
     - serious
     - ECLK now follows LCLK, so the capture comes once the replica wordline has fallen (about 1 ns later at ss 1.08 V 105 C), and CLR rises only after a delayed copy of its input. DONE agreement has its own gate, and the error condition's pull-up is three devices with the switching one next to the output.
     - ``signoff sim benches/blocks/blocks.toml detect trip --corner ss_hot`` (commit 925971f, schematic): trip ratio 1.91 raised by FLAG, flag 0.84 ns and DONE 0.47 ns before the capture in the 3x reads (before the change the flag came 50 ps after the capture). The larger first stages for matching took those leads to 0.39 and 0.02 ns, and ten inverters ahead of the low phase's strobes now give 0.80 and 0.42 ns with the trip ratio at 1.87, raised by FLAG (commit cf9b8f1, note DONE of a 3x read at the capture at ss 1.08 V 105 C).
     - fixed
   * - R46
     - With VDD at 1.08 V and VDDM at 1.32 V a nominal cell sets FLAG in every read (30 fF bitline, ss and ff at 105 C), because the replicas and switching points follow VDDM while the cell current follows VDD.
     - serious
     - VDDM must be tied to VDD in use, as the datasheet states. The supplies bench measures pairs 0.24 V apart: VDDM above VDD reads right at ss_hot, ff_hot and ss_cold on 6 and 13 fF of bitline wire, and VDDM 0.24 V below VDD flags a healthy read at ss_cold on 6 fF (note Healthy read flagged with VDDM 0.24 V below VDD at ss -40 C).
     - ``make err-supplies`` at ss_hot, ff_hot and ss_cold (commit 0b092fa, schematic).
     - open
   * - R47
     - Two selected cells of unequal strength on both bitlines (one at a third of its widths) can leave the weak cell's bitline above V_H, flip it, and give ERR 0, so "two falling bitlines raise ERR" does not hold for every pair.
     - minor
     - Double selection is a decoder fault, not a bitline fault, and the datasheet does not claim that ERR reports it.
     - ``make err-cases`` (two cells of equal and unequal strength).
     - bounded
   * - R48
     - After power-up with the clock high the replicas start at 0 V and the bitlines low, so both DONEs may be high and the first capture takes ERR = RD from a latch that never opened.
     - minor
     - ERR is stated valid once one whole low phase has passed after power-up, and every later cycle is right.
     - ``startup`` at the five corners (ERR valid from the first read, ``startup_cycles`` 2).
     - bounded
