.subckt tdc_readout tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 sample clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 n0 n1 n2 n3 m0 m1 m2 m3 vdd vss

* state latches, open while sample is high, q is the inverted tap
XPS sampleb sample vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u $ drives 21 latch pmos gates
XNS sampleb sample vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ drives 21 latch pmos gates
XPL0 pL0 tap0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL0C q0 sampleb pL0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL0C q0 sample nL0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL0 nL0 tap0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL1 pL1 tap1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL1C q1 sampleb pL1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL1C q1 sample nL1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL1 nL1 tap1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL2 pL2 tap2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL2C q2 sampleb pL2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL2C q2 sample nL2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL2 nL2 tap2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL3 pL3 tap3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL3C q3 sampleb pL3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL3C q3 sample nL3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL3 nL3 tap3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL4 pL4 tap4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL4C q4 sampleb pL4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL4C q4 sample nL4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL4 nL4 tap4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL5 pL5 tap5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL5C q5 sampleb pL5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL5C q5 sample nL5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL5 nL5 tap5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL6 pL6 tap6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL6C q6 sampleb pL6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL6C q6 sample nL6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL6 nL6 tap6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL7 pL7 tap7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL7C q7 sampleb pL7 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL7C q7 sample nL7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL7 nL7 tap7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL8 pL8 tap8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL8C q8 sampleb pL8 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL8C q8 sample nL8 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL8 nL8 tap8 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL9 pL9 tap9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL9C q9 sampleb pL9 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL9C q9 sample nL9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL9 nL9 tap9 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL10 pL10 tap10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL10C q10 sampleb pL10 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL10C q10 sample nL10 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL10 nL10 tap10 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL11 pL11 tap11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL11C q11 sampleb pL11 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL11C q11 sample nL11 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL11 nL11 tap11 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL12 pL12 tap12 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL12C q12 sampleb pL12 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL12C q12 sample nL12 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL12 nL12 tap12 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL13 pL13 tap13 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL13C q13 sampleb pL13 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL13C q13 sample nL13 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL13 nL13 tap13 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL14 pL14 tap14 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL14C q14 sampleb pL14 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL14C q14 sample nL14 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL14 nL14 tap14 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL15 pL15 tap15 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL15C q15 sampleb pL15 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL15C q15 sample nL15 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL15 nL15 tap15 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL16 pL16 tap16 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL16C q16 sampleb pL16 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL16C q16 sample nL16 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL16 nL16 tap16 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL17 pL17 tap17 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL17C q17 sampleb pL17 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL17C q17 sample nL17 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL17 nL17 tap17 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL18 pL18 tap18 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL18C q18 sampleb pL18 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL18C q18 sample nL18 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL18 nL18 tap18 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL19 pL19 tap19 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL19C q19 sampleb pL19 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL19C q19 sample nL19 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL19 nL19 tap19 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing
XPL20 pL20 tap20 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ tap load, as in the ring sizing
XPL20C q20 sampleb pL20 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNL20C q20 sample nL20 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNL20 nL20 tap20 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tap load, as in the ring sizing

* dummy gates on taps that end a sub-delay line
XPD2 dummy2 tap2 vdd vdd sg13_lv_pmos w=0.55u l=0.166u ng=1 ad=0.1595p as=0.1595p pd=1.68u ps=1.68u $ as the input of a sub-delay cell
XND2 dummy2 tap2 vss vss sg13_lv_nmos w=0.22u l=0.166u ng=1 ad=0.0638p as=0.0638p pd=1.02u ps=1.02u $ as the input of a sub-delay cell
XPD5 dummy5 tap5 vdd vdd sg13_lv_pmos w=0.55u l=0.166u ng=1 ad=0.1595p as=0.1595p pd=1.68u ps=1.68u $ as the input of a sub-delay cell
XND5 dummy5 tap5 vss vss sg13_lv_nmos w=0.22u l=0.166u ng=1 ad=0.0638p as=0.0638p pd=1.02u ps=1.02u $ as the input of a sub-delay cell
XPD8 dummy8 tap8 vdd vdd sg13_lv_pmos w=0.55u l=0.166u ng=1 ad=0.1595p as=0.1595p pd=1.68u ps=1.68u $ as the input of a sub-delay cell
XND8 dummy8 tap8 vss vss sg13_lv_nmos w=0.22u l=0.166u ng=1 ad=0.0638p as=0.0638p pd=1.02u ps=1.02u $ as the input of a sub-delay cell
XPD11 dummy11 tap11 vdd vdd sg13_lv_pmos w=0.55u l=0.166u ng=1 ad=0.1595p as=0.1595p pd=1.68u ps=1.68u $ as the input of a sub-delay cell
XND11 dummy11 tap11 vss vss sg13_lv_nmos w=0.22u l=0.166u ng=1 ad=0.0638p as=0.0638p pd=1.02u ps=1.02u $ as the input of a sub-delay cell
XPD14 dummy14 tap14 vdd vdd sg13_lv_pmos w=0.55u l=0.166u ng=1 ad=0.1595p as=0.1595p pd=1.68u ps=1.68u $ as the input of a sub-delay cell
XND14 dummy14 tap14 vss vss sg13_lv_nmos w=0.22u l=0.166u ng=1 ad=0.0638p as=0.0638p pd=1.02u ps=1.02u $ as the input of a sub-delay cell

* counter clock from tap20, n counts its rising edge (state 0)
XPK1 k1 tap20 vdd vdd sg13_lv_pmos w=0.55u l=0.166u ng=1 ad=0.1595p as=0.1595p pd=1.68u ps=1.68u $ as the input of a sub-delay cell
XNK1 k1 tap20 vss vss sg13_lv_nmos w=0.22u l=0.166u ng=1 ad=0.0638p as=0.0638p pd=1.02u ps=1.02u $ as the input of a sub-delay cell
XPK2 k2 k1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ drives k3 and four clock gates
XNK2 k2 k1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ drives k3 and four clock gates
XPK3 k3 k2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u $ drives the wide slave clock
XNK3 k3 k2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ drives the wide slave clock

* m latch clock from tap17, open in states 18 to 38
XPJ1 j1 tap17 vdd vdd sg13_lv_pmos w=0.55u l=0.166u ng=1 ad=0.1595p as=0.1595p pd=1.68u ps=1.68u $ as the input of a sub-delay cell
XNJ1 j1 tap17 vss vss sg13_lv_nmos w=0.22u l=0.166u ng=1 ad=0.0638p as=0.0638p pd=1.02u ps=1.02u $ as the input of a sub-delay cell
XPJ2 j2 j1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ drives eight clock gates
XNJ2 j2 j1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives eight clock gates

* counter bit 0, static C2MOS master-slave, toggles as k2 rises
XPM0 pM0 z0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size
XPM0C x0 k2 pM0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNM0C x0 k3 nM0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNM0 nM0 z0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPG0A pG0 x0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ nor keeps the clear static
XPG0B y0 clr pG0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ series pmos, 2x
XNG0A y0 x0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XNG0B y0 clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPF0 pF0 y0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, keeper
XPF0C x0 k3 pF0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNF0C x0 k2 nF0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNF0 nF0 y0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, keeper
XPV0 pV0 y0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u $ ripple edge, drives the next bit's clocks
XPV0C z0 k3 pV0 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u $ ripple edge, as the data device
XNV0C z0 k2 nV0 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u $ ripple edge, as the data device
XNV0 nV0 y0 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u $ ripple edge, drives the next bit's clocks
XPH0A pH0 z0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u $ ripple edge, series pmos
XPH0B n0 clr pH0 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u $ ripple edge, series pmos
XNH0A n0 z0 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u $ ripple edge
XNH0B n0 clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPW0 pW0 n0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, keeper
XPW0C z0 k2 pW0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNW0C z0 k3 nW0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNW0 nW0 n0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, keeper

* counter bit 1, static C2MOS master-slave, toggles as z0 rises
XPM1 pM1 z1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size
XPM1C x1 z0 pM1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNM1C x1 n0 nM1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNM1 nM1 z1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPG1A pG1 x1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ nor keeps the clear static
XPG1B y1 clr pG1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ series pmos, 2x
XNG1A y1 x1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XNG1B y1 clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPF1 pF1 y1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, keeper
XPF1C x1 n0 pF1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNF1C x1 z0 nF1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNF1 nF1 y1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, keeper
XPV1 pV1 y1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u $ ripple edge, drives the next bit's clocks
XPV1C z1 n0 pV1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u $ ripple edge, as the data device
XNV1C z1 z0 nV1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u $ ripple edge, as the data device
XNV1 nV1 y1 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u $ ripple edge, drives the next bit's clocks
XPH1A pH1 z1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u $ ripple edge, series pmos
XPH1B n1 clr pH1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u $ ripple edge, series pmos
XNH1A n1 z1 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u $ ripple edge
XNH1B n1 clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPW1 pW1 n1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, keeper
XPW1C z1 z0 pW1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNW1C z1 n0 nW1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNW1 nW1 n1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, keeper

* counter bit 2, static C2MOS master-slave, toggles as z1 rises
XPM2 pM2 z2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size
XPM2C x2 z1 pM2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNM2C x2 n1 nM2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNM2 nM2 z2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPG2A pG2 x2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ nor keeps the clear static
XPG2B y2 clr pG2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ series pmos, 2x
XNG2A y2 x2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XNG2B y2 clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPF2 pF2 y2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, keeper
XPF2C x2 n1 pF2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNF2C x2 z1 nF2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNF2 nF2 y2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, keeper
XPV2 pV2 y2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u $ ripple edge, drives the next bit's clocks
XPV2C z2 n1 pV2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u $ ripple edge, as the data device
XNV2C z2 z1 nV2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u $ ripple edge, as the data device
XNV2 nV2 y2 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u $ ripple edge, drives the next bit's clocks
XPH2A pH2 z2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u $ ripple edge, series pmos
XPH2B n2 clr pH2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u $ ripple edge, series pmos
XNH2A n2 z2 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u $ ripple edge
XNH2B n2 clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPW2 pW2 n2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, keeper
XPW2C z2 z1 pW2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNW2C z2 n1 nW2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNW2 nW2 n2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, keeper

* counter bit 3, static C2MOS master-slave, toggles as z2 rises
XPM3 pM3 z3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size
XPM3C x3 z2 pM3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNM3C x3 n2 nM3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNM3 nM3 z3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPG3A pG3 x3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ nor keeps the clear static
XPG3B y3 clr pG3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ series pmos, 2x
XNG3A y3 x3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XNG3B y3 clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPF3 pF3 y3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, keeper
XPF3C x3 n2 pF3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNF3C x3 z2 nF3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNF3 nF3 y3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, keeper
XPV3 pV3 y3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u $ ripple edge, drives the next bit's clocks
XPV3C z3 n2 pV3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u $ ripple edge, as the data device
XNV3C z3 z2 nV3 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u $ ripple edge, as the data device
XNV3 nV3 y3 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u $ ripple edge, drives the next bit's clocks
XPH3A pH3 z3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u $ ripple edge, series pmos
XPH3B n3 clr pH3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u $ ripple edge, series pmos
XNH3A n3 z3 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u $ ripple edge
XNH3B n3 clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPW3 pW3 n3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, keeper
XPW3C z3 z2 pW3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNW3C z3 n2 nW3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNW3 nW3 n3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, keeper

* m bit 0, latch of n0
XPA0 pA0 n0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size
XPA0C u0 j1 pA0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNA0C u0 j2 nA0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNA0 nA0 n0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPB0A pB0 u0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ nor keeps the clear static
XPB0B m0 clr pB0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ series pmos, 2x
XNB0A m0 u0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XNB0B m0 clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPE0 pE0 m0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, keeper
XPE0C u0 j2 pE0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNE0C u0 j1 nE0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNE0 nE0 m0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, keeper

* m bit 1, latch of n1
XPA1 pA1 n1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size
XPA1C u1 j1 pA1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNA1C u1 j2 nA1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNA1 nA1 n1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPB1A pB1 u1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ nor keeps the clear static
XPB1B m1 clr pB1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ series pmos, 2x
XNB1A m1 u1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XNB1B m1 clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPE1 pE1 m1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, keeper
XPE1C u1 j2 pE1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNE1C u1 j1 nE1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNE1 nE1 m1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, keeper

* m bit 2, latch of n2
XPA2 pA2 n2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size
XPA2C u2 j1 pA2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNA2C u2 j2 nA2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNA2 nA2 n2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPB2A pB2 u2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ nor keeps the clear static
XPB2B m2 clr pB2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ series pmos, 2x
XNB2A m2 u2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XNB2B m2 clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPE2 pE2 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, keeper
XPE2C u2 j2 pE2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNE2C u2 j1 nE2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNE2 nE2 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, keeper

* m bit 3, latch of n3
XPA3 pA3 n3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size
XPA3C u3 j1 pA3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNA3C u3 j2 nA3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNA3 nA3 n3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPB3A pB3 u3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ nor keeps the clear static
XPB3B m3 clr pB3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ series pmos, 2x
XNB3A m3 u3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XNB3B m3 clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size
XPE3 pE3 m3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min size, keeper
XPE3C u3 j2 pE3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ clock, as the data device
XNE3C u3 j1 nE3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ clock, as the data device
XNE3 nE3 m3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ min size, keeper

* wire estimates
Cs sample vss 3f $ wire estimate, along 21 latches
Csb sampleb vss 3f $ wire estimate, along 21 latches
.ends tdc_readout
