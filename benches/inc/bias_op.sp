* Starting guesses for amalf_bias instanced as xbias at the top of a block deck: its gates, start-up
* node, converter nodes and the nodes inside its long-device stacks, at typical levels. Without them
* Newton's first steps swing the nA nodes by kilovolts, and some operating points fall back to a
* transient one that leaves the converter unsettled.
.nodeset v(xbias.pg)={vdd-0.5} v(xbias.sb)={vdd-0.09} v(xbias.ng)=0.95
+ v(xbias.su)=0.01 v(xbias.og)={vdd-0.84} v(xbias.d1)={vdd-0.68}
+ v(xbias.a)=1.5 v(xbias.nd)=0.81 v(xbias.tl)=0.64
.nodeset v(xbias.s1)={2*vdd/3} v(xbias.s2)={vdd/3} v(xbias.s1_1)={vdd-0.18}
+ v(xbias.s1_2)={vdd-0.12} v(xbias.s1_3)={vdd-0.07} v(xbias.s1_4)={vdd-0.03}
+ v(xbias.s2_1)={2*vdd/3-0.18} v(xbias.s2_2)={2*vdd/3-0.12}
+ v(xbias.s2_3)={2*vdd/3-0.07} v(xbias.s2_4)={2*vdd/3-0.03}
+ v(xbias.s3_1)={vdd/3-0.18} v(xbias.s3_2)={vdd/3-0.12} v(xbias.s3_3)={vdd/3-0.07}
+ v(xbias.s3_4)={vdd/3-0.03}
.nodeset v(xbias.m3n_1)=0.08 v(xbias.m4n_1)=0.08 v(xbias.ob1a_1)=0.08
+ v(xbias.ob1b_1)=0.08 v(xbias.ob2a_1)=0.08 v(xbias.ob2b_1)=0.08
+ v(xbias.obba_1)=0.08 v(xbias.obbb_1)=0.08 v(xbias.obbc_1)=0.08
+ v(xbias.obbd_1)=0.08 v(xbias.su3_1)=0.005 v(xbias.ct_1)=0.22
+ v(xbias.ct_2)=0.17 v(xbias.ct_3)=0.14 v(xbias.ct_4)=0.12 v(xbias.ct_5)=0.1
+ v(xbias.ct_6)=0.08 v(xbias.ct_7)=0.065 v(xbias.ct_8)=0.05 v(xbias.ct_9)=0.036
+ v(xbias.ct_10)=0.023 v(xbias.ct_11)=0.011 v(xbias.ca1_1)=0.7
+ v(xbias.ca1_2)=0.67 v(xbias.ca1_3)=0.645 v(xbias.ca2_1)=0.7
+ v(xbias.ca2_2)=0.67 v(xbias.ca2_3)=0.645 v(xbias.cnd_1)=0.11
+ v(xbias.cnd_2)=0.061 v(xbias.cnd_3)=0.027 v(xbias.od1a_1)=0.11
+ v(xbias.od1a_2)=0.061 v(xbias.od1a_3)=0.027 v(xbias.od1b_1)=0.11
+ v(xbias.od1b_2)=0.061 v(xbias.od1b_3)=0.027 v(xbias.od2a_1)=0.11
+ v(xbias.od2a_2)=0.061 v(xbias.od2a_3)=0.027 v(xbias.od2b_1)=0.11
+ v(xbias.od2b_2)=0.061 v(xbias.od2b_3)=0.027
