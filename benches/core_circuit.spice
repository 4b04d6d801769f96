* Huacol comparator core bench circuit

.param vcm=0.9
.param level=0.9

* overdrives to time, 1 mV x 10^((k + od_first)/2) for k = 0 to od_points - 1
.param od_points=1 od_first=0
vod_points od_points 0 {od_points}
vod_first od_first 0 {od_first}

* supplies and tail bias through the column sink's mirror
vvdd33 vdd33 0 {vdd33}
vvdd18 vdd18 0 {vdd}
ibias vdd33 ibias 1u
vcol col_source 0 1.6
rcol col_source col 1k
xsink col ibias tbias 0 column_sink

* held inputs, both at VCM on their hold capacitors
vinp inp_source 0 {vcm}
vinn inn_source 0 {vcm}
rinp inp_source inp 1k
rinn inn_source inn 1k
cinp inp 0 500f
cinn inn 0 500f

* ramp pair, RAMPP at the level under test
vrampp rampp_source 0 {level}
vrampn rampn_source 0 {vcm}
rrampp rampp_source rampp 300
rrampn rampn_source rampn 300

* clock, two settling decisions and the timed one at 22 ns
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n 3)
rclk clk_source clk 100

* trim code at mid scale, SEARCH low
vtrim5 trim5 0 {vdd}
vtrim_low trim_low 0 0
rsearch trim_low search 1k

xcomp inp inn rampp rampn clk tbias d1 d2 outp outn vdd18 0 comparator
xtrim d1 d2 trim_low trim_low trim_low trim_low trim_low trim5 search vdd18 0 trim

* output latch and its standard-cell load
xlatch outp outn dout vdd18 0 sr_latch
xdout_load dout 0 0 vdd18 vdd18 dout_b sky130_fd_sc_hd__inv_1
