.subckt lane_load p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* Only the data samplers (even phases) carry a tail device, to stay within 20 devices a lane.

* phase 0
* wire estimate, 20 um stub from the spine
Ctap0 p0 vss 4f
* local buffer, small load on the spine
XMn0 clock0 p0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* 1.8x nmos for equal edges at typ
XMp0 clock0 p0 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u
* wire estimate, 30 um to the sampler
Croute0 clock0 vss 6f
* sampler tail, gate load only
XMs0 vss clock0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* phase 1
* wire estimate, 20 um stub from the spine
Ctap1 p1 vss 4f
* local buffer, small load on the spine
XMn1 clock1 p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* 1.8x nmos for equal edges at typ
XMp1 clock1 p1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u
* wire estimate, 30 um to the sampler
Croute1 clock1 vss 6f

* phase 2
* wire estimate, 20 um stub from the spine
Ctap2 p2 vss 4f
* local buffer, small load on the spine
XMn2 clock2 p2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* 1.8x nmos for equal edges at typ
XMp2 clock2 p2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u
* wire estimate, 30 um to the sampler
Croute2 clock2 vss 6f
* sampler tail, gate load only
XMs2 vss clock2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* phase 3
* wire estimate, 20 um stub from the spine
Ctap3 p3 vss 4f
* local buffer, small load on the spine
XMn3 clock3 p3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* 1.8x nmos for equal edges at typ
XMp3 clock3 p3 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u
* wire estimate, 30 um to the sampler
Croute3 clock3 vss 6f

* phase 4
* wire estimate, 20 um stub from the spine
Ctap4 p4 vss 4f
* local buffer, small load on the spine
XMn4 clock4 p4 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* 1.8x nmos for equal edges at typ
XMp4 clock4 p4 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u
* wire estimate, 30 um to the sampler
Croute4 clock4 vss 6f
* sampler tail, gate load only
XMs4 vss clock4 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* phase 5
* wire estimate, 20 um stub from the spine
Ctap5 p5 vss 4f
* local buffer, small load on the spine
XMn5 clock5 p5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* 1.8x nmos for equal edges at typ
XMp5 clock5 p5 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u
* wire estimate, 30 um to the sampler
Croute5 clock5 vss 6f

* phase 6
* wire estimate, 20 um stub from the spine
Ctap6 p6 vss 4f
* local buffer, small load on the spine
XMn6 clock6 p6 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* 1.8x nmos for equal edges at typ
XMp6 clock6 p6 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u
* wire estimate, 30 um to the sampler
Croute6 clock6 vss 6f
* sampler tail, gate load only
XMs6 vss clock6 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* phase 7
* wire estimate, 20 um stub from the spine
Ctap7 p7 vss 4f
* local buffer, small load on the spine
XMn7 clock7 p7 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
* 1.8x nmos for equal edges at typ
XMp7 clock7 p7 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.261p as=0.261p pd=2.38u ps=2.38u
* wire estimate, 30 um to the sampler
Croute7 clock7 vss 6f
.ends
