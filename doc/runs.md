# Run log

This is the last clean-clone run of the whole check, on commit 4039f6e: `bash .ci/run` in a fresh
clone with an empty HOME and CI=true, on this machine's 8 cores, one ngspice thread a run. Three
other jobs ran beside it for most of its length (a load average of about 9), so its times are
somewhat longer than the machine alone gives. The history of the runs before it, where it matters
to the design, is in `doc/failures.md`.

A later clean-clone run, on commit 1d5c771 (the LEF, the behavioural model, the rules script, notes
and comments changed since 4039f6e), exited 0 in 55.1 minutes with no other job of the project
beside it: `make test` 153 passed, amalf_core SIGNOFF PASS, the rows 19 of 19 in 39.1 minutes, the
faults 3 of 4 in 14.3 minutes (`w1_well_inverted` open, as below), amalf SIGNOFF OPEN. The figures
that its summary prints (drift 0.348 to 0.385 mV, leakage reduction 80.87, pre-trim sigma 1.05 to
1.15 mV, residual_mc draw 39 stopping at 1.3 us) are those of the tables below; its per-bench CPU
times were not tabled.

| step | result | wall time |
|---|---|---|
| set-up (venv, d_cosim model), `make test` | 124 pytest cases passed | about 1.5 min |
| `signoff run signoff/amalf_core.toml` | SIGNOFF PASS (DRC, LVS, extraction, 4 rows, 2 faults) | under 1 min |
| `signoff run signoff/amalf.toml`, rows | 19 of 19 passed | 36.7 min |
| `signoff run signoff/amalf.toml`, faults | 3 of 4 caught; `w1_well_inverted` open (signoff/pending) | 9.4 min |
| `make demo`, beside the sign-off | residual 0.141 mV, drift printed | |
| verdicts | amalf_core SIGNOFF PASS; amalf SIGNOFF OPEN, exit 0 | 52.4 min in all |

The benches of the rows, each run's CPU time taken from its files' times (run side by side, so a
bench's share of the wall time is about its CPU time over 8):

| bench | runs | CPU minutes | longest run (min) | figures |
|---|---|---|---|---|
| regulation | 81 | 154.7 | 5.8 | 40 of 40 within 1 mV at ss_cold and ff_hot (largest 0.43, 0.32 mV); pre-trim sigma 1.15, 1.05 mV; code error 0 at tt |
| zeroing | 6 | 54.9 | 11.0 | residual 0.102 / 0.106, 0.068 / 0.073, 0.140 / 0.143 mV (vos -0.1 / +0.1; tt, ss_cold, ff_hot); forward voltage at most 0.033 V |
| hold | 3 | 21.9 | 8.0 | drift 0.363, 0.385, 0.348 mV; at trtol 0.7 0.363, 0.385, 0.349 mV; at abstol 1e-15 0.362, 0.385, 0.347 mV; trim codes 16, 16 |
| residual_mc | 40 | 20.8 | 0.7 | 39 draws: mean 0.079 mV, sigma 0.209 mV, mean plus 3 sigma 0.70 mV, largest 0.55 mV; draw 39 stopped at 1.3 us |
| model | 3 | 18.2 | 6.6 | drift_error_ratio 0.032, 0.040, 0.040; model drift 0.373, 0.397, 0.360 mV; REG_DIS leakage ratio 0.988, 0.978, 0.998 |
| startup | 3 | 5.7 | 1.9 | error 0 % both ways; I_B 499, 341, 849 nA |
| ctrl_flow | 1 | 4.3 | 4.3 | setup slack 1.719 ns, hold slack 0.092 ns, DRC 0 |
| loop | 3 | 3.2 | 1.2 | regulation 77.6, 84.1, 68.0 deg; buffer 75.4, 79.3, 69.7 deg; converter 71.4, 73.4, 68.4 deg |
| leakage | 1 | 0.9 | 0.9 | regulation on -2.77 fA, REG_DIS +224 fA, reduction 80.9 (ff_hot) |
| ctrl_sim | 1 | 0.3 | 0.3 | 0 of 23 tests failing on the RTL and on the netlist |
| supply | 1 | 0.3 | 0.3 | 14.80 uA (tt) |

The faults, each a patch on a copy of the project:

| fault | row | figures | verdict |
|---|---|---|---|
| no_startup_kick | startup | error 100, 100, 99.97 % | caught |
| w1_well_inverted | drift | 6.70 mV (tt), 16.47 mV (ff_hot); the ss_cold run stops in the trtol rerun at 137.335 us | open (signoff/pending) |
| w1_well_inverted_model | model_predicted_drift | 6.63, 4.91, 16.68 mV | caught |
| sar_keep_flip | controller_tests | 14 of 23 tests failing, RTL and netlist | caught |

The run before it (commit d8fc21b, nothing else running) took 44 minutes: 33 in the rows
(257 CPU-minutes) and 9.6 in the faults. It ended SIGNOFF FAIL on the regulation row's comparator
check and on two faults, which the commit above fixed or listed (`doc/failures.md`).

Two later clean-clone runs did not finish. On bda7c3e (the core's LEF, the behavioural model, the
rule checks and the notes) the run was stopped after `make test` (153 cases passed), the core's
sign-off (SIGNOFF PASS, 7 checks with the LEF) and 68 of the 81 regulation runs, to free the
machine. On 3a012e0 (the core with antenna diodes and dummy fingers) every transient bench stopped
at power-up ('timestep too small' on a diode's internal node); that layout was taken out again
(`doc/failures.md`), so the core and the benches are those of 4039f6e.
