spine bench: lane-end duty from the input pins through rx and the line at lock codes

.include circuits/line.spice

vsupply vdd 0 {vdd}
vreceiver vdd_rx 0 {vdd}
vspine vdd_spine 0 {vdd}

* 400 mVppd at 500 MHz, 50 ohm a leg, 50 ps edges
* The legs start at the common mode and the first high phase lasts a quarter period, so the coupling
* capacitors of rx start on their steady-state charge and ck0 has its settled duty from the second cycle.
* Rising crossings at 1, 2.5, 4.5 ns and on, falling crossings at 1.5, 3.5, 5.5 ns and on.
vp sp 0 pwl(0 0.6 0.975n 0.6 1n 0.7 1.025n 0.8 1.475n 0.8 1.525n 0.4 2.475n 0.4 2.525n 0.8
+ 3.475n 0.8 3.525n 0.4) r=1.525n
vn sn 0 pwl(0 0.6 0.975n 0.6 1n 0.5 1.025n 0.4 1.475n 0.4 1.525n 0.8 2.475n 0.8 2.525n 0.4
+ 3.475n 0.4 3.525n 0.8) r=1.525n
rp sp inp 50
rn sn inn 50

xrx inp inn ck0 ck0b vdd_rx 0 rx

* codes from the search below, the same in every segment
* upd is a strobe over the first clock cycle, as div4 gives it, because with upd held high some
* segments under mismatch did not take their codes; each segment captures on its first falling middle node.
.param coarse=0 fine=8
vc0 c0 0 {vdd*(coarse-2*floor(coarse/2))}
vc1 c1 0 {vdd*(floor(coarse/2)-2*floor(coarse/4))}
vc2 c2 0 {vdd*floor(coarse/4)}
vf0 f0 0 {vdd*(fine-2*floor(fine/2))}
vf1 f1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vf2 f2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vf3 f3 0 {vdd*floor(fine/8)}
vupd upd 0 pwl(0 0 0.5n 0 0.55n {vdd} 3.5n {vdd} 3.55n 0)
xline ck0 c0 c1 c2 f0 f1 f2 f3 f0 f1 f2 f3 f0 f1 f2 f3 f0 f1 f2 f3 upd t1 t2 t3 t4 vdd 0 line

* other loads of ck0, ck0b and the taps: tap mux in lock mode with the enable generator inputs, and div4
vlow low 0 0
xmux ck0b ck0 t1 t2 t3 t4 low low low start stop vdd 0 tap_mux
xstartn startin start 0 0 sg13_lv_nmos w=1.3u l=0.13u ad=0.377p as=0.377p pd=3.18u ps=3.18u $ enable_gen start input
xstartp startin start vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ enable_gen start input
xstopn stopin stop 0 0 sg13_lv_nmos w=1.3u l=0.13u ad=0.377p as=0.377p pd=3.18u ps=3.18u $ enable_gen stop input
xstopp stopin stop vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ enable_gen stop input
xdivider ck0 t2 low clk_logic req update vdd 0 div4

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

* code search on the second clock cycle, coarse at fine 8 and then fine from 0 at that coarse code
* A trial is kept while the line end rises in the 600 ps before the ck0b edge that the detector pairs it
* with, which only the first clock edge could reach at a delay over 1.9 ns. The trial reads the level of t4
* at both ends of that window instead of timing its edge, because at slow the top codes lose the edge. The spine stays powered while searching, because an unpowered spine loads the taps
* differently and moved the lock point by about 120 ps at slow. Trials run with a 20 ps step ceiling,
* which is enough for the sign of the lag.
set coarse_code = 0
set fine_code = 8
foreach stage 0 1
  if $stage = 1
    set fine_code = 0
    set steps = ( 8 4 2 1 )
  else
    set steps = ( 4 2 1 )
  end
  foreach step $steps
    if $stage = 0
      let trial = $coarse_code + $step
      set trial = "$&trial"
      alterparam coarse = $trial
      alterparam fine = $fine_code
    else
      let trial = $fine_code + $step
      set trial = "$&trial"
      alterparam coarse = $coarse_code
      alterparam fine = $trial
    end
    reset
    tran 5p 5.2n 0 20p
    let half = 0.5*v(vdd)[0]
    meas tran clock_rise when v(ck0)=$&half rise=1 td=2.5n
    meas tran reference_rise when v(ck0b)=$&half rise=1 td=$&clock_rise
    let window = reference_rise - 0.6e-9
    meas tran window_level find v(t4) at=$&window
    meas tran end_level find v(t4) at=$&reference_rise
    echo "search $stage $trial t4 $&window_level to $&end_level"
    if end_level > half & window_level < half
      if $stage = 0
        set coarse_code = $trial
      else
        set fine_code = $trial
      end
    end
    destroy all
  end
end

* measurement run at the codes found, second clock cycle
alterparam coarse = $coarse_code
alterparam fine = $fine_code
reset
tran 2p 7.2n 0 10p
let half = 0.5*v(vdd)[0]
let period = 2e-9
meas tran start when v(ck0)=$&half rise=1 td=2.5n
meas tran clock_fall when v(ck0)=$&half fall=1 td=$&start
let early = clock_fall - 0.5e-9
meas tran reference_rise when v(ck0b)=$&half rise=1 td=$&early
let window = reference_rise - 0.6e-9
meas tran end_rise when v(t4)=$&half rise=1 td=$&window
let clock_duty_error_ps = 1e12*(clock_fall - start - period/2)
let clock_skew_ps = 1e12*(reference_rise - clock_fall)
let line_lag_ps = 1e12*(end_rise - reference_rise)

* tap edges that the lane phases follow
let tap_rise0 = start
meas tran tap_rise1 when v(t1)=$&half rise=1 td=$&start
meas tran tap_rise2 when v(t2)=$&half rise=1 td=$&start
meas tran tap_rise3 when v(t3)=$&half rise=1 td=$&start
let tap_fall0 = clock_fall
meas tran tap_fall1 when v(t1)=$&half fall=1 td=$&tap_rise1
meas tran tap_fall2 when v(t2)=$&half fall=1 td=$&tap_rise2
meas tran tap_fall3 when v(t3)=$&half fall=1 td=$&tap_rise3
let tap = vector(8)
let tap[0] = tap_rise0
let tap[1] = tap_rise1
let tap[2] = tap_rise2
let tap[3] = tap_rise3
let tap[4] = tap_fall0
let tap[5] = tap_fall1
let tap[6] = tap_fall2
let tap[7] = tap_fall3

* duty of every lane phase, its rising edge after its tap edge and the falling edge after that
let duty_worst = 0
let tap_duty_worst = 0
foreach phase 0 1 2 3
  let error = abs(100*(tap_fall{$phase} - tap_rise{$phase})/period - 50)
  let tap_duty_worst = (error gt tap_duty_worst)*error + (error le tap_duty_worst)*tap_duty_worst
end
foreach lane 0 1 2 3
  foreach phase 0 1 2 3 4 5 6 7
    let edge = tap[$phase]
    meas tran lane_rise when v(l{$lane}p{$phase})=$&half rise=1 td=$&edge
    meas tran lane_fall when v(l{$lane}p{$phase})=$&half fall=1 td=$&lane_rise
    let error = abs(100*(lane_fall - lane_rise)/period - 50)
    let duty_worst = (error gt duty_worst)*error + (error le duty_worst)*duty_worst
  end
end

let stop = start + period
meas tran receiver_current avg i(vreceiver) from=$&start to=$&stop
let receiver_power_mw = -1e3*receiver_current*v(vdd)[0]

echo "lock_coarse = $coarse_code"
echo "lock_fine = $fine_code"
echo "line_lag_ps = $&line_lag_ps"
echo "clock_duty_error_ps = $&clock_duty_error_ps"
echo "clock_skew_ps = $&clock_skew_ps"
echo "tap_duty_error_pct = $&tap_duty_worst"
echo "duty_error_pct = $&duty_worst"
echo "receiver_power_mw = $&receiver_power_mw"
.endc
.end
