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
       for 0.1 mV 7 to 12 us against a 50 us budget (``benches/blocks/ea_cmp.sp``)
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
       ``w1_well_inverted`` run once through the model bench on a patched copy (run log)
     - open in part: the model follows the transistors at the three corners, but on the patched
       copy the bench stops (the sample-phase operating point at 27 C and EA1's code 5 does not
       solve) and prints no figure; the model evaluated on that run's files with the bench's own
       functions gives +10.32 mV against the transistors' +10.50 mV (the model notes)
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
