.subckt rx inp inn ck0 ck0b vdd vss

* termination
xterm inp inn vss rppd w=8u l=2.8u $ 100 ohm, 8 um wide for 4 mA at 800 mVppd

* bias
xreference vdd nbias vss rppd w=0.5u l=50u $ about 23 uA at typ
xreference_n nbias nbias vss vss sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ long channel for the tail mirrors
xcommon_top vdd common vss rppd w=0.5u l=20u $ about 50 uA
xcommon_n common common common_low vss sg13_lv_nmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ tracks the input pair's gate-source voltage
xcommon_low common_low vss vss rppd w=0.5u l=4u $ about 0.1 V, the tail keeps about 0.3 V at typ

* coupling
xcoupla inp gatea cap_cmim w=26u l=26u $ about 1 pF, ten times the pair's gate
xcouplb inn gateb cap_cmim w=26u l=26u $ as xcoupla
xbiasa gatea common vss rppd w=0.5u l=7u $ about 3.6 kohm, 4 ns with the coupling capacitor
xbiasb gateb common vss rppd w=0.5u l=7u $ as xbiasa

* input pair
xtail1 tail1 nbias vss vss sg13_lv_nmos w=12u l=1u ad=3.48p as=3.48p pd=24.58u ps=24.58u $ six times the reference
xfirsta da gatea tail1 vss sg13_lv_nmos w=24u l=0.5u ad=6.96p as=6.96p pd=48.58u ps=48.58u $ 12 um2 a side, about 2 mV of offset
xfirstb db gateb tail1 vss sg13_lv_nmos w=24u l=0.5u ad=6.96p as=6.96p pd=48.58u ps=48.58u $ as xfirsta

* The pair's currents reach the loads through a swap that ck0 sets, so the comparator always trips on a rising
* y - x. Offsets of the loads, the comparator and the clock chain then delay both edges of ck0 alike.
xstraighta x sb da vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ on while ck0 is low
xstraightb y sb db vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ as xstraighta
xcrossa y s da vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ on while ck0 is high
xcrossb x s db vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ as xcrossa
xloadx vdd x vss rppd w=2u l=18u $ about 2.3 kohm, 0.3 V at the whole tail current
xloady vdd y vss rppd w=2u l=18u $ as xloadx

* comparator
xtail2 tail2 nbias vss vss sg13_lv_nmos w=16u l=1u ad=4.64p as=4.64p pd=32.58u ps=32.58u $ eight times the reference, fast enough for 600 MHz at ss
xcompy cd y tail2 vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ minimum length for speed
xcompx c0 x tail2 vss sg13_lv_nmos w=2.2u l=0.13u ad=0.638p as=0.638p pd=4.98u ps=4.98u $ 10% wider than xcompy, which keeps c0 low at the operating point; the offset cancels like the rest
xmirrord cd cd vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ twice the pair for a fast rise of c0
xmirroro c0 cd vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ as xmirrord

* clocks
xc1n c1 c0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ light load on c0
xc1p c1 c0 vdd vdd sg13_lv_pmos w=2.3u l=0.13u ad=0.667p as=0.667p pd=5.18u ps=5.18u
xc2n c2 c1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xc2p c2 c1 vdd vdd sg13_lv_pmos w=4.6u l=0.13u ad=1.334p as=1.334p pd=9.78u ps=9.78u
xpclockn pclk c2 vss vss sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ falls one stage ahead of clk, so the slave pull-ups keep pace
xpclockp pclk c2 vdd vdd sg13_lv_pmos w=6.9u l=0.13u ad=2.001p as=2.001p pd=14.38u ps=14.38u
xclockn clk pclk vss vss sg13_lv_nmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ drives the slave pull-down clocks
xclockp clk pclk vdd vdd sg13_lv_pmos w=6.9u l=0.13u ad=2.001p as=2.001p pd=14.38u ps=14.38u
xclockbn clkb clk vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ master clock
xclockbp clkb clk vdd vdd sg13_lv_pmos w=4.6u l=0.13u ad=1.334p as=1.334p pd=9.78u ps=9.78u

* toggle, master while clk is low
xmastera m q ma vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ takes the complement of q while clk is low
xmasteraclock ma clkb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmasterb mb qb mbs vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmasterbclock mbs clkb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmasterkan m mb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ weak keepers
xmasterkap m mb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmasterkbn mb m vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmasterkbp mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* slave while clk is high
xslavean s mb sa vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 4 um stacks, each drives the switches and an output inverter
xslaveanclock sa clk vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xslaveap s mb sap vdd sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u $ 1.5x the pull-down stack for equal crossing of s and sb
xslaveapclock sap pclk vdd vdd sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xslavebn sb m sbn vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xslavebnclock sbn clk vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xslavebp sb m sbp vdd sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xslavebpclock sbp pclk vdd vdd sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xslavekan s sb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ weak keepers
xslavekap s sb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xslavekbn sb s vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xslavekbp sb s vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ wider than xslavekap, the operating point of some mismatch samples failed to converge with equal keepers

* outputs
xqn q sb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ drives a driver, a switch pair and the master
xqp q sb vdd vdd sg13_lv_pmos w=4.6u l=0.13u ad=1.334p as=1.334p pd=9.78u ps=9.78u
xqbn qb s vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xqbp qb s vdd vdd sg13_lv_pmos w=4.6u l=0.13u ad=1.334p as=1.334p pd=9.78u ps=9.78u
xlatchan q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ weak, keeps q and qb complementary
xlatchap q qb vdd vdd sg13_lv_pmos w=1.15u l=0.13u ad=0.3335p as=0.3335p pd=2.88u ps=2.88u
xlatchbn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xlatchbp qb q vdd vdd sg13_lv_pmos w=1.15u l=0.13u ad=0.3335p as=0.3335p pd=2.88u ps=2.88u
xdriven ck0 qb vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ about 100 fF of blocks and wire on ck0
xdrivep ck0 qb vdd vdd sg13_lv_pmos w=9.2u l=0.13u ad=2.668p as=2.668p pd=18.98u ps=18.98u
xdrivebn ck0b q vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ matches the ck0 driver
xdrivebp ck0b q vdd vdd sg13_lv_pmos w=9.2u l=0.13u ad=2.668p as=2.668p pd=18.98u ps=18.98u
xpairan ck0 ck0b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ a quarter of the driver, a strong pair adds mismatch
xpairap ck0 ck0b vdd vdd sg13_lv_pmos w=2.3u l=0.13u ad=0.667p as=0.667p pd=5.18u ps=5.18u
xpairbn ck0b ck0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpairbp ck0b ck0 vdd vdd sg13_lv_pmos w=2.3u l=0.13u ad=0.667p as=0.667p pd=5.18u ps=5.18u

* start-up
* active is low at the operating point and after a pause of the input. It then holds sb high, so ck0 waits for a
* rising input crossing, and it lifts x, so the comparator stays low at zero input whatever the mismatch. The first
* comparator edge charges active while c1 and clk are both low, before the slave is clocked.
xactiven active vdd vss vss sg13_lv_nmos w=0.15u l=10u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ about 1 uA, active stays within 0.3 V of the supply between edges
xactivecap active vss cap_cmim w=3u l=3u $ about 13 fF, active stays low as the supply ramps
xactivep activemid c1 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ charges active within the three stages from c1 to clk
xactivepclock active clk activemid vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ next to active, so that the stack's turn-off lifts active by under 0.15 V
xstartsb sb active vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ stronger than xslavekbn, weaker than the slave's pull-down stack
xstarts s vdd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ off, matches the load of xstartsb on sb
xstartx x active vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 39 to 69 mV at x, several times the comparator's offset
xstarty y vdd vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ off, matches the load of xstartx on x

* ck0 drives segment 1, the spine's t0 splitter, the tap_mux t0 leaf and div4 (about 82 fF at typ), while ck0b
* drives only the tap_mux ck0b leaves (about 17 fF), so ck0b carries a dummy of the difference.
cwire_ck0 ck0 vss 20f $ wire estimate, 100 um to four blocks
cwire_ck0b ck0b vss 10f $ wire estimate, 50 um to the tap mux
xdummyn dummy ck0b vss vss sg13_lv_nmos w=14u l=0.13u ad=4.06p as=4.06p pd=28.58u ps=28.58u $ trimmed for equal ck0 and ck0b edges into the real loads
xdummyp dummy ck0b vdd vdd sg13_lv_pmos w=36.4u l=0.13u ad=10.556p as=10.556p pd=73.38u ps=73.38u $ 2.6x nmos, as the spine restore stage
xdummyload dummy vss cap_cmim w=4.8u l=4.8u $ stands for the next stages of the loads it copies
.ends
