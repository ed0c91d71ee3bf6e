behavioural segment against its delay formula

.include model/segment_behav.spice

.param delay_base=200p delay_coarse=60p delay_fine=8p

vsupply vdd 0 {vdd}
vclock clock 0 pulse(0 {vdd} 1n 40p 40p 0.96n 2n)
rsource clock in 50

* code 2 and fine 5 taken at the start, then code 6 and fine 13 set at 10 ns and taken from 12 to 14 ns
vc0 c0 0 0
vc1 c1 0 {vdd}
vc2 c2 0 pwl(0 0 10n 0 10.05n {vdd})
vf0 f0 0 {vdd}
vf1 f1 0 0
vf2 f2 0 {vdd}
vf3 f3 0 pwl(0 0 10n 0 10.05n {vdd})
vupd upd 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 12n 0 12.05n {vdd} 14n {vdd} 14.05n 0)

xsegment in c0 c1 c2 f0 f1 f2 f3 upd out vdd 0 segment_behav d0={delay_base} dc={delay_coarse} df={delay_fine}
cload out 0 20f $ next segment and taps

.tran 2p 20n 0 10p
.meas tran low_rise trig v(in) val={vdd/2} rise=4 targ v(out) val={vdd/2} rise=4
.meas tran low_fall trig v(in) val={vdd/2} fall=4 targ v(out) val={vdd/2} fall=4
.meas tran held_rise trig v(in) val={vdd/2} rise=6 targ v(out) val={vdd/2} rise=6
.meas tran high_rise trig v(in) val={vdd/2} rise=9 targ v(out) val={vdd/2} rise=9
.meas tran high_fall trig v(in) val={vdd/2} fall=9 targ v(out) val={vdd/2} fall=9
.meas tran behav_error_ps param='1e12*max(max(abs(low_rise - (delay_base + 2*delay_coarse + 5*delay_fine)),
+ abs(low_fall - (delay_base + 2*delay_coarse + 5*delay_fine))), max(abs(high_rise - (delay_base + 6*delay_coarse + 13*delay_fine)),
+ abs(high_fall - (delay_base + 6*delay_coarse + 13*delay_fine))), abs(held_rise - (delay_base + 2*delay_coarse + 5*delay_fine)))'

.end
