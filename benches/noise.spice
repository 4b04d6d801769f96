Huacol read noise estimate

.param vcm=0.9
.param reset_level=1.7

* Supplies and references
vvdd33 vdd33 0 {vdd33}
vvdd18 vdd18 0 {vdd}
vvcm vcm_source 0 {vcm}
vhigh high 0 {vdd}
vcol_source col_source 0 {reset_level}
bkelvin kelvin 0 v=temper+273.15

* Follower at the reset level
* A noiseless 1 Gohm holds FD at the reset level while the reset device is off,
* because junction gmin would otherwise pull the floating diffusion down.
vfd fd_source 0 {vdd33} ac 1
rfd fd_source xpixel.fd 1G noisy=0
rpd vdd33 pd 1k
rrst_n vdd33 rst_n 1k
rtx 0 tx 1k
rrs vdd33 rs 1k
ibias_follower vdd33 ibias_follower 1u
xpixel pd col rst_n tx rs vdd33 0 pixel
ccol col 0 1p $ column line of the array
xsink_follower col ibias_follower tbias_follower 0 column_sink
rvcm_follower vcm_source vcm_follower 50
rshr_follower high shr_follower 200
rshs_follower high shs_follower 200
raz_follower high az_follower 200
rtm_follower 0 tm_follower 200
xcds_follower col shr_follower shs_follower tm_follower az_follower vcm_follower inp_follower inn_follower
+ vdd33 vdd18 0 cds
xcomp_follower inp_follower inn_follower vcm_follower vcm_follower 0 tbias_follower d1_follower d2_follower
+ outp_follower outn_follower vdd18 0 comparator

* CDS gain with AZ open
* The top plates are held by noiseless 1 Gohm resistors, because they float
* once AZ opens and the operating point needs a path for them.
vcol_gain col_gain_source 0 {reset_level} ac 1
rcol_gain col_gain_source col_gain 1k
ibias_gain vdd33 ibias_gain 1u
xsink_gain col_gain ibias_gain tbias_gain 0 column_sink
rvcm_gain vcm_source vcm_gain 50
rshr_gain high shr_gain 200
rshs_gain high shs_gain 200
raz_gain 0 az_gain 200
rtm_gain 0 tm_gain 200
xcds_gain col_gain shr_gain shs_gain tm_gain az_gain vcm_gain inp_gain inn_gain vdd33 vdd18 0 cds
rinp_gain vcm_gain inp_gain 1G noisy=0
rinn_gain vcm_gain inn_gain 1G noisy=0
xcomp_gain inp_gain inn_gain vcm_gain vcm_gain 0 tbias_gain d1_gain d2_gain outp_gain outn_gain vdd18 0 comparator

* Top-plate capacitance as AZ opens
* A 1 A AC current into a node reads back its capacitance.
rcol_az col_source col_az 1k
ibias_az vdd33 ibias_az 1u
xsink_az col_az ibias_az tbias_az 0 column_sink
rvcm_az vcm_source vcm_az 50
rshr_az high shr_az 200
rshs_az high shs_az 200
raz_az 0 az_az 200
rtm_az 0 tm_az 200
xcds_az col_az shr_az shs_az tm_az az_az vcm_az inp_az inn_az vdd33 vdd18 0 cds
rinp_az vcm_az inp_az 1G noisy=0
rinn_az vcm_az inn_az 1G noisy=0
iinp_az 0 inp_az dc 0 ac 1
xcomp_az inp_az inn_az vcm_az vcm_az 0 tbias_az d1_az d2_az outp_az outn_az vdd18 0 comparator

* Bottom-plate capacitance as SHR opens
rcol_hold col_source col_hold 1k
ibias_hold vdd33 ibias_hold 1u
xsink_hold col_hold ibias_hold tbias_hold 0 column_sink
rvcm_hold vcm_source vcm_hold 50
rshr_hold 0 shr_hold 200
rshs_hold 0 shs_hold 200
raz_hold 0 az_hold 200
rtm_hold 0 tm_hold 200
xcds_hold col_hold shr_hold shs_hold tm_hold az_hold vcm_hold inp_hold inn_hold vdd33 vdd18 0 cds
rinp_hold vcm_hold inp_hold 1G noisy=0
rinn_hold vcm_hold inn_hold 1G noisy=0
rbottom_hold col_hold xcds_hold.bottom_r 1G noisy=0
ibottom_hold 0 xcds_hold.bottom_r dc 0 ac 1
xcomp_hold inp_hold inn_hold vcm_hold vcm_hold 0 tbias_hold d1_hold d2_hold outp_hold outn_hold vdd18 0 comparator

* Comparator at the start of evaluation
* CLK is held high and noiseless 1 kohm loads hold D1 and D2 near VSS, as at
* the end of reset. The sampled ramp nodes and the held inputs are fed through
* noiseless resistors, so only the comparator's own devices make noise here.
vinp_start inp_start_source 0 {vcm} ac 1
rinp_start inp_start_source inp_start 100 noisy=0
rinn_start vcm_source inn_start 100 noisy=0
rrampp_start vcm_source rampp_start 300
rrampn_start vcm_source rampn_start 300
rramp_p_start rampp_start xcomp_start.ramp_p 1G noisy=0
rramp_n_start rampn_start xcomp_start.ramp_n 1G noisy=0
rclk_start high clk_start 100
rd1_start d1_start 0 1k noisy=0
rd2_start d2_start 0 1k noisy=0
rcol_start col_source col_start 1k
ibias_start vdd33 ibias_start 1u
xsink_start col_start ibias_start tbias_start 0 column_sink
xcomp_start inp_start inn_start rampp_start rampn_start clk_start tbias_start d1_start d2_start
+ outp_start outn_start vdd18 0 comparator
rtrim5_start high trim5_start 200
xtrim_start d1_start d2_start 0 0 0 0 0 trim5_start 0 vdd18 0 trim
xlatch_start outp_start outn_start dout_start vdd18 0 sr_latch

* Ramp capacitance as CLK rises
rrampp_ramp vcm_source rampp_ramp 300
rrampn_ramp vcm_source rampn_ramp 300
rramp_p_ramp rampp_ramp xcomp_ramp.ramp_p 1G noisy=0
rramp_n_ramp rampn_ramp xcomp_ramp.ramp_n 1G noisy=0
iramp_ramp 0 xcomp_ramp.ramp_p dc 0 ac 1
rinp_ramp vcm_source inp_ramp 100
rinn_ramp vcm_source inn_ramp 100
rclk_ramp high clk_ramp 100
rcol_ramp col_source col_ramp 1k
ibias_ramp vdd33 ibias_ramp 1u
xsink_ramp col_ramp ibias_ramp tbias_ramp 0 column_sink
xcomp_ramp inp_ramp inn_ramp rampp_ramp rampn_ramp clk_ramp tbias_ramp d1_ramp d2_ramp
+ outp_ramp outn_ramp vdd18 0 comparator
rtrim5_ramp high trim5_ramp 200
xtrim_ramp d1_ramp d2_ramp 0 0 0 0 0 trim5_ramp 0 vdd18 0 trim
xlatch_ramp outp_ramp outn_ramp dout_ramp vdd18 0 sr_latch

* Clocked comparator for the integration time
vclk_time clk_time_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk_time clk_time_source clk_time 100
vinp_time inp_time_source 0 {vcm+1m}
rinp_time inp_time_source inp_time 1k
cinp_time inp_time 0 500f
rinn_time vcm_source inn_time 1k
cinn_time inn_time 0 500f
rrampp_time vcm_source rampp_time 300
rrampn_time vcm_source rampn_time 300
rcol_time col_source col_time 1k
ibias_time vdd33 ibias_time 1u
xsink_time col_time ibias_time tbias_time 0 column_sink
xcomp_time inp_time inn_time rampp_time rampn_time clk_time tbias_time d1_time d2_time
+ outp_time outn_time vdd18 0 comparator
rtrim5_time high trim5_time 200
xtrim_time d1_time d2_time 0 0 0 0 0 trim5_time 0 vdd18 0 trim
xlatch_time outp_time outn_time dout_time vdd18 0 sr_latch

.control
set num_threads=1
option noinit
echo "note: read noise is a .noise estimate of a sampled circuit, not a transient figure"

* Find the operating point
op
print v(col) v(xpixel.fd) v(d1_start) v(d2_start)
let kelvin = v(kelvin)
print kelvin

* Read the CDS gain and capacitances
ac lin 1 1meg 1meg
let cds_gain = mag(v(inn_gain)/v(col_gain))
let az_capacitance_ff = 1e15/(2*pi*1e6*mag(v(inp_az)))
let hold_capacitance_ff = 1e15/(2*pi*1e6*mag(v(xcds_hold.bottom_r)))
let ramp_capacitance_ff = 1e15/(2*pi*1e6*mag(v(xcomp_ramp.ramp_p)))
print cds_gain
print az_capacitance_ff
print hold_capacitance_ff
print ramp_capacitance_ff

* Time the integration
tran 5p 12n
meas tran start_time when v(d1_time)=0.02 rise=1 from=5n
meas tran end_time when v(outp_time)=0.18 rise=1 from=5n
let integration_ns = 1e9*(end_time - start_time)
print integration_ns

* SHR opens at cycle 84 and SHS at cycle 124 of the row
let sample_interval_ns = 400
print sample_interval_ns

* Take the spectra
noise v(col) vfd dec 100 1 10g
noise v(d1_start, d2_start) vinp_start dec 100 1k 100g
set wr_singlescale
setplot noise1
wrdata follower_spectrum.txt onoise_spectrum
setplot noise3
wrdata comparator_spectrum.txt inoise_spectrum
.endc
.end
