.subckt rx inp inn ck0 ck0b vdd vss

* termination
xterm inp inn vss rppd w=8u l=2.8u $ 100 ohm, 8 um wide for 4 mA at 800 mVppd

* bias
xreference vdd nbias vss rppd w=0.5u l=50u $ about 23 uA at typ
xreference_n nbias nbias vss vss sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ long channel for the tail mirrors
xcommon_top vdd common vss rppd w=0.5u l=20u $ about 50 uA
xcommon_n common common common_low vss sg13_lv_nmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ tracks the input pair's gate-source voltage
xcommon_low common_low vss vss rppd w=0.5u l=4u $ about 0.1 V, the tails keep about 0.3 V at typ

* Each leg is AC coupled onto the first pair's gate, biased from the common node through rppd. The common node
* follows the pair's gate-source voltage, so the tails keep their headroom at ss, -40 C, 1.14 V.
xcoupla inp gatea cap_cmim w=26u l=26u $ about 1 pF, ten times the pair's gate
xcouplb inn gateb cap_cmim w=26u l=26u $ as xcoupla
xbiasa gatea common vss rppd w=0.5u l=7u $ about 3.6 kohm, 4 ns with the coupling capacitor
xbiasb gateb common vss rppd w=0.5u l=7u $ as xbiasa

* first stage
xtail1 tail1 nbias vss vss sg13_lv_nmos w=12u l=1u ad=3.48p as=3.48p pd=24.58u ps=24.58u $ six times the reference
xfirsta firsta gatea tail1 vss sg13_lv_nmos w=24u l=0.5u ad=6.96p as=6.96p pd=48.58u ps=48.58u $ 12 um2 a side for about 1 mV of offset
xfirstb firstb gateb tail1 vss sg13_lv_nmos w=24u l=0.5u ad=6.96p as=6.96p pd=48.58u ps=48.58u $ as xfirsta
xloada vdd firsta vss rppd w=2u l=21.4u $ about 2.7 kohm, a gain of about 4
xloadb vdd firstb vss rppd w=2u l=21.4u $ as xloada

* second stage
xtail2 tail2 nbias vss vss sg13_lv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u $ five times the reference
xsecond_a seconda firsta tail2 vss sg13_lv_nmos w=8u l=0.3u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ offset divided by the first stage's gain
xsecond_b secondb firstb tail2 vss sg13_lv_nmos w=8u l=0.3u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ as xsecond_a
xload2a vdd seconda vss rppd w=2u l=48u $ about 6 kohm, swing of about 0.75 V into the converters
xload2b vdd secondb vss rppd w=2u l=48u $ as xload2a

* converters and their latch
xconvertan converta seconda vss vss sg13_lv_nmos w=2u l=0.3u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ long channel for a small trip-point spread
xconvertap converta seconda vdd vdd sg13_lv_pmos w=8u l=0.3u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ 4x nmos, trip point inside the second stage's swing
xconvertbn convertb secondb vss vss sg13_lv_nmos w=2u l=0.3u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ as leg a
xconvertbp convertb secondb vdd vdd sg13_lv_pmos w=8u l=0.3u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ as leg a
xweakan converta convertb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ weak, pulls the legs to one crossing
xweakap converta convertb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xweakbn convertb converta vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ as xweakan
xweakbp convertb converta vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ as xweakap

* restore and cross-couple
xmidan mida converta vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ light load on the converter
xmidap mida converta vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 2x nmos, keeps the skew flat over the corners
xmidbn midb convertb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as leg a
xmidbp midb convertb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ as leg a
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
