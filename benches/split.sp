* split: upper-band fold in normal mode

.include $ROOT/spice/currentmixsplit.spice
.include $ROOT/spice/mode_controller.spice
.include $ROOT/benches/include/fixture_controller.spice
.include $ROOT/benches/include/controller_holds.spice

.control
.include $ROOT/benches/include/corner.ctl
.include $ROOT/benches/include/controller_search.ctl

* Apply 21.875 and 140.625 MHz at 200 mVpp each
alter @vin_p_a[sin] = [ 0 0.05 21.875e6 ]
alter @vin_n_a[sin] = [ 0 -0.05 21.875e6 ]
alter @vin_p_b[sin] = [ 0 0.05 140.625e6 ]
alter @vin_n_b[sin] = [ 0 -0.05 140.625e6 ]

* Run from reset through the serial write of normal mode at the code
* A 50 ps step gives the 20 ps fold within 0.002 dB at tt.
save v(xdut.lo_q) v(xdut.lo_qb) v(out0_p) v(out0_n) v(out1_p) v(out1_n) v(sle) v(trim0) v(trim1) v(trim2)
tran 50p 462n
wrdata split.dat v(xdut.lo_q) v(xdut.lo_qb) v(out0_p) v(out0_n) v(out1_p) v(out1_n)
wrdata split_write.dat v(sle) v(trim0) v(trim1) v(trim2)
.endc
.end
