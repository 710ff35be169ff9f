# amalf_trimdac: 5-bit offset-trim current DAC (first cut)

`cells/amalf_trimdac.spice`, ports
`.subckt amalf_trimdac VDD VSS IREF D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B IOP ION`
(IOP wires to the EA's TRP, ION to TRN; VSS is unused because every device is a PMOS).

## What it does

The bias sinks I_DREF (120 nA at tt) from IREF. There it flows through 42 diode-connected unit PMOS
in parallel, each its own instance. The unit current is therefore I_unit = I_DREF/42: 2.86 nA at tt.

- **Output units.** 31 output units, each its own instance, mirror the reference. D0 has one unit,
  D1 two, D2 four, D3 eight and D4 sixteen.
- **Steering.** The units of bit k share a drain node NBk. A PMOS pair steers that node to IOP (gate
  DkB, on when Dk is high) or to ION (gate Dk, on when Dk is low).
- **Code mapping.** Code k = D4..D0 puts k units on IOP and 31-k units on ION.
- **Transfer.** One step moves 2*I_unit between the EA's first-stage nodes:
  - the step is 2*I_unit/gm1 = 0.496 mV at tt;
  - codes 0..31 cover -7.78..+7.60 mV around the EA's own offset;
  - a higher code gives a higher OUT.
- **Unit size, 2u/10u.**
  - L = 10 um is the longest the kit's model covers.
  - At about 3 nA the unit is in weak inversion (gm/Id about 23/V). There the current sigma is
    sigma(Vt)/(n*VT) and falls with area.
  - A 0.3u/10u unit (narrow and long) is still in moderate inversion with gm/Id 15/V, and gives
    3.6 %. 2u/10u gives about 2 %; 4u/10u gives 1.6 % at twice the gate load on IREF. These are from
    kit mismatch, over 4 seeds of 31 units each (a scratch deck, not kept).
- **Switches.** 0.5u/0.4u, for little charge and junction on the EA nodes. The on switch runs in
  weak inversion at 60 nA or less. The units keep more than 1.5 V across them, so they stay
  saturated whatever the EA node voltage (0.67 to 0.87 V over the corners).

## Deviation from the brief and the contract

The brief asks for 32 reference units (I_unit = I_DREF/32, 3.75 nA), and the contract for a
0.5 mV step with the EA pair at I_B per device. Both cannot hold together in this kit.

- **Why.** The hv PMOS pair reaches gm1/I_B = 23/V at tt, against the 30/V that
  2*(I_DREF/32)/gm1 = 0.5 mV assumes. Its slope factor is about 1.45, and even deep in weak
  inversion gm1/I_B would be about 26/V. With 32 units the step is 0.65 mV.
- **What I kept.** The step, the range (+/-7.75 mV), the pins, the bias currents, the polarity and
  the budgets.
- **What I changed.** The reference ratio, inside this block only: 42 units, 0.496 mV at tt 27 C.
- **Effect on supply.** The DAC draws less current: 0.21 uA in place of 0.24 uA.
- **Alternative.** Keep 32 units and set I_DREF to 91 nA in amalf_bias.

## Figures

Deck: benches/blocks/dac_dc.sp. IREF sinks I_DREF(T) = 120n/R(T). IOP is held at 0.83 V and ION at
0.72 V. The code is swept 0..31 at the corner's temperature.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I_unit (nA), mean of (IOP+ION)/31 | 2.864 | 2.691 | 3.168 |
| I_DREF/42 at that temperature (nA) | 2.857 | 2.686 | 3.157 |
| IOP at code 31 (nA) | 88.80 | 83.43 | 98.21 |
| off-switch leakage, IOP at code 0 (pA) | 0.03 | 0.002 | 5.1 |
| DNL / INL worst, no mismatch (LSB) | 0.0006 / 0.0003 | 0.0006 / 0.0003 | 0.0004 / 0.0002 |
| DNL worst over 20 seeds (LSB), mean of the 20 worsts | 0.22, 0.12 | 0.24, 0.13 | 0.19, 0.10 |
| INL worst over 20 seeds (LSB) | 0.15 | 0.17 | 0.13 |
| unit sigma from D0's current over 20 seeds (%) | 2.1 | 2.3 | 1.8 |
| supply (uA): reference + units | 0.209 | 0.196 | 0.231 |
| IREF below VDD (V): pin compliance | 0.60 | 0.68 | 0.49 |

- The Monte Carlo runs were
  `for s in $(seq 1 20); do MISMATCH=1 SEED=$s benches/blocks/run benches/blocks/dac_dc.sp CORNER; done`.
- In the mismatch runs, the sigma of bit k's current relative to 2^k units is 2.1 / 1.6 / 0.9 /
  0.65 / 0.38 % for D0..D4 at tt. That is near unit-sigma/sqrt(2^k).
- The IREF node's load is 2.6 pF (73 gates of 2u/10u) and its conductance is 2.7 uS.

With the EA (benches/blocks/ea_trim.sp; see doc/notes/ea.md):

- Follower error at tt 27 C: -7.78 / -0.34 / +0.15 / +7.60 mV at codes 0 / 15 / 16 / 31.
- Step at tt: 0.4899 / 0.4961 / 0.5078 mV at 0 / 27 / 70 C, that is -1.25 % / +2.37 %, within
  +/-3 %. The ss and ff process runs give the same figures to 0.02 %.
- Worst DNL in steps: 0.005 without mismatch, and 0.06 to 0.12 with mismatch (4 seeds, tt).

## What failed on the way (cause and fix)

- **Step 0.65 mV, not 0.5 mV.** With 32 reference units, the hv PMOS pair's gm1/I_B of 23/V was
  below the 30/V the contract assumes. Fix: 42 reference units.
- **Unit sigma 3.6 % for 0.3u/10u.** The narrow unit stays in moderate inversion at 3 nA, because
  L cannot exceed 10 um in the model. Fix: 2u/10u in weak inversion, about 2 %.
- **Vector functions in the DNL deck.** `max()` and `min()` do not take vectors in ngspice. Fix:
  `vecmax` and `vecmin`.

## Still open

- **Start-up load on IDAC.** The 2.6 pF on IREF must be charged by the bias's IDAC output. Slewing
  0.6 V at 120 nA takes about 13 us, inside the start-up bench's 100 us, but the startup bench
  should carry these loads.
- **IREF compliance at ff_hot.** IREF sits 0.49 V below VDD at ff_hot, just under the contract's
  0.5 V. The bias's sink gets more headroom from it, not less.
- **Real bias.** With the working-tree amalf_bias as I_B and I_DREF source (a scratch run, see
  ea.md), the step at tt is 0.4936 / 0.4957 / 0.4994 mV at 0 / 27 / 70 C.
- **Not run:**
  - the transient glitch when a code changes (it is static during hold; codes change only inside a
    sample phase);
  - layout: common-centroid units with dummies (the plan's step 2).

## Change by the lead after this report
The DAC has two more ports, CAL and CALB (`.subckt amalf_trimdac VDD VSS IREF D0..D4 D0B..D4B IOP ION
CAL CALB`): one more unit goes to ION only under CAL and to VSS otherwise. A code step moves one unit
from ION to IOP (two units differentially), so one unit on ION alone is half a step: the EA read as
a comparator trips half a step below the follower's zero and the SAR ends on the code nearest zero
error. (The first version added half a unit, a quarter step, and kept 15 where 16 was nearest:
design review F2.) The figures above were made before these changes.
