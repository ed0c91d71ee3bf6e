.subckt enable_gen start stop req rst en enb sample sign vdd vss

* arm flop, falling edge of start, d = req
* rst discharges armed, so the block disarms at the next low phase of start.
xarx1 latchreq req vdd vdd sg13_lv_pmos w=0.45u l=0.13u ad=0.1305p as=0.1305p pd=1.48u ps=1.48u  $ min size, req is slow
xarx2 latchreq req armx vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u  $ min size, req is slow
xarx3 armx start vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u  $ clock load, matched on stop in the mux
xary1 armed start vss vss sg13_lv_nmos w=0.15u l=0.26u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u  $ slow discharge, no glitch on disarm
xary2 army start vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u  $ fast arming, matched on stop in the mux
xary3 armed latchreq army vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u  $ fast arming
xary4 armed rst vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u  $ reset, overrides the pmos stack
xarz1 armz start vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u  $ fast disarm at the cap
xarz2 disarm armed armz vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u  $ fast disarm at the cap
xarz3 disarm armed vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ fast arming, drives four clear gates

* start edge flop
xsa1 startp1 start vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u  $ ready soon after arming
xsa2 startready disarm startp1 vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u  $ ready soon after arming
xsa3 startready disarm vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ clear, sets the cap delay
xsa4 startwait startready vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u  $ clear, sets the cap delay
xsa5 startwait start startn vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ fast discharge, the measured edge
xsa6 startn startready vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ fast discharge, the measured edge
xsa7 startseen startwait vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ strong rise for the enable gate
xsa8 startseen startwait vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u  $ strong rise for the enable gate

* stop edge flop
xpa1 stopp1 stop vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u  $ as the start flop
xpa2 stopready disarm stopp1 vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u  $ as the start flop
xpa3 stopready disarm vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ as the start flop
xpa4 stopwait stopready vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u  $ as the start flop
xpa5 stopwait stop stopn vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start flop
xpa6 stopn stopready vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start flop
xpa7 stopseen stopwait vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ as the start flop
xpa8 stopseen stopwait vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u  $ as the start flop

* both seen, delayed by toff
* The two inverters after the nand make en end a fixed delay after the second edge, so en is
* never narrower than that delay and small time differences still reach the ring.
xbo1 bothn1 startseen vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ nand of both edges
xbo2 bothb stopseen bothn1 vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ nand of both edges
xbo3 bothb startseen vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u  $ pull-up after clear, not timing
xbo4 bothb stopseen vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u  $ pull-up after clear, not timing
xbd1 both bothb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u  $ toff delay, not timing after clear
xbd2 both bothb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u  $ narrow, sets toff
xbd3 bothlate both vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u  $ toff delay, sharp edge into the enable gate
xbd4 bothlate both vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ not timing after clear

* enable, one edge seen and not both
xeg1 enablex startseen enablen1 vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ first edge, parallel pair
xeg2 enablex stopseen enablen1 vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ first edge, parallel pair
xeg3 enablen1 bothlate vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ series with the pair
xeg4 enablex bothlate vdd vdd sg13_lv_pmos w=2.5u l=0.13u ad=0.725p as=0.725p pd=5.58u ps=5.58u  $ second edge
xeg5 enablep1 startseen vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u  $ pull-up at the cap
xeg6 enablex stopseen enablep1 vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u  $ pull-up at the cap

* mutual exclusion of the two edges
xmx1 grantstart startseen grantn1 vss sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u  $ symmetric pair, sized for matching
xmx2 grantn1 grantstop vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u  $ symmetric pair, sized for matching
xmx3 grantstart startseen vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u  $ symmetric pair, sized for matching
xmx4 grantstart grantstop vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u  $ symmetric pair, sized for matching
xmx5 grantstop stopseen grantn2 vss sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u  $ symmetric pair, sized for matching
xmx6 grantn2 grantstart vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u  $ symmetric pair, sized for matching
xmx7 grantstop stopseen vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u  $ symmetric pair, sized for matching
xmx8 grantstop grantstart vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u  $ symmetric pair, sized for matching

* metastability filter
xmf1 startwon grantstart grantstop vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u  $ conducts only past a threshold of difference
xmf2 startwon grantstart vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u  $ holds low while undecided
xmf3 stopwon grantstop grantstart vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u  $ conducts only past a threshold of difference
xmf4 stopwon grantstop vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u  $ holds low while undecided

* sign latch
xsl1 signb stopwon vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u  $ overrides the weak latch
xsl2 sign startwon vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u  $ overrides the weak latch
xsl3 sign signb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u  $ holds the output
xsl4 sign signb vdd vdd sg13_lv_pmos w=0.15u l=0.4u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u  $ weak, loses to the set nmos
xsl5 signb sign vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u  $ holds the output
xsl6 signb sign vdd vdd sg13_lv_pmos w=0.15u l=0.4u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u  $ weak, loses to the set nmos

* drivers
* en goes through an inverter where enb goes through a transmission gate, so both outputs
* switch two stages after enablemid.
xdr1 enablemid enablex vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ drives the split
xdr2 enablemid enablex vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u  $ drives the split
xdr3 enablelow enablemid vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ drives the en output stage
xdr4 enablelow enablemid vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u  $ drives the en output stage
xdr5 enablemid vdd enablegate vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ always on, matches the en inverter
xdr6 enablemid vss enablegate vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ always on, wide pmos for the rise, matched at 300 ps
xdr7 en enablelow vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ seven ring stages and wire
xdr8 en enablelow vdd vdd sg13_lv_pmos w=4.5u l=0.13u ad=1.305p as=1.305p pd=9.58u ps=9.58u  $ seven ring stages and wire
xdr9 enb enablegate vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ seven ring stages and wire
xdr10 enb enablegate vdd vdd sg13_lv_pmos w=4.5u l=0.13u ad=1.305p as=1.305p pd=9.58u ps=9.58u  $ seven ring stages and wire
xsp1 sample en vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u  $ readout clock, 21 latch gates
xsp2 sample en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u  $ readout clock, 21 latch gates

.ends
