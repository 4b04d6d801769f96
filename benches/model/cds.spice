Huacol CDS gain and pedestal

.include $ROOT/spice/huacol.spice

.param vcm=0.9
.param fd_step1=0 fd_step2=0.45 fd_step3=0.9

* diffusion level after reset
* The reset device's gate lifts the diffusion above VDD33 as it turns off. The model bench
* replaces this line with the level that its swing deck reads.
.param fd_reset={vdd33}

* supplies
vvdd33 vdd33 0 {vdd33}
vvdd18 vdd18 0 {vdd}
vvcm vcm_source 0 {vcm}
vlow low 0 0
vhigh high 0 {vdd}

* macro pins, the end of a row from AZ opening to the first ramp edge
* The diffusion falls when TX would rise, and SHS opens 400 ns after SHR as in a row, because the
* 5 uA sink slews the column down for much of that time. AZ opens 40 ns before SHR and three
* dummy clocks follow SHS, as in a row.
vaz az_source 0 pwl(0 {vdd} 39.95n {vdd} 40.05n 0)
vshr shr_source 0 pwl(0 {vdd} 79.95n {vdd} 80.05n 0)
vshs shs_source 0 pwl(0 {vdd} 479.95n {vdd} 480.05n 0)
raz az_source az 200
rshr shr_source shr 200
rshs shs_source shs 200
vclk clk_source 0 pulse(0 {vdd} 489.95n 100p 100p 4.9n 10n 3)
rclk clk_source clk 100

* one pixel, column line and macro a swing
* The diffusion is driven, with the reset device and the transfer gate off, so the follower and
* the row select drive the column as in a row. RAMPP and RAMPN hold VCM as before step 0.
.subckt cds_column clk az shr shs vcm_source low high vdd33 vdd18 fd_step=0
vfd xpixel.fd 0 pwl(0 {fd_reset} 120n {fd_reset} 121n {fd_reset - fd_step})
xpixel pd col_pixel vdd33 low vdd33 vdd33 0 pixel
cpd pd 0 5f
ccol_near col_pixel 0 0.5p
rcol col_pixel col 200
ccol_far col 0 0.5p
ibias vdd33 ibias 1u
rvcm vcm_source vcm 50
rrampp vcm_source rampp 300
rrampn vcm_source rampn 300
xdut col ibias vcm rampp rampn clk az shr shs low low low low low low low high
+ dout vdd33 vdd18 0 huacol
cdout dout 0 5f
.ends cds_column

xswing1 clk az shr shs vcm_source low high vdd33 vdd18 cds_column fd_step={fd_step1}
xswing2 clk az shr shs vcm_source low high vdd33 vdd18 cds_column fd_step={fd_step2}
xswing3 clk az shr shs vcm_source low high vdd33 vdd18 cds_column fd_step={fd_step3}

.control
set num_threads=1
option noinit
save xswing1.col xswing2.col xswing3.col xswing1.xdut.inp xswing1.xdut.inn
+ xswing2.xdut.inp xswing2.xdut.inn xswing3.xdut.inp xswing3.xdut.inn
tran 20p 520n 0 1n

* read the columns where SHR and SHS open and the held pairs before the first ramp edge
* A failed measure keeps its old value, so every reading is preset out of range.
let failed = 0
let index = 1
while index le 3
  set copy = "$&index"
  let column_reset = -1
  let column_signal = -1
  let held_p = -1
  let held_n = -1
  meas tran column_reset find v(xswing{$copy}.col) at=79n
  meas tran column_signal find v(xswing{$copy}.col) at=479n
  meas tran held_p find v(xswing{$copy}.xdut.inp) at=519.8n
  meas tran held_n find v(xswing{$copy}.xdut.inn) at=519.8n
  if column_reset le 0 or column_signal le 0 or held_p le 0 or held_n le 0
    let failed = 1
  end
  let swing{$copy} = column_reset - column_signal
  let held{$copy} = held_n - held_p
  let index = index + 1
end
if failed
  echo "cds: error, a column or held level was not read"
  quit 1
end

* fit the held differential to the column swing
let swing_mean = (swing1 + swing2 + swing3)/3
let held_mean = (held1 + held2 + held3)/3
let spread = (swing1 - swing_mean)^2 + (swing2 - swing_mean)^2 + (swing3 - swing_mean)^2
if spread lt 1e-4
  echo "cds: error, the column swings do not spread"
  quit 1
end
let product = (swing1 - swing_mean)*(held1 - held_mean) + (swing2 - swing_mean)*(held2 - held_mean)
+ + (swing3 - swing_mean)*(held3 - held_mean)
let cds_gain = product/spread
let pedestal = held_mean - cds_gain*swing_mean
let residual1 = abs(held1 - pedestal - cds_gain*swing1)
let residual2 = abs(held2 - pedestal - cds_gain*swing2)
let residual3 = abs(held3 - pedestal - cds_gain*swing3)
let residual = (residual1 + residual2 + abs(residual1 - residual2))/2
let residual = (residual + residual3 + abs(residual - residual3))/2
let pedestal_mv = 1e3*pedestal
let residual_mv = 1e3*residual
let swing_full_mv = 1e3*swing3
echo "cds_gain = $&cds_gain"
echo "pedestal_mv = $&pedestal_mv"
echo "cds_residual_mv = $&residual_mv"
echo "cds_swing_full_mv = $&swing_full_mv"
.endc

.end
