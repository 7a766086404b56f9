Design review findings
======================

The library plan was reviewed once before design work began, and eleven
findings were raised (R1 to R11). Six more were found after the first cell
was drawn (R12 and S1 to S5). Eight came from a review of the changes that
brought RC extraction, the long-phase guard, the high-phase and glitch
benches and the routed block (T1 to T8), and six from a review of the pulsed latch
and its pulse generator (U1 to U6). Six came from simulating the extracted
cells with random stimuli that their Liberty accepts and from running the views
in OpenROAD-flow-scripts (V1 to V6), and five from one fresh reading of the plan
that V1 to V6 changed (W1 to W5). Each finding is kept here with its failing
case, its severity, the fix that the design carries, and the test or run that
covers it. A finding whose test belongs to a later part of the library names
that part, and signoff/pending holds a row for it until the test exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sky130hd flow maps every inferred latch to
       sky130_fd_sc_hd__dlxtp_1 before dfflibmap runs, so operand latches
       left to synthesis never become insh_plat_1 and the routed check fails.
     - serious
     - Latches, Razor cells and pulse generators are instantiated by name in
       the block, only edge-triggered registers are left to dfflibmap, and the
       flow stops before placement when a row cell is missing.
     - scripts/block_cells.py, run by block/flow.sh after synthesis, which
       stops the flow when a row cell is missing or a register is of another
       kind; tests/test_block_cells.py; signoff's routed check on the block.
   * - R2
     - A retention bench that holds D at the stored level misses the leak of
       node X through the first-stage pull-up once D has changed, and states a
       lowest frequency 10 to 250 times too low.
     - serious
     - The first stage (XP1, XP2) is pfet_01v8_hvt. The retention bench
       switches D just after the hold time for both stored levels.
     - Device kinds of XP1 and XP2, held by signoff's lvs on the schematic;
       tests/test_capture.py at ss_100C_1v60 on the extracted netlist. The
       retention bench comes with the dynamic-node margins
       (pending: insh:spec:tspc_retention_failures).
   * - R3
     - A keeper fed from Q fights the third stage until Q has slewed, so a
       heavily loaded flip-flop restores the old value after a short high
       phase, while a light-load characterisation passes.
     - serious
     - The keeper on QN is fed from its own inverter (XP6, XN6 drive QNB) and
       is off while the third stage evaluates: its pull-up is in series with
       XP8 on CLK and its pull-down with XN7 on Y.
     - Schematic cells/insh_tspc_dff_1/insh_tspc_dff_1.spice, held to the
       layout by signoff's lvs; tests/test_capture.py captures both levels at
       ss_100C_1v60 with 0.162 pF on Q and a 0.5 ns high phase on the
       extracted netlist.
   * - R4
     - Static timing places ERR at clock-to-Q plus the XOR, while a caught
       error raises ERR up to the window plus the shadow and XOR delays
       later, so a small slack on the error tree drops caught errors.
     - moderate
     - The block's SDC bounds each ERR pin to the error latch with
       set_max_delay, and one late arrival is simulated through the tree.
     - The block with Razor cells (pending: plan:cell:insh_razor_tspc_1).
   * - R5
     - One window boundary for both data edges makes inside_missed or
       late_detected at least 1, because the shadow's NMOS and PMOS write
       paths close the window at different times.
     - serious
     - razor_window finds each edge's closing point; the stated window is the
       earlier one, each edge's hold covers its own, and the spread is a
       stated figure.
     - razor_window (pending: insh:spec:razor_hold_margin,
       plan:spec:razor_spread_ps).
   * - R6
     - Under the shadow-clock fault the bench probed an inner net that a
       patched layout does not label, and window_ps had no value, so the run
       was void instead of failing.
     - serious
     - The shadow is read as Q XOR ERR, window_ps always has a signed value,
       and the fault targets inside_missed.
     - razor_window and the shadow_clock_tied fault
       (pending: insh:spec:razor_inside_missed, plan:fault:shadow_clock_tied).
   * - R7
     - The 17 site offsets differ by 0.02 um, so a pin moved in x keeps its
       least access count, and a large pin moved 0.17 um in y still scored 2.
     - moderate
     - Every signal pin is an li1 area of 0.52 by 0.51 um spanning two usable
       met1 rows. The fault moves a pin that spans exactly two rows 0.17 um in
       y, or trims it below the width that keeps an x track at every offset.
     - scripts/pin_access.py in ``make block`` (every pin of insh_tspc_dff_1
       has 2 at its worst offset); fault pin_off_tracks in
       signoff/insh.toml, which moves D 0.17 um in y and leaves it 1;
       tests/test_pin_access.py, which states both counts.
   * - R8
     - With an inverting delay chain, one stage fewer turns the pulse into a
       wide one that still writes every latch, so the fault is not caught.
     - moderate
     - The pulse generator uses non-inverting stages and one final inverter,
       with the fewest stages that meet the stated minimum at ss.
     - The pgen_pulse rows pgen_pulse_ps_tt and pgen_pulse_ps_ss at both
       corners on the extracted netlists, and the pgen_one_stage_less fault
       (tests/faults/pgen_one_stage_less.patch), which removes stage 2 of the
       two from the schematic and the generator and must fail
       pgen_pulse_ps_ss by its lower bound in signoff's faults check.
       scripts/pulse_range.py (tests/test_pulse_range.py) holds the stated
       least width to 1.3 times the least pulse that writes insh_plat_1.
   * - R9
     - The planned steps added up to 51 minutes on 8 cores and would pass 120
       minutes on 2 cores.
     - serious
     - The whole CI run is held to 15 minutes on 8 cores. Characterisation
       uses a 10 ps step, seeded searches and many points per ngspice process
       (one libngspice session for each job).
     - doc/budget.md, with the time of every CI step measured on this
       machine, the characterisation of insh_tspc_dff_1 at both corners, and
       one whole CI run restricted to two cores.
   * - R10
     - A ratioed NMOS keeper that captures at tt and ss loses D = 0 at
       ff_n40C_1v95, because the current ratio reverses with the corner.
     - serious for the full core
     - The keeper is conditional (see R3), so no current ratio decides a
       capture at any corner.
     - The schematic as drawn, and tests/test_capture.py with 0.162 pF on Q
       and a 0.5 ns high phase at ss_100C_1v60 and at ff_n40C_1v95 on the
       extracted netlist. The fast corner is signed off after the full core
       (pending: plan:corner:ff_n40C_1v95).
   * - R11
     - A 1 ms retention transient at a 10 ps step takes about four hours,
       past the time-out of a bench.
     - moderate
     - The held-low phase is a transient of its own with a 1 us maximum step.
     - tspc_retention (pending: insh:spec:tspc_retention_failures).
   * - R12
     - A hold time found by the delay rule alone lets D fall so close to the
       rising edge of CLK that X is left partly charged. Y then discharges
       slowly and Q loses the stored 1 later in the high phase.
     - serious
     - A setup or hold point passes only where Q reaches its value within
       10% more than its relaxed delay and either the named nodes lie within
       10% of their rails in a short run (X low after a captured 1, Y low
       after a captured 0) or the captured value still holds at the end of
       a 0.8 us high phase of CLK, half the least retention found so far
       (S3). Every value found is then confirmed by one long-phase run.
     - insh.char (flipflop.py, search and confirm), run by ``make lib`` at
       both corners on the RC netlist; tests/test_high_phase.py, which moves
       D at every setup and hold point of the committed Liberty through the
       high phase at both corners and must call the delay-rule holds of
       -241 and -201 ps at ss_100C_1v60 lost; the step study in
       doc/characterisation.md; tests/test_char_flipflop.py.
   * - S1
     - With the longest pulse used for setup at the pulsed latches, data that
       arrives after a short pulse has closed the latch still passes STA.
     - serious
     - Time borrowing is limited to the stated minimum pulse width less the
       latch's setup (set_max_time_borrow); the maximum width stays the hold
       edge.
     - block/constraint.sdc: each pulse clock closes at the pulse end of
       the generator's Liberty, moved later to the greatest stated width, and
       set_max_time_borrow is the least stated width less the latch's largest
       setup at the stated P edge, at the corner where that is least.
       scripts/pulse_range.py derives both numbers from the Liberty and the
       definition, fails when the SDC differs, and fails when the least
       width is shorter than the setup (tests/test_pulse_range.py).
   * - S2
     - Data just past the Razor main stage's capture boundary leaves Y
       partly discharged, so Q settles late while the shadow agrees and ERR
       stays low.
     - serious
     - The main stage resolves Y quickly or flags a late Q, and razor_window
       sweeps the boundary in 1 ps steps and counts a late Q with ERR low as
       missed.
     - razor_window (pending: plan:cell:insh_razor_tspc_1,
       insh:spec:razor_inside_missed).
   * - S3
     - With CLK stopped high and D switched after the edge, a stored 1 was
       lost after 1.6 us on fast silicon at 100 C and 1.95 V, a combination
       that no corner of the plan has.
     - serious
     - The retention row also runs at 100 C at the fast corner, and the
       stated longest high phase and lowest frequency come from the worst
       result.
     - scripts/study_retention.py at ff_100C_1v95 on the RC netlist (a
       stored 1 lost after 16.8 us with D moved 0.5 ns after the edge,
       doc/characterisation.md); tspc_retention (pending:
       insh:spec:tspc_retention_failures, plan:corner:ff_100C_1v95,
       plan:spec:tspc_retention_long_phase).
   * - S4
     - Q can pulse at each rising edge of CLK while the flip-flop holds 0,
       because QN dips while Y discharges.
     - moderate
     - The excursion of Q while it holds a level is a specification row
       (tspc_glitch) at every corner over the CLK transition range, and any
       gate fed from QN is checked with it.
     - benches/tspc_glitch.sp, row tspc_glitch of signoff/insh.toml (at most
       0.1 of VDD) at tt_025C_1v80 and ss_100C_1v60 on the RC netlist; the
       fast corner and gates fed from QN are pending
       (plan:corner:ff_n40C_1v95, plan:case:S4_qn).
   * - S5
     - An XOR fed from a heavily loaded Q raises ERR after a capture that met
       setup, past the bound that the SDC gives the error tree.
     - serious
     - The XOR takes the main stage's value from a small inverter on QN
       inside the cell, the SDC bound includes the settling of ERR, and
       razor_window runs with the largest and a light load on Q.
     - razor_window (pending: plan:cell:insh_razor_tspc_1).
   * - T1
     - Extraction with resistance and a confirming run for every constraint
       value doubled the characterisation of a TSPC cell to 1,074 s of
       ngspice jobs. Nine cells extrapolate to about 17 minutes on 8 cores and
       70 on two, past the specification's 60 minutes on two cores.
     - serious
     - The method changes before the next TSPC cell is characterised: failing
       long runs stop once Q has flipped, the confirming run is not repeated
       where the search already ran the value, and the kit's comparison cell
       is characterised only where it is compared. The models are cut to the
       cell's devices, the long phase carries on the search's own run at 2 ns
       steps after the capture, and searches are guided and seeded.
     - tests/test_char_flipflop.py (the early stop just before and after Q
       leaves its value, a confirmation skipped only at the exact value),
       tests/test_char_session.py, tests/test_char_models.py,
       tests/test_char_cell.py (the kit's points cover what is read);
       scripts/study_long_step.py and scripts/study_models.py in
       doc/characterisation.md; doc/budget.md (the profile of `make bench`,
       whole CI runs on 8 and on 2 cores); pending:
       plan:budget:characterisation and plan:budget:ci while unmet.
   * - T2
     - The 10 ps guard on values that the long high phase decided rests on
       three hold points with D falling and a 10 ps D slew, while the long
       phase decides nearly every hold point of both tables, and the
       confirming run uses the same 100 ps step, so it cannot see the step's
       error.
     - moderate
     - Every stated setup and hold value of the committed Liberty is run once
       through the long high phase at a 10 ps step.
     - scripts/study_fine_confirm.py, with its result in
       doc/characterisation.md.
   * - T3
     - The negative cases of the high-phase bench lie 60 to 100 ps past the
       stated hold, so they show only a gross error, and none covers a
       captured 0 or tt_025C_1v80.
     - moderate
     - At each corner the bench also moves D 2 ps before the found hold of
       both tables at the sharpest point: D falling must lose the capture
       through the long phase, and D rising, which keeps its value but brings
       Q late, must fail the search's whole rule, which passes the stated
       hold. D falling at the interpolated hold between grid points at
       ss_100C_1v60 must keep the capture.
     - tests/test_high_phase.py (test_cases_around_the_limits).
   * - T4
     - tspc_glitch holds D at the stored level throughout, while static
       timing allows D to move away and return by the setup time or to move
       just after the hold time, which leaves X or Y partly switched at the
       edge and can deepen the dip of QN.
     - moderate
     - tspc_glitch adds cases with D returning at the stated setup and moving
       at the stated hold, prints the excursion of QN unjudged, and loads Q
       with 0.5 fF, the least load of the tables.
     - Pending: plan:case:T4.
   * - T5
     - The block's checks assumed one register cell: the comparison's area
       check, the register list of the synthesis check, the copy as the same
       RTL once cells are instantiated by name, and a resizer free to upsize
       insh registers once a second drive exists. Equal router counts of pins
       without access could hide a library pin.
     - moderate
     - The comparison sums the register cells it is given and fails on any
       pin of a library cell without a preferred access point in the
       detailed router's database (block/access.tcl). The error latch, the
       copy by a Verilog define and the ban on larger insh drives come with
       the cells that need them.
     - tests/test_compare_block.py; pending: plan:case:T5.
   * - T6
     - ``make update`` ran the block on the old committed LEF and Liberty
       before copying the new ones, so the committed report could describe
       views that were no longer committed.
     - minor
     - ``make update`` copies LEF and Liberty first and then runs the block.
       The report names the commit and run that made it; it is not under
       signoff's rebuilt check, because the router's figures are not held
       equal across core counts.
     - Makefile (update).
   * - T7
     - signoff's arcs check probes each hold 30% short of the stated value. The
       guard moves that probe toward the boundary, and at a sharp grid point it
       could fall inside the band where a short run still captures, so the
       check would report the cell as not disturbed.
     - minor
     - None needed for insh_tspc_dff_1, whose check passes at the point that
       signoff chooses. For later TSPC cells a failure there is recorded with a
       models.differs reason that cites finding R12, and the high-phase bench
       carries hold.
     - signoff's arcs check (36 of 36 items pass).
   * - T8
     - The retention study moved D 0.5 ns after the edge, outside the band of
       finding R12, so its 16.8 us at ff_100C_1v95 does not contradict the
       1.6 us of finding S3 and must not lengthen the long high phase. At the
       stated holds of the studied points Y ends the 0.8 us phase between
       0.82 and 1.07 V.
     - minor
     - doc/characterisation.md says so. The retention bench runs with D at
       the stated hold and checks that long_phase_ns is no longer than the
       stated longest high phase.
     - Pending: plan:spec:tspc_retention_long_phase,
       insh:spec:tspc_retention_failures.
   * - U1
     - The generator's Liberty timed only the rise of P, so the generated
       pulse clock closed the latches with no latency: in the routed block at
       ss, P opened at 0.59 ns and closed at 0.70 ns, while the pulse really
       ends near 1.23 ns, and hold at the latches was checked about 0.5 ns
       early.
     - serious
     - The rising CLK edge also ends the pulse, so the Liberty has a second,
       negative-unate arc (combinational_fall) whose cell_fall is the pulse
       end, and the SDC moves the closing edge later by the greatest stated
       width less the characterised one.
     - library.py (tests/test_char_library.py), scripts/pulse_range.py
       (tests/test_pulse_range.py) and the block's STA.
   * - U2
     - Eight latches load P harder than their Liberty capacitance says: on
       the bench P rose in 138 ps at tt and 153 ps at ss, against 115 and
       144 ps from the generator's tables at the same load, and at ss past
       the latch's P limit of 150 ps. The least write width was read at the
       faster edge. Routed pulse nets carry 34.5 and 36.1 fF, which nothing
       checks.
     - moderate
     - pgen_pulse prints p_slew_ps at the farthest latch, held by the rows
       pgen_p_slew_tt and pgen_p_slew_ss; the definition states that edge and
       scripts/pulse_range.py reads the least write width there. The P limit
       of insh_plat_1 is 0.2 ns. A block check of the routed pulse nets'
       capacitance is not built yet.
     - The pgen_p_slew rows; tests/test_pulse_range.py; pending:
       plan:case:U2.
   * - U3
     - The standard-threshold pull-up of P raised the generator's leakage 37
       times at tt and 256 times at ss, while five 1.0 um hvt fingers give
       about the same edge.
     - moderate
     - Five hvt pull-up fingers, and no hole in hvtp; every PMOS device of
       the library is pfet_01v8_hvt.
     - signoff's lvs on the schematic; the datasheet generator fails on any
       other PMOS device (tests/test_datasheet.py).
   * - U4
     - pulse_range.py clamped a negative borrow limit to 0, so a least width
       shorter than the latch's setup still passed.
     - minor
     - The script fails when the least stated width is shorter than the
       setup.
     - tests/test_pulse_range.py.
   * - U5
     - insh_pgen_1 stated no minimum pulse width on CLK, so STA could not see
       a clock phase short enough to cut or narrow the pulse.
     - minor
     - The Liberty's min_pulse_width of CLK, high and low, is the pulse end
       at the largest load of each CLK row.
     - tests/test_char_library.py.
   * - U6
     - The review table and the SDC's comment disagreed with the tree (the
       stage the fault removes, the borrow limit, and the hold against the
       longest pulse).
     - minor
     - Corrected with U1.
     - This table and block/constraint.sdc.
   * - V1
     - D falls exactly at the stated setup of an edge and rises again exactly
       at the stated hold of the same edge. insh_tspc_dff_1 captures the 0,
       but Q falls 1.62 to 1.88 times later than cell_fall at grid points of
       both corners, because each constraint was searched with the other side
       relaxed.
     - serious
     - Setup and hold are searched as a pair on the boundary of passing pairs,
       both moved from their one-sided values by the same share.
     - Pending: plan:case:V1.
   * - V2
     - Between grid points, a D edge legal under the bilinear interpolation of
       a 3x3 constraint table gave Q 1.11 to 1.31 times the interpolated
       delay, 20 to 71 ps past the Liberty's own rule at tt_025C_1v80.
     - moderate
     - Every constraint table is run at the centre of each grid cell with the
       search's rule, and an index point is added wherever the interpolated
       value fails.
     - Pending: plan:case:V2.
   * - V3
     - The worst clock-to-Q plus the worst setup of insh_tspc_dff_1 is 822
       against 630 ps for dfxtp_1 at tt_025C_1v80, and its hold with D rising
       is +187 ps. A design through the flow needed 31 to 33 hold buffers
       where the kit's copy needed none.
     - serious for the product
     - The first stage and the evaluation stack are sized, or the topology
       changes with a review, to the figures of the sizing issue.
     - Pending: plan:case:V3.
   * - V4
     - The borrow limit and the late closing edge of the pulse clock exist
       only in block/constraint.sdc, so a user who instantiates insh_plat_1
       elsewhere gets STA that lets a latch borrow until P falls.
     - serious for users
     - The library ships the pulse-clock constraints as a procedure generated
       from its Liberty and definitions, which the block calls.
     - Pending: plan:case:V4.
   * - V5
     - With SWAP_ARITH_OPERATORS = 1 the flow's synthesis stops, because P of
       insh_pgen_1 has no function and the cell is an abc9 box.
     - moderate
     - A flow include that a block takes with one line, with
       UNSET_ABC9_BOX_CELLS for insh_pgen_1, and a synthesis test through
       abc_new.
     - Pending: plan:case:V5.
   * - V6
     - The datasheet of insh_pgen_1 said that the Liberty times only the rise
       of P, while the Liberty holds the arc of the pulse end as well.
     - minor
     - Datasheet text about arcs is generated from the arcs that the Liberty
       holds, and a test compares the two.
     - Pending: plan:case:V6.
   * - W1
     - The plan's steps added up to 15 minutes for nine cells at two corners,
       while the fast corner and the rules of V1 and V2 add about half again
       to characterisation, and a model load took 10 s, not 5.
     - serious
     - The steps add up to 15 minutes for nine cells at three corners, with 6
       minutes of characterisation, which allows a TSPC flip-flop about 200 s
       of ngspice jobs at two corners with every rule. The two-core run is
       timed at every budget change.
     - doc/budget.md (the profile of `make bench`, the whole runs on 8 and 2
       cores, and the extrapolation to nine cells at three corners); pending:
       plan:budget:characterisation and plan:budget:ci while a figure is not
       met.
   * - W2
     - A joint search that moves one value first ends after one round with the
       whole penalty on that value, and signoff's arcs check cannot see a
       value more than about 43% above the one-sided one. Raising a neighbour
       to mend a grid-cell centre moves it four times as far.
     - serious
     - The pair is taken with equal relative moves, centres are mended only by
       index points, and an arcs item past the probe band stays on
       signoff/pending as a 'tool:' row with both figures.
     - Pending: plan:case:W2.
   * - W3
     - The joint rule also raises the setup of dfxtp_1, which eases a ratio
       taken against it, while STA in a flow reads the kit's one-sided
       Liberty; and in the block no path is short enough to need a hold
       buffer.
     - serious
     - The ratio is taken against dfxtp_1 with one-sided constraints, and a
       chain of insh_tspc_dff_1 with Q wired to the next D must pass STA hold
       at both corners without buffers.
     - Pending: plan:case:W3.
   * - W4
     - The flow include would let dfflibmap put a negative-edge register on
       insh_tspc_dff_1 behind an inverter, whose CLK then rests high behind a
       clock gate and loses the stored value past the longest high phase.
     - serious
     - The include maps only positive-edge registers without set or reset to
       insh cells and stops synthesis when an inverter drives an insh CLK pin;
       the constraint procedure fails on a clock whose high phase at a TSPC
       CLK pin is longer than stated.
     - Pending: plan:case:W4.
   * - W5
     - The constraint procedure left out the bound on the ERR paths of a Razor
       cell, whose Liberty closes the shadow latch at the rising edge of CLK,
       so STA times ERR about one window too early.
     - serious
     - The procedure bounds every ERR path by the window and the shadow's
       delay at the corner of the Liberty in use, with a negative case in its
       OpenSTA test.
     - Pending: plan:case:W5.
