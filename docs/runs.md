# Run log

Wall time of each bench run on this machine (8 cores, one ngspice thread a run; R6 of the design
review: a hold run at most 10 minutes, any other run at most 2 minutes). Each line names the command
that made it. Runs of `signoff sim` at one corner were made while designing; the whole
`signoff run` is logged at the end of this file when it has been made.

| bench | corner | wall time | figures | command |
|---|---|---|---|---|
| supply | tt | 41 s (without pacing), 2 min 34 s (with the power-up pacing source) | idd_ua 14.98, idd_vddd_ua 0.00025 | signoff sim signoff/amalf.toml supply --corner tt; benches/blocks/run (pacing) |
| zeroing | tt, vos -0.1 and +0.1 (two runs in parallel) | 5 min 7 s | residual_mv 0.17, 0.17; fwd_max_v 0.088 after power-up | signoff sim signoff/amalf.toml zeroing --corner tt |
| loop | tt | 17 s | pm_deg 95.76, 95.38 | signoff sim signoff/amalf.toml loop --corner tt |
| loop | ss_cold | under 1 min | pm_deg 101.6, 101.2 | signoff sim ... loop --corner ss_cold |
| loop | ff_hot | under 1 min | pm_deg 86.6, 86.1 (KLU; with Sparse the operating point fell back to a transient one and the run failed, as R8 asks) | signoff sim ... loop --corner ff_hot |
| leakage | ff_hot | 65 s | reduction 44.2, leak_en_fa -5.05, floor_fa 6.2 | signoff sim signoff/amalf.toml leakage --corner ff_hot |
| startup | tt | 3 min 16 s | error_pct 0 (I(100 us) equals I(1 ms) within the solver's tolerance), ib_final_na 498 | signoff sim signoff/amalf.toml startup --corner tt |

Over budget: zeroing (5 min against 2 min) and supply and startup with the pacing source (2.5 to
3.3 min). The trim transient of amalf_ana is the cost: about 30 s of wall time for each millisecond
of clocked simulation, with some 550 PSP transistors in the netlist.
