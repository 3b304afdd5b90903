* clock: duty and skew of the lo lines at the switch gates

vdd vdd 0 {vdd}
.include $ROOT/benches/include/clock_fixture.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* Run 45 ns and keep the last 30 ns
* A 10 ps step moved the skew by 0.2 ps at most against a 2 ps step (tt sample 1, ss_hot sample 6).
save v(lo_q) v(lo_qb)
tran 10p 45n 15n
wrdata clock.dat v(lo_q) v(lo_qb)
.endc
.end
