.subckt tap_mux ck0b t0 t1 t2 t3 t4 s0 s1 s2 start stop vdd vss

* select lines
* Both polarities of each select are driven here by matched inverters. A discharging stack pulls
* its switch gates down by about 80 mV, and a true line held by the logic did not droop as the
* complement did, so paths on the complements ran 20 ps slower at slow. The edge in one tree
* also kicks the other tree's switches through these lines, hence the stiff drivers and caps.
xsel0n s0b s0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ stiff, shared by both trees
xsel0p s0b s0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ stiff, shared by both trees
xsex0n s0x s0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u  $ min size, static
xsex0p s0x s0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u  $ min size, static
xset0n s0t s0x vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ as the complement driver
xset0p s0t s0x vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ as the complement driver
xsel1n s1b s1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ stiff, shared by both trees
xsel1p s1b s1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ stiff, shared by both trees
xsex1n s1x s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u  $ min size, static
xsex1p s1x s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u  $ min size, static
xset1n s1t s1x vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ as the complement driver
xset1p s1t s1x vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ as the complement driver
xsel2n s2b s2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ stiff, shared by both trees
xsel2p s2b s2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ stiff, shared by both trees
xsex2n s2x s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u  $ min size, static
xsex2p s2x s2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u  $ min size, static
xset2n s2t s2x vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ as the complement driver
xset2p s2t s2x vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ as the complement driver
xcs0 vss s0t vss vss sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u  $ gate capacitor on a select line
xcs0b vss s0b vss vss sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u  $ gate capacitor on a select line
xcs1 vss s1t vss vss sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u  $ gate capacitor on a select line
xcs1b vss s1b vss vss sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u  $ gate capacitor on a select line
xcs2 vss s2t vss vss sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u  $ gate capacitor on a select line
xcs2b vss s2b vss vss sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u  $ gate capacitor on a select line

* start tree
* Each leaf has its own tap device at the foot of a four-high stack, and every path through the
* tree is the same, so the modes differ only by device mismatch. Only the selected path is
* charged through the pull-up, and unselected leaves stay discharged.
xspw startmux vss vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ pull-up, trades the fall against static current
xst0 startmux s2b start0 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ stack of four, sized for the fall
xst1 startmux s2t start1 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ stack of four, sized for the fall
xsm00 start0 s1b start00 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ stack of four, sized for the fall
xsm01 start0 s1t start01 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ stack of four, sized for the fall
xsm10 start1 s1b start10 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ stack of four, sized for the fall
xsm11 start1 s1t start11 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ stack of four, sized for the fall
xsl0 start00 s0b startleaf0 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ lock
xsl1 start00 s0t startleaf1 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ lock swapped
xsl2 start01 s0b startleaf2 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ segment 1
xsl3 start01 s0t startleaf3 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ segment 2
xsl4 start10 s0b startleaf4 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ segment 3
xsl5 start10 s0t startleaf5 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ segment 4
xsl6 start11 s0b startleaf6 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ gap
xsl7 start11 s0t startleaf7 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ zero
xsd0 startleaf0 ck0b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xsd1 startleaf1 t4 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xsd2 startleaf2 t0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xsd3 startleaf3 t1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xsd4 startleaf4 t2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xsd5 startleaf5 t3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xsd6 startleaf6 t3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xsd7 startleaf7 ck0b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap

* stop tree, as the start tree
xppw stopmux vss vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ as the start tree
xpt0 stopmux s2b stop0 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpt1 stopmux s2t stop1 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpm00 stop0 s1b stop00 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpm01 stop0 s1t stop01 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpm10 stop1 s1b stop10 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpm11 stop1 s1t stop11 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpl0 stop00 s0b stopleaf0 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpl1 stop00 s0t stopleaf1 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpl2 stop01 s0b stopleaf2 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpl3 stop01 s0t stopleaf3 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpl4 stop10 s0b stopleaf4 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpl5 stop10 s0t stopleaf5 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpl6 stop11 s0b stopleaf6 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpl7 stop11 s0t stopleaf7 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpd0 stopleaf0 t4 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xpd1 stopleaf1 ck0b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xpd2 stopleaf2 t1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xpd3 stopleaf3 t2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xpd4 stopleaf4 t3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xpd5 stopleaf5 t4 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xpd6 stopleaf6 ck0b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xpd7 stopleaf7 ck0b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap

* tap load dummies
xdt0a vss t0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ 5 tap inputs on every tap
xdt0b vss t0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ 5 tap inputs on every tap
xdt0c vss t0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ 5 tap inputs on every tap
xdt0d vss t0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ 5 tap inputs on every tap
xdt1a vss t1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ 5 tap inputs on every tap
xdt1b vss t1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ 5 tap inputs on every tap
xdt1c vss t1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ 5 tap inputs on every tap
xdt2a vss t2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ 5 tap inputs on every tap
xdt2b vss t2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ 5 tap inputs on every tap
xdt2c vss t2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ 5 tap inputs on every tap
xdt3a vss t3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ 5 tap inputs on every tap
xdt3b vss t3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ 5 tap inputs on every tap
xdt4a vss t4 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ 5 tap inputs on every tap
xdt4b vss t4 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ 5 tap inputs on every tap

* outputs
xsoutn start startmux vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u  $ drives the enable generator inputs
xsoutp start startmux vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u  $ drives the enable generator inputs
xpoutn stop stopmux vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u  $ as the start output
xpoutp stop stopmux vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u  $ as the start output

.ends
