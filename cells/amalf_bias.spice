* amalf_bias: weak-inversion beta multiplier with start-up, sink outputs and the DACs' V-to-I converter
.subckt amalf_bias VDD VSS VREF IB_EA1 IB_EA2 IB_BUF IDAC1 IDAC2

* The hv models are fitted up to L = 10u: a longer device is a series stack of 10u segments on one
* gate (the top segment keeps its name, the others add _2, _3, ...).
* ---- beta multiplier core (PMOS degenerated pair, each n-well on its own source) ----
* PMOS unit 100u/1u (ten 10u fingers): deep enough in weak inversion at 0.25 uA that the
* moderate-inversion excess of I*R_B stays near 6% and drifts little with T (wider gained
* nothing, see bias.md); n-well on source so I_B carries the same n as the EA's PMOS pair.
xm1p  pg  pg VDD VDD sg13_hv_pmos w=100u l=1u ng=10  ; 1x diode of the pair
xm2p1 ng  pg sb  sb  sg13_hv_pmos w=100u l=1u ng=10  ; K = 8 units, each its own instance,
xm2p2 ng  pg sb  sb  sg13_hv_pmos w=100u l=1u ng=10  ;   one shared n-well on sb
xm2p3 ng  pg sb  sb  sg13_hv_pmos w=100u l=1u ng=10
xm2p4 ng  pg sb  sb  sg13_hv_pmos w=100u l=1u ng=10
xm2p5 ng  pg sb  sb  sg13_hv_pmos w=100u l=1u ng=10
xm2p6 ng  pg sb  sb  sg13_hv_pmos w=100u l=1u ng=10
xm2p7 ng  pg sb  sb  sg13_hv_pmos w=100u l=1u ng=10
xm2p8 ng  pg sb  sb  sg13_hv_pmos w=100u l=1u ng=10
* R_B: one rhigh unit, about 341 kOhm at typ 27 C (sets I_B = 0.5 uA with the x2 mirror)
xrb   VDD sb VSS rhigh w=0.5u l=105u
* NMOS mirror unit 1u/20u (two segments): strong inversion (Vov about 0.3 V) for matching, long for
* output resistance; the same unit makes every I_B output.
xm3n    ng     ng   m3n_1  VSS sg13_hv_nmos w=1u l=10u  ; diode, carries the K-side branch
xm3n_2  m3n_1  ng   VSS    VSS sg13_hv_nmos w=1u l=10u
xm4n    pg     ng   m4n_1  VSS sg13_hv_nmos w=1u l=10u  ; 1:1, forces equal branch currents
xm4n_2  m4n_1  ng   VSS    VSS sg13_hv_nmos w=1u l=10u

* ---- start-up: SU high only while the core is off ----
* bleed: three PMOS diodes of 0.3u/50u (five segments each) from VDD, 9 to 36 nA with SU low.
* Diodes of 100u in ten segments left some operating points unsolved, so each is 50u.
xs1     s1     s1   s1_1   VDD sg13_hv_pmos w=0.3u l=10u
xs1_2   s1_1   s1   s1_2   VDD sg13_hv_pmos w=0.3u l=10u
xs1_3   s1_2   s1   s1_3   VDD sg13_hv_pmos w=0.3u l=10u
xs1_4   s1_3   s1   s1_4   VDD sg13_hv_pmos w=0.3u l=10u
xs1_5   s1_4   s1   VDD    VDD sg13_hv_pmos w=0.3u l=10u
xs2     s2     s2   s2_1   s1  sg13_hv_pmos w=0.3u l=10u
xs2_2   s2_1   s2   s2_2   s1  sg13_hv_pmos w=0.3u l=10u
xs2_3   s2_2   s2   s2_3   s1  sg13_hv_pmos w=0.3u l=10u
xs2_4   s2_3   s2   s2_4   s1  sg13_hv_pmos w=0.3u l=10u
xs2_5   s2_4   s2   s1     s1  sg13_hv_pmos w=0.3u l=10u
xs3     su     su   s3_1   s2  sg13_hv_pmos w=0.3u l=10u
xs3_2   s3_1   su   s3_2   s2  sg13_hv_pmos w=0.3u l=10u
xs3_3   s3_2   su   s3_3   s2  sg13_hv_pmos w=0.3u l=10u
xs3_4   s3_3   su   s3_4   s2  sg13_hv_pmos w=0.3u l=10u
xs3_5   s3_4   su   s2     s2  sg13_hv_pmos w=0.3u l=10u
* detector: a core unit; sinks up to I_B/2 once the core runs, so SU sits near VSS
xsu3    su     ng   su3_1  VSS sg13_hv_nmos w=1u l=10u
xsu3_2  su3_1  ng   VSS    VSS sg13_hv_nmos w=1u l=10u
* kick: pulls the PMOS gates down while SU is high; off (VGS near 0) once started
xsu1  pg  su VSS VSS sg13_hv_nmos w=1u l=1u

* ---- I_B outputs (sinks), two or four core units each ----
xob1a   IB_EA1 ng   ob1a_1 VSS sg13_hv_nmos w=1u l=10u
xob1a_2 ob1a_1 ng   VSS    VSS sg13_hv_nmos w=1u l=10u
xob1b   IB_EA1 ng   ob1b_1 VSS sg13_hv_nmos w=1u l=10u
xob1b_2 ob1b_1 ng   VSS    VSS sg13_hv_nmos w=1u l=10u
xob2a   IB_EA2 ng   ob2a_1 VSS sg13_hv_nmos w=1u l=10u
xob2a_2 ob2a_1 ng   VSS    VSS sg13_hv_nmos w=1u l=10u
xob2b   IB_EA2 ng   ob2b_1 VSS sg13_hv_nmos w=1u l=10u
xob2b_2 ob2b_1 ng   VSS    VSS sg13_hv_nmos w=1u l=10u
xobba   IB_BUF ng   obba_1 VSS sg13_hv_nmos w=1u l=10u
xobba_2 obba_1 ng   VSS    VSS sg13_hv_nmos w=1u l=10u
xobbb   IB_BUF ng   obbb_1 VSS sg13_hv_nmos w=1u l=10u
xobbb_2 obbb_1 ng   VSS    VSS sg13_hv_nmos w=1u l=10u
xobbc   IB_BUF ng   obbc_1 VSS sg13_hv_nmos w=1u l=10u
xobbc_2 obbc_1 ng   VSS    VSS sg13_hv_nmos w=1u l=10u
xobbd   IB_BUF ng   obbd_1 VSS sg13_hv_nmos w=1u l=10u
xobbd_2 obbd_1 ng   VSS    VSS sg13_hv_nmos w=1u l=10u

* ---- V-to-I converter: forces VREF across R_D, VREF on gates only ----
* OTA tail: 1/6 of a core unit (1u/120u, twelve segments), about 40 nA
xct     tl     ng   ct_1   VSS sg13_hv_nmos w=1u l=10u
xct_2   ct_1   ng   ct_2   VSS sg13_hv_nmos w=1u l=10u
xct_3   ct_2   ng   ct_3   VSS sg13_hv_nmos w=1u l=10u
xct_4   ct_3   ng   ct_4   VSS sg13_hv_nmos w=1u l=10u
xct_5   ct_4   ng   ct_5   VSS sg13_hv_nmos w=1u l=10u
xct_6   ct_5   ng   ct_6   VSS sg13_hv_nmos w=1u l=10u
xct_7   ct_6   ng   ct_7   VSS sg13_hv_nmos w=1u l=10u
xct_8   ct_7   ng   ct_8   VSS sg13_hv_nmos w=1u l=10u
xct_9   ct_8   ng   ct_9   VSS sg13_hv_nmos w=1u l=10u
xct_10  ct_9   ng   ct_10  VSS sg13_hv_nmos w=1u l=10u
xct_11  ct_10  ng   ct_11  VSS sg13_hv_nmos w=1u l=10u
xct_12  ct_11  ng   VSS    VSS sg13_hv_nmos w=1u l=10u
* NMOS input pair 1u/40u (four segments): moderate inversion at 20 nA, so gm is low (about 0.23 uS)
* and the loop crosses at 25 to 50 kHz with a 1 pF Cc; A on the diode side (non-inverting)
xca1    d1     afb  ca1_1  VSS sg13_hv_nmos w=1u l=10u
xca1_2  ca1_1  afb  ca1_2  VSS sg13_hv_nmos w=1u l=10u
xca1_3  ca1_2  afb  ca1_3  VSS sg13_hv_nmos w=1u l=10u
xca1_4  ca1_3  afb  tl     VSS sg13_hv_nmos w=1u l=10u
* loop probe of the converter (Tian's injection in the loop bench); a wire in layout
vtian a   afb  0
xca2    og     VREF ca2_1  VSS sg13_hv_nmos w=1u l=10u
xca2_2  ca2_1  VREF ca2_2  VSS sg13_hv_nmos w=1u l=10u
xca2_3  ca2_2  VREF ca2_3  VSS sg13_hv_nmos w=1u l=10u
xca2_4  ca2_3  VREF tl     VSS sg13_hv_nmos w=1u l=10u
* PMOS load 2u/8u: long for output resistance (OTA gain about 400)
xca3  d1  d1 VDD VDD sg13_hv_pmos w=2u l=8u
xca4  og  d1 VDD VDD sg13_hv_pmos w=2u l=8u
* Cc 1 pF, Miller across the pass device (pole splitting: node A, R_D = 12.1 MOhm
* with its own capacitance, moves out to about 300 kHz); phase margin 70 to 75 deg
xcc   og  a  cap_cmim w=26u l=26u
* pass device and mirror: PMOS unit 1u/10u (moderate-strong inversion at 62 nA)
xcpa  a   og VDD VDD sg13_hv_pmos w=1u l=10u      ; 2 units: I_R = VREF/R_D = 125 nA
xcpb  a   og VDD VDD sg13_hv_pmos w=1u l=10u
xcpm  nd  og VDD VDD sg13_hv_pmos w=1u l=10u      ; 1 unit: 62 nA to the NMOS diode
* R_D: 35.5 units of R_B's segment (about 341 kOhm at typ 27 C), interleaved with it: 35 in series
* and a parallel pair. It sets the trim step to 0.517 mV, so that codes 0 and 31 reach -8 and +8 mV
* despite the EA's -0.1 mV systematic offset; every unit is the same segment, so the step keeps R_B/R_D.
xrd1  a   r1  VSS rhigh w=0.5u l=105u
xrd2  r1  r2  VSS rhigh w=0.5u l=105u
xrd3  r2  r3  VSS rhigh w=0.5u l=105u
xrd4  r3  r4  VSS rhigh w=0.5u l=105u
xrd5  r4  r5  VSS rhigh w=0.5u l=105u
xrd6  r5  r6  VSS rhigh w=0.5u l=105u
xrd7  r6  r7  VSS rhigh w=0.5u l=105u
xrd8  r7  r8  VSS rhigh w=0.5u l=105u
xrd9  r8  r9  VSS rhigh w=0.5u l=105u
xrd10 r9  r10 VSS rhigh w=0.5u l=105u
xrd11 r10 r11 VSS rhigh w=0.5u l=105u
xrd12 r11 r12 VSS rhigh w=0.5u l=105u
xrd13 r12 r13 VSS rhigh w=0.5u l=105u
xrd14 r13 r14 VSS rhigh w=0.5u l=105u
xrd15 r14 r15 VSS rhigh w=0.5u l=105u
xrd16 r15 r16 VSS rhigh w=0.5u l=105u
xrd17 r16 r17 VSS rhigh w=0.5u l=105u
xrd18 r17 r18 VSS rhigh w=0.5u l=105u
xrd19 r18 r19 VSS rhigh w=0.5u l=105u
xrd20 r19 r20 VSS rhigh w=0.5u l=105u
xrd21 r20 r21 VSS rhigh w=0.5u l=105u
xrd22 r21 r22 VSS rhigh w=0.5u l=105u
xrd23 r22 r23 VSS rhigh w=0.5u l=105u
xrd24 r23 r24 VSS rhigh w=0.5u l=105u
xrd25 r24 r25 VSS rhigh w=0.5u l=105u
xrd26 r25 r26 VSS rhigh w=0.5u l=105u
xrd27 r26 r27 VSS rhigh w=0.5u l=105u
xrd28 r27 r28 VSS rhigh w=0.5u l=105u
xrd29 r28 r29 VSS rhigh w=0.5u l=105u
xrd30 r29 r30 VSS rhigh w=0.5u l=105u
xrd31 r30 r31 VSS rhigh w=0.5u l=105u
xrd32 r31 r32 VSS rhigh w=0.5u l=105u
xrd33 r32 r33 VSS rhigh w=0.5u l=105u
xrd34 r33 r34 VSS rhigh w=0.5u l=105u
xrd35 r34 r35 VSS rhigh w=0.5u l=105u
xrd36 r35 VSS VSS rhigh w=0.5u l=105u
xrd37 r35 VSS VSS rhigh w=0.5u l=105u
* NMOS diode and I_DREF outputs, unit 1u/40u in four segments (Vov about 0.3 V at 62 nA)
xcnd    nd     nd   cnd_1  VSS sg13_hv_nmos w=1u l=10u
xcnd_2  cnd_1  nd   cnd_2  VSS sg13_hv_nmos w=1u l=10u
xcnd_3  cnd_2  nd   cnd_3  VSS sg13_hv_nmos w=1u l=10u
xcnd_4  cnd_3  nd   VSS    VSS sg13_hv_nmos w=1u l=10u
xod1a   IDAC1  nd   od1a_1 VSS sg13_hv_nmos w=1u l=10u
xod1a_2 od1a_1 nd   od1a_2 VSS sg13_hv_nmos w=1u l=10u
xod1a_3 od1a_2 nd   od1a_3 VSS sg13_hv_nmos w=1u l=10u
xod1a_4 od1a_3 nd   VSS    VSS sg13_hv_nmos w=1u l=10u
xod1b   IDAC1  nd   od1b_1 VSS sg13_hv_nmos w=1u l=10u
xod1b_2 od1b_1 nd   od1b_2 VSS sg13_hv_nmos w=1u l=10u
xod1b_3 od1b_2 nd   od1b_3 VSS sg13_hv_nmos w=1u l=10u
xod1b_4 od1b_3 nd   VSS    VSS sg13_hv_nmos w=1u l=10u
xod2a   IDAC2  nd   od2a_1 VSS sg13_hv_nmos w=1u l=10u
xod2a_2 od2a_1 nd   od2a_2 VSS sg13_hv_nmos w=1u l=10u
xod2a_3 od2a_2 nd   od2a_3 VSS sg13_hv_nmos w=1u l=10u
xod2a_4 od2a_3 nd   VSS    VSS sg13_hv_nmos w=1u l=10u
xod2b   IDAC2  nd   od2b_1 VSS sg13_hv_nmos w=1u l=10u
xod2b_2 od2b_1 nd   od2b_2 VSS sg13_hv_nmos w=1u l=10u
xod2b_3 od2b_2 nd   od2b_3 VSS sg13_hv_nmos w=1u l=10u
xod2b_4 od2b_3 nd   VSS    VSS sg13_hv_nmos w=1u l=10u
.ends amalf_bias
