Huacol trim span and steps

.param vcm=0.9 vprior=0.82

* Tolerance
* A step of 0.8 mV is read to a few microvolts only below the default relative tolerance,
* which otherwise rounds the trip levels to about 0.1 mV.
.option reltol=1e-6
.param level0=0.9 level1=0.9 level2=0.9 level3=0.9 level4=0.9 level5=0.9 level6=0.9 level7=0.9 level8=0.9

* Supplies
vdd vdd 0 {vdd}
vdd33 vdd33 0 {vdd33}

* Tail bias from the column sink
ibias vdd33 ibias 1u
vcol col_source 0 1.6
rcol col_source col 1k
xsink col ibias tbias 0 column_sink

* Driven inputs
* All four inputs are driven alike here, so the offset read belongs to the comparator and
* its trim and not to kickback stored on a floating held node.
vinp inp_source 0 {vcm}
rinp inp_source inp 500
chinp inp 0 170f
vinn inn_source 0 {vcm}
rinn inn_source inn 500
chinn inn 0 170f

* Ramp pair
* Every code gets two clocks. The first decides high with RAMPP well below INP, so the
* comparator's small memory of its last decision is the same for every trip level read.
* RAMPP stays within its range of 0.4 to 0.9 V and a little above, because a ramp gate far
* above VCM starves pair A at ss_cold and slows the decision past the read.
* The second tests the code at its own RAMPP level, so one transient advances nine bisections.
* Codes per pair: 32, 32 with SEARCH high, 33, 34, 36, 40, 48, 63 and 0.
vrampp rampp_source 0 pwl(0 {vcm} 15.1n {vcm} 15.2n {vprior} 25.1n {vprior} 25.2n {level0}
+ 35.1n {level0} 35.2n {vprior} 45.1n {vprior} 45.2n {level1} 55.1n {level1} 55.2n {vprior}
+ 65.1n {vprior} 65.2n {level2} 75.1n {level2} 75.2n {vprior} 85.1n {vprior} 85.2n {level3}
+ 95.1n {level3} 95.2n {vprior} 105.1n {vprior} 105.2n {level4} 115.1n {level4} 115.2n {vprior}
+ 125.1n {vprior} 125.2n {level5} 135.1n {level5} 135.2n {vprior} 145.1n {vprior} 145.2n {level6}
+ 155.1n {level6} 155.2n {vprior} 165.1n {vprior} 165.2n {level7} 175.1n {level7} 175.2n {vprior}
+ 185.1n {vprior} 185.2n {level8} 195.1n {level8})
rrampp rampp_source rampp 500
cwrampp rampp 0 50f $ estimate
vrampn rampn_source 0 {vcm}
rrampn rampn_source rampn 500
cwrampn rampn 0 50f $ estimate

* Clock
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
xclkbuf clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
cwclk clk 0 10f $ estimate

* Trim code and search through standard cells
vcode0 code0 0 pwl(0 0 55.1n 0 55.2n {vdd} 75.1n {vdd} 75.2n 0 155.1n 0 155.2n {vdd} 175.1n {vdd}
+ 175.2n 0)
vcode1 code1 0 pwl(0 0 75.1n 0 75.2n {vdd} 95.1n {vdd} 95.2n 0 155.1n 0 155.2n {vdd} 175.1n {vdd}
+ 175.2n 0)
vcode2 code2 0 pwl(0 0 95.1n 0 95.2n {vdd} 115.1n {vdd} 115.2n 0 155.1n 0 155.2n {vdd} 175.1n {vdd}
+ 175.2n 0)
vcode3 code3 0 pwl(0 0 115.1n 0 115.2n {vdd} 135.1n {vdd} 135.2n 0 155.1n 0 155.2n {vdd}
+ 175.1n {vdd} 175.2n 0)
vcode4 code4 0 pwl(0 0 135.1n 0 135.2n {vdd} 175.1n {vdd} 175.2n 0)
vcode5 code5 0 pwl(0 {vdd} 175.1n {vdd} 175.2n 0)
vsearch search_level 0 pwl(0 0 35.1n 0 35.2n {vdd} 55.1n {vdd} 55.2n 0)
xcode0 code0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xcode1 code1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xcode2 code2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xcode3 code3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xcode4 code4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xcode5 code5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_1
xsearch search_level 0 0 vdd vdd search sky130_fd_sc_hd__buf_1

* Comparator group
xdut inp inn rampp rampn clk tbias d1 d2 outp outn vdd 0 comparator
xtrim d1 d2 trim0 trim1 trim2 trim3 trim4 trim5 search vdd 0 trim
xlatch outp outn dout vdd 0 sr_latch
xload dout 0 0 vdd vdd dout_n sky130_fd_sc_hd__inv_1
cwdout dout 0 10f $ estimate

.control
set num_threads=1
save v(dout) v(vdd)

* Bisect nine trip levels at once
echo "trim: bisecting nine codes"
let low = vector(9) * 0 + 0.84
let high = vector(9) * 0 + 0.96
let valid = 1
let step = 0
while step < 14
  let middle = (low + high) / 2
  let level = middle[0]
  alterparam level0 = $&level
  let level = middle[1]
  alterparam level1 = $&level
  let level = middle[2]
  alterparam level2 = $&level
  let level = middle[3]
  alterparam level3 = $&level
  let level = middle[4]
  alterparam level4 = $&level
  let level = middle[5]
  alterparam level5 = $&level
  let level = middle[6]
  alterparam level6 = $&level
  let level = middle[7]
  alterparam level7 = $&level
  let level = middle[8]
  alterparam level8 = $&level
  reset
  tran 20p 195n
  let full = v(vdd)[0]
  let up = vector(9) * 0

  * Read each pair's two decisions
  * A read is preset out of range, because a failed measure keeps its old value.
  let pair = 0
  while pair < 9
    let prior_time = 24.5e-9 + 20e-9 * pair
    let test_time = prior_time + 10e-9
    let prior = -1
    let test = -1
    meas tran prior find v(dout) at=$&prior_time
    meas tran test find v(dout) at=$&test_time
    if prior lt 0.8 * full
      let valid = 0
      echo "trim: error, the high decision before pair $&pair read $&prior V"
    end
    if test lt -0.1 or test gt full + 0.1
      let valid = 0
      echo "trim: error, pair $&pair read $&test V, outside the supply"
    end

    * A read between the logic levels comes from a decision still resolving within a few
    * microvolts of the trip, and its half-supply threshold serves the bisection as well.
    if test gt 0.2 * full and test lt 0.8 * full
      echo "trim: note, pair $&pair read $&test V while resolving"
    end
    let up[pair] = test gt full / 2
    let pair = pair + 1
  end

  let low = up * middle + (1 - up) * low
  let high = up * high + (1 - up) * middle
  destroy all
  let step = step + 1
  echo "trim: step $&step of 14"
end

* Reject a trip point pinned to the window's edge
* Such a bisection never saw both decisions, so its level is the window's, not the trip's.
let pair = 0
while pair < 9
  if low[pair] le 0.84 + 1e-4 or high[pair] ge 0.96 - 1e-4
    let valid = 0
    echo "trim: error, pair $&pair never changed its decision inside the window"
  end
  let pair = pair + 1
end

* Offsets referred to INP minus RAMPP
let offset = (0.9 - (low + high) / 2) * 1e3
let span_down = offset[0] - offset[8]
let span_up = offset[7] - offset[0]
let weight = vector(6)
let weight[0] = offset[2] - offset[0]
let weight[1] = offset[3] - offset[0]
let weight[2] = offset[4] - offset[0]
let weight[3] = offset[5] - offset[0]
let weight[4] = offset[6] - offset[0]
let weight[5] = offset[0] - offset[8]

* Half step seen by the search
* SEARCH must move the trip as a code half a bit-0 step lower would, so the sign-only
* search rounds. A shift the wrong way reads negative.
let half_step = offset[0] - offset[1]
let half_step_lsb = half_step / weight[0]
let lsb = (span_down + span_up) / 63

* Check every carry of the weights
* A bit that exceeds the sum of the bits below it by more than one bit-0 step leaves offsets
* that no code reaches. Bits at or below that sum only overlap, which the search tolerates.
let monotonic = 1
let gap = -1
let lower = 0
let bit = 0
while bit < 6
  let this = weight[bit]
  if this le lower
    let monotonic = 0
  end
  let excess = (this - lower - weight[0]) / weight[0]
  if excess gt gap
    let gap = excess
  end
  let lower = lower + weight[bit]
  let bit = bit + 1
end

* Print the figures only from clean decisions
if valid eq 0
  echo "trim: error, a decision was not clean, so no figure is printed"
else
  let offset_mid = offset[0]
  let step0 = weight[0]
  let step1 = weight[1]
  let step2 = weight[2]
  let step3 = weight[3]
  let step4 = weight[4]
  let step5 = weight[5]
  echo "offset_mid_mv = $&offset_mid"
  echo "span_down_mv = $&span_down"
  echo "span_up_mv = $&span_up"
  echo "step0_mv = $&step0"
  echo "step1_mv = $&step1"
  echo "step2_mv = $&step2"
  echo "step3_mv = $&step3"
  echo "step4_mv = $&step4"
  echo "step5_mv = $&step5"
  echo "lsb_mv = $&lsb"
  echo "half_step_mv = $&half_step"
  echo "half_step_lsb = $&half_step_lsb"
  echo "monotonic = $&monotonic"
  echo "gap_lsb = $&gap"
end
.endc

.end
