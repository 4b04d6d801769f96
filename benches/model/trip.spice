Huacol comparator trip against trim code

.include $ROOT/spice/huacol.spice

.param vcm=0.9
.param lsb={0.5/128}
.param level0=0.9 level1=0.9 level2=0.9 level3=0.9 level4=0.9 level5=0.9 level6=0.9 level7=0.9
.param prior0=0.9 prior1=0.9 prior2=0.9 prior3=0.9 prior4=0.9 prior5=0.9 prior6=0.9 prior7=0.9

* supplies and bias
vvdd33 vdd33 0 {vdd33}
vvdd18 vdd18 0 {vdd}
ibias vdd33 ibias 1u
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 50

* held column
vcol col_source 0 1.6
rcol col_source col 1k
ccol col 0 1p

* test mode, held nodes at VCM
* AZ and TM stay closed, so the held nodes sit at VCM behind their own switches, loaded as in the
* macro, and no decision leaves charge on them for the next code. With the nodes floating, as in a
* row, the trips read here moved by up to 2 mV with the order of the codes.
vaz az_source 0 {vdd}
vtm tm_source 0 {vdd}
vshr shr_source 0 0
vshs shs_source 0 0
raz az_source az 200
rtm tm_source tm 200
rshr shr_source shr 200
rshs shs_source shs 200

* clock, two dummy cycles and a prior and a test for each of eight codes
* The dummy cycles start from reset with RAMPP at VCM, as the search does.
vclk clk_source 0 pulse(0 {vdd} 29.95n 100p 100p 4.9n 10n 18)
rclk clk_source clk 100

* ramp pair
* Each code is tested at level0 to level7 after a prior one ramp step above, which decides low as
* the step before the trip does in a conversion. Levels change while CLK is low.
* Codes by slot: 32, 32 with SEARCH high, 33, 34, 36, 40, 48 and 0.
vrampp rampp_source 0 pwl(0 {vcm} 45.9n {vcm} 46.1n {prior0} 55.9n {prior0} 56.1n {level0}
+ 65.9n {level0} 66.1n {prior1} 75.9n {prior1} 76.1n {level1} 85.9n {level1} 86.1n {prior2}
+ 95.9n {prior2} 96.1n {level2} 105.9n {level2} 106.1n {prior3} 115.9n {prior3} 116.1n {level3}
+ 125.9n {level3} 126.1n {prior4} 135.9n {prior4} 136.1n {level4} 145.9n {level4} 146.1n {prior5}
+ 155.9n {prior5} 156.1n {level5} 165.9n {level5} 166.1n {prior6} 175.9n {prior6} 176.1n {level6}
+ 185.9n {level6} 186.1n {prior7} 195.9n {prior7} 196.1n {level7})
vrampn rampn_source 0 {vcm}
rrampp rampp_source rampp 300
rrampn rampn_source rampn 300

* trim code and SEARCH
vtrim0 trim0_source 0 pwl(0 0 85.9n 0 86.1n {vdd} 105.9n {vdd} 106.1n 0)
vtrim1 trim1_source 0 pwl(0 0 105.9n 0 106.1n {vdd} 125.9n {vdd} 126.1n 0)
vtrim2 trim2_source 0 pwl(0 0 125.9n 0 126.1n {vdd} 145.9n {vdd} 146.1n 0)
vtrim3 trim3_source 0 pwl(0 0 145.9n 0 146.1n {vdd} 165.9n {vdd} 166.1n 0)
vtrim4 trim4_source 0 pwl(0 0 165.9n 0 166.1n {vdd} 185.9n {vdd} 186.1n 0)
vtrim5 trim5_source 0 pwl(0 {vdd} 185.9n {vdd} 186.1n 0)
vsearch search_source 0 pwl(0 0 65.9n 0 66.1n {vdd} 85.9n {vdd} 86.1n 0)
rtrim0 trim0_source trim0 200
rtrim1 trim1_source trim1 200
rtrim2 trim2_source trim2 200
rtrim3 trim3_source trim3 200
rtrim4 trim4_source trim4 200
rtrim5 trim5_source trim5 200
rsearch search_source search 200

* macro and its output load
xdut col ibias vcm rampp rampn clk az shr shs tm search trim0 trim1 trim2 trim3 trim4 trim5
+ dout vdd33 vdd18 0 huacol
cdout dout 0 5f
xdout_load dout 0 0 vdd18 vdd18 dout_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option noinit
save clk dout vdd18

* bisect eight trips at once
echo "trip: bisecting eight codes"
let slots = 8
let window = 0.06
let low = vector(slots)*0 + 0.9 - window
let high = vector(slots)*0 + 0.9 + window
let lsb = 0.5/128
let valid = 1
let step = 0
while step < 11
  let middle = (low + high)/2
  let slot = 0
  while slot < slots
    let level = middle[slot]
    let prior = level + lsb
    alterparam level$&slot = $&level
    alterparam prior$&slot = $&prior
    let slot = slot + 1
  end
  reset
  tran 20p 210n 0 1n
  let full = v(vdd18)[0]
  let up = vector(slots)*0

  * read each test decision
  * A read is preset out of range, because a failed measure keeps its old value.
  let slot = 0
  while slot < slots
    let test_time = 69e-9 + 20e-9*slot
    let test = -1
    meas tran test find v(dout) at=$&test_time
    if test lt -0.1 or test gt full + 0.1
      let valid = 0
      echo "trip: error, slot $&slot read $&test V, outside the supply"
    end
    let up[slot] = test gt full/2
    let slot = slot + 1
  end
  let low = up*middle + (1 - up)*low
  let high = up*high + (1 - up)*middle
  destroy all
  let step = step + 1
end

* reject a trip pinned to the window's edge
let slot = 0
while slot < slots
  if low[slot] le 0.9 - window + 1e-4 or high[slot] ge 0.9 + window - 1e-4
    let valid = 0
    echo "trip: error, slot $&slot never changed its decision inside the window"
  end
  let slot = slot + 1
end
let level = (low + high)/2
let trip = (0.9 - level)*1e3

* print the figures only from clean decisions
if valid eq 0
  echo "trip: error, a decision was not clean, so no figure is printed"
  quit 1
end
let offset = trip[0]
let half_step = trip[0] - trip[1]
let step0 = trip[2] - trip[0]
let step1 = trip[3] - trip[0]
let step2 = trip[4] - trip[0]
let step3 = trip[5] - trip[0]
let step4 = trip[6] - trip[0]
let step5 = trip[0] - trip[7]
echo "offset_mv = $&offset"
echo "step0_mv = $&step0"
echo "step1_mv = $&step1"
echo "step2_mv = $&step2"
echo "step3_mv = $&step3"
echo "step4_mv = $&step4"
echo "step5_mv = $&step5"
echo "half_step_mv = $&half_step"
.endc

.end
