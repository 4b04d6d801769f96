Huacol front end, one row
.param level=0.9
.param iph_full=1.53n $ 0.45 V held at level 0.9, tt
.param cpd=5f

* supply the rails and references
VVDD33 vdd33 0 {vdd33}
VVDD18 vdd18 0 {vdd}
VVCM vcm_source 0 0.9
RVCM vcm_source vcm 50
IBIAS vdd33 ibias 1u

* model the photodiode, integrating from 120 ns to 1460 ns
CPD pd 0 {cpd}
IPH pd 0 {level*iph_full}

* drive the row lines at 3.3 V
VRSTN rst_source 0 PWL(0 {vdd33} 20n {vdd33} 21n 0 120n 0 121n {vdd33} 500n {vdd33} 501n 0 900n 0 901n {vdd33})
VTX tx_source 0 PWL(0 0 20n 0 21n {vdd33} 120n {vdd33} 121n 0 1380n 0 1381n {vdd33} 1460n {vdd33} 1461n 0)
VRS rs_source 0 PWL(0 0 500n 0 501n {vdd33})
RRSTN rst_source rst_n 1k
RTX tx_source tx 1k
RRS rs_source rs 1k
CRSTN rst_n 0 20f
CTX tx 0 20f
CRS rs 0 20f

* drive the sampling controls at 1.8 V
VTM tm_source 0 PWL(0 {vdd} 340n {vdd} 340.5n 0)
VAZ az_source 0 PWL(0 {vdd} 300n {vdd} 300.5n 0 500n 0 500.5n {vdd} 1300n {vdd} 1300.5n 0)
VSHR shr_source 0 PWL(0 0 500n 0 500.5n {vdd} 1340n {vdd} 1340.5n 0)
VSHS shs_source 0 PWL(0 0 500n 0 500.5n {vdd} 1740n {vdd} 1740.5n 0)
RTM tm_source tm 200
RAZ az_source az 200
RSHR shr_source shr 200
RSHS shs_source shs 200

* build the column
XPIXEL pd col rst_n tx rs vdd33 0 pixel
CCOL col 0 1p
XSINK col ibias tbias 0 column_sink
XCDS col shr shs tm az vcm inp inn vdd33 vdd18 0 cds

* park the comparator, ramp at VCM
VCLK clk_source 0 0
RCLK clk_source clk 200
VRAMP ramp_source 0 0.9
RRAMPP ramp_source rampp 50
RRAMPN ramp_source rampn 50
XCOMP inp inn rampp rampn clk tbias d1 d2 outp outn vdd18 0 comparator

.save v(pd) v(col) v(inp) v(inn) v(xpixel.fd) v(xpixel.source) v(tbias) v(shs) v(xcds.shs_h) v(xcds.shs_hn)
.save @m.xpixel.xmrs.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xsink.xmcol1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xsink.xmcol1.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xsink.xmtbias1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xsink.xmtbias1.msky130_fd_pr__nfet_g5v0d10v5[id]
.tran 0.2n 1790n

* read the levels
.meas tran pd_cutoff find v(pd) at=119n
.meas tran fd_reset find v(xpixel.fd) at=1339n
.meas tran col_reset find v(col) at=1339n
.meas tran fd_signal find v(xpixel.fd) at=1739n
.meas tran col_signal find v(col) at=1739n
.meas tran inp_held find v(inp) at=1779n
.meas tran inn_held find v(inn) at=1779n
.meas tran tbias find v(tbias) at=1779n

* watch the held nodes after their switches open
.meas tran inn_open find v(inn) at=1360n
.meas tran inp_open find v(inp) at=1760n
.meas tran inn_drift_mv param='1000*(inn_held-inn_open)'
.meas tran inp_drift_mv param='1000*(inp_held-inp_open)'

* time the shifter on the SHS falling edge
.meas tran shift_fall_s trig v(shs) val={vdd/2} fall=1 td=1700n targ v(xcds.shs_h) val={vdd33/2} fall=1 td=1700n
.meas tran shift_fall_n_s trig v(shs) val={vdd/2} fall=1 td=1700n targ v(xcds.shs_hn) val={vdd33/2} rise=1 td=1700n

* derive the figures
.meas tran held_mv param='1000*(inn_held-inp_held)'
.meas tran column_step_mv param='1000*(col_reset-col_signal)'
.meas tran cds_gain param='(inn_held-inp_held)/(col_reset-col_signal)'
.meas tran shift_fall_delay_ns param='1e9*max(shift_fall_s,shift_fall_n_s)'
.meas tran fd_margin_v param='fd_signal-pd_cutoff'
.meas tran col_margin_v param='col_signal'

* check row select at the reset level
.meas tran rs_vds find par('v(xpixel.source)-v(col)') at=1339n
.meas tran rs_vdsat find @m.xpixel.xmrs.msky130_fd_pr__nfet_g5v0d10v5[vdsat] at=1339n
.meas tran rs_triode_margin_mv param='1000*(rs_vdsat-rs_vds)'
.meas tran rs_in_triode param='rs_vdsat>rs_vds ? 1 : 0'

* check the sink currents and saturation
.meas tran sink_unit find @m.xsink.xmcol1.msky130_fd_pr__nfet_g5v0d10v5[id] at=1739n
.meas tran sink_ua param='5e6*sink_unit'
.meas tran sink_uw param='sink_ua*vdd33'
.meas tran sink_vdsat find @m.xsink.xmcol1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] at=1739n
.meas tran sink_saturation_mv param='1000*(col_signal-sink_vdsat)'
.meas tran tbias_unit find @m.xsink.xmtbias1.msky130_fd_pr__nfet_g5v0d10v5[id] at=1779n
.meas tran tbias_ua param='2e6*tbias_unit'
.meas tran tbias_vdsat find @m.xsink.xmtbias1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] at=1779n
.meas tran tbias_saturation_mv param='1000*(tbias-tbias_vdsat)'
.end
