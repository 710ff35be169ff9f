AMALF review table
==================

Each finding of the plan's design review (R1 to R8), each case of the second review of the plan, and
each finding of the review of the first cut (F1 to F11), with its failing case, its severity, the
fix in the design and the test or run that guards it. "make check" runs the pytest tests, the
controller's cocotb tests (bench ``ctrl_sim``) and ``signoff run`` on both configurations; a block
deck is run by hand with ``benches/blocks/run DECK CORNER``. Severity: *high* where a row of the
specification fails or is judged on a wrong figure, *medium* where a row passes only by chance or
a guard is missing, *low* where only a figure's margin or a report is at stake.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 26 26 14

   * - finding
     - failing case
     - severity
     - fix
     - guarded by
     - state
   * - R1
     - one SAR bit a 32.768 kHz cycle: the Miller EA, read as a comparator, decides the small bits
       on a stale output and the code ends 1 to 2 mV off
     - high
     - CYCLES_PER_BIT = 16 (a bit is 17 cycles, 0.52 ms); Cc switched out under CAL; crossing time
       for 0.1 mV 5.1 to 14.8 us on the bias block against a 50 us budget (``benches/blocks/ea_cmp.sp``)
     - regulation bench: found code against the nearest code, own row ``typical_trim_code``;
       cocotb ``test_wait_count_slow_ea``, ``test_wait_count_control``
     - met at tt; found = nearest in 41 of 42 trims of the draws that solved at ff_hot
   * - R2
     - the comparator under trim drove its own well: a low output forward-biases every p+ junction
       held at VREF
     - high
     - W_k at VDD whenever CAL_k or REG_DIS (amalf_phase WS_k); the controller forces REG_DIS from
       cal1's fall through half the tail
     - own row ``pwell_forward`` (at most 0.1 V at every corner, zeroing run, ``benches/fwd.py``);
       cocotb ``test_reg_dis``
     - met; see F10
   * - R3
     - the read-back shifter sat at mid-rail in sample and hold: tens of uA
     - medium
     - amalf_lsdn is an hv-input inverter on VDDD, off for any input at or above VDDD
     - supply bench: EA outputs at their hold level, ``idd_vddd_ua`` printed apart
     - met at tt: 0.25 nA
   * - R4
     - a code found at 27 C is wrong at 0 and 70 C when the step follows nkT/q
     - high
     - pair in weak inversion on the beta multiplier, DAC reference VREF/R_D with R_D of R_B's type
     - ``benches/blocks/ea_trim.sp`` and ``bias_dc.sp`` (step at 0, 27, 70 C); the regulation bench
       trims at 27 C and reads the hold at the corner's temperature on the same draw (F6)
     - step within -0.4 / +0.75 % with the real bias
   * - R5
     - the leakage row sat on the solver's floor
     - high
     - leakage from the devices' own terminal currents (F5), both modes, loops closed, at three
       tolerance settings; the hold reruns at trtol 0.7 and the leakage at reltol 1e-7, both at
       abstol a decade higher (the kit's resistor model stops both at abstol 1e-17, pending; gmin
       is not varied, since PSP103 keeps its own); the reduction with the floor added (a lower bound)
     - leakage bench: ``benches/leakage.py`` fails when a figure moves more than 10 % a decade
       lower (tested); hold bench prints the drift at both settings and the null node's drift
     - met at ff_hot on the extracted core, reduction 80.9
   * - R6
     - a free-running clock made every hold run far too slow
     - high
     - no clock needed in hold; the benches stop CLK after the load
     - run times in the run log (``doc/runs.md``)
     - fixed with F1
   * - R7
     - the leakage allocation did not add up
     - low
     - budget restated against 13.5 fA
     - the leakage table (``doc/leakage.md``)
     - table written
   * - R8
     - the phase-margin bench had no DC path on the hold node
     - high
     - in the loop deck only, X fed from VREF through a DC-only element (1e15 H)
     - ``benches/pm.py`` fails unless X, A, W1 (and Y, B, W2) sit within 1 mV of VREF and the log
       shows no transient operating point
     - guard runs at every corner

Second review of the plan (cases)
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 26 24 8

   * - case
     - failing case
     - severity
     - fix
     - guarded by
     - state
   * - 1
     - a trim that ends with AZ low starts a hold while EA2 is still at a rail
     - high
     - trim_busy (so SMP) stays high 40 cycles after cal2 falls; wells at VDD from cal1's fall
       through half that tail
     - cocotb ``test_smp_gating``, ``test_reg_dis``, ``test_trim_timeline``
     - fixed
   * - 2
     - drift and start-up error not defined as magnitudes
     - medium
     - drift_mv = largest absolute change from the 10 ms value to 1 s; error_pct = 100 abs(I(100 us)
       / I(1 ms) - 1)
     - ``tests/test_scripts.py``: ramps of both signs, a truncated raw file
     - fixed
   * - 3
     - the leakage-reduction formula added opposing currents
     - medium
     - net currents with their signs; the case's premise (equal leakage a junction) does not hold
       on this kit: a p+ junction in a VDD well leaks 117 fA, an S3 n+ junction 1.4 fA at ff_hot
     - ``tests/test_scripts.py`` (signs kept); ``benches/blocks/junction_leak.sp``
     - fixed

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 26 24 14

   * - finding
     - failing case
     - severity
     - fix
     - guarded by
     - state
   * - F1
     - the hold run never finished: the regulation sweep's PULSE sources in the shared include set
       the time step of every bench; a second limiter in the sample phase
     - high
     - the sweep sources and multiplexers gone from the shared include; every bench source a Norton equivalent and the controller's bridges current outputs across 3 kOhm, so no near-zero branch current is held to abstol (the second limiter); the hold loads its 27 C code through code_load with the clock stopped after 8 cycles; the pacing source gone
     - the hold bench at every corner within its run-time budget; points and wall time in the run log
     - fixed: a hold run takes about 5 min on the extracted core; drift 0.59, 0.62, 0.54 mV at tt, ss_cold, ff_hot (70 C)
   * - F2
     - the DAC's "half unit" under CAL shifted the comparator by a quarter step, so the SAR kept 15
       where 16 was nearest
     - high
     - one whole unit (a 2u/10u unit of its own) to ION under CAL: half a code step
     - regulation bench, own row ``typical_trim_code`` (found equals nearest at tt, no mismatch)
     - fixed: found 16 = nearest 16 for both EAs at tt
   * - F3
     - the buffer's random offset (1.07 mV sigma) sat outside the zeroing
     - high
     - buffer redesigned for offset (the designer's choice, recorded in the buffer's cell and in the
       failures log): PMOS pair 160u/10u in its own well, NMOS mirror over 1 MOhm, 4.5 pF Cc;
       0.26 mV sigma over 16 seeds at tt, systematic -0.06 mV
     - bench ``residual_mc`` (40 mismatch draws at tt), own reported row ``residual_mismatch``
       (mean plus 3 sigma)
     - mean plus 3 sigma 0.94 mV over 40 draws on the extracted core (largest 0.98 mV), below 1 mV with little margin
   * - F4
     - the phase-margin script passed a loop with positive feedback and read only the first unity
       crossing
     - high
     - ``benches/pm.py`` fails unless T has a positive real part at the lowest frequency, and
       judges every unity crossing (the worst margin)
     - ``tests/test_scripts.py``: sign flipped, two crossings
     - fixed; on the extracted core the check caught a coupling from EA1's output to X that bypassed
       the loop's break (the layout mended, ``make layout-coupling``): 78.2, 84.7, 68.8 deg
   * - F5
     - the enabled leakage was a reading of the solver, and the "lower bound" was none
     - high
     - the figure is the sum of the PSP model's own terminal currents on X and Y (resolves far below
       1 fA); R5's 10 % criterion enforced by the script
     - leakage bench; ``tests/test_scripts.py`` (lower bound, signs, a 25 % move fails)
     - fixed: -2.77 fA enabled, +224 fA disabled, reduction 80.9 at ff_hot, extracted core
   * - F6
     - no bench applied the 27 C code at 0 or 70 C on a mismatch draw
     - high
     - the regulation bench trims at 27 C and reads A - X and B - Y at the corner's temperature on
       the same draw
     - the yield row ``switch_voltage_yield`` itself
     - every state of 40 draws at ss_cold and at ff_hot solves by attempts; all within 1 mV by the bench's script; signoff voids the draws whose log shows a retried attempt (pending, 'tool:')
   * - F7
     - ideal elements between the controller, the electrode and the analog blocks
     - medium
     - VIN through the electrode network (51 kOhm in parallel with 47 nF) in every bench; each
       controller output through a standard cell's drive, no multiplexer; the real amalf_phase
       and level shifters in the operating-point benches
     - the benches as read at the next review
     - done: the electrode network in every bench; Norton drives of 3 kOhm for the controller's outputs in the transient benches and DC sources through 3 kOhm in the operating-point benches; leakage, loop and regulation on the whole top level with its phase block and shifters (starting guesses in the shared operating-point include)
   * - F8
     - the hold bench lost its temperature setting ('option: too many args')
     - medium
     - the temperature kept in a set variable; no operating point before the hold; ``benches/drift.py`` fails a log with 'too many args', a failed or aborted analysis
     - the hold bench prints the temperature its hold ran at, and fails on that message
     - fixed: every hold run prints hold_temp_c = 70 and trim_temp_c = 27
   * - F9
     - the start-up row never exercised the start-up circuit
     - high
     - the start-up bench also starts from the zero-current state (bench switches hold the core
       there for 1 us, then release it) and prints the worse of the two errors
     - planted fault ``tests/faults/no_startup_kick.patch`` (the kick device removed) fails the
       start-up row
     - fixed: 0 % at tt both ways; the fault gives 86 %
   * - F10
     - A rose 0.095 V above W1 at the sample-to-hold edge at ff_hot (A floated in the gap)
     - medium
     - S2 and S5 stay on through the sample-to-hold gap until the delayed hold phase is up (P2 =
       S or H.REGD or not HD), so A and B are always driven (``benches/blocks/phase_tran.sp``:
       S2 opens 52 to 55 ns after S6 closes)
     - own row ``pwell_forward`` at every corner
     - 0.060 V at ff_hot (was 0.095 V)
   * - F11
     - the regulation script accepted a log whose measures failed
     - medium
     - ``benches/regulation.py`` rejects a log with a failed, aborted or transient operating point, a missing line, SAR decisions that do not add up to the found code, or an analysis at the wrong temperature; it prints only the figures that rows name
     - ``tests/test_regulation.py``
     - fixed (tests: a good log, a failed measure, a failed operating point, a log cut short, a residual over 1 mV, an off-by-one code)

The last parts of the specification
-----------------------------------

Cases that the plan's reviews did not list but that the last parts of the specification bring: the
model against the transistors, the controller through place and route, and the planted faults.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 26 26 14

   * - case
     - failing case
     - severity
     - fix
     - guarded by
     - state
   * - M1
     - a model that assumes the held node's terminal voltages would not see a slip in the wells
     - high
     - the model takes every device's terminal voltages from the operating point that its bench
       simulates, and only its parameters from single-device runs
     - locked row ``model_drift`` (bench ``model``, every corner at 70 C); the planted fault
       ``w1_well_inverted_model``
     - done: the planted fault ``w1_well_inverted_model`` runs the model bench on the patched copy
       at every corner (6.63, 4.91, 16.68 mV against the transistors' 6.70, 5.01, 16.47 mV) and
       fails the own row ``model_predicted_drift`` (G4)
   * - L1
     - an output left unknown (X or Z) after reset reaches the level shifters
     - high
     - every register of ``amalf_ctrl`` has an asynchronous reset value
     - ``test_reset_no_unknown`` in bench ``ctrl_sim``, on the RTL and on the flow's netlist
     - 0 failures on both
   * - L2
     - the SAR keeps a bit that it must clear (a swapped decision)
     - high
     - none needed: planted to show that the tests catch it
     - planted fault ``sar_keep_flip`` against row ``controller_tests``
     - caught by ctrl_sim in signoff's fault run of the clean-clone CI run (28 failures)
   * - L3
     - hold slack at the fast corner: inputs launched by the SoC on the same clock
     - medium
     - the flow times slow and fast corners in one session with a 5 % derate and repairs hold
       after the clock tree (``logic/flow``)
     - locked rows ``controller_setup_slack``, ``controller_hold_slack``, ``controller_drc``
     - 1.70 ns setup, 0.119 ns hold, 0 DRC violations (density rules left to the chip)
   * - C1
     - the well select of W1 inverted in hold (W1 on VDD): S1's and the trim selector's p+
       junctions on X leak
     - high
     - none needed: planted to show that the drift row catches it
     - planted fault ``w1_well_inverted`` against row ``drift``
     - caught in signoff's fault run of the clean-clone CI run: drift 7.6 to 26.6 mV over the
       three corners (limit 3 mV); 10.5 mV at tt

Review of the landed design before sign-off
-------------------------------------------

Findings read in the landed netlists and logs, a quoted number rerun on a copy. States name the
run that shows them; "clean-clone run" is the clean-clone run of the whole check on commit 4039f6e,
before the drawn core gained its antenna diodes and dummy fingers (H9, H11); the run log
(``doc/runs.md``) holds the latest run.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 26 26 14

   * - finding
     - failing case
     - severity
     - fix
     - guarded by
     - state
   * - G1
     - the regulation rows were left open as a fault of the sign-off tool, but the tool voids a run
       whose log holds an error line by design: the deck's own retries of a failed operating point
       wrote such lines, so draws gave no value
     - high
     - the regulation deck is a command bench (``benches/bench.py --retries``): each state's
       attempts are one control script sourced from the deck, the log of a run that needed a retry
       carries no error line and the run exits non-zero when a state does not solve;
       ``benches/regulation.py`` judges each state by its last attempt, refuses a failed, aborted or
       transient operating point, a state solved only from the other rail (AID below 0) and a
       comparator state whose sign contradicts the follower error larger than a quarter step (the
       comparator's shift being one DAC unit, half the mean step over the measured codes)
     - locked rows ``switch_voltage_yield`` and ``pretrim_sigma`` (40 draws at ss_cold and ff_hot);
       ``tests/test_regulation.py``: ``test_retried_states_accepted``, ``test_unsolved_states_rejected``,
       ``test_comparator_against_follower_error``, ``test_other_rail_rejected``,
       ``test_comparator_shift_from_the_mean_step`` (a bench log with the MSB's mismatch)
     - done: 40 of 40 draws within 1 mV at ss_cold and ff_hot (largest 0.43 and 0.32 mV), pre-trim sigma 1.15 and 1.05 mV, judged by signoff (clean-clone run, doc/runs.md); one draw of the run before (ff_hot, seed 38) was refused by the comparator check until the check took the mean step (doc/failures.md)
   * - G2
     - the buffer had a PMOS input pair where the specification asks for an NMOS pair
     - high
     - NMOS pair 320u/10u (32 fingers) in weak inversion, stacked PMOS mirror (four 2u/10u a side),
       PMOS second stage 4u/10u, Cc 8.45 pF with Rz 229 kOhm; comments give the nulling zero (159 kHz,
       below the 287 kHz unity-gain frequency) and gm1 (14.4 uS) at tt
     - block decks ``buf_dc.sp`` (offset over 40 seeds, input range 1.3 to 1.7 V), ``buf_ac.sp``
       (margin with 2 pF); the loop bench's buffer row ``buffer_phase_margin``; ``residual_mc``
     - offset sigma 0.168, 0.170, 0.167 mV (tt, ss_cold, ff_hot; 40 seeds; 0.204 mV at tt before the
       bias block's segments changed the deck's draw order); margin 73.6, 78.1, 67.2 deg; OUT - INP within 10 uV from 1.3 to 1.7 V at ss_cold (3.0 V, 0 C); the loop bench's buffer row 75.4, 79.3, 69.7 deg (clean-clone run)
   * - G3
     - the model had no gate-induced drain leakage: with regulation disabled it gave 100 fA against
       the transistors' 224 fA at ff_hot, and a REG_DIS drift of 21.4 against 45.3 mV
     - high
     - a GIDL term of the hv PMOS fitted to its own sweep (gate and well at VDD, drain swept from
       1.2 V, 27, 50 and 85 C) on the device that the netlist holds; the transistors' REG_DIS leakage
       summed from the REG_DIS transient's terminal currents at 10 ms of hold, beside the model's
     - own row ``model_reg_dis_leakage`` (model over transistors within 0.75 to 1.33, every corner
       at 70 C); ``tests/test_model.py`` (GIDL law and fit)
     - done: model over transistors 0.988, 0.978, 0.998 at 70 C (model 82.5, 65.2, 223.1 fA; transistors 83.6, 66.7, 223.5 fA; tt, ss_cold, ff_hot); the model's REG_DIS drift 10.2, 7.6, 29.2 mV (clean-clone run)
   * - G4
     - the model bench printed no figure on the W1-slip copy: its 27 C sample-phase operating point
       at code 5 had no solution, so the planted fault moved no figure of the model
     - medium
     - the 27 C follower errors come from the last sample-phase levels of the trim transient the
       bench already runs; no sample-phase operating point at 27 C; the sample-phase operating
       points at the bench temperature start from that transient's last well levels
     - own row ``model_predicted_drift`` (at most 3 mV at 70 C, every corner) and the planted fault
       ``w1_well_inverted_model`` against it
     - done: the model's drift 0.37, 0.40, 0.36 mV; on the W1-slip copy (the fault ``w1_well_inverted_model``) 6.63, 4.91, 16.68 mV against the transistors' 6.70, 5.01, 16.47 mV, caught at every corner (clean-clone run)
   * - G5
     - the benches without the controller drove their logic pins from ideal PWL sources and carried
       a pacing source: about 23,000 points a transient (residual_mc 115 CPU-minutes)
     - medium
     - ``benches/inc/ana_dc.sp`` on the scheme of ``benches/inc/ctrl.sp`` (Norton sources, 3 kOhm
       drives, VDDD up before VDD), no pacing source
     - run times in the run log (clean-clone CI run)
     - 800 to 1,400 points a run at the same figures; residual_mc about 760 points a draw, 22 CPU-minutes for 40 draws from 33 (5 us steps from the operating point); the run time of the whole check stays above 30 minutes (own pending item ``ci_minutes``)
   * - G6
     - the hold and leakage reruns at gmin a decade lower could not move their figures: PSP103 keeps
       its own GMIN and only the kit's r3_cmc reads the simulator's gmin
     - medium
     - the leakage reruns at reltol 1e-7; the hold reruns at trtol 0.7 (reltol 1e-5, trtol 0.1 and
       0.3 stop at the controller's first clock edge); abstol rerun and null node kept; the comment
       on gmin corrected
     - the hold bench (``drift.py --compare``) and the leakage bench (``leakage.py``, a figure that
       moves more than 10 % fails)
     - open in part: the hold's tighter rerun is 1.4 times tighter, not a decade (own pending item
       ``hold_reltol_decade``); the drift moved 0.09, 0.001, 0.13 % at trtol 0.7 and 0.28, 0.07, 0.26 % at abstol 1e-15 (tt, ss_cold, ff_hot); the leakage by 0 fA at reltol 1e-7
   * - G7
     - three script bugs passed every test: drift from the end points only, B - Y ignored, the
       leakage floor from the first tolerance setting only; the phase-margin test did not catch a
       "last crossing" bug
     - medium
     - none in the scripts (they were right); tests added that each planted bug fails
     - ``tests/test_scripts.py`` (a rise-then-fall hold, a third leakage setting that moves more,
       the worse crossing first), ``tests/test_regulation.py`` (``test_switch_s4_over_alone``)
     - each test fails on its planted bug (drift 0.01 for 0.49 mV, floor 0.1 for 0.15 fA, margin 90
       for 10 deg); pass on the scripts
   * - G8
     - no wire load outside the drawn core
     - medium
     - estimated wire loads in ``cells/amalf_ana.spice`` from a floorplan (length times 0.12 fF/um
       of Metal2, fringe included) on the phase lines, Y to the buffer, EO1 and EO2 to amalf_lsdn,
       the bias and code lines and OUT
     - the residual (zeroing, residual_mc) and loop benches on the loaded netlist
     - residual 0.068 to 0.143 mV, regulation-loop margins 77.6, 84.1, 68.0 deg on the loaded netlist (clean-clone run)
   * - G9
     - 21 bias devices were 20 to 120 um long, beyond the kit model's 10 um
     - medium
     - each a series stack of segments of at most 10 um; start-up bleed diodes of five 0.3u/10u
       segments; nodesets on the stack nodes (``benches/inc/bias_op.sp``, ``ana_op.sp``)
     - ``bias_dc.sp``, ``bias_startup.sp``; the startup bench
     - I_B 501, 341, 857 nA (tt, ss_cold, ff_hot); start-up error 0 % at every corner (startup bench; I_B 499, 341, 849 nA)
   * - G10
     - codes 0 and 31 reached -7.8 and +7.6 mV, so a -8 mV offset ended 0.4 to 0.6 mV off
     - high
     - R_D at 35.5 units: a step of 0.51 to 0.53 mV, so 31 half-steps either side of the middle
       cover +-8 mV (the step must be at least 16/31 mV)
     - block deck ``benches/blocks/ea_range.sp`` (pre-trim offset -8 and +8 mV set by a source in
       series with the EA's non-inverting input, each corner)
     - residual -0.092 / -0.099 mV (tt), -0.175 / +0.021 mV (ss_cold), +0.115 / +0.158 mV (ff_hot)
       at -8 / +8 mV; step 0.516, 0.510, 0.532 mV
   * - G11
     - ``ea_ac.sp`` and ``ea_cmp.sp`` took an ideal I_B law (0.43 to 0.63 uA) where the bias gives
       0.34 to 0.86 uA
     - medium
     - both decks on ``amalf_bias``; the figures quoted in ``cells/amalf_ea.spice`` from those runs
     - ``ea_ac.sp``, ``ea_cmp.sp`` at each corner; the loop bench's converter row
     - done; the other block decks on the ideal DAC law stand in the own pending item
       ``trim_law_block_decks``
   * - G12
     - a reset during EA2's trim with AZ low started a hold while EA2 could sit at a rail, with W2
       following it
     - high
     - both wells stay forced to VDD after a reset through the hold and the first 21 edges of the
       next sample phase, until a code load or a trim start
     - cocotb ``test_reset_in_sar2_keeps_wells`` (bench ``ctrl_sim``, RTL and the flow's netlist)
     - done: 0 of 23 tests failing on the RTL and on the flow's netlist (clean-clone run)
   * - G13
     - ``make demo``, the README's first command, stopped at once: the deck's cells line carried a
       remark that the block runner read as cell names
     - medium
     - the cells line names cells only; the runner fails on a name with no netlist; ``make check``
       runs ``make demo`` beside the sign-off and fails unless its residual is within 1 mV and its
       drift is printed
     - ``make check`` (``build/demo.log``)
     - done: ``make demo`` in the clean-clone run printed a residual of 0.141 mV and the drift (build/demo.log)
   * - G14
     - the zeroing bench (gmin 1e-15, abstol 1e-12), residual_mc (defaults) and the model's REG_DIS
       hold (abstol 1e-14) held the node at wider tolerances than every hold bench
     - medium
     - each at gmin = abstol = 1e-16; the zeroing bench trims in its own transient at abstol 1e-14
       (as the hold bench) and loads the found codes for the sample and hold
     - the zeroing, residual_mc and model benches
     - residual moved by at most 3 uV at zeroing (all of it from the split); zeroing residual 0.068 to 0.143 mV at gmin = abstol = 1e-16 (clean-clone run)

Review of the documents and views
---------------------------------

Findings read in the notes, the datasheet, the drawn core and its scripts. A state names the run or
the commit that shows it; "open" rows are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 26 26 14

   * - finding
     - failing case
     - severity
     - fix
     - guarded by
     - state
   * - H1
     - notes read as a diary (names of people and documents outside the project, open points that
       are fixed, figures from before the buffer, DAC and bias changes)
     - medium
     - each block note, the layout notes and the leakage table rewritten as the design stands, with
       each figure's run; the run log is the table of the last clean-clone run
     - reading; a grep of the project for those names before each landing
     - done for the block notes, the layout notes, the leakage table, the run log and the failures
       file; the review table's older states and the datasheet not yet
   * - H2
     - the datasheet's timing diagram has SMP fall before CAL2 and REG_DIS forced during EA1's trim
     - high
     - redraw from the RTL and the controller's cocotb waveforms, with the code-load sequence
     - reading against the RTL
     - in part: the datasheet's diagrams are redrawn from the RTL's timeline (the controller notes'
       edge table), with the code-load sequence; not from the cocotb waveforms
   * - H3
     - the trim step's temperature figures come from a deck with ideal bias sinks
     - medium
     - take them from the real-bias runs, or label the row
     - reading
     - done: the datasheet's step rows come from ``ea_range`` at 27 C and the model bench at 70 C,
       both on the bias block (under 1 % apart)
   * - H4
     - the model and the transistors differed by two in the REG_DIS rows with no word
     - medium
     - the GIDL term (G3); the datasheet to say why where they still differ
     - own row ``model_reg_dis_leakage``
     - the model now agrees within 2.2 % (G3); the datasheet's rows not yet updated
   * - H5
     - curves without their view and corner in words; the README figure predates the buffer and
       the DAC shift
     - medium
     - every curve names its view, corner and run; ``make datasheet`` redraws them all
     - ``make datasheet``
     - open
   * - H6
     - no citation of the technique's source; documents send the reader outside the repository;
       the model notes cite a section the specification does not have
     - low
     - the README cites "A Leakage-Attenuated Auto-Zeroing High-Pass Filter Using Switch Voltage
       Regulation", section II; the model notes cite "The specification as written"
     - reading
     - in part: comments and notes state the budget figures instead of citing the architecture's
       sections; the electrode network cites its standard by title, but not by clause (the clause
       was not found on this machine)
   * - H7
     - long file headers and few bare-label comments against the house style
     - low
     - one short line a file; reasons to the notes and the failures file; the regulation deck's
       figures the same before and after
     - the regulation deck's figures compared
     - in part: the hold and regulation decks and the phase and sampler cells open with one line,
       their reasons in short comments beside the lines, the failures file and a new sampler note;
       the other cells and benches not yet
   * - H8
     - no LEF of the drawn core and no behavioural model for SoC verification
     - high
     - ``layout/lef.py`` writes the core's LEF from the layout script's geometry (``make layout``),
       listed in ``signoff/amalf_core.toml``; ``logic/amalf_ana_beh.sv`` with a self-checking
       Icarus testbench running the controller's RTL through a trim, a code load, a sample and a hold
     - signoff's lef check (``signoff run signoff/amalf_core.toml``); ``tests/test_lef.py`` (five
       planted mismatches); ``make -C logic beh`` in ``make test`` (fails on the SAR fault's patch)
     - done: lef 3 of 3, SIGNOFF PASS for the core; the testbench 21 checks, 0 failures
   * - H9
     - the kit's antenna deck finds Ant.b over its limit at 34 gates on 27 nets of the drawn core
     - high
     - the kit's antenna diode on each such net or shorter spines; the antenna deck in ``make
       layout-drc`` and ``make check``
     - the kit's antenna deck, held at zero (``make layout-antenna``, run by ``make layout-drc``
       and ``make check``; it fails when the deck finds anything or cannot run)
     - open: a layout with 43 of the kit's dantenna diodes (one on every logic line in each block it
       drives, none on a held node) passed the antenna deck, DRC, LVS and the core's sign-off, but
       stopped every transient bench at power-up ('timestep too small' inside a diode, 0.7 to
       1.6 us); not landed (doc/failures.md)
   * - H10
     - ``layout/rules.py`` judged "wide" at the midpoint of the violating edge
     - medium
     - the kit deck's own measurement (spacing to the opened wide part, projected run above the
       rule's length); an error for a file without the cell or the layer
     - ``tests/test_layout_rules.py`` (the thresholds, the off-centre case, empty and layer-less
       files; the values against the kit's rule table)
     - done: the drawn core reads 0 violations
   * - H11
     - the end fingers of the EA pair rows face an n-tap
     - medium
     - one dummy finger at each end of the pair rows
     - DRC, LVS and the benches that the core moves
     - open: drawn with the antenna diodes (LVS match, centroid distance 0.0000 um) and taken out
       with them
   * - H12
     - ``make datasheet`` went on past a failed run (its leakage sweep at ff, 3.6 V, 27 C)
     - medium
     - a failed run stops the target; the leakage bench to solve at every temperature of the sweep
     - ``make datasheet``
     - in part: the Makefile no longer ignores the leakage sweep's failure; the sweep (``signoff
       sim ... leakage --corner tt,ff_hot --at temp=0,27,50,70``) now solves at ff, 27 C and at
       every tt point, but not at ff, 3.6 V, 50 C (gmin and source stepping fail, then the transient
       operating point), so ``make datasheet`` stops there
   * - H13
     - the datasheet's regulation-disabled drift row gave 11.6, 16.0, 45.3 mV from an earlier design
     - low
     - figures withdrawn, the model's row named in their place; the drift curve's caption says its
       run predates this design
     - reading
     - done
