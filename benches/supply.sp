* supply: average supply current in normal mode

.include $ROOT/spice/currentmixsplit.spice
.include $ROOT/spice/mode_controller.spice
.include $ROOT/benches/include/fixture_controller.spice

.control
.include $ROOT/benches/include/corner.ctl

* Apply 59.375 MHz at 400 mVpp
alter @vin_p_a[sin] = [ 0 0.1 59.375e6 ]
alter @vin_n_a[sin] = [ 0 -0.1 59.375e6 ]

* Run in normal mode at the reset code, with the controller's counter on ck200
* The serial interface stays idle
alter @vsclk[pwl] = [ 0 0 1 0 ]
save i(vdd)
tran 5p 40n
wrdata supply.dat i(vdd)
.endc
.end
