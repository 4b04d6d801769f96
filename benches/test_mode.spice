* Huacol macro in test mode with the trim search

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

* test mode
* The including deck sets az_open, tm_open and search_start. TM opens after AZ, so the held
* nodes float on their own capacitors as in conversion.
vaz az_source 0 pwl(0 {vdd} {az_open - 50p} {vdd} {az_open + 50p} 0)
vtm tm_source 0 pwl(0 {vdd} {tm_open - 50p} {vdd} {tm_open + 50p} 0)
vshr shr_source 0 0
vshs shs_source 0 0
raz az_source az 200
rtm tm_source tm 200
rshr shr_source shr 200
rshs shs_source shs 200

* macro
xdut col ibias vcm rampp rampn clk az shr shs tm search trim0 trim1 trim2 trim3 trim4 trim5
+ dout vdd33 vdd18 0 huacol

* output load
cdout dout 0 5f
xdout_load dout 0 0 vlogic vlogic dout_b sky130_fd_sc_hd__inv_1

* trim search logic
* START is high across one falling clock edge from search_start. Until then the search holds
* its reset code, mid scale with SEARCH low.
vreset_n reset_n_source 0 pwl(0 {vdd} 9.95n {vdd} 10.05n 0 49.95n 0 50.05n {vdd})
vstart start_source 0 pwl(0 0 {search_start - 50p} 0 {search_start + 50p} {vdd}
+ {search_start + 13n - 50p} {vdd} {search_start + 13n + 50p} 0)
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
