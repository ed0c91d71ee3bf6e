.subckt tap_mux ck0b t0 t1 t2 t3 t4 s0 s1 s2 start stop vdd vss

* select lines
* The switch gates of both trees share these lines, so an edge in one tree kicks the other
* tree's switches through their overlap capacitance. Stiff inverters and gate capacitors keep
* the kick below a picosecond of skew.
xsel0n s0b s0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ stiff, shared by both trees
xsel0p s0b s0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ stiff, shared by both trees
xsel1n s1b s1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ stiff, shared by both trees
xsel1p s1b s1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ stiff, shared by both trees
xsel2n s2b s2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ stiff, shared by both trees
xsel2p s2b s2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ stiff, shared by both trees
xcs0 vss s0 vss vss sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u  $ gate capacitor on a select line
xcs0b vss s0b vss vss sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u  $ gate capacitor on a select line
xcs1 vss s1 vss vss sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u  $ gate capacitor on a select line
xcs1b vss s1b vss vss sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u  $ gate capacitor on a select line
xcs2 vss s2 vss vss sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u  $ gate capacitor on a select line
xcs2b vss s2b vss vss sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u  $ gate capacitor on a select line

* start tree
* Each leaf has its own tap device at the foot of the stack. Only the selected path is charged
* through the pull-up, so unselected leaves stay discharged and switch no load on any tap.
xsp startmux vss vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ pull-up, trades the rise against static current
xst0 startmux s2b startlow vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ stack of four, sized for the fall
xst1 startmux s2 starthigh vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ stack of four, sized for the fall
xsm0 startlow s1b start01 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ stack of four, sized for the fall
xsm1 startlow s1 start23 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ stack of four, sized for the fall
xsm2 starthigh s1b start45 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ stack of four, sized for the fall
xsm3 starthigh s1 startleaf67 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ codes 6 and 7, lock pair
xsl0 start01 s0b startleaf0 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ stack of four, sized for the fall
xsl1 start01 s0 startleaf1 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ stack of four, sized for the fall
xsl2 start23 s0b startleaf2 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ stack of four, sized for the fall
xsl3 start23 s0 startleaf3 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ stack of four, sized for the fall
xsl4 start45 s0b startleaf4 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ stack of four, sized for the fall
xsl5 start45 s0 startleaf5 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ stack of four, sized for the fall
xsd0 startleaf0 ck0b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xsd1 startleaf1 t0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xsd2 startleaf2 t1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xsd3 startleaf3 t2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xsd4 startleaf4 t3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xsd5 startleaf5 t3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xsd67 startleaf67 ck0b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap

* stop tree
xpp stopmux vss vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ as the start tree
xpt0 stopmux s2b stoplow vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpt1 stopmux s2 stophigh vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpm0 stoplow s1b stop01 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpm1 stoplow s1 stop23 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpm2 stophigh s1b stop45 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpm3 stophigh s1 stopleaf67 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpl0 stop01 s0b stopleaf0 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpl1 stop01 s0 stopleaf1 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpl2 stop23 s0b stopleaf2 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpl3 stop23 s0 stopleaf3 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpl4 stop45 s0b stopleaf4 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpl5 stop45 s0 stopleaf5 vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u  $ as the start tree
xpd0 stopleaf0 t4 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xpd1 stopleaf1 t1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xpd2 stopleaf2 t2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xpd3 stopleaf3 t3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xpd4 stopleaf4 t4 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xpd5 stopleaf5 ck0b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap
xpd67 stopleaf67 t4 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ tap input, one size on every tap

* tap load dummies
xdt0a vss t0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ three tap inputs on every tap
xdt0b vss t0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ three tap inputs on every tap
xdt1 vss t1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ three tap inputs on every tap
xdt2 vss t2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ three tap inputs on every tap

* arm clock load
* The enable generator clocks its arm flop from start, so stop carries the same gate area.
xldn vss stop vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u  $ gate area of the arm clock nmos
xldp vdd stop vdd vdd sg13_lv_pmos w=4.2u l=0.13u ad=1.218p as=1.218p pd=8.98u ps=8.98u  $ gate area of the arm clock pmos

* outputs
xsoutn start startmux vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u  $ drives the enable generator inputs
xsoutp start startmux vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u  $ drives the enable generator inputs
xpoutn stop stopmux vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u  $ as the start output
xpoutp stop stopmux vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u  $ as the start output

.ends
