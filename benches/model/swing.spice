Huacol column swing at three illumination levels

.param vcm=0.9
.param c_pd=5f
.param iph_full=1.65n

* supplies and bias
vvdd33 vdd33 0 {vdd33}
vvdd18 vdd18 0 {vdd}
vvcm vcm_source 0 {vcm}

* row lines and macro pins, timed as in the whole-column bench
vrst_n rst_n_source 0 pwl(0 {vdd33} 19.5n {vdd33} 20.5n 0 119.5n 0 120.5n {vdd33}
+ 499.5n {vdd33} 500.5n 0 899.5n 0 900.5n {vdd33})
vtx tx_source 0 pwl(0 0 19.5n 0 20.5n {vdd33} 119.5n {vdd33} 120.5n 0
+ 1379.5n 0 1380.5n {vdd33} 1459.5n {vdd33} 1460.5n 0)
vrs rs_source 0 pwl(0 0 499.5n 0 500.5n {vdd33})
rrst_n rst_n_source rst_n 1k
rtx tx_source tx 1k
rrs rs_source rs 1k
vaz az_source 0 pwl(0 {vdd} 299.95n {vdd} 300.05n 0 499.95n 0 500.05n {vdd} 1299.95n {vdd} 1300.05n 0)
vtm tm_source 0 pwl(0 {vdd} 339.95n {vdd} 340.05n 0)
vshr shr_source 0 pwl(0 0 499.95n 0 500.05n {vdd} 1339.95n {vdd} 1340.05n 0)
vshs shs_source 0 pwl(0 0 499.95n 0 500.05n {vdd} 1739.95n {vdd} 1740.05n 0)
raz az_source az 200
rtm tm_source tm 200
rshr shr_source shr 200
rshs shs_source shs 200

* one pixel, column line, sink and CDS a level
* The column sees the sink and the CDS plates through their switches. The comparator is left
* out, because on its held side it cannot move the column, and a small load stands for its gates.
.subckt swing_column rst_n tx rs az shr shs tm vcm_source vdd33 vdd18 level_current=0
cpd pd 0 {c_pd}
ipd pd 0 {level_current}
xpixel pd col_pixel rst_n tx rs vdd33 0 pixel
ccol_near col_pixel 0 0.5p
rcol col_pixel col 200
ccol_far col 0 0.5p
ibias vdd33 ibias 1u
xsink col ibias tbias 0 column_sink
rtbias vdd18 tbias 100k
rvcm vcm_source vcm 50
xcds col shr shs tm az vcm inp inn vdd33 vdd18 0 cds
cinp inp 0 30f
cinn inn 0 30f
.ends swing_column

xlevel1 rst_n tx rs az shr shs tm vcm_source vdd33 vdd18 swing_column level_current={level1*iph_full}
xlevel2 rst_n tx rs az shr shs tm vcm_source vdd33 vdd18 swing_column level_current={level2*iph_full}
xlevel3 rst_n tx rs az shr shs tm vcm_source vdd33 vdd18 swing_column level_current={level3*iph_full}

.control
set num_threads=1
option noinit
save xlevel1.col xlevel2.col xlevel3.col xlevel2.xpixel.fd
tran 1n 1740n 0 2n

* read each column where SHR and SHS open
* A failed measure keeps its old value, so every level is preset out of range.
let reset1 = -1
let signal1 = -1
let reset2 = -1
let signal2 = -1
let reset3 = -1
let signal3 = -1
let fd_reset = -1
meas tran reset1 find v(xlevel1.col) at=1339n
meas tran signal1 find v(xlevel1.col) at=1739n
meas tran reset2 find v(xlevel2.col) at=1339n
meas tran signal2 find v(xlevel2.col) at=1739n
meas tran reset3 find v(xlevel3.col) at=1339n
meas tran signal3 find v(xlevel3.col) at=1739n
meas tran fd_reset find v(xlevel2.xpixel.fd) at=1339n
if reset1 le 0 or signal1 le 0 or reset2 le 0 or signal2 le 0 or reset3 le 0 or signal3 le 0 or fd_reset le 0
  echo "swing: error, a column level was not read"
  quit 1
end
let swing1 = 1e3*(reset1 - signal1)
let swing2 = 1e3*(reset2 - signal2)
let swing3 = 1e3*(reset3 - signal3)
let reset_mv = 1e3*reset2
let fd_reset_mv = 1e3*fd_reset
echo "column_swing1_mv = $&swing1"
echo "column_swing2_mv = $&swing2"
echo "column_swing3_mv = $&swing3"
echo "column_reset_mv = $&reset_mv"
echo "fd_reset_mv = $&fd_reset_mv"
.endc

.end
