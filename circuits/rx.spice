.subckt rx inp inn ck0 ck0b vdd vss

* termination
xterm inp inn vss rppd w=8u l=2.8u $ 100 ohm, 8 um wide for 4 mA at 800 mVppd

* A DC-coupled Bazes pair has no headroom at ss, -40 C and 1.14 V (vtn + |vtp| is about 1.05 V),
* so each leg is AC coupled onto an inverter biased at its own trip point by a replica.
xcoupla inp gatea cap_cmim w=10u l=10u $ about 150 fF, 2 ns with the bias resistor
xcouplb inn gateb cap_cmim w=10u l=10u $ as xcoupla
xbiasa gatea bias vss rppd w=0.5u l=28.8u $ 15 kohm, settles in about 10 ns
xbiasb gateb bias vss rppd w=0.5u l=28.8u $ as xbiasa
xreplican bias bias vss vss sg13_lv_nmos w=0.25u l=0.13u ad=0.0725p as=0.0725p pd=1.08u ps=1.08u $ quarter of the input inverter, same trip point
xreplicap bias bias vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ quarter of the input inverter

* input inverters
xinan outa gatea vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ gain at the trip point, 60 uA standing
xinap outa gatea vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 2x nmos for a mid-rail trip point
xinbn outb gateb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as leg a
xinbp outb gateb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ as leg a

* restore and cross-couple
xmidan mida outa vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ light load on the input inverter
xmidap mida outa vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 2x nmos for equal edges
xmidbn midb outb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as leg a
xmidbp midb outb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ as leg a
xlatchan mida midb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as strong as the restore stage, averages the legs
xlatchap mida midb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 2x nmos for equal edges
xlatchbn midb mida vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as xlatchan
xlatchbp midb mida vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ as xlatchap

* drivers
xdriven ck0 midb vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ about 30 fF of load
xdrivep ck0 midb vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ 2x nmos, sets the duty of ck0
xdrivebn ck0b mida vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ matches the ck0 driver
xdrivebp ck0b mida vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ matches the ck0 driver
xpairan ck0 ck0b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ two thirds of the driver, aligns ck0 with ck0b
xpairap ck0 ck0b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 2x nmos for equal edges
xpairbn ck0b ck0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as xpairan
xpairbp ck0b ck0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ as xpairap

* ck0 carries about 10 fF more gate load than ck0b
xdummyn vss ck0b vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.725p as=0.725p pd=5.58u ps=5.58u $ load only, evens the ck0b load
xdummyp vdd ck0b vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u $ load only, 2x nmos as a gate
.ends
