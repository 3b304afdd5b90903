* stress: terminal voltages of every front-end MOSFET, normal mode and a held-mode exit

.include $ROOT/spice/currentmixsplit.spice
.include $ROOT/benches/include/fixture.spice

.control
.include $ROOT/benches/include/corner.ctl
.include $ROOT/benches/include/reset_code.ctl

* Apply 59.375 MHz at 400 mVpp
alter @vin_p_a[sin] = [ 0 0.1 59.375e6 ]
alter @vin_n_a[sin] = [ 0 -0.1 59.375e6 ]

* Release reset into normal mode at 2 ns, hold channel 0 through from 14 ns, return at 18 ns
alter @vrun[pwl] = [ 0 0 2n 0 2.1n $level 14n $level 14.1n 0 18n 0 18.1n $level ]
alter @vforce_set[pwl] = [ 0 0 14n 0 14.1n $level 18n $level 18.1n 0 ]
alter @vforce_clear[pwl] = [ 0 $level 2n $level 2.1n 0 ]
alter @vsel0[pwl] = [ 0 0 14n 0 14.1n $level 18n $level 18.1n 0 ]
alter @vsel1[pwl] = [ 0 0 1 0 ]

* Save every net that a front-end MOSFET touches
.include $ROOT/benches/include/stress_save.ctl
set filetype=binary
tran 5p 30n
write stress.raw
.endc
.end
