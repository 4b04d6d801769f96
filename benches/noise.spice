Huacol read noise estimate

.include $ROOT/spice/huacol.spice

.param vcm=0.9
.param col_level=1.7
.param sample_interval=400n
.param step=1m
.param first_charge=0.3f
.param second_charge=0.03f
.param edge=0.5n
.param kick_delay=0.3n
.param latch_kick1=0.6n latch_kick2=0.8n latch_kick3=1n latch_kick4=1.2n latch_kick5=1.4n

* feed the supplies and references
vvdd33 vdd33 0 {vdd33}
vvdd18 vdd18 0 {vdd}
vvcm vcm_source 0 {vcm}
vhigh high 0 {vdd}
vcol col_source 0 {col_level}
bkelvin kelvin 0 v=temper+273.15

* pass the parameters to the control block
vsample_interval sample_interval_value 0 {sample_interval}
vedge edge_value 0 {edge}
vstep step_value 0 {step}
vfirst_charge first_charge_value 0 {first_charge}
vsecond_charge second_charge_value 0 {second_charge}

* hold the column as SHS opens
* The pixel sits at its reset level with the reset device off, and SHR and AZ are open, so the
* column has its lightest load and widest noise band. This overstates the sample at SHR, where
* both plates still load the column. FD and the floating top plates are held by noiseless
* 1 Gohm resistors, because the operating point needs a path for them. The FD reset noise
* is not a term, because both samples follow the same reset and it cancels.
* The row select and the SHS switch's NMOS are fully on, and the kit reads their channel noise
* low (see the measurement). The level shifters' fully-on output NMOS read negative noise, but
* they reach COL only through the switch gates, where their drain resistance brings under a
* millionth of the column's noise power.
vfd fd_source 0 {vdd33} ac 1
rfd fd_source xpixel.fd 1G noisy=0
cpd pd 0 5f
rpd vdd33 pd 1G
rrst_n vdd33 rst_n 1k
rtx 0 tx 1k
rrs vdd33 rs 1k
xpixel pd col_pixel rst_n tx rs vdd33 0 pixel
ccol_near col_pixel 0 0.5p
rcol col_pixel col 200
ccol_far col 0 0.5p
ibias_f vdd33 ibias_f 1u
rvcm_f vcm_source vcm_f 50
rclk_f 0 clk_f 100
raz_f 0 az_f 200
rshr_f 0 shr_f 200
rshs_f high shs_f 200
rtm_f 0 tm_f 200
rrampp_f vcm_source rampp_f 300
rrampn_f vcm_source rampn_f 300
xf col ibias_f vcm_f rampp_f rampn_f clk_f az_f shr_f shs_f tm_f 0 0 0 0 0 0 vdd18
+ dout_f vdd33 vdd18 0 huacol
cdout_f dout_f 0 5f
rinp_f vcm_f xf.inp 1G noisy=0
rinn_f vcm_f xf.inn 1G noisy=0
rbottom_f col xf.xcds.bottom_r 1G noisy=0
ibottom_f 0 xf.xcds.bottom_r dc 0 ac 0

* open AZ on a driven column
* A 1 A AC current into a node reads back its capacitance. With the plates below at AC ground
* the reading is Cs + Ch + Ctop, and kT over it bounds the charge that AZ leaves on the top
* plate. A column that moves with the switch noise would leave less.
rcol_a col_source col_a 1k
ibias_a vdd33 ibias_a 1u
rvcm_a vcm_source vcm_a 50
rclk_a 0 clk_a 100
raz_a 0 az_a 200
rshr_a high shr_a 200
rshs_a high shs_a 200
rtm_a 0 tm_a 200
rrampp_a vcm_source rampp_a 300
rrampn_a vcm_source rampn_a 300
xa col_a ibias_a vcm_a rampp_a rampn_a clk_a az_a shr_a shs_a tm_a 0 0 0 0 0 0 vdd18
+ dout_a vdd33 vdd18 0 huacol
cdout_a dout_a 0 5f
rinp_a vcm_a xa.inp 1G noisy=0
rinn_a vcm_a xa.inn 1G noisy=0
iinp_a 0 xa.inp dc 0 ac 1

* start the evaluation
* CLK is held high, and noiseless 1 kohm loads hold D1 and D2 near VSS as reset leaves them.
* The held nodes and the sampled ramp nodes are fed through noiseless resistors, so only the
* comparator's own devices and its bias make noise here.
rcol_s col_source col_s 1k
ibias_s vdd33 ibias_s 1u
rvcm_s vcm_source vcm_s 50
rclk_s high clk_s 100
raz_s 0 az_s 200
rshr_s 0 shr_s 200
rshs_s 0 shs_s 200
rtm_s 0 tm_s 200
rrampp_s vcm_source rampp_s 300
rrampn_s vcm_source rampn_s 300
xs col_s ibias_s vcm_s rampp_s rampn_s clk_s az_s shr_s shs_s tm_s 0 0 0 0 0 0 vdd18
+ dout_s vdd33 vdd18 0 huacol
cdout_s dout_s 0 5f
vinp_s inp_s_source 0 {vcm} ac 1
rinp_s inp_s_source xs.inp 1 noisy=0
rinn_s vcm_s xs.inn 1 noisy=0
rramp_p_s vcm_s xs.xcomp.ramp_p 1G noisy=0
rramp_n_s vcm_s xs.xcomp.ramp_n 1G noisy=0
rd1_s xs.d1 0 1k noisy=0
rd2_s xs.d2 0 1k noisy=0
id1_s 0 xs.d1 dc 0 ac 0
ioutp_s 0 xs.outp dc 0 ac 0
iramp_s 0 xs.xcomp.ramp_p dc 0 ac 0

* hold the latch as it regenerates
* D1, D2, OUTP and OUTN are held through noiseless 10 ohm resistors at the levels that the
* clocked copies reach, so the current in the output resistors is the latch's own noise
* current and its cross-coupled transconductance.
rcol_l col_source col_l 1k
ibias_l vdd33 ibias_l 1u
rvcm_l vcm_source vcm_l 50
rclk_l high clk_l 100
raz_l 0 az_l 200
rshr_l 0 shr_l 200
rshs_l 0 shs_l 200
rtm_l 0 tm_l 200
rrampp_l vcm_source rampp_l 300
rrampn_l vcm_source rampn_l 300
xl col_l ibias_l vcm_l rampp_l rampn_l clk_l az_l shr_l shs_l tm_l 0 0 0 0 0 0 vdd18
+ dout_l vdd33 vdd18 0 huacol
cdout_l dout_l 0 5f
rinp_l vcm_l xl.inp 1 noisy=0
rinn_l vcm_l xl.inn 1 noisy=0
rramp_p_l vcm_l xl.xcomp.ramp_p 1G noisy=0
rramp_n_l vcm_l xl.xcomp.ramp_n 1G noisy=0
vd_l d_level 0 1.3
rd1_l d_level xl.d1 10 noisy=0
rd2_l d_level xl.d2 10 noisy=0
voutp_l outp_level 0 0.8
voutn_l outn_level 0 0.8 ac 1
routp_l outp_level xl.outp 10 noisy=0
routn_l outn_level xl.outn 10 noisy=0

* clock four comparators once
* They decide once from reset: the held input a step above VCM, a step below, and at VCM with
* a test charge put on D1 or on OUTP as evaluation starts. The held nodes float on the CDS
* capacitors through 1 Gohm, so they take the kickback as in conversion.
.subckt noise_clocked col ibias vcm_source clk inp_level vdd33 vdd18 vss
rvcm vcm_source vcm 50
rclk clk clk_pin 100
raz vss az 200
rshr vss shr 200
rshs vss shs 200
rtm vss tm 200
rrampp vcm_source rampp 300
rrampn vcm_source rampn 300
xdut col ibias vcm rampp rampn clk_pin az shr shs tm vss vss vss vss vss vss vdd18
+ dout vdd33 vdd18 vss huacol
cdout dout vss 5f
rinp inp_level xdut.inp 1G noisy=0
rinn vcm_source xdut.inn 1G noisy=0
.ends noise_clocked

vclk_t clk_t 0 pulse(0 {vdd} {edge} 100p 100p 4.9n 10n)
vinp_high inp_high 0 {vcm+step}
vinp_low inp_low 0 {vcm-step}
rcol_t col_source col_t 1k
ibias_high vdd33 ibias_high 1u
ibias_low vdd33 ibias_low 1u
ibias_first vdd33 ibias_first 1u
ibias_second vdd33 ibias_second 1u
xhigh col_t ibias_high vcm_source clk_t inp_high vdd33 vdd18 0 noise_clocked
xlow col_t ibias_low vcm_source clk_t inp_low vdd33 vdd18 0 noise_clocked
xfirst col_t ibias_first vcm_source clk_t vcm_source vdd33 vdd18 0 noise_clocked
xsecond col_t ibias_second vcm_source clk_t vcm_source vdd33 vdd18 0 noise_clocked
ifirst 0 xfirst.xdut.d1 pwl(0 0 {edge+kick_delay} 0 {edge+kick_delay+5p} {first_charge/15p}
+ {edge+kick_delay+15p} {first_charge/15p} {edge+kick_delay+20p} 0)
isecond 0 xsecond.xdut.outp pwl(0 0 {edge+kick_delay} 0 {edge+kick_delay+5p} {second_charge/15p}
+ {edge+kick_delay+15p} {second_charge/15p} {edge+kick_delay+20p} 0)

* put test charges on OUTP along the decision
* Five more copies take the same charge as xsecond at five times spread over the decision, so
* each time has its own weight. The times are set once the first transient has timed the read.
.subckt latch_kick col ibias vcm_source clk vdd33 vdd18 vss kick_time=1n kick_charge=0.03f
xcopy col ibias vcm_source clk vcm_source vdd33 vdd18 vss noise_clocked
ikick vss xcopy.xdut.outp pwl(0 0 {kick_time} 0 {kick_time+5p} {kick_charge/15p} {kick_time+15p} {kick_charge/15p} {kick_time+20p} 0)
.ends latch_kick
ibias_kick1 vdd33 ibias_kick1 1u
ibias_kick2 vdd33 ibias_kick2 1u
ibias_kick3 vdd33 ibias_kick3 1u
ibias_kick4 vdd33 ibias_kick4 1u
ibias_kick5 vdd33 ibias_kick5 1u
xkick1 col_t ibias_kick1 vcm_source clk_t vdd33 vdd18 0 latch_kick kick_time={latch_kick1} kick_charge={second_charge}
xkick2 col_t ibias_kick2 vcm_source clk_t vdd33 vdd18 0 latch_kick kick_time={latch_kick2} kick_charge={second_charge}
xkick3 col_t ibias_kick3 vcm_source clk_t vdd33 vdd18 0 latch_kick kick_time={latch_kick3} kick_charge={second_charge}
xkick4 col_t ibias_kick4 vcm_source clk_t vdd33 vdd18 0 latch_kick kick_time={latch_kick4} kick_charge={second_charge}
xkick5 col_t ibias_kick5 vcm_source clk_t vdd33 vdd18 0 latch_kick kick_time={latch_kick5} kick_charge={second_charge}

* mark the largest output splits
* The control block stops each transient on them, because nothing after a split of 100 mV is read.
bsplit_steps split_steps 0 v = max(abs(v(xhigh.xdut.outp) - v(xhigh.xdut.outn)),
+ abs(v(xlow.xdut.outp) - v(xlow.xdut.outn)))
rsplit_steps split_steps 0 1meg
bsplit_all split_all 0 v = max(v(split_steps), max(abs(v(xfirst.xdut.outp) - v(xfirst.xdut.outn)),
+ abs(v(xsecond.xdut.outp) - v(xsecond.xdut.outn))))
rsplit_all split_all 0 1meg

* start every output latch with DOUT low
* It is low before the ramp crosses the held level.
.nodeset v(xf.xlatch.q_n)={vdd} v(dout_f)=0 v(xa.xlatch.q_n)={vdd} v(dout_a)=0
.nodeset v(xs.xlatch.q_n)={vdd} v(dout_s)=0 v(xl.xlatch.q_n)={vdd} v(dout_l)=0
.nodeset v(xhigh.xdut.xlatch.q_n)={vdd} v(xhigh.dout)=0
.nodeset v(xlow.xdut.xlatch.q_n)={vdd} v(xlow.dout)=0
.nodeset v(xfirst.xdut.xlatch.q_n)={vdd} v(xfirst.dout)=0
.nodeset v(xsecond.xdut.xlatch.q_n)={vdd} v(xsecond.dout)=0
.nodeset v(xkick1.xcopy.xdut.xlatch.q_n)={vdd} v(xkick1.xcopy.dout)=0
.nodeset v(xkick2.xcopy.xdut.xlatch.q_n)={vdd} v(xkick2.xcopy.dout)=0
.nodeset v(xkick3.xcopy.xdut.xlatch.q_n)={vdd} v(xkick3.xcopy.dout)=0
.nodeset v(xkick4.xcopy.xdut.xlatch.q_n)={vdd} v(xkick4.xcopy.dout)=0
.nodeset v(xkick5.xcopy.xdut.xlatch.q_n)={vdd} v(xkick5.xcopy.dout)=0

.control
set num_threads=1
option noinit
echo "note: read noise is a .noise estimate of a sampled circuit, not a transient figure"

* find the operating point
op
print v(col) v(xpixel.fd) v(xs.d1) v(xs.d2)
let kelvin = v(kelvin)
let sample_interval_ns = 1e9*v(sample_interval_value)
print kelvin
print sample_interval_ns
set kelvin = "$&kelvin"
let step = v(step_value)
let first_charge = v(first_charge_value)
let second_charge = v(second_charge_value)
let edge = v(edge_value)
set step = "$&step"
set first_charge = "$&first_charge"
set second_charge = "$&second_charge"
set edge = "$&edge"

* read the CDS gain, the comparator gm and the AZ capacitance
ac lin 1 1meg 1meg
let cds_gain = mag(v(xf.inp)/v(col))
let comparator_gm_us = 1e6*mag(v(xs.d1) - v(xs.d2))/mag(v(xs.inp))/1e3
let az_capacitance_ff = 1e15/(2*pi*1e6*mag(v(xa.inp)))
print cds_gain
print comparator_gm_us
print az_capacitance_ff

* read the hold and first-stage capacitances
* SHR leaves kT/C on its bottom plate with the top plate floating. The reading takes COL as
* AC ground, which bounds the charge left, as for AZ.
alter vfd ac = 0
alter vinp_s ac = 0
alter iinp_a ac = 0
alter voutn_l ac = 0
alter ibottom_f ac = 1
alter id1_s ac = 1
ac lin 1 1meg 1meg
let hold_capacitance_ff = 1e15/(2*pi*1e6*mag(v(xf.xcds.bottom_r)))
let first_stage_capacitance_ff = 1e15*imag(1/v(xs.d1))/(2*pi*1e6)
print hold_capacitance_ff
print first_stage_capacitance_ff

* read the output capacitance
alter ibottom_f ac = 0
alter id1_s ac = 0
alter ioutp_s ac = 1
ac lin 1 1meg 1meg
let output_capacitance_ff = 1e15*imag(1/v(xs.outp))/(2*pi*1e6)
print output_capacitance_ff

* read the sampled ramp capacitance
* It is read as evaluation starts, just after the sampling switch opens.
alter ioutp_s ac = 0
alter iramp_s ac = 1
ac lin 1 1meg 1meg
let ramp_capacitance_ff = 1e15/(2*pi*1e6*mag(v(xs.xcomp.ramp_p)))
print ramp_capacitance_ff

* time the decision
* A first transient finds the read time, and the five latch charges are then placed at the
* middles of five equal spans from the clock edge to the read.
stop when v(split_steps) > 0.12
tran 5p 4n 0 10p
delete all
let high_split = v(xhigh.xdut.outp) - v(xhigh.xdut.outn)
let low_split = v(xlow.xdut.outp) - v(xlow.xdut.outn)
let larger_step = (abs(high_split) + abs(low_split) + abs(abs(high_split) - abs(low_split)))/2
let timing_read = -1
meas tran timing_read when larger_step=0.1 rise=1
if timing_read le $edge
  echo "noise: error, the outputs never split by 100 mV"
  quit 1
end
let latch_span = (timing_read - $edge)/5
let latch_span_ps = 1e12*latch_span
let index = 1
while index le 5
  let kick = $edge + (index - 0.5)*latch_span
  alterparam latch_kick$&index = $&kick
  let index = index + 1
end
print latch_span_ps
set latch_span = "$&latch_span"
destroy all
reset

* compare the input step with the test charges
* Every copy is read once the largest output split reaches 100 mV. Regeneration then carries
* all of them alike, and none has left its linear range. The gain per volt over the gain per
* coulomb on D1 is the integral of gm over the decision, and a charge on OUTP is weighed
* against one on D1. This treats the comparator as linear about its decision. The reset
* charges are weighed as if they came at the start of evaluation, and each latch charge at
* its own time.
stop when v(split_all) > 0.12
tran 5p 4n 0 10p
delete all
let high_split = v(xhigh.xdut.outp) - v(xhigh.xdut.outn)
let low_split = v(xlow.xdut.outp) - v(xlow.xdut.outn)
let first_split = v(xfirst.xdut.outp) - v(xfirst.xdut.outn)
let second_split = v(xsecond.xdut.outp) - v(xsecond.xdut.outn)
let larger_step = (abs(high_split) + abs(low_split) + abs(abs(high_split) - abs(low_split)))/2
let larger_kick = (abs(first_split) + abs(second_split) + abs(abs(first_split) - abs(second_split)))/2
let largest_split = (larger_step + larger_kick + abs(larger_step - larger_kick))/2
let output_mean = (v(xhigh.xdut.outp) + v(xhigh.xdut.outn))/2
let first_stage_mean = (v(xhigh.xdut.d1) + v(xhigh.xdut.d2))/2
let read_time = -1
meas tran read_time when largest_split=0.1 rise=1
if read_time le $edge
  echo "noise: error, the outputs never split by 100 mV"
  quit 1
end
meas tran high_read find high_split at=read_time
meas tran low_read find low_split at=read_time
meas tran first_read find first_split at=read_time
meas tran second_read find second_split at=read_time
meas tran output_level find output_mean at=read_time
meas tran first_stage_level find first_stage_mean at=read_time
let step_gain = (high_read - low_read)/(2*$step)
let first_gain = (first_read - (high_read + low_read)/2)/$first_charge
let second_gain = (second_read - (high_read + low_read)/2)/$second_charge
let gm_integral_fc_per_v = 1e15*step_gain/first_gain
let output_weight = second_gain/first_gain
print gm_integral_fc_per_v
print output_weight
print first_stage_level
set tran_plot = "$curplot"

* weigh each latch charge and read the levels at its time
* The weight is the input step, in mV, that moves the split as much as 1 fC on OUTP at that
* time does. The levels are kept in the constant plot, which every later analysis can see.
setplot const
let first_stage_levels = vector(5)
let output_levels = vector(5)
setplot $tran_plot
let index = 1
while index le 5
  let kick_split = v(xkick{$&index}.xcopy.xdut.outp) - v(xkick{$&index}.xcopy.xdut.outn)
  let kick_time = $edge + (index - 0.5)*$latch_span
  let kick_read = -10
  let kick_first_stage = -10
  let kick_output = -10
  meas tran kick_read find kick_split at=read_time
  meas tran kick_first_stage find first_stage_mean at=kick_time
  meas tran kick_output find output_mean at=kick_time
  if kick_read eq -10 or kick_first_stage eq -10 or kick_output eq -10
    echo "noise: error, latch charge $&index was not read"
    quit 1
  end
  let latch_weight = 1e-12*abs((kick_read - (high_read + low_read)/2)/$second_charge/step_gain)
  let kick_first_stage_mv = 1e3*kick_first_stage
  let kick_output_mv = 1e3*kick_output
  echo "latch_weight_mv_per_fc_$&index = $&latch_weight"
  echo "latch_first_stage_mv_$&index = $&kick_first_stage_mv"
  echo "latch_output_mv_$&index = $&kick_output_mv"
  let slot = index - 1
  set slot = "$&slot"
  set first_stage = "$&kick_first_stage"
  set output = "$&kick_output"
  setplot const
  let first_stage_levels[$slot] = $first_stage
  let output_levels[$slot] = $output
  setplot $tran_plot
  let index = index + 1
end

* take the spectra
* Twenty points a decade give every figure within 0.01 % of a run at a hundred, because the
* measurement interpolates the spectra log-log.
alter vfd ac = 1
alter vinp_s ac = 1
noise v(col) vfd dec 20 1 10g 1
setplot previous
set wr_singlescale
wrdata follower_spectrum.txt onoise_spectrum onoise.m.xpixel.xmrs.msky130_fd_pr__nfet_g5v0d10v5.id
noise v(xs.d1, xs.d2) vinp_s dec 20 1 100g
setplot previous
wrdata comparator_spectrum.txt inoise_spectrum

* take the latch's noise current at each charge time
* D1, D2, OUTP and OUTN are held at the levels of the clocked copy at that time. Only the white
* band from 100 MHz to 1 GHz is read from these spectra.
alter voutn_l ac = 1
setplot const
let latch_index = 1
while latch_index le 5
  let slot = latch_index - 1
  let level = first_stage_levels[slot]
  alter vd_l dc = $&level
  let level = output_levels[slot]
  alter voutp_l dc = $&level
  alter voutn_l dc = $&level
  set spectrum_index = "$&latch_index"
  noise v(xl.outp, outp_level) voutn_l dec 20 100meg 1g
  setplot previous
  let latch_current = onoise_spectrum/10
  wrdata latch_spectrum_{$spectrum_index}.txt latch_current
  setplot const
  let latch_index = latch_index + 1
end
.endc
.end
