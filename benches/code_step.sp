code step bench: every segment edge across fine 7 to 8 and coarse 0 to 1 and back, codes taken through upd from div4

.include circuits/line.spice

vsupply vdd 0 {vdd}

* 600 MHz clock through a stand-in for a segment at coarse 2 and fine 8, as in the line bench
vclock clock 0 pulse(0 {vdd} 1n 40p 40p 793.33p 1.66667n)
xsource_n source clock 0 0 sg13_lv_nmos w=2.55u l=0.13u ad=0.7395p as=0.7395p pd=5.68u ps=5.68u $ as xfirst_n
xsource_p source clock vdd vdd sg13_lv_pmos w=6.23u l=0.14u ad=1.807p as=1.807p pd=13.04u ps=13.04u $ as xfirst_p
xsource_cap source 0 cap_cmim w=12.6u l=12.6u $ gives the tap edge of a segment at those codes
xdriver_n t0 source 0 0 sg13_lv_nmos w=5.18u l=0.16u ad=1.502p as=1.502p pd=10.94u ps=10.94u $ as xout_n
xdriver_p t0 source vdd vdd sg13_lv_pmos w=14.3u l=0.14u ad=4.147p as=4.147p pd=29.18u ps=29.18u $ as xout_p
cwire0 t0 0 10f $ wire estimate

* reset released between ck0 edges, a logic cycle ahead of the first code change, so that the divider runs
* before the first step; the logic clock rises about 0.5 ns after the ck0 edges at 4.3, 11.0, 17.7, 24.3 and 31.0 ns
vrst rst 0 pwl(0 {vdd} 3.83n {vdd} 3.88n 0)
xdivider t0 t2 rst clk_logic req upd vdd 0 div4
xclock_n clock_in clk_logic 0 0 sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ logic clock input, 5 fF
xclock_p clock_in clk_logic vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ 2x nmos
xrequest_n request_in req 0 0 sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ enable generator input, 5 fF
xrequest_p request_in req vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ 2x nmos

* codes as the logic sets them, 0.4 to 0.6 ns after each logic clock edge: coarse 0 and fine 7 through reset,
* then fine 8, coarse 1, coarse 0 and fine 7, one change a logic cycle. The search reaches coarse 0 and 1 at
* 600 MHz at every corner, whereas at slow coarse 3 and up lie beyond it and leave the middle node short of its rails.
vc0 c0 0 pwl(0 0 18.3n 0 18.35n {vdd} 25.0n {vdd} 25.05n 0)
vc1 c1 0 0
vc2 c2 0 0
vf0 f0 0 pwl(0 {vdd} 11.6n {vdd} 11.65n 0 31.6n 0 31.65n {vdd})
vf1 f1 0 pwl(0 {vdd} 11.6n {vdd} 11.65n 0 31.6n 0 31.65n {vdd})
vf2 f2 0 pwl(0 {vdd} 11.6n {vdd} 11.65n 0 31.6n 0 31.65n {vdd})
vf3 f3 0 pwl(0 0 11.6n 0 11.65n {vdd} 31.6n {vdd} 31.65n 0)

xline t0 c0 c1 c2 f0 f1 f2 f3 f0 f1 f2 f3 f0 f1 f2 f3 f0 f1 f2 f3 upd t1 t2 t3 t4 vdd 0 line

* next stages
* Each tap drives a spine splitter, whose input inverter is kept with 49 fF in place of the rest of the
* splitter (the charge its output draws over a swing, 47 to 51 fF over the corners), and three 2 um mux
* gates at the foot of discharged leaf stacks, drawn as one device of their total width.
xsplit_t0_n split_t0 t0 0 0 sg13_lv_nmos w=5u l=0.16u ad=1.45p as=1.45p pd=10.58u ps=10.58u
xsplit_t0_p split_t0 t0 vdd vdd sg13_lv_pmos w=12.35u l=0.16u ad=3.582p as=3.582p pd=25.28u ps=25.28u
csplit_t0 split_t0 0 49f
xsplit_t1_n split_t1 t1 0 0 sg13_lv_nmos w=5u l=0.16u ad=1.45p as=1.45p pd=10.58u ps=10.58u
xsplit_t1_p split_t1 t1 vdd vdd sg13_lv_pmos w=12.35u l=0.16u ad=3.582p as=3.582p pd=25.28u ps=25.28u
csplit_t1 split_t1 0 49f
xsplit_t2_n split_t2 t2 0 0 sg13_lv_nmos w=5u l=0.16u ad=1.45p as=1.45p pd=10.58u ps=10.58u
xsplit_t2_p split_t2 t2 vdd vdd sg13_lv_pmos w=12.35u l=0.16u ad=3.582p as=3.582p pd=25.28u ps=25.28u
csplit_t2 split_t2 0 49f
xsplit_t3_n split_t3 t3 0 0 sg13_lv_nmos w=5u l=0.16u ad=1.45p as=1.45p pd=10.58u ps=10.58u
xsplit_t3_p split_t3 t3 vdd vdd sg13_lv_pmos w=12.35u l=0.16u ad=3.582p as=3.582p pd=25.28u ps=25.28u
csplit_t3 split_t3 0 49f
xsplit_t4_n split_t4 t4 0 0 sg13_lv_nmos w=5u l=0.16u ad=1.45p as=1.45p pd=10.58u ps=10.58u
xsplit_t4_p split_t4 t4 vdd vdd sg13_lv_pmos w=12.35u l=0.16u ad=3.582p as=3.582p pd=25.28u ps=25.28u
csplit_t4 split_t4 0 49f
xmux_t0 0 t0 0 0 sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xmux_t1 0 t1 0 0 sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xmux_t2 0 t2 0 0 sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xmux_t3 0 t3 0 0 sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xmux_t4 0 t4 0 0 sg13_lv_nmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A 40 ps maximum step scattered single delays by over 1 ps, near the script's 1 ps band, so the step is 10 ps.
tran 2p 40n 0 10p
wrdata code_step.txt v(t0) v(t1) v(t2) v(t3) v(t4) v(upd) v(clk_logic) v(f3) v(c0)
.endc

.end
