Design review
=============

This table records each finding of the Design review of the baud-slice plan (R1 to R36, from four rounds) and each case of the issue "Cases from a second review of the plan" (I1 to I4), with the fix now in the plan and the test or run that covers it. The severities of R31 to R36 and of I1 to I4 are the project's own, because the fourth round and the second review gave none. A part that is not built yet keeps its planned fix and says so in the last column.

The layout engine, the row builder, INV_X1, XOR2_X1, DFFR_X1, the PCells, the fingered LVS and its probe are built. R1, R2, R3, R19, R20, R21 and I3 are covered by tests of that work, and R5 and R9 by the fault entries of signoff/baud_slice.toml. The characteriser with its constraint search is built, and R7, R11, R14, R18 and R22 are covered by its tests. R24 is covered by the test of the fingered configuration. R31 to R34 are covered by the tests of the fourth repairs, and R35 by those of the clock pulse rule, while its part in SER2_X1 and all of R36 wait for their cells.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - The fingered LVS compare stage exits 0 on a mismatch, because run_lvs.py only logs the verdict and falls back to extraction when no reference is given.
     - high
     - The compare stage passes both netlists with --no_simplify, and a match counts only when the log holds the deck's line "Congratulations! Netlists match.".
     - tests/python/test_lvs_driver.py. The verdict fails a log with no verdict line, with the mismatch line, of a net-only run, an empty log and a missing log, and passes a log with the match line. INV_X1 at nf = 2 against a reference with one finger's gate on the wrong net, and against one with a finger at L = 0.135 um, must fail through the driver. ``make lvs-fingers`` runs every cell at nf = 1, 2 and 4.
   * - R2
     - Once the kit's cell LEF is replaced, no LEF defines CoreSite and the routed block cannot be floorplanned.
     - high
     - lef/site.lef defines CoreSite and comes first in every LEF list, and every MACRO has SYMMETRY X Y.
     - signoff's lef check, and the ctest cases "the LEF of INV_X1 gives the macro's size, site and symmetry" and "the LEF of every cell lists each pin on its own net's metal".
   * - R3
     - Wide devices do not fit the 3.78 um row at nf = 1 or 2, and INV_X1's NMOS at nf = 4 is too narrow for a contact placed by Cnt.f without breaking Gat.d.
     - high
     - Each device has a base count, a cell at nf = k draws k times that count and falls back to the largest legal count, and the primitive refuses a finger that is off grid, too narrow or taller than its row. A dogbone contact sits 0.14 um from the gate.
     - The ctest cases "MosStack refuses a finger off the grid", "... below the smallest it can contact", "... taller than its row", "MosStack refuses nf below one" and "a dogbone contact widens the contacted pitch", and ``make fingers``, which draws every cell at nf = 1, 2 and 4 through the own check. The template's rows are 0.96 um (NMOS) and 1.24 um (PMOS), shorter than the plan's figures, because pSD.j and pSD.i also bind. XOR2_X1's devices share gate columns and take one count, so its nf = 4 falls back to 2.
   * - R4
     - CI takes well over 60 minutes on a 2-core machine.
     - high
     - The budget is set and measured for 2 cores, and constraints use a 2 x 2 slew grid with each search started from its neighbour's result. Grid sizes never depend on the core count.
     - char/constraint.py searches the 2 x 2 grid, each point from its neighbour's result, with one run for each search (tests/python/test_constraint.py, test_each_point_starts_from_its_neighbour). .ci/run prints the wall time of each step, and the closing note of the DFFR_X1 timing issue gives the characterisation's wall time on 8 cores and under ``taskset -c 0,1``.
   * - R5
     - A fault build in signoff's copy reuses a CMake tree that names the original sources, so it fails to build or builds the unpatched code.
     - high
     - Each fault configures a fresh tree at the relative path build/fault with testing off, builds only baudgen, regenerates only the patched cell and runs the fingered LVS of that cell alone.
     - The fault entries finger_length_lvs, finger_length_fingered, finger_gate_lvs, finger_gate_fingered and normaliser_copy of signoff/baud_slice.toml. Their builds are ``make fault-cell`` and ``make fault-fingers``, which draw one cell through the fresh tree, and signoff's faults check counts each of them as caught.
   * - R6
     - SER2_X1 with a latch transparent while CLK is high sends a stale bit at the start of the high phase.
     - medium
     - The D0 path runs through a latch transparent while CLK is low, and the D1 path is the flop itself. A bench at the fast corner shows that both clock-to-Q delays exceed the mux select delay.
     - Not built yet.
   * - R7
     - A constraint search to 1 ps can report a value for which the point 30 % short still passes.
     - medium
     - The search reports the passing side and stops below 0.5 ps or 2 % of the value, whichever is smaller, and never below 0.1 ps (the stop of R18, which also meets this case).
     - tests/python/test_constraint.py. test_a_two_ps_setup_is_disturbed_at_seventy_percent searches a synthetic cell with a 2 ps setup and checks that the reported value works and 70 % of it does not. Other cases put a bracket just inside and just outside the stop width and at the 0.1 ps floor.
   * - R8
     - A corners configuration with only the three extra corners is refused, and so is res = "typical".
     - medium
     - The corners configuration includes both limits files and judges all five corners, the typical corner uses res = "typ", and CI rebuilds only the two CI Liberty files.
     - Not built yet (corners configuration).
   * - R9
     - A fault that shortens one gate is caught only as a failed build, which signoff does not count as a catch.
     - medium
     - The L fault lengthens one finger to 0.135 um, which both LVS flows reject. The own check refuses any gate shorter than Gat.a allows, so the fault must lengthen.
     - The fault entries finger_length_lvs, caught by signoff's lvs at nf = 1, and finger_length_fingered, caught by the fingered LVS at nf = 2, both planting tests/faults/finger_length.patch. The kit's deck also rejects INV_X1 at nf = 2 against a reference with one finger at 0.135 um in tests/python/test_lvs_driver.py, and the normaliser keeps such a pair as two devices.
   * - R10
     - SER4 fails in a band of rates below its highest passing rate, so a bisection can report a rate at which the block fails.
     - medium
     - The divided clock is buffered, and the bench steps up from a low rate, checks the latency at every step and stops at the first failure.
     - Not built yet.
   * - R11
     - ngspice starts two threads by default, so a pool of one worker per core oversubscribes the machine.
     - low
     - Every run sets num_threads=1 in its .spiceinit.
     - char/corners.py writes ``set num_threads=1`` first in every run folder's .spiceinit, and tests/python/test_char.py compares those lines with signoff's. Each constraint run prints its thread count, and test_a_run_on_two_threads_fails of tests/python/test_constraint.py refuses a run that reports two.
   * - R12
     - The PRBS rate hand check counts the XOR delay twice and ignores the real loads.
     - low
     - The check uses the clock-to-Q and setup of PRBS_SLICE_X1's own Liberty at the loop's loads and slews, within 15 %.
     - Not built yet.
   * - R13
     - PRBS_SLICE_X1 has QN, so comparing it with dfrbpq_1 understates the kit's area.
     - low
     - The comparison and the area goal are those of dfrbp_1 and xor2_1.
     - Not built yet.
   * - R14
     - Judged by the project's 10 % clock-to-Q push-out rule, the kit's own sg13g2_dfrbpq_1 schematic needs about 205 ps of setup for a rising D at slow 125 C, so a flip-flop copied from the kit misses the 197 ps setup row before any parasitics.
     - high
     - The rule stays. The characteriser's constraint search is run once on the kit's dfrbpq_1 and must land within 5 % of 205 ps, and DFFR_X1 is chosen on a schematic bench at slow 125 C with at most 160 ps setup and 240 ps clock-to-Q.
     - The DFFR_X1 study bench (benches/dffr/) measures the kit's dfrbpq_1 by the rule, and the pytest case test_the_kit_flip_flop_gives_its_rising_d_setup holds its rising-D setup within 5 % of 205 ps. ``benches/dffr/study.py`` gives the chosen DFFR_X1 137.6 ps setup and 188.5 ps clock-to-Q at schematic level (doc/cells/DFFR_X1.rst). The characteriser's search (char/constraint.py) gives the kit cell 206.2 ps in test_the_kit_flip_flop_gives_the_study_benchs_rising_d_setup of tests/python/test_constraint.py, which holds it within 5 % of the study bench's figure.
   * - R15
     - Seven PRBS slices with a separate XOR in front of every D close their loop at about 1.4 GHz at the kit's speed, short of the 1.6 GHz row.
     - high
     - PRBS_SLICE_X1 merges the XOR into its master stage and has a loop figure of at most 560 ps at slow 125 C, shown on a schematic loop of seven slices before layout.
     - Not built yet.
   * - R16
     - At 2.5 Gb/s the SER4 hand-over from the half-rate to the full-rate stage takes 806 to 895 ps against an 800 ps period, inside the failing band of R10.
     - high
     - The hand-over has a budget of 680 ps at slow 125 C. The divider drives only its inverter and two buffers, WCLK has its own CLKBUF_X2, SER2_X1's select is one sized stage, and a schematic SER4 is stepped up from 0.5 Gb/s before tiling.
     - Not built yet.
   * - R17
     - ORFS removes buffers during timing-driven global placement, so the routed block would lose the clock and port buffers that the benches assume.
     - high
     - Every instance of the block's netlist is marked dont_touch before global placement, and a test checks that each one is still in the final database.
     - Not built yet.
   * - R18
     - Characterisation by the plan's rules needs about 5,000 ngspice runs at two corners, and loading models alone takes more than the 20 minute budget on 2 cores.
     - high
     - One run holds many points (a .control loop with alter, the bisection inside the deck), searches stop below 0.5 ps or 2 % with a 0.1 ps floor, and the budget is measured on 2 cores with each characterisation issue.
     - Each constraint search is one ngspice run with its bisection in the .control block, and each delay table is one run of 36 points. tests/python/test_constraint.py, test_many_points_in_one_run_give_the_figures_of_one_point_a_run, runs two grid points in one run and each alone and compares the figures and step counts, and test_a_run_on_two_threads_fails refuses a run that reports two threads.
   * - R19
     - Counting fingers device by device breaks shared gate columns. XOR2_X1 at nf = 4 would put 2 NMOS fingers under 4 PMOS fingers, and INV_X1 at nf = 7 was refused because its PMOS alone could take 7.
     - high
     - Devices that share gate columns or diffusion form a group and take one count, the largest from their base count up to the request that is legal for every device of the group. INV_X1 and XOR2_X1 both draw with one group.
     - The ctest cases "a finger group takes the largest count legal for every device" (0.55 um with 1.0 um at nf = 4, in both orders), "INV_X1 reports the finger count each device took" (nf = 7, 8 and 16 draw 4) and the row builder's "devices of 0.55 um and 1.0 um sharing a column take one legal count at nf = 4", and the pytest case test_a_large_nf_draws_the_count_legal_for_both_devices. ``make lvs-fingers`` lists the count that each device or group took in build/lvs/fingers.txt.
   * - R20
     - Repeating a cell's nf = 1 declaration mirrored can move a net across another's track, so XOR2_X1 would have no nf = 2 form from its nf = 1 declaration.
     - high
     - Mirrored repetition serves only where the channels still fit. A cell declares each finger count that needs another arrangement, and each declaration is checked against the reference.
     - XOR2_X1 draws its nf = 2 form from a generator of its own, which signoff's drc and lvs judge through signoff/baud_slice_fingers.toml. The row builder draws the mirrored form only where every net still reaches its channels and refuses it otherwise, naming the net. DFFR_X1's mirrored form leaves x4 without a channel, so its source holds it at one finger with that reason, which every count line prints. The ctest cases of the row builder refuse a missing device, a device on a wrong net and a wrong W, naming the device.
   * - R21
     - One band track and one poly line on each side cannot bring both clock polarities to the NMOS and PMOS sides of a flip-flop's two opposite transmission-gate pairs.
     - high
     - A cell has three Metal1 channels (the band and the space between each rail and the devices standing against the band) and two poly lines that a split column may cut into segments. DFFR_X1 is worked out channel by channel on paper before the builder is written.
     - The stick diagram in doc/cells/DFFR_X1.rst gives each channel's nets. The row builder draws DFFR_X1 from it, with CLK and cn2 reaching both sides of the three split columns through the lines, the rail-side channels and two poly tabs, and signoff's drc and lvs pass it. The ctest cases "a split column of a transmission gate draws clean with its gates on the rail-side channels" and "a net cut by another on its channel is refused with both nets named".
   * - R22
     - Inside one ngspice run, a measure that fails keeps the previous step's value and ngspice still exits 0, so a bisection reads a failed step as a pass and reports too small a setup.
     - high
     - Each step sets its measure vectors to a failing value first, decides capture from the output at a fixed time and prints one line, and a search whose printed lines or step count differ from what it ran fails.
     - tests/python/test_constraint.py. test_a_step_whose_measure_failed_is_read_as_a_failure runs DFFR_X1's setup with the failing end's data edge after the clock and checks that ngspice printed a failure with a clock-to-Q other than the step's before. test_a_failing_step_printed_as_a_pass_fails, test_a_missing_step_line_fails, test_a_closing_count_that_differs_fails and test_a_garbled_step_line_fails feed a kept run with one line changed, and each must fail.
   * - R23
     - The first routed block has no clock buffer and no tie cell from the library, and ORFS needs both for clock tree synthesis and tie repair.
     - high
     - CLKBUF_X2, TIE_X1 and FILL_X1 are built with the first routed block.
     - Not built yet.
   * - R24
     - The fingered forms' configuration includes the locked limits, so its liberty, arcs, routed, spec and goals items judge forms that have no Liberty, bench or block against the nf = 1 goals, and their pending rows can never clear.
     - high
     - The fingered forms are the generator's test articles. ``make signoff-fingers`` runs them with ``--only drc,abutment,lvs,pex,lef,original,logic``, their rows leave signoff/pending, and the README names the checks left out and why. The library's configuration runs whole on the nf = 1 forms.
     - tests/python/test_signoff_fingers.py. The pending list holds no baud_slice_fingers row, and in a copy whose INV_X1 at nf = 2 holds the layout of XOR2_X1, ``make signoff-fingers`` fails with SIGNOFF FAIL at nf = 2 and SIGNOFF PARTIAL with the seven checks passing at nf = 4. ``make test`` runs ``make signoff-fingers`` on the forms that ``make fingers`` draws.
   * - R25
     - SER2_X1 as planned puts a flip-flop in front of its D0 latch, which adds half a cycle of latency, one clocked load and the area of a flip-flop.
     - medium
     - SER2_X1 is a flip-flop on D1, a latch on D0 and the mux, D0 leaves first, and the area goal is 96.1632 um2. The latch's forward path is sized for speed with its reset kept out of it.
     - Not built yet.
   * - R26
     - signoff's arcs check finds no input sequence that shows SER2_X1's D1 setup or hold at Q, notes them as not simulated and still passes.
     - high
     - D1's constraints are taken at the flip-flop's output by name in the extracted netlist, and the ser2 bench checks every constraint that signoff leaves out at Q, with the right bit at the Liberty value and the wrong bit 30 % short, at the SER4 full-rate period.
     - Not built yet.
   * - R27
     - dont_touch on every instance of the routed block stops clock tree synthesis with ODB-0370 on the first register's clock pin.
     - high
     - Instances with a pin on the input clock net are left unmarked, and CTS is limited to that net through CTS_ARGS with the buffer list restated. The survival test stands.
     - Not built yet.
   * - R28
     - dont_touch set before global placement is too late, because the floorplan step already removes an unused tie cell and renames a tie that drives two resets.
     - high
     - The marking is set in the PRE FLOORPLAN hook, TIE_X1 drives a real constant, and TAP_X1 is instantiated in the netlist.
     - Not built yet.
   * - R29
     - The CI budget has no line for the fingered signoff runs or for the kit comparison cells, and together they take the total past 60 minutes.
     - medium
     - The kit cells are simulated at the comparison points only, and the plan's budget gives 5 minutes to the fingered runs and 1 minute to the kit comparison cells, 56 minutes in all.
     - The fingered runs are timed in the closing note of the issue "Repairs from the third review". The kit comparison cells are not built yet.
   * - R30
     - The datasheets compare the library's cells, extracted by ``signoff extract``, with the kit's Liberty, which comes from another extraction, so INV_X1 reads 1.06 to 1.08 times slower than sg13g2_inv_1 with the kit's device sizes.
     - medium
     - The datasheet shows the kit's Liberty and the kit cell on the library's own basis side by side, and the size rows are judged on the common basis.
     - Not built yet.
   * - R31
     - A PRBS7 generator and checker of DFFR_X1, INV_X1 and XOR2_X1 routed by OpenROAD-flow-scripts with the platform's power grid had one M2.b error at 0.175 um in the kit's DRC, between the Metal2 pad of the grid's Via1 on a rail and DFFR_X1's RESET_B pin, which started 0.32 um above the cell edge. Neither the router nor any router report judges the two shapes.
     - high
     - The slice template keeps every Metal2 shape of a row cell 0.36 um from both rail centre lines, the own check refuses a shape inside it, naming its net, the rail and its place, and a pin whose Via1 lies near a rail slides clear of it. RESET_B now runs from 0.36 to 1.08 um on the same track.
     - The ctest cases "row cell Metal2 keeps 0.36 um from both rail centre lines", which refuses a shape at 0.355 um and draws one at 0.36 um from each rail, "Metal2 near y = 0 of a cell without the template's boundary is not judged by the keep-out" and "a pin whose Via1 sits near a rail slides clear of the keep-out with its Via1 enclosed", and tests/python/test_lef_keepout.py, which reads the LEF of every listed cell. The routed block that would show the grid's vias beside the pins is not built yet.
   * - R32
     - The RESET_B pulse width searches of an extracted DFFR_X1 whose Q is tied to VSS returned 84.33 and 667.67 ps with no error, because a Q that never rose is low at any width. Every pulse entry at 0.4 ns slew was the ramp plus 1 ps, the narrowest pulse that the search tries, and nothing said so.
     - high
     - The first step of every pulse search is a wide pulse that must change the state, and the search fails with its name when it does not. A reset pulse counts only when Q is high before it and low after it. A width that passes at the narrowest pulse is printed as the stimulus floor, carries a comment in the Liberty and is marked in the datasheet.
     - tests/python/test_constraint.py, test_a_reset_pulse_on_a_q_tied_low_fails_naming_the_search on a copy of the extracted DFFR_X1 with Q tied low, test_a_pulse_width_at_50_ps_slew_is_measured_above_the_floor, test_a_pulse_width_at_400_ps_slew_is_the_floor and test_a_reset_pulse_works_only_from_high_to_low. tests/python/test_sequential.py for the Liberty comment and tests/python/test_datasheet_floor.py for the mark.
   * - R33
     - Edits of DFFR_X1 with a pin on the inner net m, without RESET_B's pin, with Q declared as an input, with RESET_B left out of the CDL's .SUBCKT line or renamed RN in the description were drawn with a GDS and LEF, and the wrong direction passed the fingered LVS and signoff's lef check. A description W of 0.962 um against 0.96 um in the CDL was drawn too, and a NUL byte in the CDL was read as the end of the file.
     - high
     - The row builder's pins are exactly the CDL's ports less the supplies, with the description's directions, and every difference is refused naming the pin or port. A description W is compared exactly with the CDL's total, and a control byte in a CDL or description is refused with its line. The cells' texts are built into the core byte for byte, so a NUL reaches that check.
     - The ctest cases of core/tests/test_rows.cpp tagged [pins], among them "a pin on an inner net of DFFR_X1 is refused naming the net" and "a pin of DFFR_X1 declared with the other direction is refused, in both orders", with "a NUL byte in DFFR_X1's CDL is refused naming its line" and the W case, and tests/python/test_declared_cell.py, which builds baudgen on each edited DFFR_X1 of tests/cases/rows and needs one line and exit 1 with nothing written.
   * - R34
     - The characteriser with two corners and a slow target that is a folder replaced the earlier typ Liberty, then stopped on a traceback and left a .part file. An output folder that cannot be written was found only after all simulation.
     - medium
     - Every output path is checked before any deck runs and refused on one line that names it. Each corner is written under a name of its own beside its target, and all are renamed into place only when every corner is written.
     - tests/python/test_char.py, test_an_unwritable_output_is_refused_before_any_run on the layouts of tests/cases/char/unwritable_outputs.toml, test_a_corner_that_cannot_be_written_leaves_every_earlier_file and test_both_corners_are_written_with_no_part_left.
   * - R35
     - In SER2_X1 a high pulse on CLK moves Q through the select path alone, so a pulse search that asks only that Q moves passes at the narrowest pulse with nothing stored, and a recovery or removal search read at Q after a rising edge judges the latch and never the flip-flop.
     - high
     - A clock pulse counts only when Q after the pulse, read at the same CLK level as before it, differs from Q before it and takes the new bit. Recovery and removal of RESET_B are taken at the flip-flop's node by name as well as at Q, and the larger is kept.
     - The clock pulse rule is built into the constraint search. tests/python/test_constraint.py, test_a_clock_pulse_on_a_q_that_follows_the_clock_fails_naming_the_search on a copy of the extracted DFFR_X1 whose Q follows CLK through an inverter pair, test_a_clock_pulse_works_only_when_q_takes_d_against_the_stored_bit and test_a_clock_pulse_is_read_at_the_clock_level_before_it. Recovery and removal at the flip-flop's node are not built yet, because SER2_X1 is not.
   * - R36
     - In DES2_X1 the bit sampled at the falling edge reaches Q0 only at the next rising edge, so a pulse too short for the falling-edge stage still passes and that stage's setup and hold push out no output.
     - medium
     - The falling-edge stage's setup, hold and pulse width are taken at its own node by name, the larger pulse width is kept, and the des2 bench checks at Q0 every constraint that signoff does not simulate.
     - Not built yet.
   * - I1
     - The PRBS7 rate bench stops at 20 clocks, before the XOR's second falling case first produces bit 27, so a rate can pass at which every run fails there.
     - medium
     - A rate is accepted only when the extracted PRBS7 matches the software LFSR for at least 134 clocks after reset. The 20-clock run only rejects rates quickly.
     - Not built yet.
   * - I2
     - SER4 gives its user no word clock, so an input word launched from CLK can change inside the capture window of the divided clock.
     - high
     - SER4 gets an output WCLK, the buffered divided clock. The bench and the routed block launch the input word from WCLK through DFFR_X1.
     - Not built yet.
   * - I3
     - The LEF has no antenna areas, so a router can neither report nor repair an antenna violation on a cell's pins.
     - medium
     - The LEF writer writes ANTENNAGATEAREA for input pins and ANTENNADIFFAREA for output pins from the drawn devices.
     - The ctest case "the antenna areas of INV_X1 match the hand values": (0.74 + 1.12) x 0.13 = 0.2418 um2 of gate on A and 0.34 x (0.74 + 1.12) = 0.6324 um2 of drain on Y. The long routed net that shows repair is not built yet.
   * - I4
     - CI rebuilds only two of the five corners, so the other three can describe an old layout at release while every check passes.
     - high
     - The three extra-corner Liberty files will carry a digest of each cell's sources, CI fails on a mismatch unless a pending row lists it, and ``make corners`` must pass on a release commit.
     - Not built yet.
