# Design failures

Each failure met while building AMALF, with its cause and its fix. Block-level entries were found by
the block decks under `benches/blocks/` (named with each); system entries by the benches under
`benches/`. Newest last within each block.

## Error amplifier (amalf_ea) and trim DAC (amalf_trimdac)
- Trim step 0.70 mV, then 0.65 mV, not 0.5 mV (`ea_trim.sp`): the kit's hv PMOS pair reaches
  gm1/I_B = 23/V (slope factor about 1.45, not deep in weak inversion), not the 30/V that
  I_unit = I_DREF/32 assumes. Fix: the DAC's reference is 42 unit devices (I_unit = I_DREF/42).
- Step +2.8 % at 70 C with a 40u/2u pair in moderate inversion (`ea_trim.sp`). Fix: 80u/2u pair,
  +2.4 % (with the real bias: +0.75 %).
- Phase margin oversized (73 to 103 deg) with Cc 1.5 pF (`ea_ac.sp`). Fix: Cc 1.0 pF with an 85 kOhm
  nulling resistor, 66 to 107 deg on a third less area.
- DAC unit current sigma 3.6 % at 0.3u/10u, still in moderate inversion at L = 10 um, the model's
  longest (`dac_dc.sp`, 20 seeds). Fix: 2u/10u units in weak inversion, about 2 %.
- Decision-time deck left the offset at 0: `alter ... = $&vtrip` after a new plot read a lost vector.
  Fix: alter straight after the measure, reset the offset before each sweep.
- A PWL source's dc value, not its t = 0 value, set the operating point. Fix: dc value given.
- A SAR with a comparator that trips at zero follower error ends on the highest code whose error is
  at most zero: the residual is anywhere in (-0.5, 0] mV, one-sided, not the +-0.25 mV the budget
  carries (found by the controller's cocotb model). Fix: a half unit of DAC current steered to ION
  only under CAL (`amalf_trimdac`, ports CAL and CALB added), so the comparator trips half a step
  lower and the SAR ends on the code nearest zero error.
- That half unit shifted the comparator by a quarter step only (design review F2): a code step moves
  one unit from ION to IOP, 2 I_unit differentially, and the half unit added to ION alone is
  0.5 I_unit. At tt the SAR kept 15 where 16 was nearest. Fix: one whole unit (the output units'
  2u/10u device) to ION under CAL, half a step. The regulation bench at tt with no mismatch now finds
  16 for both EAs, the nearest code (follower errors -0.341 / +0.153 mV at 15 / 16).
- In an ngspice control loop a `$var` inside an `@device[param]` vector name is not substituted, so
  the EA decks' operating-point vectors read nothing. Fix: the names are written out in full.
- `dac_dc.sp` took its DNL and INL with `max()` and `min()`, which do not take vectors in ngspice.
  Fix: `vecmax` and `vecmin`.

## Bias (amalf_bias) and buffer (amalf_buf)
- Start-up bleed as one long PMOS with its gate on VSS drew 1.1 uA at 0.3u/50u, and a nonsensical
  20 uA at 0.3u/200u (`bias_dc.sp`). Fix: three long PMOS diodes in series, 4 to 17 nA.
- r(T) = I_DREF*T/I_B fell 2.1 % at 70 C with 25u/2u core units in moderate inversion. Fix: 100u/1u
  units, same gate area: -1.8 %.
- V-to-I converter phase margin 21 deg with Cc to VDD and a 4u/4u pair (crossover misjudged a
  thousandfold). Fix: a 1 pF Miller capacitor and a 1u/40u pair: 70 to 75 deg.
- I_DREF 9 % low with 40 R_D segments: one rhigh segment simulates at 344 kOhm, not 313. Fix: 37.
- Vectors made with `let` are lost at the next `op`, so a temperature loop silently ran at one
  setting. Fix: values kept in `set` variables.
- Buffer noise 17 uV rms (1 Hz to 1 kHz); a larger pair and load brought it to 8.7 uV but the phase
  margin to 37 to 49 deg. Fix: Cc 1.7 pF, Rz 52 kOhm: 63 to 72 deg.
- Buffer drew 7.95 uA with a 5 uA output stage. Fix: 4 uA, 6.82 uA in all.
- Buffer offset 1.07 mV sigma (design review F3): the NMOS pair 40u/4u gave 0.89 mV and the PMOS
  mirror 8u/4u 0.49 mV (16 seeds each with the other made ideal). Its offset is outside the zeroing,
  so the residual's mean plus 3 sigma over 40 draws would pass 1 mV. Choice: size the buffer for
  offset rather than change the phase plan (bringing the buffer inside the zeroing needs S3 closed
  in sample and a third amplifier to drive X). Fix: PMOS pair 160u/10u in its own well (an NMOS pair
  of that area would hang about 1.5 pF of fixed depletion charge on Y), NMOS mirror 8u/4u over
  1 MOhm rhigh (effective gm 0.07 of gm1), second stage NMOS 4u/10u, Cc 4.5 pF with 156 kOhm: 0.26 mV
  sigma over 16 seeds, 0.29 mV over 37 draws of the whole circuit (bench residual_mc).
- The redesigned buffer at Cc 3 pF with a 52 kOhm nulling resistor: 20 deg phase margin; 3.75 pF:
  53 deg at ff_hot. Fix: 4.5 pF and 156 kOhm (89 to 91 deg in the loop bench).

- Ten 10 um segments for each start-up bleed diode (the long devices made stacks, none beyond the
  kit model's 10 um): bias_dc at ss_cold fell back to a transient operating point, with node A at
  1.9 V and I_DREF at 158 nA. About 60 new nodes carrying nanoamps swing far in the first Newton
  steps. Fix: five segments a diode (0.3u/50u), nodesets on every stack node
  (`benches/inc/bias_op.sp` for block decks, `benches/inc/ana_op.sp` for the top level) and node
  damping in the EA decks.
- ea_ac.sp and ea_cmp.sp on the real bias failed the same way at tt. Fix: `bias_op.sp` and
  `.option nodedamping`.
- The regulation bench gave up after five attempts at tt on its first hold state with the stacked
  bias. Fix: the stack nodes' nodesets in `ana_op.sp`.
- bias_startup.sp stopped ('timestep too small') at ss_bcs with the default integration and at
  ss_cold with gear at reltol 1e-4. Fix: the deck keeps the default integration, which runs at tt,
  ss_cold, ff_hot and ss_bcs.
- The trim range was short: with a 0.495 mV step, code 0 reached -7.8 mV and a -8 mV offset trimmed
  to -0.41 mV at tt (`ea_range.sp`). To cover +-8 mV with 32 codes the step must be at least
  16/31 mV. Fix: R_D at 35.5 units (I_DREF about 125 nA), a step of 0.51 to 0.53 mV; -8 and +8 mV
  trim within a quarter of a millivolt at tt, ss_cold and ff_hot.
- The PMOS-pair buffer's comments put its nulling zero near the output pole and gm1 at 13 uS. Its
  own operating point (`buf_ac.sp` at tt) gave gm1 10.3 uS and a zero at 369 kHz, below its 443 kHz
  unity-gain frequency and far from gm6/CL (1.38 MHz). Fix: `buf_ac.sp` prints gm1, gm6, Cc, Rz, the
  zero and gm6/CL, and the cell quotes only what those prints show.
- The buffer had a PMOS input pair where the specification names an NMOS pair (review table, G2).
  Fix: NMOS pair 320u/10u (32 fingers) in weak inversion, a PMOS mirror of four 2u/10u in series a
  side, a PMOS second stage 4u/10u, Cc 8.45 pF with Rz 229 kOhm: 0.204 mV offset sigma over 40
  seeds at tt (`buf_dc.sp`) and 67.2 to 78.1 deg with 2 pF on that netlist. The pair's bulk is the
  substrate, so it hangs 2.5 pF on Y that no follower bootstraps; a 160u/10u pair would give
  1.18 pF but 0.276 mV.
- Moving the buffer's nulling zero up to gm6/CL to speed its settling (Rz 137 kOhm) cost 27 deg of
  phase margin, leaving 47 deg at tt. Fix: Rz kept at 229 kOhm; a 10 mV step settles to 0.1 mV in
  3.8 us at tt.
- `buf_dc.sp` draws the bias block's mismatch before the buffer's, so splitting the bias's long
  devices into segments changed every seed's draw: seeds 1 to 40 at tt give 0.204 mV sigma (mean
  -0.050 mV) on the buffer's own commit and 0.168 mV (mean -0.009 mV) on the present netlist, with
  the buffer unchanged. The buffer notes quote the present figures.

## Controller (logic/amalf_ctrl.sv)
- Icarus refused constant part-selects inside `always_comb`. Fix: continuous assigns.
- A cocotb timeline test stopped recording in the step of the last edge (a test bug). Fix: wait
  1 us before stopping the watchers.
- `ctrl_sim` printed a stale log when a tool was missing. Fix: the run folder is cleared first.
- The Icarus d_cosim model runs only once in an ngspice session ("This VVP simulation has already
  run"), so a deck could not trim at 27 C and hold at another temperature. Fix: the benches use
  the Verilator build of the same wrapper (`make -C logic cosim_so`), which restarts at every
  analysis.
- EA1's well returned to EA1's output when cal1 fell, while EA1 could still sit at a rail (R2 in
  the sample phase). Fix: reg_dis_q is forced high from the edge at which cal1 falls through EA2's
  trim and half the tail.
- A reset during EA2's trim with AZ low cleared cal2, reg_dis_q and trim_busy at once, so SMP fell
  and a hold began while EA2 could still sit at a rail with W2 following it. Fix: reg_dis_q resets
  high and stays high through the hold after a reset and the first 21 sample-phase edges of the
  next sample phase (half the settling count), or until a code load or a trim start. The wells are
  not released at the sample phase's last edge, because their step would couple onto X as S1
  opens and the clock may stop in hold (cocotb `test_reset_in_sar2_keeps_wells`).
- The cosim demo's printed ideal code went to -2 at +9 mV of stand-in offset. Fix: the ideal code
  is clamped to 0..31.

## Sampler, phase logic and the top level
- Break-before-make gap only 11 ns with L = 4 um delay inverters (`phase_tran.sp`). Fix: L = 10 um,
  62 ns at every corner.
- The sampler deck with ideal unbounded followers for the EAs found no operating point (the Newton
  iterates drove the wells far past the rails). Fix: followers bounded to the rails.
- The operating point of the whole top level (amalf_ana) fails in ngspice: gmin stepping, source
  stepping and the transient operating point all stop ('timestep too small'), while the same core,
  bias and buffer with the switch drives given as DC levels solve at every corner. Not a circuit
  fault (a power-up transient of the same netlist settles to the expected state). Fix: the
  operating-point benches (leakage, loop) use the core with DC switch-drive levels
  (`benches/inc/core_dc.sp`), which are what amalf_phase outputs in a static state.
- The leakage probe read 2.3 nA into the held node at ff_hot with ngspice's default Sparse solver,
  against -2.8 fA with an ideal 5 pF capacitor in place of cap_cmim: round-off of the kit MIM
  model's 55 mOhm series branch (the model has no leakage). Fix: the leakage deck solves with KLU
  and reads the enabled mode once more with Sparse and full pivoting; the spread of the readings
  is part of the numerical floor added to the enabled figure.
- The whole top level's operating point, with amalf_phase and the level shifters (design review F7),
  solves once every latch, phase node, well and EA output gets a starting guess that follows the
  state (benches/inc/ana_op.sp, from the regulation bench's work); the leakage and loop benches now
  use it, and the core-with-DC-drives include is gone. The buffer's guesses had to follow its
  redesign: with the first cut's values the leakage operating point fell back to a transient one.
- Power-up transients of amalf_ana stop with 'timestep too small' at VDD of about 0.4 to 2 V,
  whatever the ramp (0.2 to 100 us), the integration method or the tolerances; every block alone
  powers up. Smaller steps through the first microseconds pass. Fix: a pacing source (4 ns pulses
  for the first 5 us, driving only its own resistor) in the transient benches.
- B-source multiplexers in the bench with braced parameters (`{1-man}*v(x)`) gave a constant 1 V.
  Fix: parameters written plainly in the B-source expressions.
- The d_cosim model path with `$ROOT` in an included file was not substituted (signoff puts the root
  in for the deck's own text only). Fix: each deck gives the `ctrl_so` model line itself.
- `let c = (v(x)[n] > 0.6)` in an ngspice control section is an output redirection, not a
  comparison: the found codes were written to a file named `0.6)`. Fix: `gt`.
- The hold bench's trim, run at gmin = abstol = 1e-16 like its hold, had not finished 6.9 ms of
  clocked simulation after 12 minutes. Fix: the trim runs at ngspice's usual tolerances, and the
  reset before the hold brings back the deck's tight ones. With chgtol = 1e-17 (and 1e-16) the hold
  analysis then stopped at 2.5 ns of power-up ('timestep too small' at the SMP override source).
  Fix: no chgtol in the hold deck. The clocked 1.2 ms sample before the hold at the tight
  tolerances was still too slow. Fix: the 27 C code goes onto the code pins by the bench's hand
  override, with no clock in the hold analysis. Still open: that analysis ran over 10 minutes for
  0.2 s of hold at tt, so the hold bench times out (see signoff/pending). The cause is not the
  tolerances: at ngspice's usual ones 0.2 s of hold took 342 s too, because every step of the hold
  stays at 51.2 ns (65,712 points for 0.2 s), where a held node should allow milliseconds. The
  null node's ideal open switch (roff 1e30) made its node singular; roff is now 1e18, with the same
  51.2 ns steps. Without the d_cosim instance the same deck stopped at the start of the hold, so
  whether the co-simulated controller holds the step down is not settled yet. (Settled below: the
  51.2 ns steps were the code-sweep PULSE sources of the shared include, design review F1, and the
  rest of the cost the convergence of source currents to abstol.)
- The regulation bench's transient code sweep (codes stepped by PULSE sources every 100 us) stopped
  at 1.3 ms at tt ('timestep too small', cause unrecorded), at the step from code 2 to 3. Open: the
  bench is not wired into the sign-off.
- Start-up row never met the start-up circuit (design review F9): .ic on the bias core under uic is
  not kept by the kit's devices (the first point is solved with the nodes moved: PMOS gates at
  1.09 V, not 3.0 V), and without uic the whole top level's operating point does not solve. Fix:
  bench switches hold the core in its zero-current state for the first microsecond at full supply,
  then release it; without the kick device the core stays there (86 % error), with it 0 %.
- The phase-margin script's new sign check failed every loop at 1 Hz: the loop bench's 1 GH feed of
  X resonates with the 5 pF at 2.25 Hz, inside the sweep, and puts a glitch in T's phase there.
  Fix: 1e15 H (the resonance at 2 mHz).
- Operating points of the loop and leakage benches fell back to transient ones (ff_hot) once the
  bias got its loop probe, and again with the redesigned buffer; starting guesses for the bias then
  made it worse, not better (gmin stepping is sensitive to the start). Fix: smaller gmin steps
  (gminfactor 3, 500 iterations) and every poly resistor's thermal node seeded at zero; the leakage
  and loop scripts fail on a transient operating point.
- The residual bench over mismatch: 3 of 40 draws stopped with 'timestep too small' at 5.2 us, just
  after the power-up pacing source ends (node vref), in the middle of the 10 us ramp. Fix: that
  bench's ramp (not specified for it) ends at 4 us, inside the pacing; the three draws then ran.
- The residual bench over mismatch in the clean-clone run: 2 of 40 draws stopped with 'timestep
  too small' at 0.5 ms, the sample-to-hold edge (node vref). Open: the row stays pending with the
  figure of the 38 that ran.
- `make demo` stopped at once on a clean build ('cat: cells/(schematic:.spice: No such file or
  directory'): the demo deck's cells line carried a remark in parentheses, which
  `benches/blocks/run` read as cell names. Fix: the line names cells only, the runner stops with a
  clear message on a name that has no netlist, and `make check` runs `make demo` and fails unless
  its residual is within 1 mV and its drift is printed.

## Drawn core (layout/amalf_core.py)
- LVS: two PMOS more in the layout than in the schematic, gate on IREF, the rest on VDD (`signoff
  extract`). The array's dummy units had drain and source on VDD but their gates on the row's IREF
  line, and LVS drops only dummies whose every terminal is shorted. Fix: each dummy's gate is cut
  from the row's gate line, contacted outside the array and tied to the source bus (VDD).
- The corridor's spines of the lower blocks (DACs) ran into those of the upper blocks at the same x
  (found by the script's own check that no two Metal3 spines of different nets meet). Fix: each
  lower block slides right until its spine zone misses the upper blocks' zones.
- Port P1 reaches no device (the sampler's S1 and S4 are PMOS, gated by P1B), so the script found no
  block for it. Fix: P1 is drawn as a labelled stub on the corridor; the level above still drives it.
- `signoff run` on the core alone refused a configuration whose only row was the area ("no binding
  row is measured by a bench"). Fix: a DC bench on the extracted core (`layout/core_op.sp`, both EAs'
  follower error at code 16), with the area row beside it.
- With the extracted core in place of the schematic blocks, the loop bench read loop 1's gain at
  -175 deg at 1 Hz (loop 2 was right). Found by deleting the extracted netlist's coupling capacitors
  in groups: Magic's 0.16 fF between EA1's output net EO1 and the held node X (and 27 aF to Y). The
  loop is broken between EA1's output pin EO1 and the sampler's side EO1R; EO1's wiring reached X
  around the break, and with a DC loop gain near 3e5 over X's 5 pF any coupling above about 17 aF
  closes a local positive loop of gain above 1, which flips the measured sign (the closed loop, where
  that path is 3e-5 of the unity feedback, is not at risk). With the two capacitors deleted the loop
  reads 77.4 deg at tt. Fix: in layout, the EAs' output wiring kept off the held nodes (below).
- The ops of the extracted top level: the include's nodesets on nets inside the core's blocks
  (xea1.tail, xdac1.nb0 and the like) name nodes that the flat extracted core calls xea1_tail, and
  ngspice stopped at the first of them with a '.nodeset syntax error'. Fix: those nodesets are gone;
  the nodesets on the core's own nets (X, A, B, EN, W, TP, TN) stay. The loop, leakage, regulation
  and zeroing ops solve without them at tt (and the leakage at ff_hot).
- The leakage ops on the extracted core do not solve with abstol a decade lower (1e-17), in either
  mode, with gmin stepping in factors of 3 or 10, more iterations, or no direct iteration; gmin alone
  at 1e-17 solves. As in the hold bench, the kit's r3_cmc resistor carries currents as unknowns.
  Fix (bench): the leakage runs gmin a decade lower and abstol a decade higher, as the hold does;
  abstol lower stays open (signoff/pending).
- The hold and leakage decks named the hold capacitor (its 55 mOhm series resistor) and the held
  nodes' devices by their schematic paths, which the extracted core renames (X0, X1, ...; EA1's
  input device becomes eight). Fix: both run as command benches through benches/bench.py, which reads
  the configured netlist and sets the names (holdcap, terms) before the deck's own control block.
- The hold bench's second time-step limiter (design review F1), with the sweep sources gone: at
  gmin = abstol = 1e-16 Newton's test holds the current of every voltage source to abstol, and a
  source whose current is near zero but which drives a gate or a capacitor (the bench's ideal
  sources, the dac_bridge voltage outputs, the old B-source multiplexers) meets 1e-16 A only near
  machine precision. After every breakpoint (each clock edge) the steps stayed at 12.8 to 25.6 ns,
  with 17 to 25 Newton iterations a step and a quarter of the steps rejected: the hold analysis
  alone took 410 s for its first 5 ms at tt, 70 C (5,955 points, 217,472 iterations). The same deck
  at abstol = 1e-12 ran at 3.5 iterations a step; without the controller but with its clock and
  control sources it was as slow; with every source a Norton equivalent it was as fast as at
  1e-12. Fix: every source of `benches/inc/ctrl.sp` is a current source across its source
  resistance (the supplies and the electrode's DC level through 1 Ohm) and the controller's bridges
  are dac_bridge current outputs across 3 kOhm, so no branch current is an unknown. The whole hold
  analysis (power-up, 1.2 ms sample, 1.02 s of hold) now takes about 35 s and 1,700 to 1,900
  points; the zeroing bench 1 min 51 s instead of 5 min 7 s; the pacing source is gone.
- gmin and abstol both a decade lower (1e-17): the hold analysis did not pass 3 ms in 7 minutes,
  with KLU or with 40 Newton iterations a step alike. ngspice named the node: the kit's r3_cmc
  resistor model carries the current of its end resistances as unknowns (`flow(b_re1)`), and the
  nulling resistors of both EAs and of the buffer, in series with their Miller capacitors, carry none
  once settled. With those three as plain resistors (a copy of the cells) the run took 21 s; gmin
  alone at 1e-17 costs nothing. Fix (bench): the second and third hold runs move gmin a decade down
  and abstol a decade up (1e-15); abstol cannot go a decade down on this resistor model (signoff/pending,
  abstol_lower). The same unknowns slowed the clocked trim at abstol = 1e-16: at ff_hot it took 14
  Newton iterations a step and had not finished in 15 minutes (1.5 ms of it: 198 s; 42 s at
  abstol = 1e-14, 36 s at 1e-12). Fix: the trim, which yields codes and no leakage, runs at
  abstol = 1e-14 (gmin still 1e-16); the holds stay at 1e-16.
- The null node drifted 0.36 mV in the second at tt, 70 C, more than the figure (0.31 mV). The kit's
  cap_cmim is a capacitor behind 55 mOhm; on a floating node that resistor's 18 S against the
  capacitor's C/h of about 1e-9 S leaves round-off of some microvolts a step, which adds up. An
  isolated null deck drifted 0.54 mV in 1 s with cap_cmim, 0.1 nV with a plain 5 pF, 0.50 mV with a
  plain 5 pF behind 55 mOhm, 29 uV behind 1 Ohm and 67 nV behind 1 kOhm; KLU, pivrel = 1 and backward
  Euler did no better, trapezoidal 60 to 240 uV. The hold capacitor is the same model, so the figure
  carried the same error: OUT drifted 0.31 and 0.45 mV in two runs of nearly the same netlist, and
  0.59 mV with a plain C element for the hold capacitor (a copy of the cells). Fix (bench, a
  numerical aid): the hold bench and the demo set that series resistor to 10 Ohm (`alter`) on the
  hold capacitor and the null one before each transient; the isolated null then drifts 2.6 uV, the
  bench's null 0.2 to 1.6 uV against a figure of 0.59 to 0.61 mV.
- Power-up with VDDD and VDD ramping together: the REG_DIS and CAL level shifters came up high and
  flipped at VDD = 1.5 V (4.5 us), a burst of 0.2 ns steps that stopped one power-up of four in a
  hold run ('timestep too small'). Fix: VDDD ramps in 2 us, VDD in 10 us, so the shifters'
  pull-downs are on before VDD rises. With that and the Norton sources the benches that include
  `benches/inc/ctrl.sp` power up without the pacing source (entry above) at tt, ss_cold and ff_hot.
- Design review F8: `option temp=$&tbench` printed 'option: too many args' (after a tran the name is
  the node's vector), and the operating point before it fell back to a transient one. Fix: no
  operating point at all (every analysis is a transient from uic); the bench temperature is kept in
  a set variable, read from ngspice's `temp` variable (the .temp line) before the trim; each
  analysis prints the temperature it ran at from a B-source of `temper` (`hold_temp_c`); and
  benches/drift.py --log fails the run on 'too many args', 'failed', 'aborted' or 'timestep too
  small' in the log.
- Loop 1 read a loop gain of -175.5 deg at 1 Hz in the loop bench on the extracted core (a scratch
  configuration, tt); loop 2 was fine. Magic found 157 aF from EO1 to X (and EO1-Y 28 aF, EO2-Y
  118 aF): a path from EA1's output straight to its + input that bypasses the bench's break between
  EO1 and EO1R, and with a DC loop gain near 3e5 on X's 5 pF anything above 17 aF closes a local
  positive loop. Cause: EO1's spine ran down to a corridor line, parallel to X's spine and across
  X's tracks, and the second stage's OUT track lay in the channel just under the pair's gate
  tracks. Fix: the second-stage row above the pair, and EO1, EO2 labelled on their own spines
  (no corridor line): 50 aF left.
- Those 50 aF came from EA1's Cc at the block's left edge: its OUT plate (Metal5) lay 6.4 um from the
  sampler's X spine, inside Magic's 8 um side halo. Fix: Cc at the right of the EA's rows: 0 aF from
  either EA output to X or Y (`layout/coupling.py`), and loop 1 reads 78.2 deg at tt.
- With the spines in name order the CAL1, CAL1B spines, now reaching down past the pair, crossed X's
  tracks (66 to 146 aF); put in the pair's own order, TP1's spine ran beside X's down to the corridor
  (1.79 to 2.62 fF), then VDD's (2.4 to 4.6 fF). Fix: the EA's spines in a set order, X's between VSS
  and a second VSS spine (a shield) for its whole length; besides VSS (+3.4 fF, the shield) no
  coupling to X or Y grew by more than 21 aF.
- LU.b (`make layout-rules`): four violations in the mirror row, whose middle lay more than 20 um
  from a substrate tie once the tied second-stage row no longer sat beside it. Fix: a tie in the
  middle of the mirror row (ABBA kept symmetric).
- The planted fault `pair_side_by_side.patch` no longer applied (its context moved), so the faults
  check stopped with an error. Fix: the patch made again on the new script.
- The wide-metal spacings of `layout/rules.py` judged a line wide or narrow at the midpoint of the
  violating edge. A 0.2 um Metal1 line with a 0.5 um stretch over 2 um at its end passed M1.e at
  0.20 um from a neighbour, and a 0.6 um stretch in the middle of a line was flagged although its run
  was under 1 um. A cell without the layer also passed, and TM2.bR had passed on a core without
  TopMetal2. Fix: the kit deck's own measurement (spacing to the opened wide part, projected run
  above the rule's length), an error for a missing cell or layer, and test cases at the
  thresholds. The drawn core still reads 0 violations.

- The kit's antenna deck found Ant.b over its limit at 34 gates on 27 nets of the drawn core (the
  logic lines' Metal3 spines to single minimum gates). A layout with 43 of the kit's dantenna diodes
  (one on every logic line in each block it drives: on the 27 flagged nets alone, WS1B and P3 went
  over as the sampler grew) and a dummy finger at each end of the EA pair rows passed the antenna
  deck, DRC, LVS and `signoff run signoff/amalf_core.toml`, but in the clean-clone run every
  transient bench on it stopped at power-up: 'timestep too small' at 0.67 to 1.6 us, trouble with
  the internal node of a diode (d.xana.xcore.x321.d1#internal and others) in the hold, zeroing,
  supply, model and residual benches. The diodes' series resistance makes an internal node that the
  power-up from 0 V cannot step across. Not landed; open (review rows H9, H11).

## Regulation bench (benches/regulation.sp, benches/inc/ana_op.sp)
- The whole top level at DC logic levels solved in some states and not in others, changing with
  unrelated edits (a device removed from the DAC): Newton from 0 V meets the 14 level shifters'
  cross-coupled latches, and PSP (through OSDI) has no junction or step limiting. Fix: nodesets on
  every level shifter's OUT, OUTB and INB and on the phase block's nodes, written as expressions of
  the state parameters; the state is changed with alterparam and reset (which keeps the mismatch
  draw), since alter leaves parse-time nodesets that contradict the new state.
- Nodesets on the nodes between two rhigh segments of the bias's R_D string aborted every op with
  'out of memory': under KLU those nodes have no diagonal element. Fix: no nodesets there.
- The direct Newton iteration swung the trim DACs' reference and unit nodes and the bias
  converter's nodes (nA currents) by kilovolts in its first steps. Fix: nodesets on them, and
  `.option nodedamping`.
- An EA under CAL is a comparator at a rail, and its state solved only from a start at that rail
  (output and first-stage node); from 1.5 V or the other rail it failed. Fix: the bench predicts the
  rail from the follower errors at codes 15 and 16 (and, within half a step of the trip point, from a
  follower op at the trial code) and passes it as the nodeset parameter hik. The log records the
  start of each trim op beside its result.
- EA1's trim states with EO1 high did not solve while W2 followed EO2 (EA2 a follower); EA2's trim,
  run with REG_DIS high, always did. Fix: REG_DIS high through EA1's trim as well (W2 is on the Y
  side; EA1 senses only X).
- A branch element on X (the loop bench's 1 GH inductor, which an op treats as a 0 V source, or a
  0 V source itself) stopped the trim states' op at reltol 1e-4, even with a 1e15 Ohm in series.
  Fix: X is fed by a resistor, 1e15 Ohm in the sample-phase states and 1 Ohm in hold (R8).
- The nearest-code walk measured only the neighbour towards zero error, and the script, which asks
  for both neighbours of the found code, rejected the log. Fix: the deck measures both.
- About one op in 20 failed at ss_cold 27 C (3.0 V), fewer at ff_hot, in trim and follower states
  alike; the gmin-stepping factor decided which states failed (3, 5 and 10 each failed other states
  of the same draws), and the script rejected every such run. With the extracted core, the first 8
  draws at ss_cold (gmin factor 5) lost 8 of 8: 15 ops logged 'Dynamic gmin stepping failed', and
  13 of them went on to 'True gmin stepping completed'. Cause, part one: the script rejected any
  'failed' line, though true gmin stepping ends with Newton's iteration converged at the full gmin
  (ngspice's CKTop), a solved op; only 2 ops had truly failed (gmin and source stepping and then the
  transient op, both in EA1's SAR comparator states, draws 2 and 4). Fix: the script judges each op
  by its own text and pardons a stepping method's 'failed' only when a later method of the same op
  'completed'; a transient op, an error or an abort is never pardoned.
- Cause, part two: a truly failed op left the deck with no result (and fell back to a transient op,
  which the script rejects). Fix: each state is solved by attempts (reset, then op), one aid an
  attempt: the gmin-stepping factor 5, 3, 10, 2, then source stepping alone; a comparator state
  tries 5, 3, 10 and source stepping from the predicted rail, then 5, 3, 10 from the other rail.
  The transient op is off (`optran` with a zero step), so a failed attempt leaves an empty plot;
  the deck sees that (`length(v(xana.eo1))`), prints 'unsolved AID' and tries the next aid, and
  prints 'gave up' and quits when none solves. The script counts the attempts marked unsolved as
  retries and judges each state by its last attempt. A comparator state still reads CMP, and its
  log line names the rail that the solving attempt started from. Result (40 draws at ss_cold and
  at ff_hot): every state of every draw solved, by the script's reading; 10 states in 9 draws at
  ss_cold and 16 in 13 draws at ff_hot needed one or two retries, each solved by gmin factor 3 (20)
  or 10 (6), none from the other rail; 61 and 57 ops solved by true gmin stepping.
- Still open: signoff reads the run log itself and counts a run with an ngspice error line as a
  run that gave no value, before the script's verdict. A failed attempt prints 'Error: The
  operating point could not be simulated successfully.' and 'op simulation(s) aborted', so the 9
  (ss_cold) and 13 (ff_hot) draws that needed a retry count as misses, and both locked rows stay
  'not measured' (58 of 80 runs gave a value). Retrying inside one ngspice run cannot serve
  signoff's check, and hiding the lines would defeat it. What is left: an op that solves at its
  first attempt more often (for instance gmin factor 3 first in the comparator states: it solved 17
  of the 22 retried comparator states; not run), or a decision on the rows.
- Attempts at an op that solves at its first attempt (branch i7-reg; 12 draws at ss_cold unless
  said; the old deck lost draws 9 and 10 and the nominal run, 3 states, all EA1 comparator states).
  1. Newton's iteration from the nodesets stopped at ngspice's default 100 iterations in every op,
     so every op went through gmin stepping. Follower, hold and most comparator states solve in 90
     to 320 iterations. Fix: itl1 = 500. Ops a draw by Newton alone: 739 of 765 (ss_cold), 708 of
     761 (ff_hot); a draw costs about 40 to 65 s of CPU instead of 2.5 min.
  2. Gmin factor 3 first (then 10, 5, 2, source stepping), with itl1 = 500: 11 of 12 draws clean
     (draw 3 lost EA1's code 8 at factors 3 and 10, and code 15 at 3). The states left to gmin
     stepping were all comparator states that started at the low rail (hik = 0), most often code 8
     and codes next to the trip point. On the 31 such states of those draws (first 23 of them at
     each factor): factor 2 failed 3, factor 3 failed 2, factor 5 failed 1, factor 10 failed 1. No
     factor solves them all; itl2 = 100 or 200 only changed which states failed.
  3. Newton alone with itl1 = 5000 on those states: the iterate turns into NaN and never
     converges. Nodesets on the trim DACs' steering nodes (off bits near TRN, on bits one VSG above
     ground) let 20 of the 31 solve by Newton alone and 30 of 31 at factor 3; but a nodeset moved by
     10 mV (1.24 to 1.25 V) turned one such state from solved in 126 iterations into failed at every
     step: the outcome of these ops is chaotic, not a wrong guess put right.
  4. The deck of 1 to 3 (itl1 = 500, factor 3 first, DAC nodesets), 40 draws each: ss_cold 37 of
     40 draws with no failed attempt (4 failed attempts in 3 states), ff_hot 30 of 40 (13 in 11
     states), all comparator states started at the low rail: at ss_cold EA1's code 8 each time, at
     ff_hot most next to the trip point. At ff_hot factor 3 does
     worse: one such state failed at 3 with and without the DAC nodesets and solved at 5. Still
     open: both rows stay 'tool:' pending; next, the first attempt's factor by corner, or the hard
     states found before they are solved.
- Shared control code for the seven attempt loops: ngspice's `source` (and a script called by its
  name) reads the file as a new circuit and makes it the current one, so the loops stay written out.

- signoff voided a regulation run whose log held a failed attempt ('The operating point could not
  be simulated successfully'), although the state solved at its next attempt, so the yield rows
  stood on fewer draws than the 38 that they need (37 of 40 at ss_cold, 30 of 40 at ff_hot). Fix:
  the deck runs as a command bench through `benches/bench.py --retries`, whose log is judged by
  `benches/regulation.py` state by state (its last attempt), not line by line.
- The seven copies of the attempt loop became one control script (`benches/inc/solve_state.sp`) run
  with `source` inside the deck's loops. In ngspice 45, `option temp = $var` inside a sourced script
  called from a control loop failed with 'bad type given for option temp' (the value arrives as a
  string), and a `foreach` with `reset` in that script ended the outer loop early. Fix:
  `benches/bench.py` writes the script's lines into the run copy in place of the `source` line.
- One draw at ss_cold was rejected for an echo line split in two: ngspice's stdout (block-buffered
  into the log) and its notes on stderr interleaved mid-line. Fix: ngspice runs under `stdbuf -oL`,
  so each line reaches the log whole and in order.
- The comparator check of `benches/regulation.py` took the trim shift as half the step from code 15
  to 16. On a draw with the MSB's mismatch (ff_hot, seed 38 of a clean-clone run: EA2's step from 15
  to 16 was 0.33 mV, its mean over codes 14 to 17 0.46 mV), keeping code 16 at E(16) = +0.25 mV read
  as a contradiction (+0.089 mV against a quarter step of 0.082 mV), and the run gave no value. The
  shift under CAL is one DAC unit, half a mean step, whatever the MSB's mismatch. Fix: the check takes
  the mean step over the measured codes (+0.024 mV there); that run's log is a test case.
- The follower state at codes (16, 16) was solved up to four times in one run (the pre-trim errors,
  each SAR's first trial, the nearest-code check). Fix: `benches/inc/follow_state.sp` keeps the
  solved follower states, and each is solved once: about 6 follower ops a draw instead of 7.

## Benches without the controller, and the tolerances of the hold benches
- startup, supply and residual_mc drove the logic pins from ideal PWL sources and carried a pacing
  source: about 23,000 points a transient (residual_mc 115 CPU-minutes over 40 draws). Fix: the
  scheme of `benches/inc/ctrl.sp` (Norton sources, 3 kOhm drives, VDDD before VDD), no pacing
  source: 800 to 1,400 points a run at the same figures.
- With VDD stepped to 3.0 V at t = 0 from its Norton source, the zero-current start-up's first time
  point did not solve ('trouble with node vddd'). Fix: the normal 10 us ramp, with the clamps
  holding the bias core until 12 us.
- With the logic inputs ramped with VDDD, the zero-current run on the kick-removed copy stopped at
  1.79 us at ss_cold. Fix: the inputs sit at their levels from t = 0, as the controller's outputs do.
- With the stacked bias, the zero-current run at ss_cold stopped as the start-up circuit released
  the core ('timestep too small' at 18.3 us, node vddd); a 100 pF decoupling capacitor on VDDD did
  not help. Fix: steps of at most 0.2 us in that deck.
- The start-up measure passed a core that never started: with the kick removed, both runs at
  ss_cold carried 68 fA at 100 us and at 1 ms, an error of 1.7 %. Fix: a run whose current at 1 ms
  is below 100 nA counts 100 %; the fault now reads 100 % at every corner.
- The hold and leakage reruns with gmin a decade lower could not move their figures: PSP103 fixes
  its own GMIN (1e-15 S, drain to source) and only the kit's r3_cmc reads the simulator's gmin.
  A hold rerun a decade tighter does not get through power-up: reltol 1e-5 (also with itl4 = 100
  or vntol 1e-6) and trtol 0.1 or 0.3 stop at the controller's first clock edge at 15.26 us. Fix
  taken: trtol 0.7 for the hold (open, signoff/pending), reltol 1e-7 for the leakage.
- ngspice holds trtol at 1 whenever XSPICE devices are present, an explicit trtol = 7 included, so
  0.7 is 1.4 times tighter than the base. The abstol rerun sets trtol = 1 itself.
- Options changed at a `stop` are ignored on `resume` (reltol 1e-2 and trtol 50 gave the same 35
  points), so a tighter rerun of the hold needs its own transient.
- The zeroing bench at gmin = abstol = 1e-16 in one transient stopped ('timestep too small') at
  3.3 ms (the buffer's test probe) and at 7.69 ms (the sample-to-hold edge). Fix: it trims in its
  own transient at abstol 1e-14, as the hold bench does, then loads the found codes and runs the
  sample and the hold at 1e-16; the residual moved by at most 3 uV, all of it from the split.

- On the W1-slip copy (the planted fault against the drift row) the hold bench's trtol 0.7 rerun
  stopped at the code-load clock edge at ss_cold ('timestep too small' at 137.335 us, node VDDD);
  the base run and the abstol rerun get through, and the slip fails the row at tt and ff_hot.
  Attempts on that copy at ss_cold, each stopped at the same instant: trtol 0.6 and 0.8; first
  steps of 0.5 and 2 us; maximum steps of 200 and 500 us (ngspice's smallest step and breakpoint
  spacing scale with it); 10 ns controller output edges; 100 pF on VDDD (then node CAL1). CLK edges
  of 20 ns let it through but stopped the product's hold at tt and ff_hot (run time, attempt 3).
  Options changed at a `stop` take no effect on `resume` (above), so the rerun cannot start tighter
  after the code load. Open: the fault stands in signoff/pending at ss_cold.

## Tolerance a decade lower (the open item abstol_lower)
R5 of the design review asks for each leakage-set figure at a second, tighter tolerance. gmin a
decade lower (1e-17) runs in the hold and the leakage benches alike and moves nothing; abstol a
decade lower does not run. Attempts, each recorded above:
1. Hold at gmin = abstol = 1e-17 with KLU: did not pass 3 ms in 7 minutes.
2. Hold with 40 Newton iterations a step: the same. Cause named by ngspice: the kit's r3_cmc
   resistor carries its end-resistance currents as unknowns, and the nulling resistors in series
   with the Miller capacitors carry none once settled (as plain resistors, in a copy, the run took
   21 s).
3. Leakage operating points on the extracted core at abstol 1e-17, with gmin stepping in factors of
   3 and 10, 2,000 iterations, or no direct iteration: none solved, in either mode.
Both benches show their figure with abstol a decade higher instead (it moves 0.04 % in the hold, 0 in
the leakage). The item stays open in signoff/pending with that figure.

## Residual bench (benches/residual.sp)
- On the extracted core one draw of 40 stopped with 'timestep too small' at the sample-to-hold edge
  (0.5 ms, node vref): draw 1 in the clean-clone run, though it had run in an earlier run of the
  same deck (draws 2 and 14 stopped on the schematic core). Attempts on draw 1's run deck:
  the maximum step 1 us instead of 5 us: runs, 0.112 mV; reltol 1e-5: runs, 0.113 mV. Fix: the
  bench's maximum step is 1 us; all 40 draws run (mean plus 3 sigma 0.94 mV, largest 0.98 mV), at
  about the same time a draw (3 to 3.5 min, 8 at once).
- With the Norton sources of the benches without the controller (the step of at most 1 us kept),
  one draw of 40 stopped at 1.2 to 1.3 us of the power-up with 'timestep too small' on VDDD (VDDD
  near 0.75 V, VDD near 0.4 V): draw 37 in a clean-clone run. Attempts, each on the 40 draws at tt:
  a step of at most 5 us (draw 28 stopped), a first step of 10 ns as well (draw 7), the transient
  from its operating point at t = 0 instead of uic (draw 39). On single draws, 100 pF of decoupling
  on VDDD let draw 37 run and moved draw 28's stop to the sample-to-hold edge (with 1 nF). No node
  moves fast there in a run that gets through (at most 1.5 V/us, the phase block's REG_DIS
  inverter at VDD = 0.43 V). Kept: the operating point at t = 0 and 5 us steps (22 CPU-minutes for
  the 40 draws, from 33); the stretch row reads 'not measured' while a draw stops (signoff/pending,
  residual_mc_powerup).

## Controller flow and gate-level tests (logic/flow/, logic/ctrl_sim)
- The first flow run stopped at its own constraint gate: cmp1 and cmp2, asynchronous, carried only a
  set_max_delay, and check_setup still listed them as inputs with no input delay and their
  synchronisers' D pins as unconstrained endpoints. Fix: an input delay of 0 on both, under the 2 ns
  wire bound and a hold false path; check_setup is empty.
- The routed block's first DRC run gave 9 markers, all density rules (M1.j to M5.j, TM1.c, TM2.c,
  AFil.g, GFil.g): the bare 154 um block has no fill, and the kit's filler fills only inside a seal
  ring, a chip step. Not a fix in the block: the bench leaves density out as the drawn core's DRC
  does, and runs every other rule (0 violations); the chip's DRC must check density.
- The reset X-test's watcher, cancelled while it waited in cocotb's First(), failed the test with
  'Task was cancelled, but continued running' (cocotb 2.1.0). Fix: the watcher runs until the test
  ends, as the phase monitor does.

## Datasheet runs (make datasheet)
- The leakage bench swept over temperature (`--at temp=0,27,50,70`) did not solve its operating
  point at ff_hot and 27 C: dynamic and true gmin stepping, source stepping and the transient
  operating point all failed, and the bench stopped with no value. The other seven points solved.
  Not fixed: the row is judged at ff_hot and 70 C, where it solves; the datasheet's curve leaves the
  point out and names it.
- The datasheet's leakage sweep ran behind a '-' in the Makefile, so a point that did not solve was
  dropped from the curve without a word (ff, 3.6 V, 27 C in an earlier run). Fix: the '-' is gone and
  a failed run stops `make datasheet`. On the present netlist the sweep solves at ff, 27 C and at
  every tt point, but its operating point at ff, 3.6 V, 50 C does not (dynamic and true gmin
  stepping and source stepping fail, then the transient operating point): open.

## Model bench (model/bench.py, benches/model/)
- Single-device sweeps with every terminal on a voltage source, gmin = abstol = 1e-18: the DC sweep
  stopped ('trouble with node vsn#branch'): a source's branch current is an unknown that Newton's
  test holds to abstol, which the PSP internal nodes cannot meet. Fix: abstol 1e-15 in that deck,
  and the currents read from the model's own terminal currents (`@n...[ibe]`, `[ise]`), which it
  computes at the forced voltages; the sources' readings carry a 1e-15 A floor.
- First junction law, the ideal diode (1 - exp(-V/V_T)) times a field factor: the fit's rms error
  was 16 % (NMOS) to 11 % (PMOS), and near zero bias it put out twice the kit's current. Cause: the
  kit's junction current at low bias is generation in the depletion region, which rises as V/(2 V_T).
  Fix: the generation law of mid-gap traps, (1 - exp(-V/V_T)) / (1 + exp(-V/(2 V_T))); rms error
  14 to 18 % (NMOS, all four geometries, 0 to 3.6 V) and 4 % (PMOS), and within 1.2 % at the held
  node's own geometry and bias at 70 C, a temperature the fit did not see.
- The hold operating point with a 1 GOhm DC path from X to VREF did not solve (transient op
  failed, timestep too small). Fix: 1 MOhm, noiseless (`noisy=0`), which moves X by nanovolts.
- `.noise` after other analyses in one run: `setplot noise1` named no plot (the plots are numbered
  through the run), and VREF's source had no AC value. Fix: the AC test source as the noise input,
  and `setplot previous` from the totals plot to the spectrum.
- The EAs' open-loop gain, for the comparator-to-follower shift, from the followers' closed-loop
  gain in the sample phase: it read above 1 (1.00016), with VREF's source driven and with X driven
  alike. Cause: in the sample phase X reaches VREF through S1 and S2, and VREF sets the DAC's
  reference current (VREF over R_D), so the trim moves with the test signal. Fixed later: the
  shift is measured in hold, each loop broken at its probe vloop k by a DC source that moves the
  output from the held level through the read-back threshold (benches/model/op.sp, 4), with the
  threshold from amalf_lsdn alone (benches/model/lsdn.sp).
- That sweep, first cut: the read-back threshold swept inside op.sp (1 mV steps over the whole top
  level) ran over 8 minutes and was stopped; the output sweeps at ngspice's default 50 iterations a
  point fell to gmin stepping and stopped with the output near 0.7 V ('Timestep too small', a DAC
  steering node singular), short of the threshold (0.625 V at tt). Second cut, 500 iterations a point (itl2)
  and 20 mV steps: EA1's sweep ran, EA2's fell to gmin stepping and stopped with vloop2 at 0.62 V. Third cut,
  10 mV steps (EA2's sweep alone ran in 56 s with no gmin stepping): in the bench, after EA1's
  sweep and a reset, EA2's stopped with vloop2 at 0.59 V; with EA2's first, EA1's stopped with vloop1 at 0.12 V; at tt,
  ss_cold and ff_hot alike the bench printed no figure. The sweep's convergence depends on what ran
  before it in the same run. Fix: no DC sweep; A0 is the gain at 1 mHz of each regulation loop in
  hold at 27 C (Tian's double injection at vloop k, 100.7 dB at tt), an AC analysis at the operating
  point that the bench solves anyway; the threshold from its own small deck (0.625 V at tt). That
  deck's first run printed no figure at any corner: it named its nodes in and out where the bench
  read lt_in and lt_out; the deck's nodes now carry the bench's names. The
  gain at the held level is above the gain over the span down to the threshold: on the one tt sweep
  that reached the threshold, the shift was 9.3 uV against 8.1 uV from the held-level gain.
- signoff runs the command with the machine's python3, which has no scipy. Fix: the bench runs
  with `build/venv/bin/python` (made by `make venv`, which `make check` does first).
- On the patched copy with W1's well select inverted (tests/faults/w1_well_inverted.patch), the hold
  operating points of benches/inc/ana_op.sp did not solve: its starting levels for the wells and
  well selects follow the design's intent (W1 on EO1 in hold), which the slip contradicts. Fix: the
  hold with regulation disabled is a short transient (benches/model/hold_dis.sp, no starting
  guesses), and the hold operating point starts its wells and well selects from the levels of the
  hold bench's own transient (nodesets from a transient of the same netlist); it then solves, with W1 at 3.30 V.
- Still open on that copy: the slip also moves EA1's trim to code 5, and amalf_ana's sample-phase
  operating point at 27 C and code 5 does not solve (singular matrix at an EA device, then 'timestep
  too small' at VREF in the transient op), with ana_op.sp's starting levels or the transient's alike;
  at 70 C it solves. The bench stops with no figure there. The model, evaluated by hand on that run's
  files, predicts +10.32 mV against the transistors' +10.50 mV (doc/model.md). Not tried: the 27 C
  follower errors from the trim transient's last sample-phase levels instead of operating points.
- The same operating point again (the W1 slip in amalf_phase, EA1 at code 5, sample phase, 27 C,
  tt, the extracted core), with 5000 Newton iterations, a gmin factor of 1.5, 200 source steps, and
  all three at once: none solved (gmin and source stepping failed, then the transient operating
  point stopped, 'trouble with node vref'); at 70 C it solves. The item stays in signoff/pending
  (model_on_w1_fault).
- The model had no GIDL: its junction sweeps tie drain, source and gate, but the kit's hv PMOS has
  gate-induced drain leakage (`swgidl = 1`), and in the REG_DIS hold each off switch on X or Y has
  its gate and well at VDD. Its REG_DIS leakage was 100 fA against the transistors' 224 fA at
  ff_hot. Fix: a GIDL sweep (gate and well together at V above drain and source, 27, 50 and 85 C)
  and the term I = A W V_db V_gd^2 exp(-B(T)/V_gd) with B linear in T, 0.13 % rms over 1.2 to
  3.6 V. The first fit used the drawn device (`pre_layout=1`) and put 2.2 times the transistors'
  REG_DIS leakage out at ff_hot: the extracted devices carry `pre_layout=0`, a shorter overlap,
  with half the GIDL at 2 V. Fix: the sweep holds both kinds and the bench fits the kind that the
  netlist's held PMOS are.
- The transistors' REG_DIS leakage for the comparison, first taken from an operating point with
  regulation disabled (as the leakage bench does): on the W1-slip copy that operating point did not
  solve, with the wells started from the REG_DIS transient's levels or continued from the hold's
  solution by `alter`. Fix: the terminal currents are saved in the REG_DIS transient that the bench
  already runs and summed at 10 ms of hold, where the model takes its voltages.
- On the W1-slip copy the sample-phase operating point at 27 C, code 6 (one above EA1's code 5),
  did not solve either, with the wells started from the trim transient's last levels or continued
  from the 70 C solution. Fix: no sample-phase operating point at 27 C. The follower errors at the
  found codes come from the trim transient's last point, and one trim step (from the two codes at
  the hold temperature) serves the trim and the hold; it moves by under 1 % from 27 C to 70 C.
- In the first clean-clone run with the planted W1 slip against the model's row, the model bench
  gave no figure at two corners: at ss_cold the sample-phase operating point at 70 C and code 6 did
  not solve from ana_op.sp's starting levels (W1 at 1.5 V, where the slip holds it at VDD), and at
  ff_hot the run was stopped at its 12 minutes. Fix: the sample-phase operating points start from the
  trim transient's last levels of the wells and their selects, as the hold's start from the hold
  transient's. On the slipped copy the bench then runs at all three corners (model drift 6.63, 4.91,
  16.68 mV against the transistors' 6.70, 5.01, 16.47 mV at tt, ss_cold, ff_hot; 265 to 325 s a
  corner).

## Run time of the sign-off (the specification's aim of 30 minutes)
- A clean-clone run of `.ci/run` took 44 minutes on 8 cores: 4 before the AMALF sign-off, 33 in
  its rows (257 CPU-minutes: regulation 129, zeroing 47, residual_mc 33, hold 20, model 16,
  startup 5, the rest 7) and 9.6 in its faults (the W1 slip's hold and model benches, 5 to 7
  minutes a corner). Every bench with the controller runs a trim transient of about 12,500 points,
  40 a clock cycle, most of them at CLK's two 5 ns edges: 15 such transients a run, about 60 % of
  those benches' time.
- Attempt 1: CLK from a digital source (d_source) gated by an enable, no analog edge. The trim
  transient fell to about 900 points before it stopped: the d_cosim controller ran ahead of XSPICE
  ('XSPICE time is behind vtime') when a step was rejected, and the first trim-start edge stopped
  ('timestep too small' at 137.33 us, on VDDD and, with 100 pF on VDDD, on the REG_DIS pin). Not
  kept.
- Attempt 2: CLK's edges 1 us long. The trim transient fell from 12,490 to 9,030 points at the same
  residual (zeroing, tt: 0.102 and 0.106 mV, as before), but on the W1-slip copy the hold bench
  stopped at the first clock edge (ff_hot, 16 us, REG_DIS pin) and at the code-load edge (tt,
  138 us, CAL1 pin), where the controller's outputs switch in a step of 0.1 us. Not kept.
- Attempt 3: CLK's edges 20 ns long (the W1-slip copy's hold at ss_cold then ran, 11,670 trim
  points): the product's hold stopped at tt (137.35 us) and ff_hot (15.27 us). Not kept.
- Kept: each follower state of the regulation bench solved once (about 6 % fewer ops), and the
  residual bench with 5 us steps from its operating point (about a third less time). The run time
  stays above the aim (signoff/pending, ci_minutes).
