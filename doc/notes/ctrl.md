# Trim controller (logic/amalf_ctrl.sv): notes and report

## What it does

`amalf_ctrl #(CYCLES_PER_BIT = 16, SETTLE_CYCLES = 40)`, synthesisable SystemVerilog for
sg13g2_stdcell at 1.2 V. It runs the SAR offset trim of EA1 then EA2, loads a stored trim code,
and gates the sample phase. clk is 32.768 kHz and the system stops it in hold; nothing that must
hold or follow a phase needs it: `smp = az | trim_busy` (an OR of the input and a register); every
other output is a flop output, so no decoded state glitches a switch.

Ports: `clk, rst_n (async, active low), az, reg_dis, trim_start, code_load, code_in[9:0], cmp1, cmp2`
in; `smp, reg_dis_q, cal1, cal2, d1[4:0], d2[4:0], trim_done, code_out[9:0] (= {d2, d1})` out.

Trim, in clock edges (trim_start's rising edge as sampled on clk, while no trim runs):

| edge | event |
|---|---|
| S | trim_busy rises (smp high whatever az does), trim_done falls, a pending load is dropped |
| S+1 | cal1 rises, d1 = 10000 (MSB trial) |
| each bit | trial bit set at T; cmp sampled into a synchroniser flop at T+CYCLES_PER_BIT (16 cycles of EA settling, 488 us); at T+CYCLES_PER_BIT+1 the bit is kept (cmp = 0) or cleared (cmp = 1, code too high) and the next trial bit set. A bit is 17 cycles, 0.52 ms |
| S+1+85 | EA1's LSB decided, cal1 falls and reg_dis_q is forced high from this edge (wells at VDD while EA1 leaves its rail; a change the lead made after this report); one cycle with neither cal high |
| S+2+85 | cal2 rises, d2 = 10000; same SAR on cmp2 |
| S+2+170 | EA2's LSB decided; reg_dis_q still forced high (wells at VDD before cal2 lets W2 go) |
| S+3+170 | cal2 falls; trim_busy stays high SETTLE_CYCLES = 40 more cycles (1.22 ms), reg_dis_q forced high for the first 20 of them, then back to reg_dis |
| S+213 | trim_busy falls, trim_done rises and stays until the next trim_start |

A trim takes 213 cycles, 6.50 ms. trim_start is edge-detected: held high it trims once; a
trim_start during a trim is ignored (neither restarts nor queues one). If clk stops during a trim,
trim_busy (and so smp) stays high: no hold can start on a half-trimmed EA.

code_load (rising edge as sampled) takes code_in with the request and loads d1 = code_in[4:0],
d2 = code_in[9:5] at the first edge where smp is high and no trim runs: at once in a sample phase,
in hold it waits for the next sample phase (also across a stopped clock), during a trim it waits for
the trim's end and a sample phase. A trim_start cancels a load still pending. reg_dis_q takes
reg_dis only at edges where smp is high. Reset: d1 = d2 = 16, cal1 = cal2 = 0, trim_busy = 0,
trim_done = 0, reg_dis_q = 0.

Assumptions: az, reg_dis, trim_start, code_load and code_in are synchronous to clk (the SoC's
register bank; benches change them at falling clock edges). cmp1 and cmp2 are asynchronous and pass
one synchroniser flop (a full 30 us period to resolve) before the SAR uses them. cmp = 1 must mean
"EA output high" (amalf_lsdn is non-inverting) and a higher code must drive the EA output up.

Generic Yosys synthesis mapped to the sg13g2_stdcell typical 1.2 V library (a check, not the flow):
48 flops, 220 cells, about 4020 um2.

## Files and commands (from the project root)

| file / command | what |
|---|---|
| `logic/amalf_ctrl.sv` | the controller |
| `logic/tests/test_amalf_ctrl.py`, `logic/tests/Makefile` | cocotb tests on Icarus (21 tests) |
| `logic/ctrl_sim` | runs them; prints one line `failures = N` |
| `logic/amalf_ctrl_cosim.v` | d_cosim wrapper: one input vector, one output vector |
| `make -C logic cosim` | build/logic/amalf_ctrl_cosim.vvp (Icarus, for `simulation="ivlng"`) |
| `make -C logic cosim_so` | build/logic/amalf_ctrl_cosim.so (Verilator through ngspice's vlnggen; see open point 3) |
| `make -C logic cosim_demo [CORNER=tt\|ss_cold\|ff_hot]` | logic/cosim_demo.sp in build/logic/cosim_demo.CORNER/ |
| `make -C logic lint` | Verilator -Wall lint of both files, Yosys synth + check |

`logic/ctrl_sim` needs only `make venv`, iverilog and vvp; it works with an empty HOME and from any
checkout. It writes everything to build/logic/ctrl_sim/ (log: run.log). It exits 0 once the whole
suite has run, whatever N is. It prints no figure and exits 2 when the run is not valid: a missing
tool or venv, a failed compile, a simulator crash, no result file, no test in it, fewer results
than the regression announced, or the simulator stopping during the tests.

The tests model each EA under trim as a comparator `cmp_k = vos_k + (code_k - 15.5)*0.5 mV > 0`,
seen `delay` cycles after its code (or cal_k) last changed (CYCLES_PER_BIT - 4 by default), before
that a random bit ("transport") or the wrong answer ("far_rail"); with cal_k low a random bit, which
the controller must ignore. A monitor in every test checks at every change: cal1 and cal2 never
together, no cal with smp low, smp = az | trim_busy, reg_dis_q changes only with smp high.

| test | checks |
|---|---|
| test_reset_state | reset values without a clock; async reset in the middle of a trim |
| test_trim_offsets (10) | (0, 0), (0.3, -0.3), (2.2, -3.3), (-1.1, 4.9), (5.6, -6.9), (+-7.6), (-+7.6), (+-7.9), (+-9), (-12, 20) mV: within one code of the ideal code, 0 or 31 beyond +-7.75 mV, and equal to a perfect SAR |
| test_trim_random_offsets | 12 seeded pairs in +-10 mV, back to back |
| test_wait_count_slow_ea | EA that turns only CYCLES_PER_BIT-1 cycles after a change, on the wrong rail until then: right codes |
| test_wait_count_control | the same EA one cycle slower: codes must be wrong (the test above would catch a one-cycle-early sample) |
| test_trim_timeline | busy, cal1 one cycle later, 17-cycle bits, one-cycle gap, cal2 length, 40 cycles of busy after cal2 falls, >= 1 ms |
| test_smp_gating | smp follows az with the clock stopped; with az low (and with az toggling every cycle) smp high through the trim; smp falls >= 1 ms after cal2 |
| test_code_load_in_sample | load at the next edge with az high; a held code_load loads once |
| test_code_load_deferred_in_hold | load in hold kept across 20 cycles and a 2 ms stopped clock, lands at the first sample edge |
| test_code_load_and_trim | a pending load is cancelled by trim_start; a load during a trim waits for its end and az |
| test_reg_dis | reg_dis_q frozen in hold; follows in sample; forced high from the edge at which cal1 falls through EA2's trim and the first half of the tail, back to reg_dis in the second half, not forced during EA1's SAR (updated by the lead with the RTL) |
| test_trim_done_and_start | 213-cycle trim; held trim_start trims once; a trim_start during a trim is ignored; done/busy handshake |

## d_cosim instance lines for the benches

ivlng maps the instance's nodes onto the top module's ports in declaration order, and within a
vector MSB first (so the wrapper has one input and one output vector; the first node listed is the
MSB). `sim_args` is relative to ngspice's working folder: copy build/logic/amalf_ctrl_cosim.vvp into
the run folder or give the path from it. The adc_bridge has one threshold (in_low = in_high): a
band between them would give x, and an x on clk makes two rising edges of one. Bridge delays stay
at their 1 ns defaults; clk and every input pass the same bridge delay. `{vddd}` in the .model
lines works (checked at 1.08, 1.2 and 1.32 V).

```
* ---- AMALF trim controller: d_cosim on Icarus (make -C logic cosim) ----------------------
* Inputs, VDDD logic from sources: clk rst_n az reg_dis_req trim_start code_load ci9..ci0;
* cmp1 cmp2 from amalf_ana (amalf_lsdn outputs). Outputs, 0..VDDD: smp regd cal1 cal2
* d1_4..d1_0 d2_4..d2_0 trim_done (regd is the controller's reg_dis_q, amalf_ana's REG_DIS).
* sim_args is relative to ngspice's working folder: copy build/logic/amalf_ctrl_cosim.vvp
* there, or give the path from it.
.model ctrl_a2d adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model ctrl_d2a dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2})
.model ctrl_vvp d_cosim simulation="ivlng" sim_args=["amalf_ctrl_cosim.vvp"]
actrl_in [clk rst_n az reg_dis_req trim_start code_load ci9 ci8 ci7 ci6 ci5 ci4 ci3 ci2 ci1 ci0 cmp1 cmp2]
+  [clk_q rst_n_q az_q reg_dis_req_q trim_start_q code_load_q ci9_q ci8_q ci7_q ci6_q ci5_q
+   ci4_q ci3_q ci2_q ci1_q ci0_q cmp1_q cmp2_q] ctrl_a2d
actrl [clk_q rst_n_q az_q reg_dis_req_q trim_start_q code_load_q ci9_q ci8_q ci7_q ci6_q ci5_q
+   ci4_q ci3_q ci2_q ci1_q ci0_q cmp1_q cmp2_q]
+  [smp_q regd_q cal1_q cal2_q d1_4_q d1_3_q d1_2_q d1_1_q d1_0_q d2_4_q d2_3_q d2_2_q d2_1_q d2_0_q
+   trim_done_q co9_q co8_q co7_q co6_q co5_q co4_q co3_q co2_q co1_q co0_q] ctrl_vvp
actrl_out [smp_q regd_q cal1_q cal2_q d1_4_q d1_3_q d1_2_q d1_1_q d1_0_q d2_4_q d2_3_q d2_2_q d2_1_q
+   d2_0_q trim_done_q]
+  [smp regd cal1 cal2 d1_4 d1_3 d1_2 d1_1 d1_0 d2_4 d2_3 d2_2 d2_1 d2_0 trim_done] ctrl_d2a
* amalf_ana takes the codes LSB first:
* xana vdd vddd 0 vin vref out smp regd cal1 cal2 d1_0 d1_1 d1_2 d1_3 d1_4
* +    d2_0 d2_1 d2_2 d2_3 d2_4 cmp1 cmp2 amalf_ana
```

These lines were run verbatim (with the demo's stimulus and stand-in comparators) and found
d1 = 11, d2 = 22 as the demo; a code_load of ci9, ci3, ci1 high gave d2 = 16, d1 = 10 (bit order
of code_in checked). Hold rst_n low for the first clock cycle or two in every analysis: ivlng starts every
input at 0, so the Icarus model sees a reset at time 0 anyway, but the Verilator model does not
(checked: with rst_n high from time 0 its registers start at 0, d1 = d2 = 0). Drive az, trim_start, code_load, reg_dis_req and ci at
falling clock edges, and change reg_dis_req at least one clock edge before az falls.
With the Verilator build the .model line is
`.model ctrl_vvp d_cosim simulation="./amalf_ctrl_cosim.so"` (path from the run folder); the
instance lines are the same.

## Figures

| what | how | tt (VDDD 1.2) | ss_cold (1.08) | ff_hot (1.32) |
|---|---|---|---|---|
| ctrl_sim | `logic/ctrl_sim` | failures = 0 (21 tests), 7 s | corner-free | corner-free |
| demo codes, vos1 = 2.1 mV, vos2 = -3.4 mV (ideal 11, 22) | `make -C logic cosim_demo CORNER=..` | d1_code = 11, d2_code = 22 | 11, 22 | 11, 22 |
| trim length (smp rise to trim_done) | same deck | 6.500 ms | 6.500 ms | 6.500 ms |
| smp after cal2 falls, AZ low | same deck | 1.221 ms | 1.221 ms | 1.221 ms |
| reg_dis_q forced after cal2 falls | same deck | 0.610 ms | 0.610 ms | 0.610 ms |
| cal1 and cal2 together / cal without smp | same deck | 0 / 0 | 0 / 0 | 0 / 0 |
| smp in hold (clock stopped, AZ low) | same deck | 0 V | 0 V | 0 V |
| demo run time | same deck | 1.1 s | 0.9 s | 1.0 s |

The demo has no kit device: the corner sets only the logic level (VDDD). The deck was also run by
hand with offsets (0.3, 7.1), (-7.9, 9), (-40, 40), (5.2, -0.6) mV: codes (14, 1), (31, 0), (31, 0),
(5, 16) against ideal (15, 1), (31, 0), (31, 0), (5, 17), every one within one code and equal to
the SAR answer; with EA1's stand-in slowed to a 1.2 ms RC (slower than a bit) d1 ended at 16, wrong,
as it should.

Mutations of the RTL, each run through the whole suite (scratch copies, not in the tree): sample one
cycle early (caught by test_wait_count_slow_ea, test_trim_timeline, test_trim_done_and_start), no
tail (17 tests fail), reg_dis_q not gated by smp (2), load applied in hold (2), comparator polarity
inverted (14), EA2 decided on cmp1 (14), no reg_dis_q force (1), smp registered instead of
combinational (20), cal1 left high with cal2 (18), level- instead of edge-started trim (1). With
CYCLES_PER_BIT = 8 and SETTLE_CYCLES = 34 (iverilog -P) all 21 tests pass, so the tests follow the
parameters.

## What failed on the way (cause, fix)

- Icarus "sorry: constant selects in always_* processes" on slices inside always_comb: moved the slices to continuous assigns.
- test_trim_timeline failed with an empty list: its watchers were cancelled in the same time step as the last edge, before recording it; wait 1 us before cancelling (a test bug, not the RTL).
- ctrl_sim printed a stale log when a tool was missing: the run folder is now cleared before the tool checks.
- The demo's printed ideal code went to -2 at +9 mV: clamped to 0..31.
- A second `tran` in one ngspice session with the Icarus d_cosim model prints "This VVP simulation has already run and can not be reused" and the instance has 0 ports: libvvp runs once a process. Fix for decks that need two analyses: the Verilator build (`make -C logic cosim_so`), which starts afresh at each analysis; checked: trim in the first tran, rst_n pulse and code_load of a code in the second.

## Open points for the lead

1. Quantisation. With the comparator threshold at zero follower error (the model the brief gives),
   a SAR ends on the highest code with err <= 0, so the follower's error is in (-0.5, 0] mV: within
   one code of the ideal, but up to a full step, one-sided, not the 0.25 mV the architecture's
   residual budget carries (0.76 mV would become 1.01 mV of 1 mV). No logic can fix it with one
   binary comparator. Either shift the comparator threshold by +LSB/2 during trim in the analog
   (e.g. a half-unit DAC current on the trim side, on only with CAL; then the SAR ends within
   +-0.25 mV), or carry 0.5 mV in the budget.
2. The architecture says "0.5 ms a bit and 10 ms for both EAs": 10 bits of 0.5 ms are 5 ms. This
   RTL's trim is 6.50 ms (17-cycle bits: 16 of settling and one synchroniser cycle, plus the 1.22 ms
   tail). A bench that waits for trim_done, or a fixed 10 ms, is fine.
3. One analysis per ngspice process with the Icarus model (above). The production flow "found at
   27 C and loaded for a hold at another temperature, in the same deck" needs either the Verilator
   build (two trans in one parse; the model starts afresh in the second with every register at 0,
   not at its reset value, and keeps nothing of the first: the bench pulses rst_n low, then
   code_load with the found code, which is the production sequence anyway), or the found code
   applied by sources in the second analysis.
4. When cal1 falls, W1 returns from VDD (CAL1) to EO1 while EA1 may still sit near a rail, for the
   microseconds EA1 needs to settle as a follower, inside the sample phase (EA2's trim). No held
   charge is exposed, but p+ junctions on X see the forward bias of design-review R2 briefly. The
   brief forces reg_dis_q only in EA2's tail; if the phase logic wants it, forcing reg_dis_q from
   cal1's fall too would cover EA1 (W2 is at VDD through CAL2 during that time anyway). Not done:
   the brief and the phase table say the other EA's well follows its output during a trim.
5. SETTLE_CYCLES >= 33 (1 ms) holds only at 32.768 kHz; the parameter is not checked in the RTL.

## What was run, and what was not

Run: logic/ctrl_sim (21 of 21 pass), also with an empty HOME, a minimal PATH, and from a copy of
the tree in another folder (with the existing venv linked; `make venv` itself was not rerun from a
fresh clone); its error paths: iverilog missing, vvp killed with SIGSEGV mid-run, $finish mid-run,
an RTL syntax error, an import error in the test module, one failing test (failures = 1, exit 0).
The RTL mutations above. make -C logic cosim, cosim_so, lint, cosim_demo at tt, ss_cold and ff_hot.
The bench instance lines above, verbatim, in a scratch deck (trim and code_load).
Not run: the OpenROAD flow, STA, a gate-level simulation, and any bench with amalf_ana (the demo
uses B-source stand-ins for the EAs).
