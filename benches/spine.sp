spine bench: lane-end duty from the input pins through rx and the line at lock codes

.include circuits/line.spice

* The operating point takes gmin stepping at every corner, so the plain Newton attempt ahead of it is skipped.
.option noopiter

vsupply vdd 0 {vdd}
vreceiver vdd_rx 0 {vdd}
vspine vdd_spine 0 {vdd}

* 400 mVppd at 500 MHz, 50 ohm a leg, 50 ps edges
* The legs start at the common mode and the first high phase lasts a quarter period, so the coupling
* capacitors of rx start on their steady-state charge. ck0 is undefined at the operating point under
* mismatch, the receiver's toggle has given its first regular ck0 edge only after about 5 ns at typ, and at
* slow the first pulse shrinks along the line until it is lost, because the plates of the open caps charge on
* the first falling edge of each middle node. The search is therefore timed from the input edge at 7.75 ns.
* Rising crossings at 0.25, 1.75, 3.75 ns and on, falling crossings at 0.75, 2.75, 4.75 ns and on.
vp sp 0 pwl(0 0.6 0.225n 0.6 0.25n 0.7 0.275n 0.8 0.725n 0.8 0.775n 0.4 1.725n 0.4 1.775n 0.8
+ 2.725n 0.8 2.775n 0.4) r=0.775n
vn sn 0 pwl(0 0.6 0.225n 0.6 0.25n 0.5 0.275n 0.4 0.725n 0.4 0.775n 0.8 1.725n 0.8 1.775n 0.4
+ 2.725n 0.4 2.775n 0.8) r=0.775n
rp sp inp 50
rn sn inn 50

xrx inp inn ck0 ck0b vdd_rx 0 rx

* starting guess for the receiver's bias
* Under mismatch the operating point failed from the default start in one of ten samples (the rppd models
* went to nan), so the bias nodes get a guess near their typ values. A guess on a node that is absent is ignored.
.nodeset v(xrx.nbias)=0.53 v(xrx.common)=0.69 v(xrx.common_low)=0.11 v(xrx.gatea)=0.69 v(xrx.gateb)=0.69
+ v(xrx.tail1)=0.33 v(xrx.tail2)=0.44

* codes, the same in every segment
.param coarse=0 fine=0
.param bit_c0={coarse-2*floor(coarse/2)} bit_c1={floor(coarse/2)-2*floor(coarse/4)} bit_c2={floor(coarse/4)}
.param bit_f0={fine-2*floor(fine/2)} bit_f1={floor(fine/2)-2*floor(fine/4)}
.param bit_f2={floor(fine/4)-2*floor(fine/8)} bit_f3={floor(fine/8)}
* the search steps these sources, and 1 kohm gives the code lines an edge of about 20 ps into their wire and gates
vc0 c0_set 0 {vdd*bit_c0}
vc1 c1_set 0 {vdd*bit_c1}
vc2 c2_set 0 {vdd*bit_c2}
vf0 f0_set 0 {vdd*bit_f0}
vf1 f1_set 0 {vdd*bit_f1}
vf2 f2_set 0 {vdd*bit_f2}
vf3 f3_set 0 {vdd*bit_f3}
rc0 c0_set c0 1k
rc1 c1_set c1 1k
rc2 c2_set c2 1k
rf0 f0_set f0 1k
rf1 f1_set f1 1k
rf2 f2_set f2 1k
rf3 f3_set f3 1k
xline ck0 c0 c1 c2 f0 f1 f2 f3 f0 f1 f2 f3 f0 f1 f2 f3 f0 f1 f2 f3 upd t1 t2 t3 t4 vdd 0 line

* held codes start as a power-up under reset leaves them
* upd is high through reset, so every segment takes the codes on its first edges; the latches start on them
* because the first capture would fall in the cycle that is timed when ck0 starts high. A guess gives the same
* operating point as an initial condition on these nodes in half the time.
.nodeset v(xline.xsegment1.hold_c0)={vdd*bit_c0} v(xline.xsegment1.hold_c1)={vdd*bit_c1} v(xline.xsegment1.hold_c2)={vdd*bit_c2} v(xline.xsegment1.hold_f0)={vdd*bit_f0} v(xline.xsegment1.hold_f1)={vdd*bit_f1} v(xline.xsegment1.hold_f2)={vdd*bit_f2} v(xline.xsegment1.hold_f3)={vdd*bit_f3}
+ v(xline.xsegment2.hold_c0)={vdd*bit_c0} v(xline.xsegment2.hold_c1)={vdd*bit_c1} v(xline.xsegment2.hold_c2)={vdd*bit_c2} v(xline.xsegment2.hold_f0)={vdd*bit_f0} v(xline.xsegment2.hold_f1)={vdd*bit_f1} v(xline.xsegment2.hold_f2)={vdd*bit_f2} v(xline.xsegment2.hold_f3)={vdd*bit_f3}
+ v(xline.xsegment3.hold_c0)={vdd*bit_c0} v(xline.xsegment3.hold_c1)={vdd*bit_c1} v(xline.xsegment3.hold_c2)={vdd*bit_c2} v(xline.xsegment3.hold_f0)={vdd*bit_f0} v(xline.xsegment3.hold_f1)={vdd*bit_f1} v(xline.xsegment3.hold_f2)={vdd*bit_f2} v(xline.xsegment3.hold_f3)={vdd*bit_f3}
+ v(xline.xsegment4.hold_c0)={vdd*bit_c0} v(xline.xsegment4.hold_c1)={vdd*bit_c1} v(xline.xsegment4.hold_c2)={vdd*bit_c2} v(xline.xsegment4.hold_f0)={vdd*bit_f0} v(xline.xsegment4.hold_f1)={vdd*bit_f1} v(xline.xsegment4.hold_f2)={vdd*bit_f2} v(xline.xsegment4.hold_f3)={vdd*bit_f3}

* other loads of ck0, ck0b and the taps: tap mux in lock mode with the enable generator inputs, and div4
* reset is released between ck0 edges ahead of the timed cycle, so upd runs as in lock
vlow low 0 0
vrst rst 0 pwl(0 {vdd} 19.5n {vdd} 19.55n 0)
xmux ck0b ck0 t1 t2 t3 t4 low low low start stop vdd 0 tap_mux
xstartn startin start 0 0 sg13_lv_nmos w=1.3u l=0.13u ad=0.377p as=0.377p pd=3.18u ps=3.18u $ enable_gen start input
xstartp startin start vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ enable_gen start input
xstopn stopin stop 0 0 sg13_lv_nmos w=1.3u l=0.13u ad=0.377p as=0.377p pd=3.18u ps=3.18u $ enable_gen stop input
xstopp stopin stop vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ enable_gen stop input
xdivider ck0 t2 rst clk_logic req upd vdd 0 div4
xclock_n clock_in clk_logic 0 0 sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ logic clock input, 5 fF
xclock_p clock_in clk_logic vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ 2x nmos
xrequest_n request_in req 0 0 sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ enable generator input, 5 fF
xrequest_p request_in req vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ 2x nmos

xspine ck0 t1 t2 t3 t4
+ l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7
+ l1p0 l1p1 l1p2 l1p3 l1p4 l1p5 l1p6 l1p7
+ l2p0 l2p1 l2p2 l2p3 l2p4 l2p5 l2p6 l2p7
+ l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7 vdd_spine 0 spine
xlane0 l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7 vdd_spine 0 lane_load
xlane1 l1p0 l1p1 l1p2 l1p3 l1p4 l1p5 l1p6 l1p7 vdd_spine 0 lane_load
xlane2 l2p0 l2p1 l2p2 l2p3 l2p4 l2p5 l2p6 l2p7 vdd_spine 0 lane_load
xlane3 l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7 vdd_spine 0 lane_load

.control
set num_threads=1

* vectors that the measures read
save vdd ck0 ck0b t1 t2 t3 t4 i(vreceiver)
save l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7
save l1p0 l1p1 l1p2 l1p3 l1p4 l1p5 l1p6 l1p7
save l2p0 l2p1 l2p2 l2p3 l2p4 l2p5 l2p6 l2p7
save l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7

* lock search
* One run holds reset, so upd stays high and every segment takes the code lines on each rising edge. The
* line end is timed against the ck0b edge that the detector pairs it with, at fine 0 and 15 of coarse 0, two
* input cycles apart. The lag is close to linear in the switched capacitance, and a coarse step is taken as
* 8.5 fine steps, so one more trial near the estimate and a correction from its own lag give the lock codes.
* Each stop lies 0.25 ns after an input edge, ahead of the capture pulses of the ck0 edge that follows it at
* every corner, so the codes set there are taken on that edge and timed on the edge after it. A segment takes new codes only after a rising edge has passed its first stage,
* so no timed edge sees them.
let vdd_level = 0
let half = 0
set fine_code = 0
set coarse_code = 0
foreach trial 0 1 2
  if $trial = 0
    stop when time > 10n
    tran 2p 23.1n 0 10p
  else
    let stop_time = (10 + 4*$trial)*1e-9
    delete all
    stop when time > $&stop_time
    resume
  end
  let vdd_level = v(vdd)[0]
  let half = 0.5*vdd_level
  let from = (7.3 + 4*$trial)*1e-9
  let clock_rise = 0
  let reference_rise = 0
  let end_rise = 0
  meas tran clock_rise when v(ck0)=$&half rise=1 td=$&from
  meas tran reference_rise when v(ck0b)=$&half rise=1 td=$&clock_rise
  let early = clock_rise + 0.2e-9
  meas tran end_rise when v(t4)=$&half rise=1 td=$&early
  if clock_rise < from
    echo "error: trial $trial found no ck0 edge"
    quit 1
  end
  if reference_rise < clock_rise
    echo "error: trial $trial found no ck0b edge"
    quit 1
  end
  if end_rise < early
    echo "error: trial $trial found no line end edge before its stop"
    quit 1
  end
  let lag = 1e12*(end_rise - reference_rise)
  set lag{$trial} = "$&lag"
  echo "search $coarse_code $fine_code lag $&lag ps"
  unlet clock_rise reference_rise end_rise
  if $trial = 0
    set fine_code = 15
  end
  if $trial = 1
    let slope = (($lag1) - ($lag0))/15
    let units = 15 - ($lag1)/slope
    let code = 0
    if $lag1 < 0
      let code = floor((units - 8)/8.5 + 0.5)
      let code = (code gt 7)*7 + (code le 7)*code
    end
    set coarse_code = "$&code"
    let code = floor(units - 8.5*code + 0.5)
    let code = (code gt 15)*15 + (code ge 0)*(code le 15)*code
    set fine_code = "$&code"
    set slope = "$&slope"
  end
  if $trial = 2
    let code = $fine_code - floor(($lag2)/($slope) + 0.5)
    let code = (code gt 15)*15 + (code ge 0)*(code le 15)*code
    set fine_code = "$&code"
  end
  let bits = $coarse_code
  foreach bit 0 1 2
    let level = vdd_level*(bits - 2*floor(bits/2))
    alter vc{$bit} dc = $&level
    let bits = floor(bits/2)
  end
  let bits = $fine_code
  foreach bit 0 1 2 3
    let level = vdd_level*(bits - 2*floor(bits/2))
    alter vf{$bit} dc = $&level
    let bits = floor(bits/2)
  end
end

* timed cycle at the codes found, with reset released a quarter cycle ahead of it so that upd runs as in lock
delete all
resume
let period = 2e-9
let failed = 0
let start = 0
let clock_fall = 0
let reference_rise = 0
let end_rise = 0
meas tran start when v(ck0)=$&half rise=1 td=19.3n
meas tran clock_fall when v(ck0)=$&half fall=1 td=$&start
meas tran reference_rise when v(ck0b)=$&half rise=1 td=$&start
let early = start + 0.2e-9
meas tran end_rise when v(t4)=$&half rise=1 td=$&early
let failed = (start lt 19.3e-9) + (clock_fall le start) + (reference_rise le start) + (end_rise le early)
let clock_duty_error_ps = 1e12*(clock_fall - start - period/2)
let clock_skew_ps = 1e12*(reference_rise - clock_fall)
let line_lag_ps = 1e12*(end_rise - reference_rise)

* tap edges
foreach phase 1 2 3
  let tap_rise{$phase} = 0
  let tap_fall{$phase} = 0
end
meas tran tap_rise1 when v(t1)=$&half rise=1 td=$&start
meas tran tap_rise2 when v(t2)=$&half rise=1 td=$&start
meas tran tap_rise3 when v(t3)=$&half rise=1 td=$&start
meas tran tap_fall1 when v(t1)=$&half fall=1 td=$&tap_rise1
meas tran tap_fall2 when v(t2)=$&half fall=1 td=$&tap_rise2
meas tran tap_fall3 when v(t3)=$&half fall=1 td=$&tap_rise3
let tap_rise0 = start
let tap_fall0 = clock_fall
let tap_duty_worst = 0
foreach phase 0 1 2 3
  let failed = failed + (tap_rise{$phase} lt start) + (tap_fall{$phase} le tap_rise{$phase})
  let error = abs(100*(tap_fall{$phase} - tap_rise{$phase})/period - 50)
  let tap_duty_worst = (error gt tap_duty_worst)*error + (error le tap_duty_worst)*tap_duty_worst
end

* lane duty
* Phases 0 to 3 are timed on their high pulse after the tap rise and phases 4 to 7 on their low pulse
* after it, which is the same duty for a settled clock and ends the run a half period earlier.
let duty_worst = 0
foreach lane 0 1 2 3
  foreach phase 0 1 2 3
    let edge = tap_rise{$phase}
    let lane_rise = 0
    let lane_fall = 0
    meas tran lane_rise when v(l{$lane}p{$phase})=$&half rise=1 td=$&edge
    meas tran lane_fall when v(l{$lane}p{$phase})=$&half fall=1 td=$&lane_rise
    let failed = failed + (lane_rise le edge) + (lane_fall le lane_rise)
    let error = abs(100*(lane_fall - lane_rise)/period - 50)
    let duty_worst = (error gt duty_worst)*error + (error le duty_worst)*duty_worst
    unlet lane_rise lane_fall
    let antiphase = $phase + 4
    let lane_rise = 0
    let lane_fall = 0
    meas tran lane_fall when v(l{$lane}p{$&antiphase})=$&half fall=1 td=$&edge
    meas tran lane_rise when v(l{$lane}p{$&antiphase})=$&half rise=1 td=$&lane_fall
    let failed = failed + (lane_fall le edge) + (lane_rise le lane_fall)
    let error = abs(50 - 100*(lane_rise - lane_fall)/period)
    let duty_worst = (error gt duty_worst)*error + (error le duty_worst)*duty_worst
    unlet lane_rise lane_fall
  end
end

let stop = start + period
meas tran receiver_current avg i(vreceiver) from=$&start to=$&stop
let receiver_power_mw = -1e3*receiver_current*v(vdd)[0]

if failed > 0
  echo "error: $&failed edges of the timed cycle were not found"
  quit 1
end
echo "lock_coarse = $coarse_code"
echo "lock_fine = $fine_code"
echo "line_lag_ps = $&line_lag_ps"
echo "clock_duty_error_ps = $&clock_duty_error_ps"
echo "clock_skew_ps = $&clock_skew_ps"
echo "tap_duty_error_pct = $&tap_duty_worst"
echo "duty_error_pct = $&duty_worst"
echo "receiver_power_mw = $&receiver_power_mw"
rusage
.endc
.end
