* AMALF model: single-device sweeps of sg13_hv_nmos and sg13_hv_pmos at the corner, for the model's parameters
* Junctions: drain, source and gate on one node at V, bulk on its own 0 V probe (NMOS: V above the
* substrate; PMOS: the well at V, the rest at 0), so that no channel carries current and the probe
* reads both junctions of the device; four geometries a type (the held nodes' own, area x10,
* perimeter x10, gate edge x10) separate area, perimeter and gate-edge terms. Swept at three
* temperatures ($jtemps, set by model/bench.py) for the activation energy. The same sweeps carry the
* PMOS gate-induced drain leakage (xg4), which the kit switches on for the hv PMOS only.
* Junction geometries (as = ad, ps = pd, w): held-node size (0.102p, 1.28u, 0.3u), area x10, perimeter
* x10, and a 3u wide device (1.02p, 6.68u, 3u); the model fits I = 2 (Ja as + Jp ps + Jw w).
* Gate capacitance: 10u/10u devices, gate AC at 1 MHz, on (|VGS| = VDD) and off (VGS = 0), drain and
* source on one probe: Cox from the on gate capacitance less the overlaps, the overlap per width
* from the off device's gate-to-diffusion capacitance.
* Channels: the held nodes' switch sizes, source on the bulk (0 V), drain at 1 V (PMOS: -1 V), gate
* swept; the source probe reads the channel alone. Swept at the bench temperature.
* the circuit temperature of each analysis, as a node (1 V a degree)
btemp 0 tread i=temper
rtemp tread 0 1
* sweep node
vr r 0 0
* NMOS junctions: w, as (= ad), ps (= pd)
xn1 r r r bn1 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ held-node size
xn2 r r r bn2 sg13_hv_nmos w=0.3u l=0.45u as=1.02p ad=1.02p ps=1.28u pd=1.28u   $ area x10
xn3 r r r bn3 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=12.8u pd=12.8u $ perimeter x10
xn4 r r r bn4 sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ gate edge x10: a 3u x 0.34u diffusion
vbn1 bn1 0 0
vbn2 bn2 0 0
vbn3 bn3 0 0
vbn4 bn4 0 0
* PMOS junctions: the well at V, drain, source and gate on their own 0 V probe
xp1 dp1 dp1 dp1 r sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ held-node size
xp2 dp2 dp2 dp2 r sg13_hv_pmos w=0.3u l=0.4u as=1.02p ad=1.02p ps=1.28u pd=1.28u     $ area x10
xp3 dp3 dp3 dp3 r sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=12.8u pd=12.8u   $ perimeter x10
xp4 dp4 dp4 dp4 r sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u       $ gate edge x10: a 3u x 0.34u diffusion
vdp1 dp1 0 0
vdp2 dp2 0 0
vdp3 dp3 0 0
vdp4 dp4 0 0
* PMOS gate-induced drain leakage: xp4's geometry with its gate on the well, the two at V above drain
* and source (the REG_DIS hold: gate and well at VDD, node below); xg4 less xp4 is both edges' GIDL.
* xg5 is the extracted device (pre_layout=0, a shorter overlap), with half the GIDL of xg4 at 2 V.
xg4 dg4 r dg4 r sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
vdg4 dg4 0 0
xg5 dg5 r dg5 r sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u pre_layout=0
vdg5 dg5 0 0
* channels: source and bulk at 0 V, drain at +1 V (NMOS) or -1 V (PMOS), gate on the sweep node
xnc dn r sn 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ S2, S3, S5 halves
vdn dn 0 1
vsn sn 0 0
xpc dp rn sp 0 sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ S1, S4, trim selectors
vdp dp 0 -1
vsp sp 0 0
ern rn 0 r 0 -1
* gate capacitance
xncn dcn gcn dcn 0 sg13_hv_nmos w=10u l=10u
vdcn dcn 0 0
vgcn gcn 0 dc {vdd} ac 1
xnco dco gco dco 0 sg13_hv_nmos w=10u l=10u
vdco dco 0 0
vgco gco 0 dc 0 ac 1
xpcn dpn gpn dpn 0 sg13_hv_pmos w=10u l=10u
vdpn dpn 0 0
vgpn gpn 0 dc {-vdd} ac 1
xpco dpo gpo dpo 0 sg13_hv_pmos w=10u l=10u
vdpo dpo 0 0
vgpo gpo 0 dc 0 ac 1
* every terminal is on a source, so abstol bounds only the internal nodes' Newton test: the
* currents are the model's own terminal currents at the forced voltages (saved below)
.option gmin=1e-18 abstol=1e-15 reltol=1e-4
.save v(tread) @n.xn1.nsg13_hv_nmos[ibe] @n.xn2.nsg13_hv_nmos[ibe] @n.xn3.nsg13_hv_nmos[ibe] @n.xn4.nsg13_hv_nmos[ibe]
+ @n.xp1.nsg13_hv_pmos[ibe] @n.xp2.nsg13_hv_pmos[ibe] @n.xp3.nsg13_hv_pmos[ibe] @n.xp4.nsg13_hv_pmos[ibe]
+ @n.xg4.nsg13_hv_pmos[ibe] @n.xg5.nsg13_hv_pmos[ibe]
+ @n.xnc.nsg13_hv_nmos[ise] @n.xpc.nsg13_hv_pmos[ise] i(vgcn) i(vdco) i(vgpn) i(vdpo) i(vgco) i(vgpo)
.control
set filetype=binary
set bench_temp = $temp
foreach tj $jtemps
  option temp=$tj
  dc vr -0.02 3.6 0.01
  write jun_{$tj}.raw all
end
* channels at the bench temperature: gate from -0.5 to 2 V (PMOS mirrored)
option temp=$bench_temp
dc vr -0.5 2 0.01
write chan.raw all
* gate capacitance at the bench temperature
ac lin 1 1meg 1meg
write cap.raw i(vgcn) i(vdco) i(vgpn) i(vdpo) i(vgco) i(vgpo)
.endc
.end
