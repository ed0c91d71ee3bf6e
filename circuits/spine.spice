.subckt spine t0 t1 t2 t3 t4
+ l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7
+ l1p0 l1p1 l1p2 l1p3 l1p4 l1p5 l1p6 l1p7
+ l2p0 l2p1 l2p2 l2p3 l2p4 l2p5 l2p6 l2p7
+ l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7 vdd vss

* splitters
Xsplit0 t0 drive0 drive4 vdd vss spine_splitter
Xsplit1 t1 drive1 drive5 vdd vss spine_splitter
Xsplit2 t2 drive2 drive6 vdd vss spine_splitter
Xsplit3 t3 drive3 drive7 vdd vss spine_splitter

* dummy on the line end
Xsplit4 t4 dummy_phase dummy_antiphase vdd vss spine_splitter

* phase lines, drivers at the near end, lanes 0 to 3 at 100 to 400 um
Xline0 drive0 l0p0 l1p0 l2p0 l3p0 vss spine_line
Xline1 drive1 l0p1 l1p1 l2p1 l3p1 vss spine_line
Xline2 drive2 l0p2 l1p2 l2p2 l3p2 vss spine_line
Xline3 drive3 l0p3 l1p3 l2p3 l3p3 vss spine_line
Xline4 drive4 l0p4 l1p4 l2p4 l3p4 vss spine_line
Xline5 drive5 l0p5 l1p5 l2p5 l3p5 vss spine_line
Xline6 drive6 l0p6 l1p6 l2p6 l3p6 vss spine_line
Xline7 drive7 l0p7 l1p7 l2p7 l3p7 vss spine_line
.ends

.subckt spine_splitter in phase antiphase vdd vss

* Every device is at least 0.16 um long because the kit's length mismatch does not shrink with area.
* At 0.13 um the lane-end skew reached 6.3 ps in ten mismatch samples.

* input restore
* Both paths start from this inverter, so a slow tap edge delays them alike.
* light load on the tap
XMr1 restored in vss vss sg13_lv_nmos w=5u l=0.16u ad=1.45p as=1.45p pd=10.58u ps=10.58u
* 2.47x nmos, sets the phase against the antiphase duty
XMr2 restored in vdd vdd sg13_lv_pmos w=12.35u l=0.16u ad=3.582p as=3.582p pd=25.28u ps=25.28u

* phase, three inversions after the restore
* fanout of 1.2 into a3, wide for mismatch
XMa1 first restored vss vss sg13_lv_nmos w=2.5u l=0.16u ad=0.725p as=0.725p pd=5.58u ps=5.58u
* 1.8x nmos for equal edges
XMa2 first restored vdd vdd sg13_lv_pmos w=4.4u l=0.16u ad=1.276p as=1.276p pd=9.38u ps=9.38u
* same as b1, fanout of 2 into the driver
XMa3 split_true first vss vss sg13_lv_nmos w=3u l=0.16u ad=0.87p as=0.87p pd=6.58u ps=6.58u
* same as b2
XMa4 split_true first vdd vdd sg13_lv_pmos w=5.4u l=0.16u ad=1.566p as=1.566p pd=11.38u ps=11.38u

* antiphase, pass gate in place of a1
* falling edge of antiphase
XMt1 restored vdd pass vss sg13_lv_nmos w=2u l=0.16u ad=0.58p as=0.58p pd=4.58u ps=4.58u
* rising edge of antiphase, sets its delay against phase
XMt2 restored vss pass vdd sg13_lv_pmos w=4u l=0.16u ad=1.16p as=1.16p pd=8.58u ps=8.58u
* same as a3
XMb1 split_comp pass vss vss sg13_lv_nmos w=3u l=0.16u ad=0.87p as=0.87p pd=6.58u ps=6.58u
* same as a4
XMb2 split_comp pass vdd vdd sg13_lv_pmos w=5.4u l=0.16u ad=1.566p as=1.566p pd=11.38u ps=11.38u

* line drivers
* drives 400 um and four lanes
XMd1 phase split_true vss vss sg13_lv_nmos w=4.9u l=0.16u ad=1.421p as=1.421p pd=10.38u ps=10.38u
* 0.18 um so that the rise does not gain on the fall at ff and 125 C; width for equal high and low time
XMd2 phase split_true vdd vdd sg13_lv_pmos w=12.3u l=0.18u ad=3.567p as=3.567p pd=25.18u ps=25.18u
* drives 400 um and four lanes
XMd3 antiphase split_comp vss vss sg13_lv_nmos w=4.9u l=0.16u ad=1.421p as=1.421p pd=10.38u ps=10.38u
* 0.18 um so that the rise does not gain on the fall at ff and 125 C; width for equal high and low time
XMd4 antiphase split_comp vdd vdd sg13_lv_pmos w=12.3u l=0.18u ad=3.567p as=3.567p pd=25.18u ps=25.18u
.ends

.subckt spine_line near lane0 lane1 lane2 lane3 vss

* 100 um of metal3, 0.6 um wide, between taps
* wire estimate, half of the first 100 um
C0 near vss 10f
* wire estimate
R1 near lane0 17
* wire estimate
C1 lane0 vss 20f
* wire estimate
R2 lane0 lane1 17
* wire estimate
C2 lane1 vss 20f
* wire estimate
R3 lane1 lane2 17
* wire estimate
C3 lane2 vss 20f
* wire estimate
R4 lane2 lane3 17
* wire estimate, half of the last 100 um
C4 lane3 vss 10f
.ends
