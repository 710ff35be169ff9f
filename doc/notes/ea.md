# amalf_ea: error amplifier (first cut)

`cells/amalf_ea.spice`, ports `.subckt amalf_ea VDD VSS INP INN OUT IB TRP TRN CAL CALB`.

## What it does

A two-stage Miller amplifier with a nulling resistor. It is used as a unity follower in the hold
regulation loop: INP is on the hold node (about 1.5 V) and INN is tied to OUT outside the block.
Its output drives the far terminal and the n-well of the hold-side PMOS switch.

- Input pair: PMOS 80u/2u (8 fingers), bulk on the common source. It runs at I_B per device, with a
  tail of 2*I_B mirrored from the IB diode. gm1/I_B is 23/V at tt, close to the kit's weak-inversion
  limit of about 26/V.
- Load: an NMOS mirror, 2u/10u.
- Second stage: an NMOS 2u/1u common-source stage at 4*I_B = 2 uA, with a PMOS current-source load.
- Bias: one PMOS unit of 2u/4u per I_B. The IB diode is one unit, the tail two, the second-stage load
  four.
- Compensation, from TRN to OUT: an NMOS switch (gate CALB), then Rz (rhigh, 85 kOhm at tt), then
  Cc (cap_cmim, 1.0 pF, bottom plate on OUT).
- TRP is the mirror's diode node (the INN device's drain). TRN is the first-stage output (the INP
  device's drain). Current into TRP raises OUT and current into TRN lowers it. With IOP on TRP and
  ION on TRN, a higher trim code therefore raises OUT:
  error OUT - INP = Vos + (k - 15.5)*2*I_unit/gm1.
- CAL high (CALB low) is the trim mode. The Cc switch opens and a small NMOS (gate CAL) grounds the
  inner node of the compensation branch, so OUT's swing cannot pull that node below VSS. The
  amplifier then works as an uncompensated comparator and swings rail to rail. Cc and Rz stay on OUT
  as a 1 pF load to ground.

## Figures (each printed by the named deck under benches/blocks/, `benches/blocks/run DECK corner`)

The I_B sink follows I_B(T) = 0.5u*(T/300.15)/R(T). Each of TRP and TRN gets the DAC's mid-code current,
15.5*I_DREF/42, from a separate supply. INP is at 1.5 V, and the 30 kOhm feedback switch is in place.

| figure | tt | ss_cold | ff_hot | deck |
|---|---|---|---|---|
| I_B (uA) | 0.500 | 0.428 | 0.632 | ea_ac |
| supply with IB branch (uA), normal / trim | 3.51 / 3.51 | 3.00 / 3.00 | 4.43 / 4.44 | ea_ac / ea_cmp |
| A0 (dB) | 101.9 | 102.6 | 100.7 | ea_ac |
| GBW (MHz), 50 fF / 500 fF | 1.94 / 1.85 | 2.02 / 1.88 | 2.10 / 2.01 | ea_ac |
| phase margin (deg), 50 fF / 500 fF | 93.2 / 81.3 | 106.9 / 94.0 | 77.4 / 65.9 | ea_ac |
| follower error, no mismatch (mV) | -0.094 | -0.083 | -0.114 | ea_ac |
| pre-trim offset sigma (mV), 20 seeds (1..20) | 0.865 | 0.860 | 0.868 | ea_ofs (MISMATCH=1) |
| comparator trip at 0.6 V read-back (uV) | 85 | 76 | 105 | ea_cmp |
| crossing time, +0.1 mV from the low rail, 0.6 V / VDD/4 (us) | 10.6 / 10.9 | 12.0 / 12.2 | 9.0 / 9.3 | ea_cmp |
| crossing time, -0.1 mV from the high rail, 0.6 V / VDD/4 (us) | 7.8 / 7.6 | 8.7 / 8.5 | 6.7 / 6.5 | ea_cmp |
| trim-mode swing: OUT low (mV) / OUT high below VDD (mV) | 4.9 / 0.0 | 3.8 / -0.1 | 7.3 / -0.06 | ea_cmp |
| return from trim to follower, settled to 0.1 mV (us) | 1.4 | 2.7 | 1.3 | ea_mode |

Notes on the figures:
- **Phase margin and A0.** These come from the follower loop gain. The loop is broken at the INN gate
  (1 TH and 1 F), with INN's 0.18 pF input load kept as a replica. The gain margin is 31 to 40 dB; ea_ac prints it.
- **Monte Carlo.** The offset figures are from
  `for s in $(seq 1 20); do MISMATCH=1 SEED=$s benches/blocks/run benches/blocks/ea_ofs.sp CORNER; done`.
  Over the 20 seeds the mean is -0.06 mV and the spread runs from -1.67 to +1.62 mV.
- **Offset budget by hand.**
  - Pair: 4.5 mV*um*sqrt(2)/sqrt(160 um2) = 0.50 mV.
  - Mirror: 7 mV*um*sqrt(2)/sqrt(20 um2) * gm3/gm1 (0.34) = 0.75 mV.
  - Total: 0.90 mV.
- **Decision time.** OUT is first driven to a rail by 8 mV the other way, as after an MSB decision.
  The input then steps to 0.1 mV beyond the trip point, which is the DC input where OUT equals the
  threshold. The budget is 50 us.
- **Sensitivity runs** (scratch copies of ea_ac, not kept):
  - At ff_hot with a 50 kOhm switch, the phase margin is 63.5 deg at 500 fF.
  - At ff_hot with a 1 pF load, it is 56.2 deg.
  - With INP at 1.4 V and 1.6 V, A0 and the phase margin move by less than 1 dB and 1 deg at ss_cold
    and ff_hot.

## With the DAC (benches/blocks/ea_trim.sp, amalf_ea + amalf_trimdac)

The EA runs as a follower with 500 fF and 30 kOhm. The DAC's IOP goes to TRP and ION to TRN. I_B and
I_DREF come from ideal sinks that follow the bias's laws. The code is swept from 0 to 31 at 0, 27 and
70 C.

| | tt | ss (process, VDD 3.0) | ff (process, VDD 3.6) |
|---|---|---|---|
| error at codes 0 / 15 / 16 / 31, 27 C (mV) | -7.78 / -0.34 / +0.15 / +7.60 | -7.88 / -0.34 / +0.16 / +7.70 | -7.69 / -0.34 / +0.15 / +7.50 |
| step at 0 / 27 / 70 C (mV) | 0.4899 / 0.4961 / 0.5078 | 0.4963 / 0.5026 / 0.5145 | 0.4838 / 0.4899 / 0.5016 |
| step drift against 27 C, 0 C / 70 C | -1.25 % / +2.37 % | -1.25 % / +2.37 % | -1.25 % / +2.37 % |
| worst DNL (steps), no mismatch | 0.005 | 0.005 | 0.005 |

- The step is flat within +/-3 % (design review R4).
- The polarity is as in the contract: a higher code gives a higher OUT.
- With mismatch (SEED 1 to 4 at tt), the worst DNL is 0.06 to 0.12 steps and the step is 0.485 to
  0.498 mV at 27 C.

## What failed on the way (cause and fix)

- **Trim step too large.** With I_unit = I_DREF/32, the step was 0.70 mV (pair 40u/2u) and 0.65 mV
  (pair 80u/2u), not 0.5 mV.
  - Cause: the kit's hv PMOS has a slope factor of about 1.45 and sits near, but not deep in, weak
    inversion. gm1/I_B is 23/V, not the 30/V the contract assumes.
  - Fix: the DAC's reference is 42 units (I_unit = I_DREF/42), which gives 0.496 mV at tt.
- **Step drift at 70 C.** With the 40u/2u pair the step drifted +2.8 % at 70 C, too close to +3 %.
  - Cause: the pair was in moderate inversion.
  - Fix: an 80u/2u pair, which gives +2.4 % (-1.25 % at 0 C).
- **Phase margin oversized.** The first cut with Cc 1.5 pF and Rz 57 kOhm had 73 to 103 deg.
  - Fix: Cc 1.0 pF and Rz 85 kOhm (a LHP zero near 4 MHz) give 66 to 107 deg, on 33 % less area.
- **Decision-time deck, trip offset not applied.** The meas result was referenced with `$&` after a
  new plot had opened, so `alter` silently left the offset at 0, and one run "crossed" at 100 us.
  - Fix: `alter vofs dc = vtrip` right after the meas, with vofs reset to 0 before each sweep.
- **Decision-time deck, wrong start state.** ngspice takes a PWL source's dc value for the
  operating point, not its t = 0 value.
  - Fix: the dc value is set equal to the t = 0 value.
- **Operating-point vectors in loops.** A `$var` inside an `@device[param]` vector name in a foreach
  is not substituted.
  - Fix: the names are written out in full.

## Still open

- **Step law under the real bias.** The drift is +2.37 % at 70 C under the ideal law of the brief,
  0.6 % inside the limit. The real beta multiplier gives I_B proportional to n_bias(T)*T/R(T), and
  amalf_bias's core is a weak-inversion hv PMOS pair with its wells on the sources, like this pair.
  - I ran a scratch copy of ea_trim with the amalf_bias then in the working tree (not mine; it has changed since) in place
    of the ideal sinks. VREF was 1.5 V through 10 kOhm.
  - Results, at 0 / 27 / 70 C:
    - tt: step 0.4936 / 0.4957 / 0.4994 mV (-0.43 % / +0.75 %);
    - ss process: 0.4894 / 0.4909 / 0.4935 mV;
    - ff process: 0.5025 / 0.5055 / 0.5108 mV.
  - So n(T) cancels as planned. The lead's own bench should confirm this with the final bias.
- **Phase margin in the real loop.** The lowest margin is at ff_hot with 500 fF: 65.9 deg, and
  56 deg with 1 pF. The mirror pole (about 3.5 MHz, from the 80u pair's drain and the 2u/10u mirror
  gates) and the output pole limit it. The loop bench must confirm it with the real well and switch
  loads.
- **Input capacitance on the hold node.** INP's gate adds about 0.2 to 0.3 pF (cgg of the 80u/2u
  device is 0.28 pF) to X (EA1) or Y (EA2). The lead should count it in the hold-node capacitance and
  in the charge-sharing figures.
- **Trim-to-follower transient.** On return to the follower, the inner node of the compensation
  branch is at 0 V, so OUT makes a 1.5 V transient that settles in under 3 us. It happens inside the
  sample phase, as planned.
- **Not run:**
  - noise and PSRR;
  - extraction and layout;
  - the decision time with the real amalf_lsdn gate as load (20 fF used) and with code changes in
    place of input steps;
  - more than 20 mismatch seeds.
