.subckt segment in c0 c1 c2 f0 f1 f2 f3 upd out vdd vss

* loaded stage
xfirst_n middle in vss vss sg13_lv_nmos w=2.55u l=0.13u ad=0.7395p as=0.7395p pd=5.68u ps=5.68u $ with the bank, sets every step
xfirst_p middle in vdd vdd sg13_lv_pmos w=6.23u l=0.14u ad=1.807p as=1.807p pd=13.04u ps=13.04u $ 0.14 um gains less over the nmos at ff and 125 C; width balances the middle node so that coarse 7 still passes 500 MHz at slow

* output stage
* the bank stays off this node, so the edge that reaches the next segment, the spine and the mux is the
* same whatever the codes, except for the slope it takes from the middle node
xout_n out middle vss vss sg13_lv_nmos w=5.18u l=0.16u ad=1.502p as=1.502p pd=10.94u ps=10.94u $ next segment, spine splitter, three mux leaves and 10 fF of wire; 0.16 um trims the corner drift left by the first stage
xout_p out middle vdd vdd sg13_lv_pmos w=14.3u l=0.14u ad=4.147p as=4.147p pd=29.18u ps=29.18u $ 0.14 um, with the first stage's 0.14 um pmos, spreads the high time least over the corners; width centres the lane-end duty

* bank, switched to vss
xcap_c0 middle plate_c0 cap_cmim w=6.53u l=6.53u $ one coarse step
xcap_c1 middle plate_c1 cap_cmim w=9.25u l=9.25u $ two coarse steps
xcap_c2 middle plate_c2 cap_cmim w=9.25u l=18.5u $ four coarse steps
xcap_f0 middle plate_f0 cap_cmim w=2.23u l=2.23u $ one fine step
xcap_f1 middle plate_f1 cap_cmim w=3.15u l=3.15u $ two fine steps
xcap_f2 middle plate_f2 cap_cmim w=4.48u l=4.48u $ four fine steps
xcap_f3 middle plate_f3 cap_cmim w=6.53u l=6.53u $ eight fine steps, 7% over twice f2 for the junctions of the small switches
xswitch_c0 plate_c0 on_c0 vss vss sg13_lv_nmos w=2.88u l=0.13u ad=0.8352p as=0.8352p pd=6.34u ps=6.34u $ scaled with its cap
xswitch_c1 plate_c1 on_c1 vss vss sg13_lv_nmos w=5.76u l=0.13u ad=1.67p as=1.67p pd=12.1u ps=12.1u $ scaled with its cap
xswitch_c2 plate_c2 on_c2 vss vss sg13_lv_nmos w=11.5u l=0.13u ad=3.341p as=3.341p pd=23.62u ps=23.62u $ scaled with its cap
xswitch_f0 plate_f0 on_f0 vss vss sg13_lv_nmos w=0.864u l=0.13u ad=0.2506p as=0.2506p pd=2.308u ps=2.308u $ scaled with its cap
xswitch_f1 plate_f1 on_f1 vss vss sg13_lv_nmos w=0.864u l=0.13u ad=0.2506p as=0.2506p pd=2.308u ps=2.308u $ scaled with its cap
xswitch_f2 plate_f2 on_f2 vss vss sg13_lv_nmos w=1.27u l=0.13u ad=0.3689p as=0.3689p pd=3.124u ps=3.124u $ scaled with its cap
xswitch_f3 plate_f3 on_f3 vss vss sg13_lv_nmos w=2.53u l=0.13u ad=0.7343p as=0.7343p pd=5.644u ps=5.644u $ scaled with its cap

* capture pulse once the middle node has settled low, while upd is high
* a plate switched while the middle node is off the vss rail moves the next edge, so the pulse waits for
* the middle node to pass about 0.3 V, and at loads that leave no time before the next edge it does not fire
xsettled_p settled middle vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ strong pull-up, low threshold
xsettled_n settled middle vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ weak pull-down, low threshold
xsettled_b_n settled_b settled vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min
xsettled_b_p settled_b settled vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xlater_n later settled_b vss vss sg13_lv_nmos w=0.15u l=0.7u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ long channel sets the pulse width
xlater_p later settled_b vdd vdd sg13_lv_pmos w=0.3u l=0.7u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ long channel sets the pulse width

* upd passes while the middle node is high and is held while it is low, so upd never cuts a pulse short
xupd_latch_n upd settled_b upd_held vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch
xupd_latch_p upd settled upd_held vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch
xupd_b_n upd_b upd_held vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min
xupd_b_p upd_b upd_held vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xupd_keep_n upd_held upd_b vss vss sg13_lv_nmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ keeper, weaker than the switch
xupd_keep_p upd_held upd_b vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ keeper, weaker than the switch

xpulse_n1 pulse settled_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nor pull-down, min
xpulse_n2 pulse later vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nor pull-down, min
xpulse_n3 pulse upd_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nor pull-down, min
xpulse_p1 pulse_stack1 upd_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.696p as=0.696p pd=5.38u ps=5.38u $ three in series
xpulse_p2 pulse_stack2 later pulse_stack1 vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.696p as=0.696p pd=5.38u ps=5.38u $ three in series
xpulse_p3 pulse settled_b pulse_stack2 vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.696p as=0.696p pd=5.38u ps=5.38u $ three in series
xpulse_b_n pulse_b pulse vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ drives seven latch gates
xpulse_b_p pulse_b pulse vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 2x nmos

* code latches
* a keeper holds each latch between pulses, because the code lines change while the switches are off and
* couple into the held node through them
xlatch_c0_n c0 pulse hold_c0 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_c0_p c0 pulse_b hold_c0 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xoff_c0_n off_c0 hold_c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min
xoff_c0_p off_c0 hold_c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xon_c0_n on_c0 off_c0 vss vss sg13_lv_nmos w=1.44u l=0.13u ad=0.4176p as=0.4176p pd=3.46u ps=3.46u $ drives the bank switch
xon_c0_p on_c0 off_c0 vdd vdd sg13_lv_pmos w=2.88u l=0.13u ad=0.8352p as=0.8352p pd=6.34u ps=6.34u $ 2x nmos
xkeep_c0_n hold_c0 off_c0 vss vss sg13_lv_nmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ keeper, weaker than the switch
xkeep_c0_p hold_c0 off_c0 vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ keeper, weaker than the switch
xlatch_c1_n c1 pulse hold_c1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_c1_p c1 pulse_b hold_c1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xoff_c1_n off_c1 hold_c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min
xoff_c1_p off_c1 hold_c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xon_c1_n on_c1 off_c1 vss vss sg13_lv_nmos w=1.44u l=0.13u ad=0.4176p as=0.4176p pd=3.46u ps=3.46u $ drives the bank switch
xon_c1_p on_c1 off_c1 vdd vdd sg13_lv_pmos w=2.88u l=0.13u ad=0.8352p as=0.8352p pd=6.34u ps=6.34u $ 2x nmos
xkeep_c1_n hold_c1 off_c1 vss vss sg13_lv_nmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ keeper, weaker than the switch
xkeep_c1_p hold_c1 off_c1 vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ keeper, weaker than the switch
xlatch_c2_n c2 pulse hold_c2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_c2_p c2 pulse_b hold_c2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xoff_c2_n off_c2 hold_c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min
xoff_c2_p off_c2 hold_c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xon_c2_n on_c2 off_c2 vss vss sg13_lv_nmos w=1.44u l=0.13u ad=0.4176p as=0.4176p pd=3.46u ps=3.46u $ drives the bank switch
xon_c2_p on_c2 off_c2 vdd vdd sg13_lv_pmos w=2.88u l=0.13u ad=0.8352p as=0.8352p pd=6.34u ps=6.34u $ 2x nmos
xkeep_c2_n hold_c2 off_c2 vss vss sg13_lv_nmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ keeper, weaker than the switch
xkeep_c2_p hold_c2 off_c2 vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ keeper, weaker than the switch
xlatch_f0_n f0 pulse hold_f0 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_f0_p f0 pulse_b hold_f0 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xoff_f0_n off_f0 hold_f0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min
xoff_f0_p off_f0 hold_f0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xon_f0_n on_f0 off_f0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the bank switch
xon_f0_p on_f0 off_f0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xkeep_f0_n hold_f0 off_f0 vss vss sg13_lv_nmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ keeper, weaker than the switch
xkeep_f0_p hold_f0 off_f0 vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ keeper, weaker than the switch
xlatch_f1_n f1 pulse hold_f1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_f1_p f1 pulse_b hold_f1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xoff_f1_n off_f1 hold_f1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min
xoff_f1_p off_f1 hold_f1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xon_f1_n on_f1 off_f1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the bank switch
xon_f1_p on_f1 off_f1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xkeep_f1_n hold_f1 off_f1 vss vss sg13_lv_nmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ keeper, weaker than the switch
xkeep_f1_p hold_f1 off_f1 vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ keeper, weaker than the switch
xlatch_f2_n f2 pulse hold_f2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_f2_p f2 pulse_b hold_f2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xoff_f2_n off_f2 hold_f2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min
xoff_f2_p off_f2 hold_f2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xon_f2_n on_f2 off_f2 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ drives the bank switch
xon_f2_p on_f2 off_f2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ 2x nmos
xkeep_f2_n hold_f2 off_f2 vss vss sg13_lv_nmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ keeper, weaker than the switch
xkeep_f2_p hold_f2 off_f2 vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ keeper, weaker than the switch
xlatch_f3_n f3 pulse hold_f3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_f3_p f3 pulse_b hold_f3 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xoff_f3_n off_f3 hold_f3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min
xoff_f3_p off_f3 hold_f3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xon_f3_n on_f3 off_f3 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ drives the bank switch
xon_f3_p on_f3 off_f3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ 2x nmos
xkeep_f3_n hold_f3 off_f3 vss vss sg13_lv_nmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ keeper, weaker than the switch
xkeep_f3_p hold_f3 off_f3 vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ keeper, weaker than the switch

.ends
