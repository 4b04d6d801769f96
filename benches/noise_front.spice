Huacol front-end noise estimate

* supply the rails and references
VVDD33 vdd33 0 {vdd33}
VVDD18 vdd18 0 {vdd}
VVCM vcm 0 0.9
BKELVIN kelvin 0 V=temper+273.15

* bias the source follower at the reset level
* A noiseless 1 Gohm holds FD at the reset level while the reset device is
* off, because the junctions' gmin would otherwise pull the floating node down.
VFD fd_source 0 {vdd33}
RFD fd_source xpixel.fd 1e9 noisy=0
VPD pd 0 {vdd33} $ no drop across the transfer gate, so it leaks nothing into FD
VRST rst_n 0 {vdd33}
VTX tx 0 0
VRS rs_source 0 {vdd33}
RRS rs_source rs 1k
IBIAS vdd33 ibias 1u
XPIXEL pd col rst_n tx rs vdd33 0 pixel
CCOL col 0 1p
CSAMPLE col 0 190f $ one sampling branch seen through its closed switch
XSINK col ibias tbias 0 column_sink
XMBIAS tbias tbias vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Each sampling copy carries the comparator at rest, which is its state at
* both sampling instants.

* sample with AZ closed
* The sample switches are open and the bottom plates are held by ideal bench
* sources, because the plates stay driven while the AZ charge is frozen.
VCOLAZ col_az 0 1.74
VBOTTOMRAZ xcdsaz.bottom_r 0 1.74
VBOTTOMSAZ xcdsaz.bottom_s 0 1.74
XCDSAZ col_az 0 0 0 vdd18 vcm inp_az inn_az vdd33 vdd18 0 cds
XCOMPAZ inp_az inn_az vcm vcm 0 tbias_az d1_az d2_az outp_az outn_az vdd18 0 comparator
ITBIASAZ tbias_az 0 2u

* sample with SHR closed and AZ open
* COL is held 0.3 V below VDD33 so only the PMOS half of the sample switch
* conducts, because a fully-on nfet_g5v0d10v5 reads negative thermal noise.
VCOLHOLD col_hold 0 {vdd33-0.3} ac 1
XCDSHOLD col_hold vdd18 0 0 0 vcm inp_hold inn_hold vdd33 vdd18 0 cds
XCOMPHOLD inp_hold inn_hold vcm vcm 0 tbias_hold d1_hold d2_hold outp_hold outn_hold vdd18 0 comparator
ITBIASHOLD tbias_hold 0 2u

* open every switch to read capacitances
* A 1 A AC current into a node reads back its capacitance. The signal plate
* is held as the closed switch would hold it, and the reset plate floats.
VBOTTOMSCAP xcdscap.bottom_s 0 1.74
XCDSCAP col_cap 0 0 0 0 vcm inp_cap inn_cap vdd33 vdd18 0 cds
RCOLCAP col_cap 0 1meg
IINPCAP 0 inp_cap dc 0 ac 1
IBOTTOMRCAP 0 xcdscap.bottom_r dc 0 ac 1
XCOMPCAP inp_cap inn_cap vcm vcm 0 tbias_cap d1_cap d2_cap outp_cap outn_cap vdd18 0 comparator
ITBIASCAP tbias_cap 0 2u

* repeat the hold at the reset level
* The NMOS half conducts here. Its ratio beside the PMOS-only one shows
* how far the kit trap moves the reading.
VCOLTRAP col_trap 0 1.74
XCDSTRAP col_trap vdd18 0 0 0 vcm inp_trap inn_trap vdd33 vdd18 0 cds
XCOMPTRAP inp_trap inn_trap vcm vcm 0 tbias_trap d1_trap d2_trap outp_trap outn_trap vdd18 0 comparator
ITBIASTRAP tbias_trap 0 2u

.control
set num_threads=1
echo "note: .noise estimate of a sampled circuit, not a transient figure"

* find the operating point and CDS gain
op
print v(col) v(xpixel.fd) v(inn_hold) v(inn_trap)
ac lin 1 1meg 1meg
print mag(v(inn_hold)) mag(v(inp_cap)) mag(v(xcdscap.bottom_r))

* take the four spectra
noise v(col) vcolhold dec 100 1 10g 1
noise v(inp_az) vcolhold dec 50 1 100g
noise v(inn_hold) vcolhold dec 50 1 100g
noise v(inn_trap) vcolhold dec 50 1 100g

* weight the column spectrum by the CDS transfer
* The weight is replaced by its mean of 2 above 20 MHz, where the log grid
* no longer resolves the 2.5 MHz period of the notches.
setplot noise1
let cds_gain = mag(ac1.v(inn_hold))
let weight = 4*sin(pi*frequency*400e-9)^2
let resolved = frequency lt 2e7
let weight = weight*resolved + 2*(1-resolved)
let power = integ(onoise_spectrum^2*weight)
let last = length(power)-1
let sf_cds_mv = 1e3*cds_gain*sqrt(power[last])

* check the follower's sources
* Row select is a fully-on nfet_g5v0d10v5, whose thermal noise the kit gives
* with the wrong sign. Its share bounds the error of the follower term.
let row_select = integ(onoise.m.xpixel.xmrs.msky130_fd_pr__nfet_g5v0d10v5.id^2*weight)
let follower = integ((onoise.m.xpixel.xmsf.msky130_fd_pr__nfet_g5v0d10v5.id^2 + onoise.m.xpixel.xmsf.msky130_fd_pr__nfet_g5v0d10v5.1overf^2)*weight)
let reference = integ((onoise.m.xsink.xmref.msky130_fd_pr__nfet_g5v0d10v5.id^2 + onoise.m.xsink.xmref.msky130_fd_pr__nfet_g5v0d10v5.1overf^2)*weight)
let row_select_share = row_select[last]/power[last]
let follower_share = follower[last]/power[last]
let reference_share = reference[last]/power[last]
let sf_unweighted_mv = 1e3*noise2.onoise_total

* refer kT/C to the held differential, two nodes each
* The terms come from the sampled capacitance, and each .noise integral is
* printed beside it as a ratio, so a low or negative device noise shows.
let boltzmann_kelvin = 1.380649e-23*op1.v(kelvin)
let az_capacitance_ff = 1e15/(2*pi*1e6*mag(ac1.v(inp_cap)))
let az_node_v2 = 1e15*boltzmann_kelvin/az_capacitance_ff
let az_mv = 1e3*sqrt(2*az_node_v2)
let az_noise_ratio = noise4.onoise_total^2/az_node_v2
let hold_capacitance_ff = 1e15/(2*pi*1e6*mag(ac1.v(xcdscap.bottom_r)))
let hold_node_v2 = cds_gain^2*1e15*boltzmann_kelvin/hold_capacitance_ff
let hold_mv = 1e3*sqrt(2*hold_node_v2)
let hold_noise_ratio = noise6.onoise_total^2/hold_node_v2
let hold_nmos_on_ratio = noise8.onoise_total^2/hold_node_v2

* print the figures
let ktc_mv = sqrt(az_mv^2 + hold_mv^2)
let front_noise_mv = sqrt(ktc_mv^2 + sf_cds_mv^2)
print cds_gain sf_cds_mv sf_unweighted_mv
print follower_share reference_share row_select_share
print az_capacitance_ff az_mv az_noise_ratio
print hold_capacitance_ff hold_mv hold_noise_ratio hold_nmos_on_ratio
print ktc_mv front_noise_mv
.endc
.end
