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
xsa7 startseen startwait vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ strong rise for the enable gate
xsa8 startseen startwait vdd vdd sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u  $ strong rise for the enable gate

* stop edge flop
xpa1 stopp1 stop vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u  $ as the start flop
xpa2 stopready disarm stopp1 vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u  $ as the start flop
xpa3 stopready disarm vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ as the start flop
xpa4 stopwait stopready vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u  $ as the start flop
xpa5 stopwait stop stopn vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start flop
xpa6 stopn stopready vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start flop
xpa7 stopseen stopwait vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ as the start flop
xpa8 stopseen stopwait vdd vdd sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u  $ as the start flop

* both seen
* The nmos stack is split in two legs of opposite order, so either edge coming second sees the
* same stack.
xbo1 bothn1 startseen vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ half of a symmetric stack
xbo2 bothb stopseen bothn1 vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ half of a symmetric stack
xbo3 bothn2 stopseen vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ half of a symmetric stack
xbo4 bothb startseen bothn2 vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ half of a symmetric stack
xbo5 bothb startseen vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u  $ pull-up after clear, not timing
xbo6 bothb stopseen vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u  $ pull-up after clear, not timing

* enable, one edge seen and not both
xeg1 enablex startseen enablen1 vss sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u  $ first edge, parallel pair
xeg2 enablex stopseen enablen1 vss sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u  $ first edge, parallel pair
xeg3 enablen1 bothb vss vss sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u  $ series with the pair
xeg4 enablex bothb vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u  $ second edge
xeg5 enablep1 startseen vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ pull-up at the cap
xeg6 enablex stopseen enablep1 vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ pull-up at the cap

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
xdr1 enablemid enablex vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ fanout of three into the split
xdr2 enablemid enablex vdd vdd sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u  $ fanout of three, rise as fast as the fall
xdr3 enablelow enablemid vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ drives the en output stage
xdr4 enablelow enablemid vdd vdd sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u  $ drives the en output stage
xdr5 enablemid vdd enablegate vss sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u  $ always on, matches the en inverter, wide nmos for the fall
xdr6 enablemid vss enablegate vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u  $ always on, narrow pmos slows the rise to match
xdr7 en enablelow vss vss sg13_lv_nmos w=12u l=0.13u ad=3.48p as=3.48p pd=24.58u ps=24.58u  $ seven ring stages and wire
xdr8 en enablelow vdd vdd sg13_lv_pmos w=28u l=0.13u ad=8.12p as=8.12p pd=56.58u ps=56.58u  $ seven ring stages and wire
xdr9 enb enablegate vss vss sg13_lv_nmos w=12u l=0.13u ad=3.48p as=3.48p pd=24.58u ps=24.58u  $ seven ring stages and wire
xdr10 enb enablegate vdd vdd sg13_lv_pmos w=28u l=0.13u ad=8.12p as=8.12p pd=56.58u ps=56.58u  $ seven ring stages and wire
xsp1 sample en vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ readout clock load
xsp2 sample en vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ readout clock load

.ends
