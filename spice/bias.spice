* Bias mirror

.subckt bias ibias bias_en nbias pbias mbias vdd vss

* Enable inverter
xen_p en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_n en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Reference diode
* Unit for every nMOS mirror: W=10 L=0.5 per 50 uA, Vdsat near 0.14 V at tt
xref ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xon_n ibias bias_en nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_p ibias en_b nbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Off state
* The pin keeps sinking its 50 uA, so the source never saturates
xoff_ref ibias en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_n nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_p pbias bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pMOS reference
* Unit for every pMOS mirror: W=20 L=0.5 per 50 uA
xpmir pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Mixer tail reference
* The tails carry a threshold over a poly resistor rather than a copy of the pin current,
* so the drop across the mixer loads holds over the poly corner and temperature instead of
* following the resistor. lv_r sits one nMOS gate-source drop above ground, because the
* lvt follower repeats the lvt diode above the bottom diode.
xlv_src lv_a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlv_top lv_a lv_a lv_m vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlv_bot lv_m lv_m vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlv_f lv_d lv_a lv_r vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlv_r lv_r vss vss sky130_fd_pr__res_high_po w=2 l=102  $ 16.8 kohm, 44 uA at tt
xlv_pd lv_d lv_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=26.1 pd=178.3 ps=194.6
xlv_pm mbias lv_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=26.1 pd=178.3 ps=194.6

* Mixer tail diode
* Degenerated like the tails, sixteen times the resistance of each
xmref mbias mbias mref_s vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmref_deg mref_s vss vss sky130_fd_pr__res_high_po w=2 l=11.3
xmoff mbias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bias line filters
xcn nbias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcm mbias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Wire loads
cw_nbias nbias vss 50f
cw_pbias pbias vss 50f
cw_mbias mbias vss 50f
.ends
