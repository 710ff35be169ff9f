# Review table

Each finding of the AMALF plan design review (R1 to R8), and each case of the second review of the
plan, with the test or run that guards it and its state. "Guarded by" names what is run by
`make check` (the pytest tests, `logic/ctrl_sim` and `signoff run signoff/amalf.toml`) unless it says
a block deck, which is run by hand (`benches/blocks/run DECK CORNER`).

## Design review of the plan

| finding | fix in the design | guarded by | state |
|---|---|---|---|
| R1 trim comparator cannot decide one bit per clock cycle | CYCLES_PER_BIT = 16 (a bit is 17 cycles, 0.52 ms); Cc switched out under CAL; EA crossing time for 0.1 mV 7 to 12 us against a 50 us budget (`benches/blocks/ea_cmp.sp`) | regulation bench prints the found code against the ideal code (`code_err1`, `code_err2`); cocotb `test_wait_count_slow_ea` and `test_wait_count_control` | cocotb guards pass; the regulation bench is not wired into the sign-off yet, and its by-hand run at tt stopped in its code sweep (doc/failures.md), so found against ideal is not measured yet (signoff/pending). The hold bench's 27 C trim at tt found codes 15 and 15, the ideal code for a +0.15 mV systematic offset |
| R2 comparator output drove its own well | W_k at VDD whenever CAL_k or REG_DIS (amalf_phase WS_k); the controller also forces REG_DIS from cal1's fall through EA2's trim and half the tail, so no well follows an EA still at a rail | every transient bench prints `fwd_max_v`, the largest p+-to-well forward voltage after power-up (benches/fwd.py); own row `typical_pwell_forward` (at most 0.1 V, tt); cocotb `test_reg_dis` | met at tt, 0.088 V; printed 0.084 V at ss_cold and 0.095 V at ff_hot (zeroing); the largest comes at the sample-to-hold edge (A against W1) |
| R3 read-back shifter at mid-rail | amalf_lsdn is an hv-input inverter on VDDD: its PMOS is off for any input at or above VDDD | supply bench: EA outputs at their hold level, VDDD current (only the shifters use VDDD) printed apart as `idd_vddd_ua`; `benches/blocks/lsup_tran.sp` prints the VDDD current at a 1.5 V input | met at tt: 0.25 nA (supply bench) |
| R4 27 C code wrong at 0 and 70 C | pair in weak inversion on the beta multiplier (gm1 = ln(K)/R_B); DAC reference VREF/R_D with R_D of R_B's type; pre-trim sigma 0.87 mV | `benches/blocks/ea_trim.sp` prints the step at 0, 27 and 70 C (ideal bias laws); `benches/blocks/bias_dc.sp` prints step(T) with the real bias; the hold bench trims at 27 C and holds at the bench temperature on the same draw | step -1.3 / +2.4 % (ideal laws), -0.4 / +0.75 % (real bias, helper run), inside +-3 % |
| R5 leakage row on the numerical floor | leakage from DC currents into X held through a 0 V probe, both modes, loops closed; S3's NMOS half at minimum diffusion | leakage bench prints both modes at gmin = abstol = 1e-16 and 1e-17 and the enabled mode with a second solver; the reduction has the floor added (a lower bound; benches/leakage.py, tested); the hold bench runs a null node (ideal open switches) in the same transient and prints `null_drift_mv` | met at ff_hot: reduction at least 44 (floor 6.2 fA); the null drift is not measured yet, as the hold bench does not finish |
| R6 free-running clock made hold runs too slow | SMP = AZ or trim-busy with no clock needed in hold; benches stop CLK after the trim (a PULSE with a pulse count) | run times of every bench in doc/runs.md | logged; over budget: zeroing about 5 min, and the hold run does not finish in 15 min |
| R7 leakage allocation did not add up | budget restated against 13.5 fA | doc/leakage.md lists every junction and gate on X and Y with its bias and sign in both modes, with the leakage bench's figures | table written |
| R8 phase-margin bench had no DC path on the hold node | X (and Y through S3) fed from VREF through a 1 GH inductor in the loop deck only | benches/pm.py fails the run unless X, A, W1 (and Y, B, W2) sit within 1 mV of VREF and the log has no transient operating point | guard runs |

## Second review of the plan (cases)

| case | state | guarded by |
|---|---|---|
| 1. A trim that ends with AZ low starts a hold while EA2 is still at a rail | fixed: trim_busy (and so SMP) stays high SETTLE_CYCLES = 40 cycles (1.22 ms) after cal2 falls, and the wells are held at VDD (REG_DIS forced) from cal1's fall through half that tail | cocotb `test_smp_gating` (AZ low and toggling: SMP high through the trim and at least 1 ms after cal2 falls), `test_reg_dis`, `test_trim_timeline` |
| 2. Drift and start-up error not defined as magnitudes | fixed: drift_mv = max abs change from the 10 ms value to 1 s (benches/drift.py); error_pct = 100 abs(I(100 us)/I(1 ms) - 1) | tests/test_scripts.py: ramps of both signs give the same magnitude; a truncated raw file fails |
| 3. The leakage-reduction formula adds opposing currents | fixed: the leakage bench measures net currents with their signs (disabled = p+ in minus S3's n+ out). The case's premise of equal leakage per junction does not hold on this kit at ff, 3.6 V, 70 C: one minimum p+ junction with its well at VDD leaks 117 fA into the node, one S3 n+ junction 1.4 fA out (P/N = 85 a junction, above the 4 and 11 asked) | `benches/blocks/junction_leak.sp` (per junction); leakage bench (whole network) |
