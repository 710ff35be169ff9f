# AMALF: auto-zeroing DC-offset canceller for an ECG electrode input (IHP SG13G2)

AMALF sits between the electrode of a wearable ECG patch and its ADC. In a 1 ms sample phase it
stores the electrode's DC level (up to +-100 mV from the 1.5 V reference) on a 5 pF MIM capacitor;
then it holds that level for a one-second re-zero interval, so that only the AC signal, centred on
VREF, reaches the ADC through a unity-gain buffer. During the hold two error amplifiers drive the far
terminals of the off switches and the n-wells of the hold-side PMOS switches to the held voltage
(leakage-attenuated feedback), so that no switch channel or junction on the held node sees more than
the amplifiers' trimmed offset. A SystemVerilog controller trims each amplifier's offset with a 5-bit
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

First cut, whole circuit as schematic transistors. Each figure names the run that printed it: a
bench of `signoff/amalf.toml` in the `signoff run` of `make check` on a clean clone (doc/runs.md),
or a block deck run with `benches/blocks/run DECK CORNER`. Nothing here
is signed off: see "Sign-off" below and `signoff/pending`.

| figure (specification row) | limit | value | corner | run |
|---|---|---|---|---|
| residual error after zeroing, vos -100 and +100 mV | at most 1 mV | 0.169, 0.115, 0.24 mV (both signs alike) | tt, ss_cold, ff_hot | zeroing |
| leakage reduction, regulation disabled over enabled (lower bound) | at least 3 (stretch 10) | 44 | ff_hot | leakage |
| hold-node leakage, regulation on, plus its numerical floor | budget 13.5 fA | 5.0 + 6.2 fA | ff_hot | leakage |
| regulation-loop phase margin, EA1 and EA2 | at least 55 deg | 95.8/95.4, 101.6/101.2, 86.6/86.1 deg | tt, ss_cold, ff_hot | loop |
| supply current in hold, VDD | at most 25 uA | 15.0 uA | tt | supply |
| read-back shifters' current (VDDD, R3) | budget 0.2 uA | 0.25 nA | tt | supply |
| largest p+-to-well forward voltage after power-up (R2) | below 0.1 V | 0.088, 0.084, 0.095 V | tt, ss_cold, ff_hot | zeroing |
| held baseline drift, 10 ms to 1 s | at most 3 mV (stretch 1) | not measured: the hold run does not finish in its 15 minutes | every corner, 70 C | hold |
| bias start-up error at 100 us | at most 5 % | 0 (within the solver's tolerance) | tt, ss_cold, ff_hot | startup |
| trim step at 0 / 27 / 70 C, against 27 C (R4) | +-3 % | -1.25 / 0 / +2.37 % (ideal bias laws) | tt | benches/blocks/ea_trim.sp |
| EA pre-trim offset sigma (20 seeds, block level) | at most 1.5 mV | 0.87 mV | tt | benches/blocks/ea_ofs.sp |
| buffer phase margin with 2 pF | at least 55 deg | 68.8 / 72.4 / 62.8 deg | tt / ss_cold / ff_hot | benches/blocks/buf_ac.sp |
| controller tests (cocotb on Icarus) | 0 failures | 0 of 21 | none | ctrl_sim |
| residual switch-terminal voltage, A - X and B - Y, after trim (no mismatch) | at most 1 mV in 38 of 40 | -0.34 mV, -0.34 mV | tt | benches/regulation.sp by hand (not yet a sign-off bench) |

![demo](doc/amalf_demo.png)

The figure is the demo run (`make demo`, benches/demo.sp at tt): VIN steps 100 mV above VREF, the
controller trims both amplifiers, and after the sample OUT sits at VREF: residual 0.168 mV, drift
0.033 mV from 10 to 50 ms of hold (-0.84 mV/s), at the demo's ngspice tolerances (gmin 1e-15), not
the hold bench's.

## Commands

- `make demo` runs the whole circuit at the typical corner: the controller trims both amplifiers,
  the electrode sits 100 mV above VREF for a 1 ms sample, AMALF holds for 50 ms (a whole second
  does not finish in reasonable time yet); it prints the residual and the drift from 10 to 50 ms
  and writes `build/blocks/demo.tt/amalf_demo.png`.
- `make check` runs every test (pytest on the bench scripts; the controller's cocotb tests run as
  the `ctrl_sim` bench) and then `signoff run signoff/amalf.toml`, and prints `signoff/pending`.

Both do their own set-up on a fresh machine: a virtual environment under `build/venv` (numpy, scipy,
matplotlib, pytest, cocotb) and the controller's d_cosim model, built by Verilator through ngspice's
`vlnggen` (`make -C logic cosim_so`). `.ci/run` calls `make check`.

## Sign-off

The project needs the `signoff` tool (on PATH; `signoff help`). It judges the locked specification
table `signoff/amalf.limits.toml` (an equal copy of the specification owner's lock) through the
configuration `signoff/amalf.toml`. Its last line is the verdict, and only **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every
row, view and fault not yet met or not yet built, each with its reason.

## Where this departs from the architecture, and why

- `amalf_trimdac` has two more ports, CAL and CALB: a half unit of current goes to ION only under
  trim, so that the SAR ends within half a step of zero error (doc/failures.md, controller).
- Its reference is 42 unit devices, not 32 (I_unit = I_DREF/42): the kit's hv PMOS pair reaches
  gm1/I_B = 23/V, so 32 units would make a 0.65 mV step.
- `amalf_core` has loop-break pins EO1R and EO2R beside EO1 and EO2 (joined in `amalf_ana`), where
  the loop bench puts its injection sources, so the loop is measured on the core's own netlist.
- The controller forces REG_DIS (wells at VDD) from the edge at which cal1 falls through half the
  tail after EA2's trim, so no well follows an amplifier that is still leaving a rail.
- The hold bench finds the production code at 27 C through the controller, but in its second
  analysis (the hold at the bench temperature) the bench puts that code on amalf_ana's code pins
  itself instead of the controller's code_load, so that no clock runs under the hold's tight
  tolerances; code_load is tested in the controller's cocotb tests.
- The transient benches carry a pacing source (4 ns pulses over the first 5 us) without which
  ngspice stops during the power-up ramp (doc/failures.md).
- The operating-point benches (leakage, loop) hold the switch drives at DC levels instead of
  instantiating `amalf_phase` and the level shifters, whose presence stops ngspice's operating point;
  the transient benches use `amalf_ana` whole, with the controller through d_cosim.

## Repository

`cells/` one block a file (SPICE), `benches/` sign-off decks and their scripts (`benches/blocks/` the
block decks and their runner), `logic/` the controller, its cocotb tests, `ctrl_sim` and the d_cosim
wrapper, `signoff/` configuration, locked copy and pending list, `tests/` pytest (`tests/cases/` the
project's own inputs), `doc/` failures, review table, leakage table, run log, block notes.
