tap select and enable generator, development bench
.param per=2n tc=0.3n dt=50p d1=250p d2=500p d3=750p stopon=1 b0=0 b1=0 b2=0
.include circuits/tdc.spice

vsup vdd 0 {vdd}
vsupmux vddmux 0 {vdd}
vsupgen vddgen 0 {vdd}
vgnd vss 0 0

* clock and line taps, 50 ohm sources with 40 ps edges
vck0 ck0src 0 PULSE(0 {vdd} {tc} 40p 40p {per/2-40p} {per})
vck0b ck0bsrc 0 PULSE({vdd} 0 {tc} 40p 40p {per/2-40p} {per})
vt1 t1src 0 PULSE(0 {vdd} {tc+d1} 40p 40p {per/2-40p} {per})
vt2 t2src 0 PULSE(0 {vdd} {tc+d2} 40p 40p {per/2-40p} {per})
vt3 t3src 0 PULSE(0 {vdd} {tc+d3} 40p 40p {per/2-40p} {per})
vt4 t4src 0 PULSE(0 {vdd*stopon} {tc+per/2+dt} 40p 40p {per/2-40p} {per})
rck0 ck0src t0 50
rck0b ck0bsrc ck0b 50
rt1 t1src t1 50
rt2 t2src t2 50
rt3 t3src t3 50
rt4 t4src t4 50

* request for one period from the t2 edge of cycle 0, reset at start-up
vreq reqsrc 0 PULSE(0 {vdd} {tc+d2} 40p 40p {per-40p} {20*per})
rreq reqsrc req 50
vrst rst 0 PWL(0 {vdd} 0.15n {vdd} 0.19n 0)
vs0 s0 0 {vdd*b0}
vbypass bypass 0 0
vs1 s1 0 {vdd*b1}
vs2 s2 0 {vdd*b2}

xmux ck0b t0 t1 t2 t3 t4 s0 s1 s2 start stop vddmux vss tap_mux
cstart start 0 2f $ wire estimate, mux to enable generator
cstop stop 0 2f $ wire estimate, mux to enable generator
xgen start stop req rst bypass en enb sample sign vddgen vss enable_gen

* ring and readout on en, enb and sample
xtdc en enb rst sample rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 n0 n1 n2 n3 m0 m1 m2 m3 vdd vss tdc
cen en 0 10f $ wire estimate, ring enable route
cenb enb 0 10f $ wire estimate, ring enable route

* logic input on sign
xlgn signload sign vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ logic input
xlgp signload sign vdd vdd sg13_lv_pmos w=0.45u l=0.13u ad=0.1305p as=0.1305p pd=1.48u ps=1.48u $ logic input

.control
* start and stop taps of each select code
set starttap = ( ck0b t4 t0 t1 t2 t3 t3 ck0b )
set stoptap = ( t4 ck0b t1 t2 t3 t4 ck0b ck0b )

* case lists: label, period, dt, stop present, select code, segment delays (0 for an eighth of the period)
set label = ( m900 m300 m50 m10 z p10 p50 p300 p900 cap m100 p100 m150 p150 mode0 mode1 mode2 mode3 mode4 mode5 mode6 mode7 f400m f400p f400cap f600m f600p f600cap m5 p5 m20 p20 m30 p30 )
set period = ( 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2.5n 2.5n 2.5n 1.6667n 1.6667n 1.6667n 2n 2n 2n 2n 2n 2n )
set delta = ( -900p -300p -50p -10p 0 10p 50p 300p 900p 0 -100p 100p -150p 150p 200p 200p 200p 200p 200p 200p 200p 200p -1125p 1125p 0 -750p 750p 0 -5p 5p -20p 20p -30p 30p )
set present = ( 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 1 0 1 1 1 1 1 1 )
set code = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 2 3 4 5 6 7 0 0 0 0 0 0 0 0 0 0 0 0 )
set custom = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 )
* expected widths of the select runs, taps at 180, 420 and 700 ps and the line end at 1200 ps
set expect = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 200 -200 180 240 280 500 300 0 0 0 0 0 0 0 0 0 0 0 0 0 )

set worstmode = 0
set worstmux = 0
set worstskew = 0
set worstsample = 0
set leastsamplehigh = 1e6
set extrapulses = 0
set samplemissed = ""
set widthp300 = 0
set startfirst = 0
set stopsecond = 0
set widthm300 = 0
let i = 0
foreach lab $label
  let i = i + 1
  set per = $period[$&i]
  let pv = $per
  let k = $code[$&i]
  let b0v = k - 2*floor(k/2)
  let b1v = floor(k/2) - 2*floor(k/4)
  let b2v = floor(k/4)
  alterparam per = $per
  alterparam dt = $delta[$&i]
  alterparam stopon = $present[$&i]
  alterparam b0 = $&b0v
  alterparam b1 = $&b1v
  alterparam b2 = $&b2v
  if $custom[$&i] = 1
    alterparam d1 = 180p
    alterparam d2 = 420p
    alterparam d3 = 700p
  else
    let q1 = pv/8
    let q2 = pv/4
    let q3 = 3*pv/8
    alterparam d1 = $&q1
    alterparam d2 = $&q2
    alterparam d3 = $&q3
  end
  let tstop = 0.3n + 3*pv
  reset
  tran 2p $&tstop 0 10p

  * arming, width, sign and a second pulse without a request
  let hv = v(vdd)[0]/2
  let kk = k + 1
  set st = $starttap[$&kk]
  set sp = $stoptap[$&kk]
  meas tran tarm when v(xgen.disarm)=$&hv fall=1
  let tcap = tarm + 1.5*pv
  let tend = tstop - 5p
  meas tran enmax max v(en) from=$&tarm to=$&tcap
  meas tran enlate max v(en) from=$&tcap to=$&tend
  meas tran signend find v(sign) at=$&tend
  let sg = 0
  if signend > hv
    let sg = 1
  end
  if enlate > hv
    let count = $extrapulses + 1
    set extrapulses = "$&count"
  end
  let w = 0
  if enmax > hv
    meas tran ton when v(en)=$&hv rise=1 from=$&tarm
    meas tran toff when v(en)=$&hv fall=1 from=$&ton
    meas tran tbf when v(enb)=$&hv fall=1 from=$&tarm
    meas tran tbr when v(enb)=$&hv rise=1 from=$&tbf
    meas tran sampmin min v(sample) from=$&ton to=$&tcap
    let w = (toff - ton)*1e12
    let skew = max(abs(tbf - ton), abs(tbr - toff))*1e12
    let sdelay = 0
    let shigh = 1e6
    if sampmin < hv
      meas tran tsf when v(sample)=$&hv fall=1 from=$&ton
      meas tran tsr when v(sample)=$&hv rise=1 from=$&tsf
      let tsr2 = tsr + 20p
      meas tran smin min v(sample) from=$&tsr2 to=$&tend
      let sdelay = (tsr - toff)*1e12
      let shigh = (tend - tsr)*1e12
      if smin < hv
        let shigh = 0
      end
    else
      set samplemissed = "$samplemissed $lab"
    end
    if skew > $worstskew
      set worstskew = $&skew
    end
    if sdelay > $worstsample
      set worstsample = $&sdelay
    end
    if shigh < $leastsamplehigh
      set leastsamplehigh = $&shigh
    end
  end
  echo "en_width_{$lab}_ps = $&w"
  echo "sign_{$lab} = $&sg"

  * path delays from the taps through the mux and the edge flops
  meas tran seenmax max v(xgen.stopseen) from=$&tarm to=$&tcap
  if seenmax > hv
    meas tran tstarttap when v($st)=$&hv rise=1 from=$&tarm
    meas tran tstoptap when v($sp)=$&hv rise=1 from=$&tarm
    meas tran tstartmux when v(start)=$&hv rise=1 from=$&tstarttap
    meas tran tstopmux when v(stop)=$&hv rise=1 from=$&tstoptap
    meas tran tstartseen when v(xgen.startseen)=$&hv rise=1 from=$&tstarttap
    meas tran tstopseen when v(xgen.stopseen)=$&hv rise=1 from=$&tstoptap
    let muxdiff = ((tstartmux - tstarttap) - (tstopmux - tstoptap))*1e12
    let pathstart = (tstartseen - tstarttap)*1e12
    let pathstop = (tstopseen - tstoptap)*1e12
    if abs(muxdiff) > $worstmux
      set worstmux = $&muxdiff
    end
    if $custom[$&i] = 1
      echo "mux_mismatch_{$lab}_ps = $&muxdiff"

      * charge drawn by the t1 and t4 inputs on a rising edge, whatever the code
      meas tran tt1 when v(t1)=$&hv rise=1 from=$&tarm
      meas tran tt4 when v(t4)=$&hv rise=1 from=$&tarm
      let tt1a = tt1 - 100p
      let tt1b = tt1 + 200p
      let tt4a = tt4 - 100p
      let tt4b = tt4 + 200p
      meas tran qt1 integ i(vt1) from=$&tt1a to=$&tt1b
      meas tran qt4 integ i(vt4) from=$&tt4a to=$&tt4b
      let q1f = -qt1*1e15
      let q4f = -qt4*1e15
      echo "tap_charge_t1_{$lab}_fc = $&q1f"
      echo "tap_charge_t4_{$lab}_fc = $&q4f"
      let err = abs(w - $expect[$&i] - ($widthp300 - 300))
      if err > $worstmode
        set worstmode = $&err
      end
    end
    if i = 2
      set startfirst = $&pathstart
      set stopsecond = $&pathstop
      set widthm300 = $&w
    end
    if i = 8
      * supply power, the mux every cycle and the enable generator once every four cycles
      let tperiod = tarm + pv
      let tbefore = tarm - 0.3n
      meas tran imux avg i(vsupmux) from=$&tarm to=$&tperiod
      meas tran qgen integ i(vsupgen) from=$&tbefore to=$&tend
      let muxpower = -imux*v(vdd)[0]*1e6
      let genpower = -qgen*v(vdd)[0]/(4*pv)*1e6
      echo "mux_power_uw = $&muxpower"
      echo "gen_power_uw = $&genpower"
      set widthp300 = $&w
      let path = (($startfirst + pathstart) - ($stopsecond + pathstop))/2
      let wdiff = (w - $widthm300)/2
      echo "path_mismatch_ps = $&path"
      echo "width_mismatch_ps = $&wdiff"
    end
  end
end

* sign flip point, lock code at 500 MHz
alterparam per = 2n
alterparam stopon = 1
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam d1 = 250p
alterparam d2 = 500p
alterparam d3 = 750p
set earlyside = -20
set lateside = 20
repeat 7
  let middle = ($earlyside + $lateside)/2
  let middles = middle*1e-12
  set middlestring = "$&middle"
  alterparam dt = $&middles
  reset
  tran 2p 6.3n 0 10p
  let hv = v(vdd)[0]/2
  meas tran signend find v(sign) at=6.295n
  if signend > hv
    set earlyside = $middlestring
  else
    set lateside = $middlestring
  end
end
let offset = ($earlyside + $lateside)/2
echo "offset_ps = $&offset"

echo "mux_mismatch_max_ps = $worstmux"
echo "mode_error_ps = $worstmode"
echo "en_skew_ps = $worstskew"
echo "sample_delay_ps = $worstsample"
echo "sample_high_ps = $leastsamplehigh"
echo "extra_pulses = $extrapulses"
echo "no sample pulse in:$samplemissed"
.endc
.end
