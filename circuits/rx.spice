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
xdriven ck0 midb vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ about 100 fF of blocks and wire on ck0
xdrivep ck0 midb vdd vdd sg13_lv_pmos w=9.2u l=0.13u ad=2.668p as=2.668p pd=18.98u ps=18.98u $ 2.3x nmos, sets the duty of ck0 into its loads
xdrivebn ck0b mida vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ matches the ck0 driver
xdrivebp ck0b mida vdd vdd sg13_lv_pmos w=9.2u l=0.13u ad=2.668p as=2.668p pd=18.98u ps=18.98u $ matches the ck0 driver
xpairan ck0 ck0b vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ as strong as the driver, holds ck0b complementary to ck0 at fast
xpairap ck0 ck0b vdd vdd sg13_lv_pmos w=9.2u l=0.13u ad=2.668p as=2.668p pd=18.98u ps=18.98u $ as the driver
xpairbn ck0b ck0 vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ as xpairan
xpairbp ck0b ck0 vdd vdd sg13_lv_pmos w=9.2u l=0.13u ad=2.668p as=2.668p pd=18.98u ps=18.98u $ as xpairap

* ck0 drives segment 1, the spine's t0 splitter, the tap_mux t0 leaf and div4 (about 82 fF at typ), while ck0b
* drives only the tap_mux ck0b leaves (about 17 fF), so ck0b carries a dummy of the difference.
cwire_ck0 ck0 vss 20f $ wire estimate, 100 um to four blocks
cwire_ck0b ck0b vss 10f $ wire estimate, 50 um to the tap mux
xdummyn dummy ck0b vss vss sg13_lv_nmos w=12u l=0.13u ad=3.48p as=3.48p pd=24.58u ps=24.58u $ trimmed for equal ck0 and ck0b edges into the real loads
xdummyp dummy ck0b vdd vdd sg13_lv_pmos w=31.2u l=0.13u ad=9.048p as=9.048p pd=62.98u ps=62.98u $ 2.6x nmos, as the spine restore stage
xdummyload dummy vss cap_cmim w=4.8u l=4.8u $ about 35 fF, stands for the next stages of the loads it copies
.ends
