* hd3: third harmonic of each channel in through mode

.include $ROOT/spice/currentmixsplit.spice
.include $ROOT/benches/include/fixture.spice

.control
.include $ROOT/benches/include/corner.ctl
.include $ROOT/benches/include/trim_search.ctl

* Apply 21.875 MHz at 400 mVpp
alter @vin_p_a[sin] = [ 0 0.1 21.875e6 ]
alter @vin_n_a[sin] = [ 0 -0.1 21.875e6 ]

* Record channel 0
* 40 ns settles the filter; 320 ns is one coherent 128-point record at 400 MS/s
* The clocks are held, so a 100 ps step gives the 20 ps figures within 0.01 dB.
.include $ROOT/benches/include/through0.ctl
save v(out0_p) v(out0_n)
tran 100p 360n
wrdata hd3_ch0.dat v(out0_p) v(out0_n)
destroy all

* Record channel 1
.include $ROOT/benches/include/through1.ctl
save v(out1_p) v(out1_n)
tran 100p 360n
wrdata hd3_ch1.dat v(out1_p) v(out1_n)
.endc
.end
