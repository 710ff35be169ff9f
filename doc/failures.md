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
  whether the co-simulated controller holds the step down is not settled yet.
- The regulation bench's transient code sweep (codes stepped by PULSE sources every 100 us) stopped
  at 1.3 ms at tt ('timestep too small', cause unrecorded), at the step from code 2 to 3. Open: the
  bench is not wired into the sign-off.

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
- Still open: about one op in 20 still fails at ss_cold 27 C (3.0 V), fewer at ff_hot, in trim and
  follower states alike; the gmin-stepping factor decides which states fail (3, 5 and 10 each fail
  other states of the same draws). The script rejects such a run, so those samples give no figure.
