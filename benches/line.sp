line bench: delay at every coarse code, every fine code of segment 1

.include circuits/line.spice

* the cold corner leaves held code nodes and open trim caps floating at dc;
* a 1 tohm shunt on every node lets the operating point converge
.option rshunt=1e12

vsupply vdd 0 {vdd}

* clock, 500 MHz with 40 ps edges, through a receiver-sized inverter pair
* before every state the line is left empty, the codes move, and one long pulse loads the
* latches with nothing in flight, because at the slow corner a segment at its top codes takes
* more than half a period and a code switched under an edge would add or drop one
vclock clock 0 pwl(0n 0 9n 0 9.04n {vdd} 17n {vdd} 17.04n 0 18n 0
+ 18.04n {vdd} 19n {vdd} 19.04n 0 20n 0 20.04n {vdd} 21n {vdd}
+ 21.04n 0 30n 0 30.04n {vdd} 38n {vdd} 38.04n 0 39n 0
+ 39.04n {vdd} 40n {vdd} 40.04n 0 41n 0 41.04n {vdd} 42n {vdd}
+ 42.04n 0 51n 0 51.04n {vdd} 59n {vdd} 59.04n 0 60n 0
+ 60.04n {vdd} 61n {vdd} 61.04n 0 62n 0 62.04n {vdd} 63n {vdd}
+ 63.04n 0 72n 0 72.04n {vdd} 80n {vdd} 80.04n 0 81n 0
+ 81.04n {vdd} 82n {vdd} 82.04n 0 83n 0 83.04n {vdd} 84n {vdd}
+ 84.04n 0 93n 0 93.04n {vdd} 101n {vdd} 101.04n 0 102n 0
+ 102.04n {vdd} 103n {vdd} 103.04n 0 104n 0 104.04n {vdd} 105n {vdd}
+ 105.04n 0 114n 0 114.04n {vdd} 122n {vdd} 122.04n 0 123n 0
+ 123.04n {vdd} 124n {vdd} 124.04n 0 125n 0 125.04n {vdd} 126n {vdd}
+ 126.04n 0 135n 0 135.04n {vdd} 143n {vdd} 143.04n 0 144n 0
+ 144.04n {vdd} 145n {vdd} 145.04n 0 146n 0 146.04n {vdd} 147n {vdd}
+ 147.04n 0 156n 0 156.04n {vdd} 164n {vdd} 164.04n 0 165n 0
+ 165.04n {vdd} 166n {vdd} 166.04n 0 167n 0 167.04n {vdd} 168n {vdd}
+ 168.04n 0 177n 0 177.04n {vdd} 185n {vdd} 185.04n 0 186n 0
+ 186.04n {vdd} 187n {vdd} 187.04n 0 188n 0 188.04n {vdd} 189n {vdd}
+ 189.04n 0 198n 0 198.04n {vdd} 206n {vdd} 206.04n 0 207n 0
+ 207.04n {vdd} 208n {vdd} 208.04n 0 209n 0 209.04n {vdd} 210n {vdd}
+ 210.04n 0 219n 0 219.04n {vdd} 227n {vdd} 227.04n 0 228n 0
+ 228.04n {vdd} 229n {vdd} 229.04n 0 230n 0 230.04n {vdd} 231n {vdd}
+ 231.04n 0 240n 0 240.04n {vdd} 248n {vdd} 248.04n 0 249n 0
+ 249.04n {vdd} 250n {vdd} 250.04n 0 251n 0 251.04n {vdd} 252n {vdd}
+ 252.04n 0 261n 0 261.04n {vdd} 269n {vdd} 269.04n 0 270n 0
+ 270.04n {vdd} 271n {vdd} 271.04n 0 272n 0 272.04n {vdd} 273n {vdd}
+ 273.04n 0 282n 0 282.04n {vdd} 290n {vdd} 290.04n 0 291n 0
+ 291.04n {vdd} 292n {vdd} 292.04n 0 293n 0 293.04n {vdd} 294n {vdd}
+ 294.04n 0 303n 0 303.04n {vdd} 311n {vdd} 311.04n 0 312n 0
+ 312.04n {vdd} 313n {vdd} 313.04n 0 314n 0 314.04n {vdd} 315n {vdd}
+ 315.04n 0 324n 0 324.04n {vdd} 332n {vdd} 332.04n 0 333n 0
+ 333.04n {vdd} 334n {vdd} 334.04n 0 335n 0 335.04n {vdd} 336n {vdd}
+ 336.04n 0 345n 0 345.04n {vdd} 353n {vdd} 353.04n 0 354n 0
+ 354.04n {vdd} 355n {vdd} 355.04n 0 356n 0 356.04n {vdd} 357n {vdd}
+ 357.04n 0 366n 0 366.04n {vdd} 374n {vdd} 374.04n 0 375n 0
+ 375.04n {vdd} 376n {vdd} 376.04n 0 377n 0 377.04n {vdd} 378n {vdd}
+ 378.04n 0 387n 0 387.04n {vdd} 395n {vdd} 395.04n 0 396n 0
+ 396.04n {vdd} 397n {vdd} 397.04n 0 398n 0 398.04n {vdd} 399n {vdd}
+ 399.04n 0 408n 0 408.04n {vdd} 416n {vdd} 416.04n 0 417n 0
+ 417.04n {vdd} 418n {vdd} 418.04n 0 419n 0 419.04n {vdd} 420n {vdd}
+ 420.04n 0 429n 0 429.04n {vdd} 437n {vdd} 437.04n 0 438n 0
+ 438.04n {vdd} 439n {vdd} 439.04n 0 440n 0 440.04n {vdd} 441n {vdd}
+ 441.04n 0 450n 0 450.04n {vdd} 458n {vdd} 458.04n 0 459n 0
+ 459.04n {vdd} 460n {vdd} 460.04n 0 461n 0 461.04n {vdd} 462n {vdd}
+ 462.04n 0 471n 0 471.04n {vdd} 479n {vdd} 479.04n 0 480n 0
+ 480.04n {vdd} 481n {vdd} 481.04n 0 482n 0 482.04n {vdd} 483n {vdd}
+ 483.04n 0 492n 0 492.04n {vdd} 500n {vdd} 500.04n 0 501n 0
+ 501.04n {vdd} 502n {vdd} 502.04n 0 503n 0 503.04n {vdd} 504n {vdd}
+ 504.04n 0 513n 0 513.04n {vdd} 521n {vdd} 521.04n 0 522n 0
+ 522.04n {vdd} 523n {vdd} 523.04n 0 524n 0 524.04n {vdd} 525n {vdd}
+ 525.04n 0 534n 0 534.04n {vdd} 542n {vdd} 542.04n 0 543n 0
+ 543.04n {vdd} 544n {vdd} 544.04n 0 545n 0 545.04n {vdd} 546n {vdd}
+ 546.04n 0 555n 0 555.04n {vdd} 563n {vdd} 563.04n 0 564n 0
+ 564.04n {vdd} 565n {vdd} 565.04n 0 566n 0 566.04n {vdd} 567n {vdd}
+ 567.04n 0 576n 0 576.04n {vdd} 584n {vdd} 584.04n 0 585n 0
+ 585.04n {vdd} 586n {vdd} 586.04n 0 587n 0 587.04n {vdd} 588n {vdd}
+ 588.04n 0 597n 0 597.04n {vdd} 605n {vdd} 605.04n 0 606n 0
+ 606.04n {vdd} 607n {vdd} 607.04n 0 608n 0 608.04n {vdd} 609n {vdd}
+ 609.04n 0 618n 0 618.04n {vdd} 626n {vdd} 626.04n 0 627n 0
+ 627.04n {vdd} 628n {vdd} 628.04n 0 629n 0 629.04n {vdd} 630n {vdd}
+ 630.04n 0 639n 0 639.04n {vdd} 647n {vdd} 647.04n 0 648n 0
+ 648.04n {vdd} 649n {vdd} 649.04n 0 650n 0 650.04n {vdd} 651n {vdd}
+ 651.04n 0 660n 0 660.04n {vdd} 668n {vdd} 668.04n 0 669n 0
+ 669.04n {vdd} 670n {vdd} 670.04n 0 671n 0 671.04n {vdd} 672n {vdd}
+ 672.04n 0)
xbuffer_n buffer clock 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ source stage
xbuffer_p buffer clock vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 2x nmos for equal edges
xdriver_n t0 buffer 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ as strong as a segment output
xdriver_p t0 buffer vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 2x nmos for equal edges
cwire0 t0 0 10f $ wire estimate

* codes
vc0 c0 0 pwl(0n 0 50n 0 50.05n {vdd} 92n {vdd} 92.05n 0 134n 0
+ 134.05n {vdd} 176n {vdd} 176.05n 0 218n 0 218.05n {vdd} 260n {vdd}
+ 260.05n 0 302n 0 302.05n {vdd})
vc1 c1 0 pwl(0n 0 92n 0 92.05n {vdd} 176n {vdd} 176.05n 0 260n 0
+ 260.05n {vdd})
vc2 c2 0 pwl(0n 0 176n 0 176.05n {vdd} 344n {vdd} 344.05n 0
)
vfirst0 first0 0 pwl(0n 0 29n 0 29.05n {vdd} 50n {vdd} 50.05n 0 71n 0
+ 71.05n {vdd} 92n {vdd} 92.05n 0 113n 0 113.05n {vdd} 134n {vdd}
+ 134.05n 0 155n 0 155.05n {vdd} 176n {vdd} 176.05n 0 197n 0
+ 197.05n {vdd} 218n {vdd} 218.05n 0 239n 0 239.05n {vdd} 260n {vdd}
+ 260.05n 0 281n 0 281.05n {vdd} 302n {vdd} 302.05n 0 323n 0
+ 323.05n {vdd} 344n {vdd} 344.05n 0 365n 0 365.05n {vdd} 386n {vdd}
+ 386.05n 0 407n 0 407.05n {vdd} 428n {vdd} 428.05n 0 449n 0
+ 449.05n {vdd} 470n {vdd} 470.05n 0 491n 0 491.05n {vdd} 512n {vdd}
+ 512.05n 0 533n 0 533.05n {vdd} 554n {vdd} 554.05n 0 575n 0
+ 575.05n {vdd} 596n {vdd} 596.05n 0 617n 0 617.05n {vdd} 638n {vdd}
+ 638.05n 0 659n 0 659.05n {vdd})
vfirst1 first1 0 pwl(0n 0 29n 0 29.05n {vdd} 50n {vdd} 50.05n 0 71n 0
+ 71.05n {vdd} 92n {vdd} 92.05n 0 113n 0 113.05n {vdd} 134n {vdd}
+ 134.05n 0 155n 0 155.05n {vdd} 176n {vdd} 176.05n 0 197n 0
+ 197.05n {vdd} 218n {vdd} 218.05n 0 239n 0 239.05n {vdd} 260n {vdd}
+ 260.05n 0 281n 0 281.05n {vdd} 302n {vdd} 302.05n 0 323n 0
+ 323.05n {vdd} 344n {vdd} 344.05n 0 386n 0 386.05n {vdd} 428n {vdd}
+ 428.05n 0 470n 0 470.05n {vdd} 512n {vdd} 512.05n 0 554n 0
+ 554.05n {vdd} 596n {vdd} 596.05n 0 638n 0 638.05n {vdd})
vfirst2 first2 0 pwl(0n 0 29n 0 29.05n {vdd} 50n {vdd} 50.05n 0 71n 0
+ 71.05n {vdd} 92n {vdd} 92.05n 0 113n 0 113.05n {vdd} 134n {vdd}
+ 134.05n 0 155n 0 155.05n {vdd} 176n {vdd} 176.05n 0 197n 0
+ 197.05n {vdd} 218n {vdd} 218.05n 0 239n 0 239.05n {vdd} 260n {vdd}
+ 260.05n 0 281n 0 281.05n {vdd} 302n {vdd} 302.05n 0 323n 0
+ 323.05n {vdd} 344n {vdd} 344.05n 0 428n 0 428.05n {vdd} 512n {vdd}
+ 512.05n 0 596n 0 596.05n {vdd})
vfirst3 first3 0 pwl(0n 0 29n 0 29.05n {vdd} 50n {vdd} 50.05n 0 71n 0
+ 71.05n {vdd} 92n {vdd} 92.05n 0 113n 0 113.05n {vdd} 134n {vdd}
+ 134.05n 0 155n 0 155.05n {vdd} 176n {vdd} 176.05n 0 197n 0
+ 197.05n {vdd} 218n {vdd} 218.05n 0 239n 0 239.05n {vdd} 260n {vdd}
+ 260.05n 0 281n 0 281.05n {vdd} 302n {vdd} 302.05n 0 323n 0
+ 323.05n {vdd} 344n {vdd} 344.05n 0 512n 0 512.05n {vdd})
vrest0 rest0 0 pwl(0n 0 29n 0 29.05n {vdd} 50n {vdd} 50.05n 0 71n 0
+ 71.05n {vdd} 92n {vdd} 92.05n 0 113n 0 113.05n {vdd} 134n {vdd}
+ 134.05n 0 155n 0 155.05n {vdd} 176n {vdd} 176.05n 0 197n 0
+ 197.05n {vdd} 218n {vdd} 218.05n 0 239n 0 239.05n {vdd} 260n {vdd}
+ 260.05n 0 281n 0 281.05n {vdd} 302n {vdd} 302.05n 0 323n 0
+ 323.05n {vdd} 344n {vdd} 344.05n 0)
vrest1 rest1 0 pwl(0n 0 29n 0 29.05n {vdd} 50n {vdd} 50.05n 0 71n 0
+ 71.05n {vdd} 92n {vdd} 92.05n 0 113n 0 113.05n {vdd} 134n {vdd}
+ 134.05n 0 155n 0 155.05n {vdd} 176n {vdd} 176.05n 0 197n 0
+ 197.05n {vdd} 218n {vdd} 218.05n 0 239n 0 239.05n {vdd} 260n {vdd}
+ 260.05n 0 281n 0 281.05n {vdd} 302n {vdd} 302.05n 0 323n 0
+ 323.05n {vdd} 344n {vdd} 344.05n 0)
vrest2 rest2 0 pwl(0n 0 29n 0 29.05n {vdd} 50n {vdd} 50.05n 0 71n 0
+ 71.05n {vdd} 92n {vdd} 92.05n 0 113n 0 113.05n {vdd} 134n {vdd}
+ 134.05n 0 155n 0 155.05n {vdd} 176n {vdd} 176.05n 0 197n 0
+ 197.05n {vdd} 218n {vdd} 218.05n 0 239n 0 239.05n {vdd} 260n {vdd}
+ 260.05n 0 281n 0 281.05n {vdd} 302n {vdd} 302.05n 0 323n 0
+ 323.05n {vdd} 344n {vdd} 344.05n 0)
vrest3 rest3 0 pwl(0n 0 29n 0 29.05n {vdd} 50n {vdd} 50.05n 0 71n 0
+ 71.05n {vdd} 92n {vdd} 92.05n 0 113n 0 113.05n {vdd} 134n {vdd}
+ 134.05n 0 155n 0 155.05n {vdd} 176n {vdd} 176.05n 0 197n 0
+ 197.05n {vdd} 218n {vdd} 218.05n 0 239n 0 239.05n {vdd} 260n {vdd}
+ 260.05n 0 281n 0 281.05n {vdd} 302n {vdd} 302.05n 0 323n 0
+ 323.05n {vdd} 344n {vdd} 344.05n 0)

xline t0 c0 c1 c2 first0 first1 first2 first3 rest0 rest1 rest2 rest3 rest0 rest1 rest2 rest3
+ rest0 rest1 rest2 rest3 t1 t2 t3 t4 vdd 0 line

* next stages: the spine with its four lanes, and the tap mux at select 0 (lock)
xspine t0 t1 t2 t3 t4
+ l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7 l1p0 l1p1 l1p2 l1p3 l1p4 l1p5 l1p6 l1p7
+ l2p0 l2p1 l2p2 l2p3 l2p4 l2p5 l2p6 l2p7 l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7 vdd 0 spine
xlane0 l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7 vdd 0 lane_load
xlane1 l1p0 l1p1 l1p2 l1p3 l1p4 l1p5 l1p6 l1p7 vdd 0 lane_load
xlane2 l2p0 l2p1 l2p2 l2p3 l2p4 l2p5 l2p6 l2p7 vdd 0 lane_load
xlane3 l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7 vdd 0 lane_load
* the receiver's inverted clock is the buffer node that drives t0
xmux buffer t0 t1 t2 t3 t4 0 0 0 start stop vdd 0 tap_mux
* held in reset, so it is a load on start and stop only
xenable start stop 0 vdd en enb sample sign vdd 0 enable_gen

.tran 2p 681n 0 40p

* rising edges, counted from the start, so a delay over one period still pairs the right edges
.meas tran line_c0_lo trig v(t0) val={vdd/2} rise=3 targ v(t4) val={vdd/2} rise=3
.meas tran line_c0_hi trig v(t0) val={vdd/2} rise=6 targ v(t4) val={vdd/2} rise=6
.meas tran line_c1_lo trig v(t0) val={vdd/2} rise=9 targ v(t4) val={vdd/2} rise=9
.meas tran line_c1_hi trig v(t0) val={vdd/2} rise=12 targ v(t4) val={vdd/2} rise=12
.meas tran line_c2_lo trig v(t0) val={vdd/2} rise=15 targ v(t4) val={vdd/2} rise=15
.meas tran line_c2_hi trig v(t0) val={vdd/2} rise=18 targ v(t4) val={vdd/2} rise=18
.meas tran line_c3_lo trig v(t0) val={vdd/2} rise=21 targ v(t4) val={vdd/2} rise=21
.meas tran line_c3_hi trig v(t0) val={vdd/2} rise=24 targ v(t4) val={vdd/2} rise=24
.meas tran line_c4_lo trig v(t0) val={vdd/2} rise=27 targ v(t4) val={vdd/2} rise=27
.meas tran line_c4_hi trig v(t0) val={vdd/2} rise=30 targ v(t4) val={vdd/2} rise=30
.meas tran line_c5_lo trig v(t0) val={vdd/2} rise=33 targ v(t4) val={vdd/2} rise=33
.meas tran line_c5_hi trig v(t0) val={vdd/2} rise=36 targ v(t4) val={vdd/2} rise=36
.meas tran line_c6_lo trig v(t0) val={vdd/2} rise=39 targ v(t4) val={vdd/2} rise=39
.meas tran line_c6_hi trig v(t0) val={vdd/2} rise=42 targ v(t4) val={vdd/2} rise=42
.meas tran line_c7_lo trig v(t0) val={vdd/2} rise=45 targ v(t4) val={vdd/2} rise=45
.meas tran line_c7_hi trig v(t0) val={vdd/2} rise=48 targ v(t4) val={vdd/2} rise=48
.meas tran segment1_f0 trig v(t0) val={vdd/2} rise=51 targ v(t1) val={vdd/2} rise=51
.meas tran segment1_f1 trig v(t0) val={vdd/2} rise=54 targ v(t1) val={vdd/2} rise=54
.meas tran segment1_f2 trig v(t0) val={vdd/2} rise=57 targ v(t1) val={vdd/2} rise=57
.meas tran segment1_f3 trig v(t0) val={vdd/2} rise=60 targ v(t1) val={vdd/2} rise=60
.meas tran segment1_f4 trig v(t0) val={vdd/2} rise=63 targ v(t1) val={vdd/2} rise=63
.meas tran segment1_f5 trig v(t0) val={vdd/2} rise=66 targ v(t1) val={vdd/2} rise=66
.meas tran segment1_f6 trig v(t0) val={vdd/2} rise=69 targ v(t1) val={vdd/2} rise=69
.meas tran segment1_f7 trig v(t0) val={vdd/2} rise=72 targ v(t1) val={vdd/2} rise=72
.meas tran segment1_f8 trig v(t0) val={vdd/2} rise=75 targ v(t1) val={vdd/2} rise=75
.meas tran segment1_f9 trig v(t0) val={vdd/2} rise=78 targ v(t1) val={vdd/2} rise=78
.meas tran segment1_f10 trig v(t0) val={vdd/2} rise=81 targ v(t1) val={vdd/2} rise=81
.meas tran segment1_f11 trig v(t0) val={vdd/2} rise=84 targ v(t1) val={vdd/2} rise=84
.meas tran segment1_f12 trig v(t0) val={vdd/2} rise=87 targ v(t1) val={vdd/2} rise=87
.meas tran segment1_f13 trig v(t0) val={vdd/2} rise=90 targ v(t1) val={vdd/2} rise=90
.meas tran segment1_f14 trig v(t0) val={vdd/2} rise=93 targ v(t1) val={vdd/2} rise=93
.meas tran segment1_f15 trig v(t0) val={vdd/2} rise=96 targ v(t1) val={vdd/2} rise=96

.meas tran d_c0_lo_ps param='line_c0_lo*1e12'
.meas tran d_c0_hi_ps param='line_c0_hi*1e12'
.meas tran d_c1_lo_ps param='line_c1_lo*1e12'
.meas tran d_c1_hi_ps param='line_c1_hi*1e12'
.meas tran d_c2_lo_ps param='line_c2_lo*1e12'
.meas tran d_c2_hi_ps param='line_c2_hi*1e12'
.meas tran d_c3_lo_ps param='line_c3_lo*1e12'
.meas tran d_c3_hi_ps param='line_c3_hi*1e12'
.meas tran d_c4_lo_ps param='line_c4_lo*1e12'
.meas tran d_c4_hi_ps param='line_c4_hi*1e12'
.meas tran d_c5_lo_ps param='line_c5_lo*1e12'
.meas tran d_c5_hi_ps param='line_c5_hi*1e12'
.meas tran d_c6_lo_ps param='line_c6_lo*1e12'
.meas tran d_c6_hi_ps param='line_c6_hi*1e12'
.meas tran d_c7_lo_ps param='line_c7_lo*1e12'
.meas tran d_c7_hi_ps param='line_c7_hi*1e12'
.meas tran seg1_f0_ps param='segment1_f0*1e12'
.meas tran seg1_f1_ps param='segment1_f1*1e12'
.meas tran seg1_f2_ps param='segment1_f2*1e12'
.meas tran seg1_f3_ps param='segment1_f3*1e12'
.meas tran seg1_f4_ps param='segment1_f4*1e12'
.meas tran seg1_f5_ps param='segment1_f5*1e12'
.meas tran seg1_f6_ps param='segment1_f6*1e12'
.meas tran seg1_f7_ps param='segment1_f7*1e12'
.meas tran seg1_f8_ps param='segment1_f8*1e12'
.meas tran seg1_f9_ps param='segment1_f9*1e12'
.meas tran seg1_f10_ps param='segment1_f10*1e12'
.meas tran seg1_f11_ps param='segment1_f11*1e12'
.meas tran seg1_f12_ps param='segment1_f12*1e12'
.meas tran seg1_f13_ps param='segment1_f13*1e12'
.meas tran seg1_f14_ps param='segment1_f14*1e12'
.meas tran seg1_f15_ps param='segment1_f15*1e12'

.meas tran delay_min_ns param='line_c0_lo*1e9'
* an edge lost in the line pairs later pulses and reads as a delay of many ns, so a delay over 4 ns marks
* the bench invalid, and the figures that need every state read -1, which fails their rows
.meas tran lost_edges param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(line_c0_lo, line_c0_hi), line_c1_lo), line_c1_hi), line_c2_lo), line_c2_hi), line_c3_lo), line_c3_hi), line_c4_lo), line_c4_hi), line_c5_lo), line_c5_hi), line_c6_lo), line_c6_hi), line_c7_lo), line_c7_hi), segment1_f0), segment1_f1), segment1_f2), segment1_f3), segment1_f4), segment1_f5), segment1_f6), segment1_f7), segment1_f8), segment1_f9), segment1_f10), segment1_f11), segment1_f12), segment1_f13), segment1_f14), segment1_f15) > 4e-9 ? 1 : 0'
.meas tran delay_max_ns param='lost_edges > 0.5 ? -1 : line_c7_hi*1e9'
.meas tran coarse_overlap_ps param='lost_edges > 0.5 ? -1 : 1e12*min(min(min(min(min(min(line_c0_hi-line_c1_lo, line_c1_hi-line_c2_lo), line_c2_hi-line_c3_lo), line_c3_hi-line_c4_lo), line_c4_hi-line_c5_lo), line_c5_hi-line_c6_lo), line_c6_hi-line_c7_lo)'
.meas tran fine_step_min_ps param='1e12*min(min(min(min(min(min(min(min(min(min(min(min(min(min(segment1_f1-segment1_f0, segment1_f2-segment1_f1), segment1_f3-segment1_f2), segment1_f4-segment1_f3), segment1_f5-segment1_f4), segment1_f6-segment1_f5), segment1_f7-segment1_f6), segment1_f8-segment1_f7), segment1_f9-segment1_f8), segment1_f10-segment1_f9), segment1_f11-segment1_f10), segment1_f12-segment1_f11), segment1_f13-segment1_f12), segment1_f14-segment1_f13), segment1_f15-segment1_f14)'

.end
