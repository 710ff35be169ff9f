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
| demo (make demo: trim, +100 mV sample, 50 ms hold) | tt | 7 min 9 s | residual_mv 0.168, drift_10_to_50ms_mv 0.033 (demo tolerances) | make demo |
| startup | tt | 3 min 16 s | error_pct 0 (I(100 us) equals I(1 ms) within the solver's tolerance), ib_final_na 498 | signoff sim signoff/amalf.toml startup --corner tt |

Over budget: zeroing (5 min against 2 min) and supply and startup with the pacing source (2.5 to
3.3 min). The trim transient of amalf_ana is the cost: about 30 s of wall time for each millisecond
of clocked simulation, with some 550 PSP transistors in the netlist.

## The whole sign-off, `make check` on a clean clone (HOME empty, CI=true, `bash .ci/run`)

Run once at the end of the session that built the first cut; 8 cores, signoff running the benches
side by side. From clone to verdict: about 18 minutes, of which the spec check took 900 s (the hold
bench's three runs hit their 15-minute limit). Verdict: SIGNOFF OPEN, exit 0; every failure stands in
signoff/pending.

| bench | corners (and at) | figures |
|---|---|---|
| zeroing | tt, ss_cold, ff_hot at vos -0.1 and +0.1 | residual_mv 0.169, 0.115, 0.24 (each the same at both signs where printed); fwd_max_v 0.088, 0.084, 0.095 |
| loop | tt, ss_cold, ff_hot | pm_deg 95.8/95.4, 101.6/101.2, 86.6/86.1 |
| leakage | ff_hot | reduction 44.2 |
| startup | tt, ss_cold, ff_hot | error_pct 0 at each (I(100 us) equals I(1 ms) within the solver's tolerance) |
| supply | tt | idd_ua 14.98 |
| ctrl_sim | none | failures 0 |
| hold | tt, ss_cold, ff_hot at 70 C | no figure: ngspice had not finished after 15 minutes |

Where the cost lies: the power-up pacing source alone makes some 22,000 time points in the first
5 us of every transient bench (an ngspice deck with the source and nothing else: 22,296 points in
20 ms, 219 without it), and each point of the whole netlist costs milliseconds.

## Crossings, outside the sign-off

Each block's shortest deck once at three crossing corners (`benches/blocks/run DECK CORNER`, one
thread each, three at a time): ff_3v0 (ff devices, 70 C, VDD 3.0 V, bcs passives), ff_wcs (ff, 3.6 V,
70 C, wcs passives), ss_bcs (ss, 3.0 V, 0 C, bcs passives); ss at 3.0 V and 0 C is the sign-off's
ss_cold. Every block works at each; nothing had to be mended.

| deck | figure | ff_3v0 | ff_wcs | ss_bcs |
|---|---|---|---|---|
| bias_startup | start-up error at 100 us, 10 us ramp / from the zero state (%) | 0.013 / 0.001 | 0.0003 / 0.0004 | 0.0005 / 0.07 |
| buf_ac | buffer phase margin with 2 pF (deg), unity gain (kHz) | 75.7, 795 | 89.2, 411 | 77.9, 562 |
| ea_ac | EA phase margin with 500 fF (deg), gain margin (dB) | 66.1, 39.5 | 91.4, 30.4 | 68.4, 42.5 |
| dac_dc | unit current (nA), largest DNL (steps) | 3.17, 0.0007 | 3.17, 0.0004 | 2.69, 0.0006 |
| phase_tran | sample / hold break-before-make gap (ns); S2 opens after S6 closes by (ns) | 79 / 77; 63 | 64 / 62; 52 | 70 / 67; 55 |
| lsup_tran | switching threshold (V); VDD and VDDD current when static | 0.57; 22 pA, 0.57 nA | 0.68; 30 pA, 0.67 nA | 0.67; 0.01 pA, 2.4 pA |
| sampler_tran | charge injection onto the held node (mV); largest X-over-W1 forward voltage (mV) | 0.211; 5.0 | 0.248; 10.7 | 0.187; 8.5 |
## Hold bench that finishes (branch hold)

The shared include with Norton sources and current-output bridges, no sweep sources, logic supply
first; the hold bench trims at 27 C (abstol 1e-14), loads the codes through code_load and holds for
1.02 s three times (gmin = abstol = 1e-16; gmin 1e-17; abstol 1e-15), with the null node in each.
Each `signoff sim` ran on this machine beside other helpers' simulations (load average 6 to 11), one
hold corner at a time. Points are the accepted time points of each transient.

| bench | corner | wall time | points (trim / hold / gmin 1e-17 / abstol 1e-15) | figures | command |
|---|---|---|---|---|---|
| hold | tt, 70 C | 3 min 22 s | 11,670 / 1,697 / 1,697 / 1,693 | drift_mv 0.595 (slope -0.601 mV/s); gmin_lo change 0 %; abstol_hi change 0.13 %; null_drift_mv 0.0016; codes 15, 15 at 27 C, loaded 15, 15; hold_temp_c 70; fwd_max_v 0.089 | signoff sim signoff/amalf.toml hold --corner tt |
| hold | ss_cold, 70 C | 2 min 58 s | 11,631 / 1,702 / 1,702 / 1,695 | drift_mv 0.606 (slope -0.612 mV/s); gmin_lo 0 %; abstol_hi 0.008 %; null_drift_mv 0.0002; codes 15, 15; hold_temp_c 70; fwd_max_v 0.087 | signoff sim ... hold --corner ss_cold |
| hold | ff_hot, 70 C | 3 min 32 s | 11,953 / 1,681 / 1,681 / 1,686 | drift_mv 0.610 (slope -0.616 mV/s); gmin_lo 0 %; abstol_hi 0.016 %; null_drift_mv 0.0012; codes 15, 15; hold_temp_c 70; fwd_max_v 0.095 | signoff sim ... hold --corner ff_hot |
| zeroing | tt, vos -0.1 and +0.1 (two runs in parallel) | 1 min 51 s | 13,579 and 13,564 | residual_mv 0.17, 0.17; fwd_max_v 0.088 | signoff sim signoff/amalf.toml zeroing --corner tt |
| demo (make demo) | tt | 2 min 2 s | | residual_mv 0.169; drift_10_to_50ms_mv 0.0040 (slope -0.10 mV/s at 27 C, demo tolerances) | make demo |

The drift is nearly the same at the three corners. The row is judged at 70 C at each of them, and
the likely cause (not checked device by device) is that the hold node's leakage is then mostly the
n+ junctions of S3's NMOS half (about 3 fA on 5 pF), whose leakage follows temperature more than the
process corner.

Before the fixes, at tt and 70 C: the hold analysis alone took 410 s for its first 5 ms (5,955
points, 217,472 Newton iterations; voltage sources), and the whole bench did not finish in 15
minutes. With the trim at abstol = 1e-16 the bench took 4 min 38 s at tt (trim 12,402 points) and
did not finish in 15 minutes at ff_hot; with the kit's 55 mOhm MIM resistor left on the hold
capacitor the null node drifted 0.36 mV at tt, 1.18 times the figure (0.31 mV), and the run failed
its floor check.
## Regulation bench (benches/regulation.sp, operating-point trim search)

Runs made while building the bench, on this machine shared with other sessions (load 4 to 12).
`-j 3` keeps signoff at three simulations at once; without it signoff sim uses every core.

| run | corner | wall time | figures | command |
|---|---|---|---|---|
| first wiring, 40 samples ran as well (no `--samples 0`, all cores, about 6 at once: a mistake) | tt | 7 min 13 s | 36 of 40 samples and the nominal run failed (ops aborted); deck of that hour, since rewritten | signoff sim signoff/amalf.toml regulation --corner tt |
| nominal only, final deck (`--samples 0 -j 1`): typical_trim_code met, 0 | tt | 28.3 s | found 16 / 16 = nearest, residual +0.153 / +0.153 mV, pretrim_mv -0.094 | signoff sim ... regulation --corner tt --samples 0 -j 1 |
| nominal + 2 samples, prediction nodesets | tt | 24.5 s for the three | nominal: found 16 / 16, nearest 16 / 16, A - X = B - Y = +0.153 mV, code_error 0 / 0; samples: code_error 0, residuals 0.027 / 0.235 and -0.234 / 0.237 mV | signoff sim ... regulation --corner tt --samples 2 |
| nominal + 5 samples, gmin factor 3 | ss_cold | 239 s | every run had an aborted op | signoff sim ... --corner ss_cold --samples 5 -j 3 |
| nominal + 5 samples, gmin factor 3 | ff_hot | 80 s | 4 of 6 runs clean | signoff sim ... --corner ff_hot --samples 5 -j 3 |
| nominal + 5 samples, gmin factor 5 | ss_cold | 224 s | 2 of 6 clean (samples 1, 2: residual at 0 C 0.005 / -0.164 and -0.186 / -0.166 mV) | as above |
| nominal + 5 samples, gmin factor 5 | ff_hot | 96 s | 4 of 6 clean (samples 1, 3, 4, 5: largest residual at 70 C 0.31 mV; found = nearest in each) | as above |
| nominal + 40 samples, gmin factor 5 | ss_cold | 1777 s (41 runs, 3 at once) | 9 of 40 samples clean, 31 rejected (84 aborted ops in about 800: 41 follower, 34 EA1 trim, 9 EA2 trim, no hold); the nominal run also rejected. Clean samples: all 9 within 1 mV, largest 0.22 mV; found = nearest in all; drift of the residual from 27 to 0 C at most 0.044 mV; pre-trim EA1 mean +0.91, sigma 0.73 mV, EA2 +0.22, 1.25 mV (9 samples, selected by convergence) | signoff sim signoff/amalf.toml regulation --corner ss_cold -j 3 |
| nominal + 40 samples, gmin factor 5 | ff_hot | 558 s (41 runs, 3 at once) | 21 of 40 samples clean, 19 rejected (26 aborted ops in about 790, all trim states: 19 EA1, 7 EA2); the nominal run also rejected. Clean samples: all 21 within 1 mV, largest 0.32 mV, residual sigma 0.12 / 0.18 mV; drift from 27 to 70 C at most 0.10 mV; found = nearest in 41 of 42 trims, the other a tie (sample 23, EA2: -0.266 mV at 15 against +0.256 mV at 16, EO2 at 1.49 V in its linear region); pre-trim sigma EA1 0.78, EA2 0.86 mV | signoff sim signoff/amalf.toml regulation --corner ff_hot -j 3 |
| 8 samples, extracted core, gmin factor 5, the old script | ss_cold | about 8 min (-j 2) | 8 of 8 rejected by the script: 13 ops 'Dynamic gmin stepping failed' then 'True gmin stepping completed' (solved), 2 ops truly failed (draws 2 and 4, EA1 SAR states) | signoff sim signoff/amalf.toml regulation --corner ss_cold --samples 8 -j 2 |
| 4 samples, retries in the deck, new script | ss_cold | stopped after the 4 draws (about 8 min) | 4 of 4 solved by the script (draw 2: aids 5 and 3 failed, 10 solved; draw 4: 5 failed, 3 solved); all within 1 mV | signoff sim ... --corner ss_cold --samples 4 -j 3 --out build/signoff/try1 |
| nominal + 40 samples each, retries in the deck (commit 28507b8) | ss_cold, ff_hot | 73 min 1 s for the 82 runs (3 at once, load about 8) | script: 40 of 40 draws solved at each corner, all within 1 mV (largest 0.315 mV at 0 C, 0.335 mV at 70 C), pre-trim EA1 sigma 1.228 mV (mean -0.188) at ss_cold and 1.137 mV (mean -0.212) at ff_hot; nominal runs found 16 / 16 = nearest. signoff: 9 (ss_cold) and 13 (ff_hot) runs failed on the failed attempts' ngspice error lines, and the nominal ss_cold run too, so switch_voltage_yield and pretrim_sigma 'not measured' (22 of 80 runs gave no value) | signoff sim signoff/amalf.toml regulation --corner ss_cold,ff_hot --samples 40 -j 3 --out build/signoff/full40 |
| nominal, retries in the deck | tt | 1 min 56 s | code_error 0 / 0 (found 16 / 16 = nearest), residual 0.131 mV, no retry | signoff sim ... regulation --corner tt --samples 0 -j 1 |

Before the retries (the paragraph below is of those runs, schematic core): the locked rows switch_voltage_yield and pretrim_sigma were not measured: signoff counts a rejected
sample as no value, and 31 (ss_cold) and 19 (ff_hot) of 40 samples were rejected for aborted
operating points. pretrim_sigma also failed in these two runs because the script then printed two
pre-trim values a sample; it now prints EA1's only (the figures above are from the logs, read again
by the present script). Among the 30 clean samples every residual is within 1 mV (largest 0.32 mV).
Their spread is that of the quantisation (a uniform +-0.25 mV has a sigma of 0.14 mV); the step's
drift from the 27 C trim adds at most 0.10 mV at 70 C and 0.04 mV at 0 C; the comparator-to-follower
shift showed only as one tie. The run time is set by the failing operating points (each falls
through gmin and source stepping and a transient op): a clean sample takes about 20 to 40 s.

## Runs of the corner-and-mismatch session (lead), while designing

Each with `signoff sim signoff/amalf.toml BENCH --corner C`, one at a time or three side by side, on a
machine shared with two other sessions' simulations.

| bench | corner | wall time | figures |
|---|---|---|---|
| loop (whole top level) | tt, ss_cold, ff_hot | about 30 s each | pm_deg 95.5..95.6, 101.3..101.5, 86.2..86.4; buf_pm_deg 90.8, 89.9, 89.2; conv_pm_deg 71.7, 73.8, 68.7 |
| leakage (whole top level) | ff_hot | about 20 s | leak_en_fa -2.77, leak_dis_fa 499.98 at both settings; reduction 180.8 |
| startup (ramp and zero-current start) | tt | 4 min 21 s | error_pct 0 and 0; with the kick removed (the planted fault, on a copy) 86.3 |
| residual_mc, 40 draws | tt | 14 min 36 s (8 at once) | 37 ran, 3 stopped after the pacing; after the ramp fix those three ran (-0.18, 0.06, 0.57 mV); over 40: mean of the magnitude 0.28, sigma 0.23, mean plus 3 sigma 0.98 mV |
| supply | tt | about 2.5 min | idd_ua 14.19, idd_vddd_ua 0.00025 |
| zeroing | tt, ss_cold, ff_hot | about 4 to 5 min | residual_mv 0.162, 0.103, 0.234; fwd_max_v 0.056, 0.051, 0.060 |
| hold (merged) | tt, 70 C | about 5 min | trim_done 1, codes 16, 16; drift_mv 0.599; null_drift_mv 0.0016 |
| hold (merged, trim with 20 us steps) | tt, 70 C | 5 min 27 s | trim_done 0: the controller saw 136 of 226 clock edges, EA2's code 20; fixed with 5 us steps |
| regulation, 4 draws | ff_hot | about 3 min | 3 of 4 draws rejected (operating points), the nominal run met |

## The whole sign-off of the corner-and-mismatch session, `make check` on a clean clone

`bash .ci/run` with HOME empty and CI=true in a fresh clone beside a read-only copy of shared/, 8 cores
(commit 0de38cb; later commits change docs, comments, the pending list and the regulation script's
pre-trim line). From clone to verdict 35 min 34 s, of which the spec check took 1,787 s and the
start-up fault 281 s. amalf_core: SIGNOFF PASS (DRC, LVS, PEX, both layout faults caught). amalf:
SIGNOFF OPEN, 12 of 17 spec items passed, exit 0; every failure stands in signoff/pending.

| bench | corners (and at) | figures |
|---|---|---|
| hold | tt, ss_cold, ff_hot at 70 C | drift_mv 0.599, 0.615, 0.591; trim_done 1 at each |
| zeroing | each corner at vos -0.1 and +0.1 | residual_mv 0.163/0.164, 0.100/0.100, 0.234/0.234; fwd_max_v 0.056, 0.051, 0.060 |
| leakage | ff_hot | reduction 180.8 |
| loop | tt, ss_cold, ff_hot | pm_deg 95.5..95.6, 101.3..101.5, 86.2..86.4; buffer 90.8, 89.9, 89.2; converter 71.7, 73.8, 68.7 |
| startup | tt, ss_cold, ff_hot | error_pct 0 at each |
| supply | tt | idd_ua 14.19 |
| regulation | tt nominal; 40 draws at ss_cold and ff_hot | code error 0 at tt; 39 of 80 draws gave no value (aborted operating points) |
| residual_mc | 40 draws at tt | 38 ran: mean plus 3 sigma 0.96 mV, largest 0.79 mV; 2 stopped at the sample-to-hold edge |
| ctrl_sim | none | failures 0 |

## Runs of the drawn-core session (lead), while wiring the extracted core in

Each with `signoff sim signoff/amalf.toml BENCH --corner C` (before the commit that lists amalf_core
with its layout, a scratch copy of that configuration), at most three at once beside two helpers'
runs. The core is the extracted netlist from signoff's extraction (Magic, with coupling capacitors);
the other blocks schematic.

| bench | corner | wall time | figures |
|---|---|---|---|
| loop, first layout | tt | 14 s | loop 1 T at -175.5 deg at 1 Hz (loop 2 -9 deg): pm.py refuses it; with the two EO1-to-X/Y capacitors deleted from the netlist 77.4 deg |
| loop, first layout, no core-inner nodesets | tt | 14 s | the ops solve; before, '.nodeset syntax error' on names the flat core lacks |
| leakage, two settings, first layout | tt; ff_hot | 75 s; 50 s | the two ops at abstol 1e-17 fail; with gmin 1e-17 and abstol 1e-16: ff_hot leak_en_fa -2.77, leak_dis_fa 223.7, reduction 80.9 |
| hold, first layout | tt, 70 C | 5 min | drift_mv 0.621, abstol-higher 0.620, null 0.0016 mV, fwd_max_v 0.039 |
| zeroing, first layout | tt | about 4 min | residual_mv 0.113 at both signs, fwd_max_v 0.039 |
| supply, first layout | tt | about 5 min | idd_ua 14.19 |
| startup, first layout | ss_cold | about 6 min | error_pct 0 (ramp and zero-current start) |
| regulation, nominal, first layout | tt | about 2 min | code_error 0, within_1mv 1, pretrim -0.12 mV |
| residual draws 2 and 14 of the last clean-clone run (ngspice on the run decks) | tt | about 3 min | both run on the extracted core: -0.09 and +0.80 mV |
| loop, layout without EA-output coupling (after the layout helper) | tt, ss_cold, ff_hot | 14 to 49 s | pm_deg 78.2..78.5, 84.7..84.9, 68.8..68.9; buffer 90.9, 89.9, 89.2; converter 71.7, 73.8, 68.7 |

## The whole sign-off of the drawn-core session, `make check` on a clean clone

`bash .ci/run` with HOME empty and CI=true in a fresh clone beside a read-only copy of shared/, 8 cores,
nothing else running (commit b17d16b; later commits change docs and the pending list only). From
clone to verdict 54 min 51 s, within the 60-minute ceiling but over the 30-minute aim: the spec check
took 2,821 s (the regulation bench's 80 draws of about 2.5 min each, then the residual's 40), the
start-up fault 390 s. amalf_core: SIGNOFF PASS (DRC, LVS, PEX, its own rows, both layout faults
caught). amalf: SIGNOFF OPEN, 12 of 17 spec items passed, exit 0; every failure stands in
signoff/pending. The core is the extracted netlist in every system bench; the other blocks are
schematic.

| bench | corners (and at) | figures |
|---|---|---|
| hold | tt, ss_cold, ff_hot at 70 C | drift_mv 0.595, 0.620, 0.543; null 0.0016, 0.0002, 0.0012 mV; 1,820 to 1,927 points |
| zeroing | each corner at vos -0.1 and +0.1 | residual_mv 0.113/0.113, 0.060/0.061, 0.180/0.181; fwd_max_v 0.039, 0.039, 0.041 |
| leakage | ff_hot | leak_en_fa -2.77, leak_dis_fa 223.7 at all three settings; floor 7e-10 fA; reduction 80.9 |
| loop | tt, ss_cold, ff_hot | pm_deg 78.2..78.5, 84.7..84.9, 68.8..68.9; buffer 90.9, 89.9, 89.2; converter 71.7, 73.8, 68.7 |
| startup | tt, ss_cold, ff_hot | error_pct 0 at each; the planted fault (kick removed) caught |
| supply | tt | idd_ua 14.19 |
| regulation | tt nominal; 40 draws at ss_cold and ff_hot | code error 0 at tt; signoff took 33 and 30 draws (the rest voided by a retried op's error line); benches/regulation.py on all 80 logs: 40 and 40 within 1 mV, largest 0.32 and 0.36 mV; EA1 pre-trim sigma 1.15 and 1.05 mV |
| residual_mc | 40 draws at tt | 39 ran: mean plus 3 sigma 0.95 mV, largest 0.98 mV; draw 1 stopped at the sample-to-hold edge |
| ctrl_sim | none | failures 0 |

After that run, the residual bench's maximum step went from 5 us to 1 us (draw 1 had stopped at the
sample-to-hold edge). `signoff sim signoff/amalf.toml residual_mc --corner tt -j 8`, nothing else
running: 18 min for 40 draws; all 40 ran: mean plus 3 sigma 0.94 mV, largest 0.98 mV. This change was
not run through the whole CI again.

## Controller flow and tests (branch i7-logic)

Runs on the shared 8-core machine, other sessions running; one thread for each tool.

| command | figures | wall time |
|---|---|---|
| `signoff sim signoff/amalf.toml ctrl_flow --corner tt` | setup_slack_ns 1.704, hold_slack_ns 0.1186, drc_violations 0 (met, all three rows) | 3 min 25 s (flow 1 min 40 s, DRC 87 s) |
| `signoff sim signoff/amalf.toml ctrl_sim --corner tt` | failures 0 (22 tests on the RTL, 22 on the synthesised netlist) | 23 s |
| the same on a copy with `tests/faults/sar_keep_flip.patch` applied | failures 28 (14 of 22 on each view), row controller_tests missed | 20 s |
| `logic/flow/run` by hand, twice | the same slack figures; the routed DEF identical (same md5) | 3 min 5 s |

The routed slack by corner: setup 1.704 ns (slow) and 1.882 ns (fast), both the cmp wire bound;
hold 0.362 ns (slow) and 0.119 ns (fast), both at output cal2; removal 0.816 and 0.308 ns. The
faults check of `signoff run --only faults` was started and stopped: it reruns the whole clean
specification first (every bench, mismatch included), about an hour; it was not run.

## Regulation bench: operating points at their first attempt (branch i7-reg)

`signoff sim signoff/amalf.toml regulation ...` from the worktree, extracted core, 3 simulations at
once beside two other sessions. Clean: a draw whose log has no failed attempt (signoff's own count).
Figures of benches/regulation.py over all logs; signoff's rows stayed 'not measured' in every run.

| deck | corner, draws | wall time (CPU) | clean draws | figures | command |
|---|---|---|---|---|---|
| main (gmin factor 5 first, itl1 100) | ss_cold, nominal + 12 | 12 min 15 s (32 min) | 10 of 12, nominal lost | 3 failed attempts, all EA1 comparator states | --corner ss_cold --samples 12 -j 3 |
| itl1 500, factor 3 first | ss_cold, nominal + 12 | 5 min 3 s (14 min) | 11 of 12, nominal clean | draw 3: 3 failed attempts in 2 states | as above |
| itl1 500, factor 3 first, DAC nodesets (committed) | ss_cold and ff_hot, nominal + 40 each | 18 min 21 s for 82 runs (54.5 min, 40 s a run) | ss_cold 37 of 40, ff_hot 30 of 40; both nominal runs clean, code_error 0 | script: within_1mv 40 of 40 at each (largest 0.32 and 0.36 mV), pre-trim sigma 1.15 and 1.05 mV; over the clean draws only: within_1mv mean 1 (37, 30 draws), pre-trim sigma 1.18 and 1.14 mV | --corner ss_cold,ff_hot --samples 40 -j 3 |

Single states on the run decks of the failed draws (ngspice by hand, one op each): see the
regulation section of doc/failures.md. During one minute two of these batches overlapped, up to six
simulations at once: a mistake.

## Model bench (branch i7-model)

`signoff sim signoff/amalf.toml model --corner C --out build/signoff/model_C`, one corner a run, up to
three at once beside another helper's three (load average 4 to 6). Each run: single-device sweeps
(about 1 s), the hold bench's trim and first 1 s hold (about 2.5 min), the REG_DIS transient (about
30 s), the operating points, AC and .noise (about 15 s). 70 C at every corner.

| bench | corner | wall time | figures | command |
|---|---|---|---|---|
| model | tt | 3 min 6 s | drift_error_ratio 0.028; model -0.586 mV, transistors -0.595 mV; REG_DIS 15.8 mV; C_hold 5.12 pF; codes 16, 16 (model 16, 16); residual 0.111 mV; injection 0.200 / 0.175 mV; kT/C 30.4 uV; amplifier noise 2.10 uV (estimate) | signoff sim signoff/amalf.toml model --corner tt --out build/signoff/model_tt |
| model | ss_cold | 3 min 22 s | drift_error_ratio 0.058; model -0.602 mV, transistors -0.620 mV; REG_DIS 11.5 mV; C_hold 5.62 pF; codes 16, 16 (16, 16); residual 0.123 mV | ... --corner ss_cold --out build/signoff/model_ss |
| model | ff_hot | 3 min 5 s | drift_error_ratio 0.156; model -0.590 mV, transistors -0.543 mV; REG_DIS 21.4 mV; C_hold 4.62 pF; codes 16, 16 (16, 16); residual 0.097 mV | ... --corner ff_hot --out build/signoff/model_ff |
| model, on a copy with tests/faults/w1_well_inverted.patch | tt | 5 min 11 s | no figure: the sample-phase operating point at 27 C and EA1's code 5 did not solve (doc/failures.md); transistors +10.50 mV; the model by hand on the run's files +10.32 mV (ratio 0.068) | the same in /tmp, patched copy |

## Model bench with the comparator-to-follower shift (main, after the merge)

`signoff sim signoff/amalf.toml model --corner C --out build/signoff/model_C`, the three corners at
once, nothing else running; 70 C at every corner. Each run now also sweeps amalf_lsdn alone for the
read-back threshold and takes each EA's gain at 27 C from its loop's gain at 1 mHz.

| bench | corner | wall time | figures |
|---|---|---|---|
| model | tt | 4 min 47 s | drift_error_ratio 0.028; model -0.586 mV, transistors -0.595 mV; read-back threshold 0.624 V; EA gain 100.7 dB; shift 8.1 uV; codes 16, 16 (model 16, 16); residual 0.111 mV |
| model | ss_cold | 5 min 9 s | drift_error_ratio 0.058; model -0.602 mV, transistors -0.620 mV; threshold 0.578 V; gain 100.9 dB; shift 8.3 uV; codes 16, 16 (16, 16); residual 0.123 mV |
| model | ff_hot | 4 min 8 s | drift_error_ratio 0.156; model -0.590 mV, transistors -0.543 mV; threshold 0.671 V; gain 100.3 dB; shift 8.0 uV; codes 16, 16 (16, 16); residual 0.097 mV |

Before that, three cuts of a DC sweep of the loop probes for the shift printed no figure (doc/failures.md).

## The whole sign-off of the last-parts session, `make check` on a clean clone

`bash .ci/run` with HOME empty and CI=true in a fresh clone beside a read-only copy of shared/, 8 cores,
nothing else running (commit 98fa93f). From clone to verdict 54 min: the spec check took 2,451 s,
the three faults 719 s. Run again on commit f845892 (benches/bench.py's leaf walk shared with the
model bench, a test helper, docs): 49 min, the same verdicts, figures and faults.
amalf_core: SIGNOFF PASS (DRC, LVS, PEX, its own rows, both layout faults caught). amalf: SIGNOFF
OPEN, 16 of 17 spec items passed (open: switch_voltage_yield, 'tool:' in signoff/pending), all three
faults caught, exit 0.

| bench | corners (and at) | figures |
|---|---|---|
| hold | tt, ss_cold, ff_hot at 70 C | drift_mv 0.595, 0.620, 0.543 |
| zeroing | each corner at vos -0.1 and +0.1 | residual_mv 0.06 to 0.181; fwd_max_v 0.039 to 0.041 |
| leakage | ff_hot | reduction 80.9 |
| loop | tt, ss_cold, ff_hot | worse regulation loop 68.8 to 84.9 deg; buffer 90.9, 89.9, 89.2; converter 71.7, 73.8, 68.7 |
| startup | tt, ss_cold, ff_hot | error_pct 0 at each |
| supply | tt | idd_ua 14.19 |
| regulation | tt nominal; 40 draws at ss_cold and ff_hot | code error 0 at tt; signoff voided 3 and 10 draws (a retried op's error line); benches/regulation.py on all 80 logs: 40 and 40 within 1 mV, largest 0.32 and 0.36 mV; EA1 pre-trim sigma 1.15 and 1.05 mV |
| residual_mc | 40 draws at tt | mean plus 3 sigma 0.94 mV (all 40 ran) |
| model | tt, ss_cold, ff_hot at 70 C | drift_error_ratio 0.028, 0.058, 0.156; the other figures as in the model notes; 5 to 6 min a corner |
| ctrl_sim | none | 0 of 22 failing on the RTL and on the netlist |
| ctrl_flow | none | setup 1.704 ns, hold 0.1186 ns, DRC 0 |
| faults | every corner | no_startup_kick: start-up error 1.3 to 99.95 %; w1_well_inverted: drift 7.6 to 26.6 mV; sar_keep_flip: 28 failing tests |
