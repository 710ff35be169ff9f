# Trim controller: place and route, gate-level tests

The controller (`logic/amalf_ctrl.sv`) goes through the kit's stock ORFS flow on sg13g2_stdcell and
is tested on its RTL and on the flow's synthesised netlist. Its behaviour is described in the file
itself and in the controller notes (`doc/notes/ctrl.md`).

## Flow (`logic/flow/`, bench `ctrl_flow`)

`logic/flow/run` runs ORFS (platform ihp-sg13g2, `config.mk`) from synthesis (Yosys, read_slang)
through floorplan, placement, clock tree, routing and fillers, with the slow and fast Liberty
corners in one session, then the kit's KLayout DRC deck on the routed GDS, one thread for each
tool. It prints the worst routed setup and hold slack over both corners (OpenRCX parasitics) and
the DRC count, and fails with no figure if a step fails, leaves no report, or `check_setup` finds
an unconstrained endpoint or a missing delay.

Constraints (`amalf_ctrl.sdc`): the 32.768 kHz clock, 0.2 ns setup and 0.05 ns hold uncertainty,
5 % derates early and late on cells and nets, sg13g2_buf_4 drivers and 10 fF loads. The
synchronous inputs and all outputs have budgets against the mean clock arrival at the registers: at
most a fifth of the period, and at least 0 (a launch as early as the registers' own clock), which is
what makes hold at the fast corner bind. cmp1 and cmp2, asynchronous, have a 2 ns wire bound to
their synchroniser and no hold check. Timing repair runs once the tree is built, from the SDC read
again (`post_cts.tcl`), with a hold margin of 0.1 ns; `slack.tcl` reports after the final SPEF.

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| setup slack (the cmp wire bound) | 1.704 ns | 1.882 ns |
| hold slack (output cal2 at fast) | 0.362 ns | 0.119 ns |
| reset removal slack | 0.816 ns | 0.308 ns |
| reset recovery slack | 24,412 ns | 24,413 ns |

Die 154.2 um square, 4,919 um2 of cells at 35 % utilisation: 48 registers, 190 gates, 9 clock
buffers, 71 repair buffers (14 of them hold delay cells). DRC: 0 violations in the kit's deck; routing
and antenna checks of the flow clean. The density rules are left out, as for the drawn core
(`make layout-drc`): they belong to the chip, whose fill the kit's filler places inside the seal ring
only; on the bare block they give 9 markers (M1.j to M5.j, TM1.c, TM2.c, AFil.g, GFil.g).

![controller layout](../logic/flow/amalf_ctrl_layout.png)

The routed controller (`make -C logic flow flow-png`: the flow's own picture, scaled down by
`logic/flow/layout_png.py`; a generated file).

## Tests (`logic/tests/`, bench `ctrl_sim`)

The cocotb module models each EA under trim as a comparator with a slow decision and checks codes,
timeline, phase rules and code loads. `logic/ctrl_sim` runs it twice: on the RTL, and on the
netlist that the same ORFS configuration's synthesis step writes in the bench's own folder, with
the kit's cell models (`VIEW=netlist`). Every test runs on both. `test_reset_no_unknown` fails on any X
or Z at an output from the reset on (reset without a clock, release, idle, a trim, a code load, a
hold with the clock stopped). The planted fault `tests/faults/sar_keep_flip.patch` swaps the SAR's
keep and clear: ctrl_sim then prints `failures = 28` (14 of 22 tests on each view).

## Behavioural model of amalf_ana (`logic/amalf_ana_beh.sv`)

For SoC verification we give amalf_ana a SystemVerilog view with the same pins, in which VDD,
VDDD, VSS, VIN, VREF and OUT are `real` (volts) and the rest are logic. It takes the typical figures
named in its header and parameters, so it shows how the block is driven and what the SoC sees, not
how well the block performs. No figure of the datasheet or of a specification row comes from it.

| pin | in the model |
|---|---|
| SMP | OUT sits at VREF while SMP is high. A fall after a sample phase starts a hold from VIN's level at that edge |
| REG_DIS | chooses the hold's drift slope, regulated or disabled |
| D1_0 to D1_4, D2_0 to D2_4 | each EA's follower error, its offset parameter plus (code - 15.5) trim steps |
| CAL1, CAL2 | turn the EA into a comparator, which trips when its error is more than half a step above zero |
| CMP1, CMP2 | the comparator, DECIDE_NS after a change of code or CAL. High outside trim, X with a supply out of range |
| OUT | in hold, VREF plus the residual, the drift since the hold began and SIGNAL_GAIN times VIN's swing. NaN before the first sample phase, 0 V with a supply out of range |

With its offset parameters at the nominal follower error the SAR ends on code 16, as the regulation
bench does. Other offsets move the found code to the nearest one, so a test can choose its codes.
The model warns and counts in `violations` each use that the block does not support: a code, CAL or
REG_DIS that changes in hold, CAL1 and CAL2 high together, an electrode level beyond +-100 mV at the
start of a hold, and a regulated hold with an EA more than one trim step from zero error. The last
is what a missing code load after power-up gives.

`make -C logic beh`, which `make test` runs, simulates `logic/tb_amalf_beh.sv` in Icarus. The
controller's RTL trims the model with EA offsets of +1.3 and -2.1 mV, then a reset and a code load
in a sample phase restore the found codes, and two holds follow with the clock stopped, one
regulated for 1 s and one with REG_DIS for 100 ms. The testbench checks the found codes against the
nearest codes, trim_done, SMP high for exactly the trim's 213 cycles and low in hold, the CAL rules,
OUT at VREF in sample, the held level at 10 ms, its drift to 1 s, the signal gain and the model's
violation count. It prints one line and exits 1 on any failed check:

    tb_amalf_beh: trim found D1 13, D2 20 (nearest 13, 20), 21 checks, 0 failures

With the planted fault `tests/faults/sar_keep_flip.patch` the trim ends on codes 31 and 0, and the
testbench fails.
