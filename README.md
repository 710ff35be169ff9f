# AMALF: auto-zeroing DC-offset canceller for an ECG electrode input (IHP SG13G2)

AMALF sits between the electrode of a wearable ECG patch and its ADC. In a 1 ms sample phase it
stores the electrode's DC level (up to +-100 mV from the 1.5 V reference) on a 5 pF MIM capacitor;
then it holds that level for a one-second re-zero interval, so that only the AC signal, centred on
VREF, reaches the ADC through a unity-gain buffer. During the hold two error amplifiers drive the far
terminals of the off switches and the n-wells of the hold-side PMOS switches to the held voltage
(leakage-attenuated feedback, the technique of "A Leakage-Attenuated Auto-Zeroing High-Pass Filter
Using Switch Voltage Regulation", section II), so that no switch channel or junction on the held
node sees more than the amplifiers' trimmed offset. A SystemVerilog controller trims each amplifier's offset with a 5-bit
current DAC by successive approximation. Supply 3.0 to 3.6 V (sg13_hv devices), logic 1.2 V
(sg13g2_stdcell), 0 to 70 C.

```
           C = 5 pF cap_cmim (top plate on X)
  VIN ─────||───── X ──────S3 (TG)────── Y ──── BUF (x1, NMOS in) ──── OUT ── 2 pF ADC
                   │                     │
          S1 PMOS, well W1      S4 PMOS, well W2          hold side: PMOS with driven wells
                   │                     │
                   A ──S2 (TG)── VREF    B ──S5 (TG)── VREF     far terminals A, B
                   │                     │
      EA1 (+ on X) ─S6─┘     EA2 (+ on Y) ─S7─┘     each EA also drives its well W1 / W2
      DAC1 5 bit               DAC2 5 bit               offset trim, one DAC per EA
  BIAS (beta multiplier + start-up) feeds EA1, EA2, DAC1, DAC2, BUF
  CTRL (SystemVerilog, sg13g2_stdcell, 1.2 V) <─ level shifters ─> analog (3.3 V)
```

## Results

The core (sampler, EA1, EA2, both trim DACs) is drawn and signed off on its own (DRC, LVS,
extraction: `signoff/amalf_core.toml`); every system bench simulates its extracted netlist (Magic,
with wiring capacitance), beside the other blocks as schematic transistors (bias, buffer, phase
block, level shifters; the controller as its d_cosim model). The column "view" says which. Each
figure names its run: a bench of `signoff/amalf.toml` in the `signoff run` of `make check` (the run
log, `doc/runs.md`), a block deck (`benches/blocks/run DECK CORNER`), or `signoff run
signoff/amalf_core.toml`. Nothing here is signed off: see "Sign-off" below.

| figure (specification row) | limit | value | corner | view | run |
|---|---|---|---|---|---|
| held baseline drift, 10 ms to 1 s, 70 C | at most 3 mV (stretch 1) | 0.36, 0.38, 0.35 mV | tt, ss_cold, ff_hot | extracted core | hold |
| residual error after zeroing, vos -100 and +100 mV | at most 1 mV | 0.102 / 0.106, 0.068 / 0.073, 0.140 / 0.143 mV | tt, ss_cold, ff_hot | extracted core | zeroing |
| residual over 40 mismatch draws, mean plus 3 sigma | reported (F3) | 0.70 mV over 39 draws (largest 0.55 mV); one draw stops at 1.3 us of the power-up (pending) | tt | extracted core | residual_mc |
| leakage reduction, regulation disabled over enabled (lower bound) | at least 3 (stretch 10) | 80.9 | ff_hot | extracted core | leakage |
| hold-node leakage, regulation on / disabled | budget 13.5 fA | -2.77 / +224 fA (floor 5e-11 fA) | ff_hot | extracted core | leakage |
| residual switch-terminal voltage after a 27 C trim, 40 draws | at least 38 of 40 within 1 mV | 40 of 40 (largest 0.43, 0.32 mV) | ss_cold, ff_hot | extracted core | regulation |
| pre-trim switch-terminal voltage sigma | reported | 1.15, 1.05 mV | ss_cold, ff_hot | extracted core | regulation |
| regulation-loop phase margin, EA1 and EA2 | at least 55 deg | 77.6, 84.1, 68.0 deg (the worse loop) | tt, ss_cold, ff_hot | extracted core | loop |
| buffer phase margin with 2 pF | at least 55 deg (own row) | 75.4, 79.3, 69.7 deg | tt, ss_cold, ff_hot | schematic (buffer) | loop |
| DAC reference converter phase margin | at least 55 deg (own row) | 71.4, 73.4, 68.4 deg | tt, ss_cold, ff_hot | schematic (bias) | loop |
| bias start-up error at 100 us, ramp and zero-current start | at most 5 % | 0 % both ways (I_B 499, 341, 849 nA); the planted fault (kick removed) is caught | tt, ss_cold, ff_hot | schematic (bias), extracted core | startup |
| supply current in hold, VDD | at most 25 uA | 14.80 uA | tt | extracted core | supply |
| largest p+-to-well forward voltage after power-up (R2, F10) | below 0.1 V (own row) | 0.033, 0.029, 0.033 V | tt, ss_cold, ff_hot | extracted core | zeroing |
| found trim code against the nearest code, no mismatch (F2) | equal (own row) | 16 = 16, both EAs | tt | extracted core | regulation |
| controller tests (cocotb on Icarus, with a reset test that fails on any X or Z) | 0 failures | 0 of 23 on the RTL, 0 of 23 on the flow's synthesised netlist | none | RTL, netlist | ctrl_sim |
| controller setup and hold slack, routed, slow and fast corners, 5 % derate | at least 0 ns | 1.72 ns, 0.092 ns | none | routed | ctrl_flow |
| controller DRC (the kit's KLayout deck; density rules left to the chip's fill) | 0 | 0 | none | routed | ctrl_flow |
| Python model against the extracted transistors' 1 s drift, 70 C (drift_error_ratio) | at most 1 | 0.032, 0.040, 0.040 (model 0.373, 0.397, 0.360 mV; transistors 0.363, 0.385, 0.348 mV) | tt, ss_cold, ff_hot | model, extracted core | model |
| the model's own 1 s drift at 70 C | at most 3 mV (own row) | 0.37, 0.40, 0.36 mV | tt, ss_cold, ff_hot | model | model |
| the model's REG_DIS leakage over the transistors' (GIDL included) | 0.75 to 1.33 (own row) | 0.988, 0.978, 0.998 (model 82.5, 65.2, 223.1 fA) | tt, ss_cold, ff_hot | model, extracted core | model |
| planted faults: bias kick removed; W1's well select inverted (against the drift and against the model); SAR keep and clear swapped | each caught | caught: start-up error 100, 100, 99.97 %; the model's drift 6.63, 4.91, 16.68 mV; 14 of 23 controller tests failing; the slip against the drift row fails it at tt and ff_hot (6.70, 16.47 mV) but its ss_cold run stops (pending) | every corner (the tests: none) | schematic (bias), extracted core, model, RTL and netlist | signoff run, faults |
| drawn core: DRC, LVS, LEF, own wide-metal rules, area; EA outputs to the held nodes | clean; at most 3 aF | clean, 50,640 um2; 0 aF | | layout | signoff run signoff/amalf_core.toml; make layout-rules; make layout-coupling |

All figures are from one clean-clone run of `make check` (`doc/runs.md`, commit 4039f6e).

The datasheet, `doc/datasheet.md`, sets these figures out as min, typical and max with the main
curves (`make datasheet`).

![demo](doc/amalf_demo.png)

![core layout](doc/amalf_core_layout.png)

The drawn core (`make layout-png`): sampler with its 5 pF MIM, EA1, EA2 above, both trim DACs
below.

The figure is the demo run of the first cut (`make demo`, benches/demo.sp at tt): VIN steps 100 mV
above VREF, the controller trims both amplifiers, and after the sample OUT sits at VREF.

## Commands

- `make demo` runs the whole circuit at the typical corner: the controller trims both amplifiers,
  the electrode sits 100 mV above VREF for a 1 ms sample, AMALF holds for 50 ms; it prints the
  residual and the drift from 10 to 50 ms and writes `build/blocks/demo.tt/amalf_demo.png`.
- `make check` runs every test (`make test`), draws the core and its LEF (`make layout`), runs
  `signoff run signoff/amalf_core.toml` and `signoff run signoff/amalf.toml`, and prints
  `signoff/pending`. The run takes 44 to 55 minutes on 8 cores (`doc/runs.md`), above the specification's aim of 30
  (signoff/pending, ci_minutes).
  `make test` runs the controller's RTL against the behavioural model of amalf_ana
  (`make -C logic beh`), then pytest on the bench, layout, LEF and rule scripts. The controller's
  cocotb tests run as the `ctrl_sim` bench.
- `make datasheet` runs the datasheet's curves (about 15 minutes): `signoff sim` of the hold, loop,
  start-up, hold_dis and leakage benches into `build/datasheet/`, the block deck ea_trim, then
  `benches/plots.py`, which writes the PNGs in `doc/`.
- `make layout`, `lef`, `layout-drc`, `layout-rules`, `layout-centroid`, `layout-png`: the drawn
  core and its LEF (`layout/README.md`).
- `make -C logic flow` places and routes the controller alone (`logic/flow/run`, as the bench
  `ctrl_flow` does).

Both do their own set-up on a fresh machine: a virtual environment under `build/venv` (numpy, scipy,
matplotlib, pytest, cocotb) and the controller's d_cosim model, built by Verilator through ngspice's
`vlnggen` (`make -C logic cosim_so`). `.ci/run` calls `make check`.

## Sign-off

The project needs the `signoff` tool (on PATH; `signoff help`). It judges the locked specification
table `signoff/amalf.limits.toml` (an equal copy of the specification owner's lock) through the
configuration `signoff/amalf.toml`, and the drawn core alone (DRC, LVS, extraction) through
`signoff/amalf_core.toml`. Its last line is the verdict, and only **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every
row, view and fault not yet met or not yet built, each with its reason.

In the last clean-clone run (`doc/runs.md`) the drawn core ends SIGNOFF PASS and AMALF ends SIGNOFF
OPEN: all 19 rows pass, and three of the four planted faults are caught. The fourth, W1's inverted
well select against the drift row, fails that row at tt and ff_hot, but its run at ss_cold stops in
the hold bench's trtol rerun, so signoff cannot count it as caught there (pending, with the
attempts in `doc/failures.md`). AMALF is therefore not signed off.

## Where this departs from the architecture, and why

- `amalf_trimdac` has two more ports, CAL and CALB: one more unit of current goes to ION only under
  trim, half a code step, so that the SAR ends on the code nearest zero error (design review F2).
- Its reference is 42 unit devices, not 32 (I_unit = I_DREF/42): the kit's hv PMOS pair reaches
  gm1/I_B = 23/V, so 32 units would make a 0.65 mV step.
- `amalf_core` has loop-break pins EO1R and EO2R beside EO1 and EO2; `amalf_ana` joins them through
  0 V probes (vloop1, vloop2), as `amalf_buf` and `amalf_bias` join their loops through vtian, where
  the loop bench injects: wires in layout.
- The buffer's offset stays outside the zeroing; the buffer is sized for it instead (NMOS pair
  3200 um2 a side, stacked PMOS mirror, design review F3), at 8.45 pF of Miller capacitance.
  The pair's bulk is the substrate, so its gate-to-bulk capacitance (about 2.5 pF) loads Y with no
  follower to bootstrap it: the held node is about 8 pF in all, and the ECG signal reaches OUT
  at about 5/8 of its swing at VIN (`doc/notes/buf.md`).
- The controller forces REG_DIS (wells at VDD) from the edge at which cal1 falls through half the
  tail after EA2's trim, so no well follows an amplifier that is still leaving a rail.
- The transient benches drive the circuit from Norton sources (current sources across their source
  resistance), so that no near-zero branch current must converge to the hold's abstol of 1e-16 A.
  The hold bench raises the kit MIM model's 55 mOhm series resistor to 10 Ohm on the hold and null
  capacitors (a numerical aid: on a floating node it left round-off that drifted the null node by
  0.5 mV a second), and reruns its hold at a tighter time-step control (trtol 0.7) and at abstol a
  decade higher, beside a null node. gmin is not varied: the kit's PSP103 keeps its own GMIN and
  only its r3_cmc resistor reads the simulator's. The benches without the controller (startup,
  supply, residual_mc) take the same Norton sources and 3 kOhm logic drives.
- The hold and leakage decks name the hold capacitor and every device terminal on the held nodes,
  which the extracted core numbers anew; they run as command benches through `benches/bench.py`,
  which finds those names in the netlist that signoff configured and runs the deck on it.
- The leakage shows its figure again at reltol 1e-7 and at abstol a decade higher: on the extracted
  core the operating points do not solve at abstol 1e-17 (pending).
- `amalf_ana` carries estimated wire loads from a floorplan (0.12 fF/um of Metal2) on the phase,
  code, bias and EA output lines, Y and OUT. The bias devices longer than the kit model's 10 um are
  stacks of 10 um segments.
- The operating-point benches (leakage, loop, regulation) solve the whole top level from starting
  guesses that follow its state (`benches/inc/ana_op.sp`); the regulation bench holds REG_DIS high
  through EA1's trim too and feeds X through a resistor, both so that its operating points solve.

## Repository

`cells/` one block a file (SPICE), `benches/` sign-off decks and their scripts (`benches/blocks/` the
block decks and their runner, `benches/model/` the model bench's decks), `layout/` the core's KLayout
script, LEF writer and rule checks, `logic/` the controller, its cocotb tests, `ctrl_sim`, the
d_cosim wrapper, its OpenROAD flow (`logic/flow/`) and the behavioural model of amalf_ana for SoC
verification with its testbench (`doc/controller.md`), `model/` the Python model (`amalf_model.py`) and its bench,
`signoff/` configuration, locked copy and pending list, `tests/` pytest (`tests/cases/` the
project's own inputs, `tests/faults/` planted faults), `doc/` datasheet (`doc/datasheet.md`), model
notes (`doc/model.md`), failures, review table (`doc/design_review.rst`), leakage table, run log,
block notes, plots.
