Huacol tail current over a row

.include $ROOT/spice/huacol.spice

.param vcm=0.9
.param tclk=10n
.param ramp_start=500n
.param lsb={0.5/128}
.param az_open=300n tm_open=340n search_start=397n

* clock, three dummy and seven search cycles, then three dummy and 128 ramp cycles
vclk_search clk_search 0 pulse(0 {vdd} 369.95n 100p 100p 4.9n {tclk} 10)
vclk_ramp clk_source clk_search pulse(0 {vdd} {ramp_start - 30n - 50p} 100p 100p 4.9n {tclk} 131)
rclk clk_source clk 100

* ramp pair
* RAMPP falls from VCM + 0.25 V to VCM - 0.25 V, so the decisions turn over mid-row as in a
* mid-scale conversion. RAMPP takes its first level after the search, before the dummy cycles.
* Steps land just after the clock falls and take 2% of a cycle.
.param edge=0.02
.func ramp_entry(t) {min(1, max(0, (t - 466n)/1n))}
.func ramp_phase(t) {min(max((t - ramp_start + 4.9n)/tclk, -1), 127.5)}
.func ramp_steps(u) {max(0, floor(u) + min(1, (u - floor(u))/edge) - 1)}
brampp rampp_source 0 v = {vcm} + ramp_entry(time)*(0.25 - {lsb}*ramp_steps(ramp_phase(time)))
vrampn rampn_source 0 {vcm}
rrampp rampp_source rampp 300
rrampn rampn_source rampn 300

* Replica tail
* A tail device outside the macro, its gate following TBIAS through an ideal buffer that loads
* nothing and its drain at a saturated level, turns TBIAS into the current it sets in a tail.
ereplica_gate replica_gate 0 xdut.tbias 0 1
vreplica_drain replica_drain 0 {vdd - 0.4}
xreplica replica_drain replica_gate vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.7 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=20

.include $ROOT/benches/test_mode.spice

.control
set num_threads=1
save vdd18 clk dout xdut.tbias vreplica_drain#branch
tran 20p 1776n 0 1n

* Read TBIAS at rest before the last search clock and before the last ramp clock
echo "tail: reading the last search clock and the last ramp clock"
meas tran tbias_start find v(xdut.tbias) at=369n
meas tran tbias_search find v(xdut.tbias) at=459n
meas tran tbias_last find v(xdut.tbias) at=1769n
meas tran tbias_low min v(xdut.tbias) from=370n to=1776n
meas tran tbias_high max v(xdut.tbias) from=370n to=1776n
meas tran tail_search find vreplica_drain#branch at=459n
meas tran tail_last find vreplica_drain#branch at=1769n

* Report the shifts
let tbias_start_mv = tbias_start * 1e3
let tbias_search_mv = tbias_search * 1e3
let tbias_last_mv = tbias_last * 1e3
let tbias_move_mv = (tbias_last - tbias_search) * 1e3
let tbias_swing_mv = (tbias_high - tbias_low) * 1e3
let tail_search_ua = abs(tail_search) * 1e6
let tail_last_ua = abs(tail_last) * 1e6
let tail_change = abs(tail_last - tail_search) / abs(tail_search) * 100
echo "tbias_start_mv = $&tbias_start_mv"
echo "tbias_search_mv = $&tbias_search_mv"
echo "tbias_last_mv = $&tbias_last_mv"
echo "tbias_move_mv = $&tbias_move_mv"
echo "tbias_swing_mv = $&tbias_swing_mv"
echo "tail_search_ua = $&tail_search_ua"
echo "tail_last_ua = $&tail_last_ua"
echo "tail_change_pct = $&tail_change"
.endc

.end
