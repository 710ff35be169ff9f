# Sampler and phase logic (amalf_sampler, amalf_phase)

The sampler stores VIN - VREF on C, a 5 pF cap_cmim with its top plate on X, during the sample
phase. In hold X floats and S3 joins it to Y, the buffer's input. S1 (X to A) and S4 (Y to B) are
PMOS switches in the wells W1 and W2, which the error amplifiers drive to the held voltage; S2, S3,
S5, S6, S7 and the selectors are transmission gates. Every p+ junction on X or Y sits in W1 or W2, so
only S3's NMOS half (at minimum diffusion) keeps a biased n+ junction on the held node. EA1's
non-inverting input is X and EA2's is Y (amalf_core). The switches carry no DC current, so all are
at minimum W and L, with the least charge injected and the least junction area.

| switch | between | on |
|---|---|---|
| S1 | X and A (PMOS in W1) | sample (P1) |
| S2 | A and VREF | sample, hold with REG_DIS, and the sample-to-hold gap (P2) |
| S3 | X and Y | hold (P3) |
| S4 | Y and B (PMOS in W2) | sample (P1) |
| S5 | B and VREF | as S2 (P2) |
| S6, S7 | EO1 and A, EO2 and B | hold with regulation (P6) |
| well selector k | W_k to VDD, else to EO_k | WS_k |
| trim selector k | the sensed node to EN_k (PMOS in W_k) | CAL_k |
| follower selector k | EN_k to EO_k | outside trim |

## Phases

amalf_phase makes the sampler's drives from SMP, REGD and CALk (3.3 V CMOS of sg13_hv devices, fed by
amalf_lsup at full swing, so with no static current). S (sample) and H (hold) are never high
together: S = NOR(SMPB, Hd) and H = NOR(SMP, Sd), where Sd and Hd are S and H through a slow delay
line, so each phase starts only after the other has ended (S3, S6 and S7 open before S1, S2, S4 and
S5 close, and the other way round).

| drive | equation | reason |
|---|---|---|
| P1 | S | S1 and S4 in the sample phase |
| P2 | S or (H and REGD) or not Hd | A and B tied to VREF in sample, in hold with REG_DIS, and through the sample-to-hold gap until the delayed H is up, so they never float while S1 and S4 open and S6 and S7 close (design review F10) |
| P3 | H | S3 in hold |
| P6 | H and not REGD | S6 and S7 connect the EAs in hold with regulation |
| WS_k | CAL_k or REGD | well W_k to VDD during EA k's trim and in the conventional circuit |

The controller changes REGD and CAL only while SMP is high, so P2, P6 and WS never switch in hold.
The gates are minimum devices (PMOS 0.6/0.4 against NMOS 0.3/0.45 for a near-mid-rail threshold),
since they drive only minimum switch gates of a few fF; the delay line uses long channels
(L = 10 um) to starve its inverters.
