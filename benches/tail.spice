Huacol tail current over a row

.include $ROOT/spice/huacol.spice

.param vcm=0.9
.param tclk=10n
.param ramp_start=500n
.param lsb={0.5/128}

* supplies and bias
vvdd33 vdd33 0 {vdd33}
vvdd18 vdd18 0 {vdd}
vvlogic vlogic 0 {vdd}
ibias vdd33 ibias 1u
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 50

* held column
vcol col_source 0 1.6
rcol col_source col 1k
ccol col 0 1p

* test mode, then the search
vaz az_source 0 pwl(0 {vdd} 299.95n {vdd} 300.05n 0)
vtm tm_source 0 pwl(0 {vdd} 339.95n {vdd} 340.05n 0)
vshr shr_source 0 0
vshs shs_source 0 0
raz az_source az 200
rtm tm_source tm 200
rshr shr_source shr 200
rshs shs_source shs 200

* clock, seven search cycles then 128 ramp cycles
vclk_search clk_search 0 pulse(0 {vdd} 399.95n 100p 100p 4.9n {tclk} 7)
vclk_ramp clk_source clk_search pulse(0 {vdd} {ramp_start - 50p} 100p 100p 4.9n {tclk} 128)
rclk clk_source clk 100

* ramp pair
* RAMPP falls from VCM + 0.25 V to VCM - 0.25 V, so the decisions turn over mid-row as in a
* mid-scale conversion. Steps land just after the clock falls and take 2% of a cycle.
.param edge=0.02
.func ramp_entry(t) {min(1, max(0, (t - ramp_start + 10n)/1n))}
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
xreplica replica_drain replica_gate vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58

* macro
xdut col ibias vcm rampp rampn clk az shr shs tm search trim0 trim1 trim2 trim3 trim4 trim5
+ dout vdd33 vdd18 0 huacol

* output load
cdout dout 0 5f
xdout_load dout 0 0 vlogic vlogic dout_b sky130_fd_sc_hd__inv_1

* trim search logic
vreset_n reset_n_source 0 pwl(0 {vdd} 9.95n {vdd} 10.05n 0 49.95n 0 50.05n {vdd})
vstart start_source 0 pwl(0 0 359.95n 0 360.05n {vdd} 409.95n {vdd} 410.05n 0)
aread [clk reset_n_source start_source dout] [d_clk d_reset_n d_start d_dout] bridge_in
adigital [d_clk d_reset_n d_start d_dout]
+ [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_search d_done] trim_logic
adrive [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_search]
+ [a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_search] bridge_out
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_search.vvp"]
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* trim drivers and their wires
xbuf5 a_trim5 0 0 vlogic vlogic trim5 sky130_fd_sc_hd__buf_2
xbuf4 a_trim4 0 0 vlogic vlogic trim4 sky130_fd_sc_hd__buf_2
xbuf3 a_trim3 0 0 vlogic vlogic trim3 sky130_fd_sc_hd__buf_2
xbuf2 a_trim2 0 0 vlogic vlogic trim2 sky130_fd_sc_hd__buf_2
xbuf1 a_trim1 0 0 vlogic vlogic trim1 sky130_fd_sc_hd__buf_2
xbuf0 a_trim0 0 0 vlogic vlogic trim0 sky130_fd_sc_hd__buf_2
xbufs a_search 0 0 vlogic vlogic search sky130_fd_sc_hd__buf_2
ctrim5 trim5 0 5f
ctrim4 trim4 0 5f
ctrim3 trim3 0 5f
ctrim2 trim2 0 5f
ctrim1 trim1 0 5f
ctrim0 trim0 0 5f
csearch search 0 5f

.control
set num_threads=1
save vdd18 clk dout xdut.tbias vreplica_drain#branch
tran 20p 1776n 0 1n

* Read TBIAS at rest before the last search clock and before the last ramp clock
echo "tail: reading clocks 7 and 135 of the row"
meas tran tbias_start find v(xdut.tbias) at=399n
meas tran tbias_search find v(xdut.tbias) at=459n
meas tran tbias_last find v(xdut.tbias) at=1769n
meas tran tbias_low min v(xdut.tbias) from=400n to=1776n
meas tran tbias_high max v(xdut.tbias) from=400n to=1776n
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
