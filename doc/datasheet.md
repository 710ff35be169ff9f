# AMALF datasheet

AMALF is an auto-zeroing DC-offset canceller for the electrode input of a wearable ECG patch, on IHP
SG13G2 (sg13_hv devices at 3.0 to 3.6 V, trim controller on sg13g2_stdcell at 1.2 V). It samples the
electrode's DC level onto a 5 pF MIM capacitor and holds it for a one-second re-zero interval, so that
only the ECG signal, centred on VREF, reaches the ADC through a unity-gain buffer. In hold, two error
amplifiers drive the far terminals of the off switches and the wells of the hold-side PMOS switches
to the held voltage (leakage-attenuated feedback); each amplifier's offset is trimmed by a 5-bit
current DAC that a successive-approximation controller sets.

Nothing here is signed off unless `signoff run` ends SIGNOFF PASS (README, Sign-off). Each figure
names its run and its view: **extracted** (the drawn core as Magic extracts it, with wiring
capacitance, beside the other blocks as schematic transistors), **schematic** (transistors, no
layout), **model** (the Python model) or **RTL/netlist** for the controller.

## Pins

Analog top level `amalf_ana` (cells/amalf_ana.spice) and the controller `amalf_ctrl`
(logic/amalf_ctrl.sv), joined by the SoC as in the benches.

| pin | block | dir | domain | function |
|---|---|---|---|---|
| VDD | amalf_ana | supply | 3.0 to 3.6 V | analog supply |
| VDDD | amalf_ana, amalf_ctrl | supply | 1.08 to 1.32 V | logic supply; level shifters' low side |
| VSS | both | supply | 0 V | ground, substrate |
| VIN | amalf_ana | in | VREF +/- 100 mV DC | electrode (through its own source network) |
| VREF | amalf_ana | in | 1.5 V | reference; gates only, no DC; charges C in sample |
| OUT | amalf_ana | out | VREF + signal | buffered held level plus ECG; load 2 pF (ADC) |
| SMP, REG_DIS, CAL1, CAL2, D1[4:0], D2[4:0] | amalf_ana | in | 1.2 V logic | from the controller (smp, reg_dis_q, cal1, cal2, d1, d2) |
| CMP1, CMP2 | amalf_ana | out | 1.2 V logic | EA read-back under trim, to the controller's cmp1, cmp2 |
| clk | amalf_ctrl | in | 32.768 kHz | trim clock; may stop in hold |
| rst_n | amalf_ctrl | in | async, low | reset: codes 16, no trim, no load pending |
| az | amalf_ctrl | in | sync | sample request (smp = az or trim busy) |
| reg_dis | amalf_ctrl | in | sync | regulation disable (the conventional circuit); taken only in a sample phase |
| trim_start, code_load, code_in[9:0] | amalf_ctrl | in | sync | start a trim; load {d2, d1} from code_in |
| trim_done, code_out[9:0] | amalf_ctrl | out | | trim finished; the found codes {d2, d1}, for storage |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 70 | C |
| VREF | | 1.5 | | V |
| VREF source impedance (benches) | | 10 | | kOhm |
| electrode DC level, VIN - VREF | -100 | | +100 | mV |
| electrode network (benches) | | 51 kOhm // 47 nF | | |
| clk | | 32.768 | | kHz |
| ADC load on OUT | | 2 | | pF |

Corners of every table below: tt (3.3 V, 27 C, typical passives), ss_cold (ss, 3.0 V, 0 C, wcs
passives, VDDD 1.08 V), ff_hot (ff, 3.6 V, 70 C, bcs passives, VDDD 1.32 V); hold figures at 70 C at
each corner's process and supply.

## Electrical characteristics

Min and max over the three corners; typ is tt. Runs: the benches of `signoff run signoff/amalf.toml`
in `make check` (the clean-clone run in doc/runs.md) unless another run is named.

| parameter | conditions | min | typ | max | unit | view | run |
|---|---|---|---|---|---|---|---|
| held drift, 10 ms to 1 s of hold | 70 C, after a 27 C trim; limit 3 mV | 0.35 | 0.36 | 0.38 | mV | extracted | hold |
| held drift, regulation disabled | 70 C; the conventional circuit, for comparison | | | | mV | | not measured on this design (bench hold_dis not run on it); the row "held drift by the model, regulation disabled" gives the disabled drift |
| net hold-node leakage, regulation on | ff, 3.6 V, 70 C; numerical floor 5e-11 fA | | -2.77 | | fA | extracted | leakage |
| net hold-node leakage, regulation disabled | ff, 3.6 V, 70 C; numerical floor 5e-11 fA | | +224 | | fA | extracted | leakage |
| leakage reduction, disabled over on (lower bound) | ff, 3.6 V, 70 C; limit 3 | | 80.9 | | x | extracted | leakage |
| residual error after zeroing, VIN - VREF = -100 and +100 mV | limit 1 mV | 0.068 | 0.104 | 0.143 | mV | extracted | zeroing |
| residual error over 40 mismatch draws, mean plus 3 sigma | tt, +100 mV; 39 draws (one stops at power-up) | | 0.70 | | mV | extracted | residual_mc |
| residual switch-terminal voltage, 40 mismatch draws each | ss, 3.0 V, 0 C and ff, 3.6 V, 70 C; limit 1 mV in 38 of 40 | | | 0.43 | mV | extracted | regulation (40 of 40 within 1 mV) |
| EA1 offset before trim, sigma over 40 draws | ss, 3.0 V, 0 C and ff, 3.6 V, 70 C | 1.05 | | 1.15 | mV | extracted | regulation |
| trim step, 27 C | each corner, with the bias block | 0.510 | 0.516 | 0.532 | mV | schematic | block deck ea_range |
| trim step, 70 C | each corner, with the bias block | 0.513 | 0.519 | 0.531 | mV | extracted | model |
| trim range | 32 codes; offsets of -8 and +8 mV trim to within half a step | | +/-8.0 | | mV | schematic | block deck ea_range |
| found code against the nearest code | tt, no mismatch | | 0 | | codes | extracted | regulation |
| regulation loop phase margin, worse loop | limit 55 deg | 68.0 | 77.6 | 84.1 | deg | extracted | loop |
| buffer phase margin, 2 pF | limit 55 deg | 69.7 | 75.4 | 79.3 | deg | schematic | loop |
| bias converter phase margin | limit 55 deg | 68.4 | 71.4 | 73.4 | deg | schematic | loop |
| bias start-up error at 100 us, 10 us ramp to 3.0 V and zero-current start | limit 5 % | 0 | 0 | 0 | % | schematic bias | startup |
| EA bias current | final value in the start-up run | 341 | 499 | 849 | nA | schematic | startup |
| VDD supply current in hold | tt; limit 25 uA | | 14.80 | | uA | extracted | supply |
| VDDD current in hold, analog side | tt | | 0.25 | | nA | extracted | supply |
| largest p+-to-well forward voltage | trim, sample and hold | 0.029 | 0.033 | 0.033 | V | extracted | zeroing |
| kT/C noise on the hold capacitor | 70 C, C_hold from the hold's AC run (7.55 to 8.53 pF) | 23.6 | 24.3 | 25.0 | uV rms | model | model |
| trim time, both EAs | clk 32.768 kHz | | 6.5 | | ms | RTL | ctrl_sim |
| controller setup / hold slack, routed | slow and fast corners, 5 % derate | | 1.72 / 0.092 | | ns | routed | ctrl_flow |
| controller DRC violations | kit KLayout deck, density rules left to the chip | | 0 | | | routed | ctrl_flow |
| controller area | 154 x 154 um die, 48 registers | | 4,919 | | um2 of cells | routed | ctrl_flow |
| drawn core area | | | 50,640 | | um2 | layout | signoff run signoff/amalf_core.toml |
| model against the transistors' 1 s drift, drift_error_ratio | 70 C; limit 1 | 0.032 | 0.032 | 0.040 | | model and extracted | model |
| held drift by the model, 10 ms to 1 s | 70 C; own row, limit 3 mV | 0.360 | 0.373 | 0.397 | mV | model | model |
| held drift by the model, regulation disabled | 70 C | 7.6 | 10.2 | 29.2 | mV | model | model |
| REG_DIS leakage, model over transistors (GIDL included) | 70 C; own row, 0.75 to 1.33 | 0.978 | 0.988 | 0.998 | | model and extracted | model |
| leakage reduction by the model, disabled over on | 70 C | 19.1 | 27.2 | 81.2 | x | model | model |
| held drift by the model with the unmodelled allotments (gate and MIM leakage, 2 fA) | 70 C | 0.62 | 0.62 | 0.63 | mV | model | model |
| residual follower offset after trim at 70 C (27 C code) | | 0.106 | 0.121 | 0.132 | mV | model | model |
| comparator-to-follower shift (EA gain at the held level 100.3 to 100.9 dB) | 27 C | 8.0 | 8.1 | 8.3 | uV | model | model |
| trim quantisation, largest / rms | | | 0.260 / 0.150 | | mV | model | model |
| step of X at the sample-to-hold edge, model / transistors | 70 C | 0.088 / 0.079 | 0.127 / 0.112 | 0.178 / 0.153 | mV | model and extracted | model |
| amplifier noise at OUT, 0.5 to 150 Hz, estimate (no periodic noise analysis in ngspice) | hold, 70 C | 2.11 | 2.21 | 2.32 | uV rms | model | model |

## Trim and code load

Production trim at 27 C: the SoC pulses trim_start; the controller holds smp high, trims EA1 (cal1)
then EA2 (cal2), five bits each, MSB first, 17 clock cycles a bit, and raises trim_done after 213
cycles (6.5 ms at 32.768 kHz). code_out then holds {d2, d1} for the SoC to store. At power-up in the
field the SoC loads the stored code with code_load inside a sample phase; a load asked for in hold
waits for the next sample phase. Trim and code changes take effect only while smp is high, so no
change lands on a held charge.

```
edge           S   S+1                       S+86                      S+173   S+193   S+213
trim_start __|‾‾‾|___________________________________________________________________________
trim_done  ‾‾‾‾|_______________________________________________________________________|‾‾‾‾‾
smp        ____|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____  (az low)
cal1       ________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_______________________________________________
cal2       ______________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____________________
reg_dis_q  __________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____________  (then follows reg_dis)
```

cal1 holds for 5 bits of 17 cycles (S+1 to S+86), cal2 likewise (S+87 to S+172, falling at S+173);
reg_dis_q is forced high from cal1's fall to 20 cycles after cal2 falls, and smp falls with
trim_done 40 cycles after cal2 (1.22 ms). clk may stop in hold.

Code load, at power-up or after a reset (reset gives codes 16 and both wells at VDD until a code
load, a trim start or 21 sample-phase edges):

```
az         ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|________________  (no trim running: smp = az)
code_load  ______|‾‾‾‾‾‾|___________________________________
d1, d2     == 16 ===X====== code_in[4:0], code_in[9:5] =======  (loaded at the first clk edge with smp high)
reg_dis_q  ‾‾‾‾‾‾‾‾‾|______________________________________  (follows reg_dis from the load)
```

## Integration notes

- **VREF.** VREF feeds gates and, in sample, charges C through S1 and S2 (a 50 ns time constant with
  10 kOhm); it carries no DC. Its source impedance sets the sample's settling; the benches use
  10 kOhm and a 1.2 ms sample phase. Noise on VREF during the sample edge is stored on C.
- **Clock in hold.** Nothing in hold needs a clock: stop clk after the trim or the code load. No
  run here covers a clock running in hold.
- **Electrode range.** The stored DC level may be VREF +/- 100 mV (zeroing runs at both ends). A
  larger electrode offset is stored too, but the switches' terminals and wells then sit further from
  the far terminals' driven level, and no row covers it.
- **Regulation disable.** reg_dis gives the conventional circuit (wells on VDD, far terminals on
  VREF), for comparison only; the table gives its leakage (bench leakage) and its drift by the model.
- **Trim temperature.** The code found at 27 C is used at 0 to 70 C; with the bias block the DAC
  step moves by under 1 % from 27 C to 70 C (block deck ea_range at 27 C, model bench at 70 C).

## Curves

Made by `make datasheet` (the runs under build/datasheet/, drawn by benches/plots.py).

![drift against time](drift_vs_time.png)

Held drift at 70 C at each corner, regulation on and disabled (benches hold and hold_dis, extracted
core). Both panels come from the `make datasheet` run on commit 429bfb7, an earlier design (before
the NMOS-pair buffer and the bias block's segments), and are not redrawn on this one; the rows "held
drift, 10 ms to 1 s of hold" and "held drift by the model, regulation disabled" of the Electrical
characteristics give this design's figures.

![leakage against temperature](leakage_vs_temp.png)

Net hold-node leakage against temperature, regulation on and disabled, at the tt and ff_hot corners'
process and supply (bench leakage with --at temp, extracted core). At ff_hot and 27 C the
operating point did not solve (no point; doc/failures.md); the row is judged at 70 C.

![trim error against code](trim_vs_code.png)

Follower error against trim code at 0, 27 and 70 C, and its departure from the nominal 0.5 mV a
code (block deck ea_trim: EA and DAC schematic, bias from ideal sources that follow the bias block's
laws).

![loop gain](loop_gain.png)

Regulation loop gain T of both loops in hold, each corner (bench loop, Tian's double injection,
extracted core).

![bias start-up](bias_startup.png)

EA1's bias current after a 10 us ramp to 3.0 V (bench startup, first transient).

![core layout](amalf_core_layout.png)

The drawn core, 50,640 um2 (`make layout-png`).
