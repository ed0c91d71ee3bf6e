rx bench: ck0 duty and ck0/ck0b skew of the receiver into its real loads

vsupply vdd 0 {vdd}
vreceiver vdd_rx 0 {vdd}

* differential source, 50 ohm a leg, 50 ps edges
* The legs start at the common mode and step to the low level at once, so the coupling capacitors start on their
* steady-state charge. Rising crossings at 0.5, 2.5, 4.5 ns and on.
.subckt source inp inn params: swing=0.4 common=0.6
vp sp 0 pwl(0 {common} 1p {common-swing/2} 0.475n {common-swing/2} 0.525n {common+swing/2}
+ 1.475n {common+swing/2} 1.525n {common-swing/2} 2.475n {common-swing/2}) r=0.475n
vn sn 0 pwl(0 {common} 1p {common+swing/2} 0.475n {common+swing/2} 0.525n {common-swing/2}
+ 1.475n {common-swing/2} 1.525n {common+swing/2} 2.475n {common+swing/2}) r=0.475n
rp sp inp 50
rn sn inn 50
.ends

* ck0 drives segment 1 at coarse 0 and fine 8, the spine's t0 input and div4, and ck0b and ck0 both
* drive the tap mux in lock mode, whose start and stop see the enable generator's inputs
.subckt loads ck0 ck0b vdd vss
vlow low vss 0
xsegment ck0 low low low low low low vdd vdd t1 vdd vss segment
cnext t1 vss 25f $ segment 2 input and wire estimate
xspine ck0 low low low low
+ l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7 l1p0 l1p1 l1p2 l1p3 l1p4 l1p5 l1p6 l1p7
+ l2p0 l2p1 l2p2 l2p3 l2p4 l2p5 l2p6 l2p7 l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7 vdd vss spine
xdivider ck0 low low clk_logic req update vdd vss div4
xmux ck0b ck0 low low low low low low low start stop vdd vss tap_mux
xstartn startin start vss vss sg13_lv_nmos w=1.3u l=0.13u ad=0.377p as=0.377p pd=3.18u ps=3.18u $ enable_gen start input
xstartp startin start vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ enable_gen start input
xstopn stopin stop vss vss sg13_lv_nmos w=1.3u l=0.13u ad=0.377p as=0.377p pd=3.18u ps=3.18u $ enable_gen stop input
xstopp stopin stop vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ enable_gen stop input
.ends

* nominal input, 400 mVppd at 0.6 V
xsource inp inn source swing=0.4 common=0.6
xdut inp inn ck0 ck0b vdd_rx 0 rx
xloads ck0 ck0b vdd 0 loads

* ends of the input range, 200 mVppd at 0.5 V and 800 mVppd at 0.7 V
* These two receivers time only ck0's duty, so their blocks are replaced by the input loads that the blocks
* present at typ (charge over swing, receiver notes).
xsource_small inp_small inn_small source swing=0.2 common=0.5
xdut_small inp_small inn_small ck0_small ck0b_small vdd 0 rx
cload_small ck0_small 0 82f
cloadb_small ck0b_small 0 17f
xsource_large inp_large inn_large source swing=0.8 common=0.7
xdut_large inp_large inn_large ck0_large ck0b_large vdd 0 rx
cload_large ck0_large 0 82f
cloadb_large ck0b_large 0 17f

* operating point hint, the state that each receiver's start-up circuit sets
.nodeset v(ck0)=0 v(ck0_small)=0 v(ck0_large)=0 v(xdut.s)=0 v(xdut_small.s)=0 v(xdut_large.s)=0
.nodeset v(xdut.active)=0 v(xdut_small.active)=0 v(xdut_large.active)=0

.tran 2p 7.4n 0 8p

.control
set num_threads=1
run
let half = 0.5*v(vdd)[0]
let period = 2e-9

* start-up, every receiver's first rise from the first rising crossing
meas tran first_rise when v(ck0)=$&half rise=1
meas tran small_first_rise when v(ck0_small)=$&half rise=1
meas tran large_first_rise when v(ck0_large)=$&half rise=1
let missed_cycles = floor((first_rise - 0.5e-9)/period) + floor((small_first_rise - 0.5e-9)/period)
let missed_cycles = missed_cycles + floor((large_first_rise - 0.5e-9)/period)
let first_delay_ps = 1e12*(first_rise - 0.5e-9)

* cycle from the input rising crossing at 4.5 ns
meas tran clock_rise when v(ck0)=$&half rise=1 td=4.5n
meas tran clock_fall when v(ck0)=$&half fall=1 td=$&clock_rise
meas tran clock_next when v(ck0)=$&half rise=1 td=$&clock_fall
let early_rise = clock_rise - 0.5e-9
let early_fall = clock_fall - 0.5e-9
meas tran reference_rise when v(ck0b)=$&half rise=1 td=$&early_fall
meas tran reference_fall when v(ck0b)=$&half fall=1 td=$&early_rise
meas tran receiver_current avg i(vreceiver) from=$&clock_rise to=$&clock_next
let clock_duty_error_ps = 1e12*(clock_fall - clock_rise - period/2)
let clock_skew_ps = 1e12*(reference_rise - clock_fall)
let clock_skew_other_ps = 1e12*(reference_fall - clock_rise)
let lock_offset_ps = 1e12*(reference_rise - clock_rise - period/2)
let delay_ps = 1e12*(clock_rise - 4.5e-9)
let power_mw = -1e3*receiver_current*v(vdd)[0]
let duty_error_ps = abs(clock_duty_error_ps)
let skew_ps = abs(clock_skew_ps)

* input range
meas tran small_rise when v(ck0_small)=$&half rise=1 td=4.5n
meas tran small_fall when v(ck0_small)=$&half fall=1 td=$&small_rise
meas tran large_rise when v(ck0_large)=$&half rise=1 td=4.5n
meas tran large_fall when v(ck0_large)=$&half fall=1 td=$&large_rise
let small_duty_error_ps = 1e12*(small_fall - small_rise - period/2)
let large_duty_error_ps = 1e12*(large_fall - large_rise - period/2)
let range_duty_error_ps = duty_error_ps
foreach error small_duty_error_ps large_duty_error_ps
  let size = abs($error)
  let range_duty_error_ps = (size gt range_duty_error_ps)*size + (size le range_duty_error_ps)*range_duty_error_ps
end

echo "clock_duty_error_ps = $&clock_duty_error_ps"
echo "clock_skew_ps = $&clock_skew_ps"
echo "clock_skew_other_ps = $&clock_skew_other_ps"
echo "lock_offset_ps = $&lock_offset_ps"
echo "small_duty_error_ps = $&small_duty_error_ps"
echo "large_duty_error_ps = $&large_duty_error_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "range_duty_error_ps = $&range_duty_error_ps"
echo "skew_ps = $&skew_ps"
echo "delay_ps = $&delay_ps"
echo "power_mw = $&power_mw"
echo "first_delay_ps = $&first_delay_ps"
echo "missed_cycles = $&missed_cycles"
.endc
.end
