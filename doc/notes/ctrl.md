# Trim controller (amalf_ctrl)

The controller trims the offset of EA1 and then EA2 by successive approximation, loads a stored
pair of codes, and gates the sample phase. It is synthesisable SystemVerilog
(`logic/amalf_ctrl.sv`) for sg13g2_stdcell at 1.2 V, clocked at 32.768 kHz. The system stops the
clock in hold, so nothing that must hold or follow a phase may depend on it. `smp` is the OR of `az`
and the trim's busy register, and every other output comes straight from a register, so no decoded
state can glitch a switch.

## Ports and parameters

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | 32.768 kHz, stopped by the system in hold |
| rst_n | in | 1 | asynchronous reset, active low |
| az | in | 1 | sample phase requested by the system |
| reg_dis | in | 1 | regulation disable request (the conventional circuit) |
| trim_start | in | 1 | starts a trim on its rising edge |
| code_load | in | 1 | loads `code_in` on its rising edge |
| code_in | in | 10 | codes to load, {d2, d1} |
| cmp1, cmp2 | in | 1 each | EA read-back through amalf_lsdn, asynchronous, high when the EA output is high |
| smp | out | 1 | sample phase (SMP), `az` OR trim busy |
| reg_dis_q | out | 1 | REG_DIS to amalf_ana, wells at VDD when high |
| cal1, cal2 | out | 1 each | EA1 or EA2 under trim (CAL1, CAL2) |
| d1, d2 | out | 5 each | trim codes of EA1 and EA2 |
| trim_done | out | 1 | high from the end of a trim to the next trim start |
| code_out | out | 10 | {d2, d1}, for the system to store |

| parameter | value | reason |
|---|---|---|
| CYCLES_PER_BIT | 16 | EA settling time for each trial bit (488 us). The EA read as a comparator crosses the read-back threshold 5 to 15 us after a 0.1 mV step from the far rail (`benches/blocks/ea_cmp.sp`), so the bit has a wide margin. A bit of one cycle would be far too short for the Miller EA (review table, R1). |
| SETTLE_CYCLES | 40 | sample phase held after EA2's trim (1.22 ms). It must be at least 1 ms, which is 33 cycles at 32.768 kHz. The RTL does not check this, but `test_trim_timeline` does. |

The synchronous inputs (`az`, `reg_dis`, `trim_start`, `code_load`, `code_in`) come from the SoC's
register bank on the same clock. The benches change them at falling clock edges. `cmp1` and `cmp2`
are asynchronous and pass one synchroniser register, which gives them a full 30 us period to
resolve, before the SAR uses them. The SAR assumes that `cmp = 1` means "EA output high" (amalf_lsdn
does not invert) and that a higher code drives the EA output up.

## Trim

A rising edge of `trim_start`, sampled on `clk` while no trim runs, starts a trim. Edges are counted
from that edge (S).

| edge | event |
|---|---|
| S | trim busy rises (`smp` high whatever `az` does), `trim_done` falls, a pending code load is dropped |
| S+1 | `cal1` rises, `d1` = 10000 (the MSB trial) |
| each bit | the trial bit is set at edge T. `cmp1` is sampled into the synchroniser at T+16 and the bit is decided at T+17, where it is kept (`cmp1` = 0) or cleared (`cmp1` = 1, code too high), and the next trial bit is set. A bit takes 17 cycles (0.52 ms). |
| S+86 | EA1's LSB is decided and `cal1` falls. `reg_dis_q` is forced high from this edge. |
| S+87 | `cal2` rises, `d2` = 10000, and the same SAR runs on `cmp2` |
| S+172 | EA2's LSB is decided |
| S+173 | `cal2` falls. `reg_dis_q` stays forced for 20 edges (0.61 ms) from here, then follows `reg_dis` again. |
| S+213 | trim busy falls, `trim_done` rises and stays high until the next `trim_start` |

A trim takes 213 cycles (6.50 ms). There is one cycle with neither `cal` high between the two SARs.
`trim_start` is edge-detected, so holding it high trims once, and a `trim_start` during a trim is
ignored (it neither restarts nor queues a trim). If the clock stops during a trim, the busy register
and so `smp` stay high, and no hold can begin on a half-trimmed EA.

The SAR ends on the highest code whose comparator reading is 0. The trim DAC shifts the EA's trip
point by half a step while `cal` is high, so this is the code nearest zero follower error (trim DAC
notes, "Operation").

## Code load

A rising edge of `code_load` takes `code_in` with the request. The code is loaded (`d1` =
`code_in[4:0]`, `d2` = `code_in[9:5]`) at the first edge where `az` is high and no trim runs. In a
sample phase that is the next edge. In hold the request waits for the next sample phase, across a
stopped clock too. During a trim it waits for the trim's end and a sample phase. A `trim_start`
cancels a load still pending.

## REG_DIS and the wells

`reg_dis_q` moves only at edges where `smp` is high, so the wells never change in hold. Outside the
forced windows below it follows `reg_dis`.

Each EA leaves its trim at a rail, and its well must not follow it there, or the p+ junctions held at
VREF would be forward biased (review table, R2). We therefore force `reg_dis_q` high from the edge
at which `cal1` falls, through EA2's trim and the first 20 edges after `cal2` falls. The second half
of the tail gives `reg_dis` back while `smp` is still high.

A reset can leave an EA at a rail (a reset during EA2's trim with `az` low clears `cal2`, the busy
register and `smp` at once, and a hold begins). `reg_dis_q` therefore resets high and stays high
through that hold and the first 21 edges of the next sample phase (SETTLE_CYCLES/2 + 1), then follows
`reg_dis` from the 22nd. A code-load request or a trim start ends this force, and `reg_dis_q` then
follows `reg_dis` from the next edge in a sample phase. The wells are not
released at a sample phase's last edge, because the well's step would couple onto X as S1 opens and
the clock may stop in hold.

| register | reset value |
|---|---|
| d1, d2 | 16 |
| cal1, cal2, trim busy, trim_done | 0 |
| reg_dis_q | 1 |

## d_cosim model for ngspice

The wrapper `logic/amalf_ctrl_cosim.v` presents the controller with one input and one output vector,
because ngspice maps the instance's nodes onto the top module's ports in order, each vector MSB first.
The first node listed in each SPICE vector is therefore the MSB:

- inputs: clk, rst_n, az, reg_dis, trim_start, code_load, code_in[9:0], cmp1, cmp2
- outputs: smp, reg_dis_q, cal1, cal2, d1[4:0], d2[4:0], trim_done, code_out[9:0]

There are two builds of the same wrapper:

| build | command | simulation= | use |
|---|---|---|---|
| Icarus, `build/logic/amalf_ctrl_cosim.vvp` | `make -C logic cosim` | `"ivlng"` with `sim_args=["amalf_ctrl_cosim.vvp"]` | `logic/cosim_demo.sp` |
| Verilator, `build/logic/amalf_ctrl_cosim.so` | `make -C logic cosim_so` | the path of the .so | every system bench (`benches/inc/ctrl.sp`) |

The Icarus model runs once in an ngspice process. A second analysis prints "This VVP simulation has
already run and can not be reused" and the instance has no ports. The Verilator model starts afresh
at every analysis, so a deck can trim in one transient and hold in the next. Note that it starts with
every register at 0, not at its reset value, so every analysis must begin with `rst_n` low for a
cycle or two (with `rst_n` high from time 0 it gives `d1` = `d2` = 0). A relative `sim_args` or .so
path is read from ngspice's working folder.

The working instances are `benches/inc/ctrl.sp` (Verilator, current-source bridges across 3 kOhm)
and `logic/cosim_demo.sp` (Icarus, voltage bridges). A few rules apply to any new instance:

- The adc_bridge has one threshold (`in_low` = `in_high` = VDDD/2). A band between them gives x, and
  an x on `clk` makes two rising edges of one.
- `clk` and every input pass the same bridge delay, and inputs change at falling clock edges.
- The `reg_dis` input (`reg_dis_req` in the benches) changes at least one clock edge before `az`
  falls, because `reg_dis_q` takes it only in a sample phase.
- amalf_ana takes the codes LSB first (`d1_0` ... `d1_4`), the bridge vectors MSB first.

## Verification

The cocotb module `logic/tests/test_amalf_ctrl.py` models each EA under trim as a comparator,
`cmp_k = vos_k + (code_k - 15.5) * 0.5 mV > 0`, seen only a number of cycles after its code (or
`cal_k`) last changed, 12 by default. Before that it reads a random bit or, in the slow EA tests, the
wrong rail. With `cal_k` low it reads a random bit, which the controller must ignore. A monitor in
every test checks at every change that `cal1` and `cal2` are never high together, that no `cal` is
high with `smp` low, that `smp` = `az` OR busy, and that `reg_dis_q` changes only with `smp` high.

| test | checks |
|---|---|
| test_reset_state | reset values without a clock, and an asynchronous reset in the middle of a trim |
| test_reset_no_unknown | no X or Z on any output from the reset on: reset without a clock, release, idle, a trim, a code load, a hold with the clock stopped |
| test_trim_offsets (10 cases) | offset pairs from (0, 0) to (-12, +20) mV: within one code of the ideal code, 0 or 31 beyond 7.75 mV, equal to a perfect SAR |
| test_trim_random_offsets | 12 seeded pairs within 10 mV, trimmed back to back |
| test_wait_count_slow_ea | an EA that turns only CYCLES_PER_BIT - 1 cycles after a change, on the wrong rail until then, gives the right codes |
| test_wait_count_control | the same EA one cycle slower gives wrong codes, so the test above catches a sample one cycle early |
| test_trim_timeline | busy, `cal1` one cycle later, 17-cycle bits, the one-cycle gap, the length of `cal2`, 40 cycles from `cal2`'s fall to busy's fall, at least 1 ms |
| test_smp_gating | `smp` follows `az` with the clock stopped, stays high through a trim with `az` low or toggling, and falls at least 1 ms after `cal2` |
| test_code_load_in_sample | load at the next edge with `az` high, a held `code_load` loads once |
| test_code_load_deferred_in_hold | a load requested in hold survives 20 cycles and a 2 ms stopped clock and lands at the first sample edge |
| test_code_load_and_trim | a pending load is cancelled by `trim_start`, and a load during a trim waits for its end and `az` |
| test_reg_dis | `reg_dis_q` frozen in hold and following in sample, forced from `cal1`'s fall through the first half of the tail and not during EA1's SAR |
| test_reset_in_sar2_keeps_wells | a reset during EA2's trim with `az` low keeps `reg_dis_q` high through the hold and the first 20 edges of the next sample phase, and releases it before that phase ends |
| test_trim_done_and_start | 213-cycle trim, a held `trim_start` trims once, a `trim_start` during a trim is ignored, the done and busy handshake |

That makes 22 tests. `logic/ctrl_sim` runs them on the RTL and on the netlist from the flow's own
synthesis step with the kit's cell models, and prints `failures = N` over both. It prints no figure
and exits 2 when a run is not valid (a missing tool or venv, a failed synthesis or compile, a
simulator crash, no result file, or fewer results than the regression announced). Place and route
and the gate-level runs are described in the note "Trim controller: place and route, gate-level
tests" (`doc/controller.md`).

| figure | value | run |
|---|---|---|
| controller tests, RTL / synthesised netlist | 0 of 22 failing / 0 of 22 failing | bench `ctrl_sim` in the clean-clone run (run log, "The whole sign-off of the last-parts session") |
| planted fault `tests/faults/sar_keep_flip.patch` (keep and clear swapped) | 28 failing, 14 of 22 on each view | `ctrl_sim` on a patched copy (run log, "Controller flow and tests"), and the clean-clone run's faults |
| demo codes, stand-in offsets of +2.1 and -3.4 mV (ideal codes 11 and 22) | 11 and 22 at VDDD 1.2, 1.08 and 1.32 V | `make -C logic cosim_demo CORNER=tt`, `ss_cold`, `ff_hot` |
| trim length, `smp` rise to `trim_done` | 6.500 ms at each VDDD | the same |
| `smp` after `cal2` falls, `az` low | 1.221 ms at each VDDD | the same |
| `cal1` with `cal2`, or a `cal` with `smp` low | never | the same |
| `smp` in hold with the clock stopped | 0 V | the same |

The demo has no kit device, so its corner sets only the logic level. Its stand-in comparators are
B-sources behind a 100 us RC, not amalf_ana. The system benches run the controller with amalf_ana.

## Files and commands

| file or command | content |
|---|---|
| `logic/amalf_ctrl.sv` | the controller |
| `logic/tests/test_amalf_ctrl.py`, `logic/tests/Makefile` | cocotb tests on Icarus |
| `logic/ctrl_sim` | both test runs, one line `failures = N`, logs in `build/logic/ctrl_sim/` |
| `logic/amalf_ctrl_cosim.v` | d_cosim wrapper |
| `make -C logic cosim`, `cosim_so` | the Icarus and Verilator models |
| `make -C logic cosim_demo [CORNER=tt\|ss_cold\|ff_hot]` | `logic/cosim_demo.sp` in `build/logic/cosim_demo.CORNER/` |
| `make -C logic lint` | Verilator lint of both files, Yosys synthesis and check |
| `make -C logic flow` | place and route (`logic/flow/run`) |
