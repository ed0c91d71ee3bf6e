spine duty, skew and power with four lanes

vsup vdd 0 {vdd}

* taps 250 ps apart, 50 ohm with 40 ps edges, high for 1 ns at half swing
vsource0 source0 0 pulse(0 {vdd} 200p 40p 40p 960p 2n)
vsource1 source1 0 pulse(0 {vdd} 450p 40p 40p 960p 2n)
vsource2 source2 0 pulse(0 {vdd} 700p 40p 40p 960p 2n)
vsource3 source3 0 pulse(0 {vdd} 950p 40p 40p 960p 2n)
vsource4 source4 0 pulse(0 {vdd} 1200p 40p 40p 960p 2n)
rsource0 source0 t0 50
rsource1 source1 t1 50
rsource2 source2 t2 50
rsource3 source3 t3 50
rsource4 source4 t4 50

xspine t0 t1 t2 t3 t4
+ l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7
+ l1p0 l1p1 l1p2 l1p3 l1p4 l1p5 l1p6 l1p7
+ l2p0 l2p1 l2p2 l2p3 l2p4 l2p5 l2p6 l2p7
+ l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7 vdd 0 spine
xlane0 l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7 vdd 0 lane_load
xlane1 l1p0 l1p1 l1p2 l1p3 l1p4 l1p5 l1p6 l1p7 vdd 0 lane_load
xlane2 l2p0 l2p1 l2p2 l2p3 l2p4 l2p5 l2p6 l2p7 vdd 0 lane_load
xlane3 l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7 vdd 0 lane_load

.tran 2p 6.4n 0 2p

.control
run
let half = 0.5*v(vdd)[0]

* the spine holds no state, so the second cycle is settled
let start = 2.1e-9

* drive at the spine inputs
let drive_worst = 0
foreach node t0 t1 t2 t3 t4
  meas tran rise1 when v($node)=$&half rise=1 td=$&start
  meas tran rise2 when v($node)=$&half rise=2 td=$&start
  meas tran fall when v($node)=$&half fall=1 td=$&rise1
  let error = abs(100*(fall-rise1)/(rise2-rise1) - 50)
  let drive_worst = (error gt drive_worst)*error + (error le drive_worst)*drive_worst
end

* duty and adjacent spacing at every lane end
let duty_worst = 0
let skew_worst = 0
foreach lane 0 1 2 3
  meas tran first when v(l{$lane}p0)=$&half rise=1 td=$&start
  let from = first - 50e-12
  let previous = first - 250e-12
  foreach phase 0 1 2 3 4 5 6 7
    meas tran rise1 when v(l{$lane}p{$phase})=$&half rise=1 td=$&from
    meas tran rise2 when v(l{$lane}p{$phase})=$&half rise=2 td=$&from
    meas tran fall when v(l{$lane}p{$phase})=$&half fall=1 td=$&rise1
    let error = abs(100*(fall-rise1)/(rise2-rise1) - 50)
    let duty_worst = (error gt duty_worst)*error + (error le duty_worst)*duty_worst
    let spacing = abs(rise1 - previous - 250e-12)
    let skew_worst = (spacing gt skew_worst)*spacing + (spacing le skew_worst)*skew_worst
    let previous = rise1
  end
  meas tran wrap when v(l{$lane}p0)=$&half rise=2 td=$&from
  let spacing = abs(wrap - previous - 250e-12)
  let skew_worst = (spacing gt skew_worst)*spacing + (spacing le skew_worst)*skew_worst
end

* spine and lanes over two whole cycles
meas tran supply avg i(vsup) from=$&start to=6.1e-9
let power = -1e3*supply*v(vdd)[0]
let skew = 1e12*skew_worst

echo "drive_duty_error_pct = $&drive_worst"
echo "duty_error_pct = $&duty_worst"
echo "skew_ps = $&skew"
echo "power_mw = $&power"
.endc
.end
