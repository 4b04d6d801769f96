Huacol whole-column conversion

.include $ROOT/spice/huacol.spice

.param vcm=0.9
.param lsb={0.5/128}
.param tclk=10n
.param t_ramp={500n + 128*tclk - 4.9n}
.param c_pd=5f
.param iph_full=1.65n
.param zero_input=0

* supplies and bias
vvdd33 vdd33 0 {vdd33}
vvdd18 vdd18 0 {vdd}
vvlogic vlogic 0 {vdd}
ibias vdd33 ibias 1u
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 50

* photodiode and pixel
cpd pd 0 {c_pd}
ipd pd 0 {level*iph_full}
xpixel pd col_pixel rst_n tx rs vdd33 0 pixel

* column line (bench wire model)
ccol_near col_pixel 0 0.5p
rcol col_pixel col 200
ccol_far col 0 0.5p

* row lines
vrst_n rst_n_source 0 pwl(0 {vdd33} 19.5n {vdd33} 20.5n 0 119.5n 0 120.5n {vdd33}
+ 499.5n {vdd33} 500.5n 0 899.5n 0 900.5n {vdd33})
vtx tx_source 0 pwl(0 0 19.5n 0 20.5n {vdd33} 119.5n {vdd33} 120.5n 0
+ 1379.5n 0 1380.5n {vdd33} 1459.5n {vdd33} 1460.5n 0)
vrs rs_source 0 pwl(0 0 499.5n 0 500.5n {vdd33})
rrst_n rst_n_source rst_n 1k
rtx tx_source tx 1k
rrs rs_source rs 1k

* macro control pins
* With zero_input=1 the row is converted in test mode. SHR and SHS stay open and TM closes
* with AZ, then opens when SHR would, so both column-side plates hold VCM and the held input
* is zero.
vaz az_source 0 pwl(0 {vdd} 299.95n {vdd} 300.05n 0 499.95n 0 500.05n {vdd} 1299.95n {vdd} 1300.05n 0)
vtm tm_source 0 pwl(0 {vdd} 339.95n {vdd} 340.05n 0 499.95n 0 500.05n {vdd*zero_input}
+ 1339.95n {vdd*zero_input} 1340.05n 0)
vshr shr_source 0 pwl(0 0 499.95n 0 500.05n {vdd*(1 - zero_input)} 1339.95n {vdd*(1 - zero_input)} 1340.05n 0)
vshs shs_source 0 pwl(0 0 499.95n 0 500.05n {vdd*(1 - zero_input)} 1739.95n {vdd*(1 - zero_input)} 1740.05n 0)
raz az_source az 200
rtm tm_source tm 200
rshr shr_source shr 200
rshs shs_source shs 200

* clock, three dummy and seven search cycles, then three dummy and 128 ramp cycles
* The dummy cycles settle the held common mode before the search and before step 0.
vclk_search clk_search 0 pulse(0 {vdd} 369.95n 100p 100p 4.9n {tclk} 10)
vclk_ramp clk_source clk_search pulse(0 {vdd} 1749.95n 100p 100p 4.9n {tclk} 131)
rclk clk_source clk 100

* ramp pair
* The step edges take 2% of a cycle, so the staircase is continuous and needs no breakpoints.
.param edge=0.02
.func ramp_phase(t) {min(max((t - t_ramp)/tclk, -1), 127.5)}
.func ramp_steps(u) {max(0, floor(u) + min(1, (u - floor(u))/edge) - 0.5)}
brampp rampp_source 0 v = {vcm} - {lsb}*ramp_steps(ramp_phase(time))
vrampn rampn_source 0 {vcm}
rrampp rampp_source rampp 300
rrampn rampn_source rampn 300

* macro
xdut col ibias vcm rampp rampn clk az shr shs tm search trim0 trim1 trim2 trim3 trim4 trim5
+ dout vdd33 vdd18 0 huacol

* output load
cdout dout 0 5f
xdout_load dout 0 0 vlogic vlogic dout_b sky130_fd_sc_hd__inv_1

* trim search logic
vreset_n reset_n_source 0 pwl(0 {vdd} 9.95n {vdd} 10.05n 0 49.95n 0 50.05n {vdd})
* START rises after the dummy cycles' last falling edge, so the search begins on the next one.
vstart start_source 0 pwl(0 0 396.95n 0 397.05n {vdd} 409.95n {vdd} 410.05n 0)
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
save vdd18 vdd33 col dout trim0 trim1 trim2 trim3 trim4 trim5 xdut.inp xdut.inn
+ vvdd33#branch vvdd18#branch
* Give the maximum step. By default it equals the 20 ps print step, and the run
* then stops on a collapsed timestep at the first row-line breakpoint.
tran 20p 3070n 0 1n

* write waveforms for the measurements
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata column.txt v(vdd18) v(vdd33) vvdd18#branch vvdd33#branch v(col) v(dout)
+ v(xdut.inp) v(xdut.inn) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc

.end
