Huacol trim span and steps

.param vcm=0.9 vprior=0.82

* Tolerance
* The default relative tolerance rounds the trip levels to about 0.1 mV, too coarse for a
* 0.8 mV step. At 1e-5 every figure matched a run at 1e-6 within one 7 uV bisection step
* (tt, no mismatch, schematic) in half the time.
.option reltol=1e-5
.param level0=0.9 level1=0.9 level2=0.9 level3=0.9 level4=0.9 level5=0.9 level6=0.9 level7=0.9
.param level8=0.9 level9=0.9 level10=0.9 level11=0.9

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
* The second tests the code at its own RAMPP level, so one transient advances twelve bisections.
* Codes per pair: 32, 32 with SEARCH high, 33, 34, 36, 0, 7, 8, 15, 16, 31 and 63.
vrampp rampp_source 0 pwl(0 {vcm} 15.1n {vcm} 15.2n {vprior} 25.1n {vprior} 25.2n {level0} 35.1n
+ {level0} 35.2n {vprior} 45.1n {vprior} 45.2n {level1} 55.1n {level1} 55.2n {vprior} 65.1n {vprior}
+ 65.2n {level2} 75.1n {level2} 75.2n {vprior} 85.1n {vprior} 85.2n {level3} 95.1n {level3} 95.2n
+ {vprior} 105.1n {vprior} 105.2n {level4} 115.1n {level4} 115.2n {vprior} 125.1n {vprior} 125.2n
+ {level5} 135.1n {level5} 135.2n {vprior} 145.1n {vprior} 145.2n {level6} 155.1n {level6} 155.2n
+ {vprior} 165.1n {vprior} 165.2n {level7} 175.1n {level7} 175.2n {vprior} 185.1n {vprior} 185.2n
+ {level8} 195.1n {level8} 195.2n {vprior} 205.1n {vprior} 205.2n {level9} 215.1n {level9} 215.2n
+ {vprior} 225.1n {vprior} 225.2n {level10} 235.1n {level10} 235.2n {vprior} 245.1n {vprior} 245.2n
+ {level11} 255.1n {level11})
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
vcode0 code0 0 pwl(0 0 55.1n 0 55.2n {vdd} 75.1n {vdd} 75.2n 0 135.1n 0 135.2n {vdd} 155.1n {vdd}
+ 155.2n 0 175.1n 0 175.2n {vdd} 195.1n {vdd} 195.2n 0 215.1n 0 215.2n {vdd})
vcode1 code1 0 pwl(0 0 75.1n 0 75.2n {vdd} 95.1n {vdd} 95.2n 0 135.1n 0 135.2n {vdd} 155.1n {vdd}
+ 155.2n 0 175.1n 0 175.2n {vdd} 195.1n {vdd} 195.2n 0 215.1n 0 215.2n {vdd})
vcode2 code2 0 pwl(0 0 95.1n 0 95.2n {vdd} 115.1n {vdd} 115.2n 0 135.1n 0 135.2n {vdd} 155.1n {vdd}
+ 155.2n 0 175.1n 0 175.2n {vdd} 195.1n {vdd} 195.2n 0 215.1n 0 215.2n {vdd})
vcode3 code3 0 pwl(0 0 155.1n 0 155.2n {vdd} 195.1n {vdd} 195.2n 0 215.1n 0 215.2n {vdd})
vcode4 code4 0 pwl(0 0 195.1n 0 195.2n {vdd})
vcode5 code5 0 pwl(0 {vdd} 115.1n {vdd} 115.2n 0 235.1n 0 235.2n {vdd})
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

* Replica trim devices
* The extracted comparator and trim have renumbered devices, so their thresholds and gate
* capacitance are read from copies outside the cells, swept up to the first-stage level where
* the outputs split. Each copy draws its own mismatch, so over the samples it stands for one
* device of its kind.
vsplit split 0 0
xswitch_n split vdd split 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS half of a gate
xswitch_p split 0 split vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half of a gate
xmember 0 split 0 0 sky130_fd_pr__pfet_01v8 w=0.545 l=0.5 ad=0.158 as=0.158 pd=1.67 ps=1.67 $ unit member in accumulation

.control
set num_threads=1
save v(dout) v(vdd)

* Bisect twelve trip levels at once
* Ten steps close the 160 mV window to 156 uV, or 0.12 of a bit-0 step at ss_cold, which CI's time
* on a slow machine forces. A trip also moves by about 40 uV with the order in which the bisection
* tried its levels (the note on bench run times).
echo "trim: bisecting twelve codes"
let pairs = 12
let low = vector(pairs) * 0 + 0.82
let high = vector(pairs) * 0 + 0.98
let valid = 1
let step = 0
while step < 10
  let middle = (low + high) / 2
  let pair = 0
  while pair < pairs
    let level = middle[pair]
    alterparam level$&pair = $&level
    let pair = pair + 1
  end
  reset
  tran 20p 255n 0 1n
  let full = v(vdd)[0]
  let up = vector(pairs) * 0

  * Read each pair's two decisions
  * A read is preset out of range, because a failed measure keeps its old value.
  let pair = 0
  while pair < pairs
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
  echo "trim: step $&step of 10"
end

* Reject a trip point pinned to the window's edge
* Such a bisection never saw both decisions, so its level is the window's, not the trip's.
let pair = 0
while pair < pairs
  if low[pair] le 0.82 + 1e-4 or high[pair] ge 0.98 - 1e-4
    let valid = 0
    echo "trim: error, pair $&pair never changed its decision inside the window"
  end
  let pair = pair + 1
end

* Offsets referred to INP minus RAMPP
let trip = (low + high) / 2
let offset = (0.9 - trip) * 1e3
let span_down = offset[0] - offset[5]
let span_up = offset[11] - offset[0]
let weight = vector(6)
let weight[0] = offset[2] - offset[0]
let weight[1] = offset[3] - offset[0]
let weight[2] = offset[4] - offset[0]
let weight[3] = offset[7] - offset[5]
let weight[4] = offset[9] - offset[5]
let weight[5] = offset[0] - offset[5]

* Half step seen by the search
* SEARCH must move the trip as a code half a bit-0 step lower would, so the sign-only
* search rounds. A shift the wrong way reads negative.
let half_step = offset[0] - offset[1]
let half_step_lsb = half_step / weight[0]
let lsb = (span_down + span_up) / 63

* Check every carry of the weights
* The step at a carry is the bit's weight less the sum of the bits below it. A step above one
* bit-0 step leaves offsets that no code reaches, and one below zero makes codes overlap. Bits 1
* and 2 use their weights at mid code, and bits 3 to 5 the steps read at their own carries.
let carry = vector(6)
let carry[0] = 1
let carry[1] = (weight[1] - weight[0]) / weight[0]
let carry[2] = (weight[2] - weight[1] - weight[0]) / weight[0]
let carry[3] = (offset[7] - offset[6]) / weight[0]
let carry[4] = (offset[9] - offset[8]) / weight[0]
let carry[5] = (offset[0] - offset[10]) / weight[0]
let monotonic = 1
let gap = 0
let bit = 1
while bit < 6
  if carry[bit] le 0
    let monotonic = 0
  end
  if carry[bit] - 1 gt gap
    let gap = carry[bit] - 1
  end
  let bit = bit + 1
end

* Worst step across the carries of bits 3, 4 and 5
let carry_worst = carry[3]
let bit = 4
while bit < 6
  if abs(carry[bit] - 1) gt abs(carry_worst - 1)
    let carry_worst = carry[bit]
  end
  let bit = bit + 1
end

* Time the output split 1 mV from each trip
* The vectors kept past the next analysis are made here, in the constant plot, because each
* analysis makes a new plot that hides the vectors of the one before.
* Even pairs sit 1 mV below their trip and odd pairs 1 mV above, so each output wins in turn.
let pair = 0
while pair < pairs
  let level = trip[pair] + 1e-3 * (2 * (pair - 2 * floor(pair / 2)) - 1)
  alterparam level$&pair = $&level
  let pair = pair + 1
end
let full = 0
let split_level = -1
save v(d1) v(d2) v(outp) v(outn)
reset
tran 20p 255n 0 1n
let split = abs(v(outp) - v(outn))
let first_stage = (v(d1) + v(d2) + abs(v(d1) - v(d2))) / 2
let full = v(vdd)[0]
let pair = 0
while pair < pairs
  let start = 30e-9 + 20e-9 * pair
  let stop = start + 5e-9
  let split_time = -1
  let level = -1
  meas tran split_time when split=0.1 rise=1 from=$&start to=$&stop
  if split_time lt start
    let valid = 0
    echo "trim: error, the outputs of pair $&pair never split by 100 mV"
  else
    meas tran level find first_stage at=$&split_time
  end
  if level gt split_level
    let split_level = level
  end
  let pair = pair + 1
end
if split_level lt 0 or split_level gt full
  let valid = 0
  echo "trim: error, no first-stage level read at the split"
end

* Sweep the replicas from VSS to the split level
* Each gate conducts where its NMOS or its PMOS has gate drive above its threshold, with the
* body effect at that level, and the worst point lies inside the swing, not at its end. A
* member counts as steady above the level where its capacitance first reaches 90% of its value
* at the split.
let sweep_step = split_level / 100
save @m.xswitch_n.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xswitch_p.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xmember.msky130_fd_pr__pfet_01v8[cgg] v(split)
dc vsplit 0 $&split_level $&sweep_step
let sweep = v(split)
let last = length(sweep) - 1
let n_margin = full - sweep - @m.xswitch_n.msky130_fd_pr__nfet_01v8_lvt[vth]
let p_margin = sweep - abs(@m.xswitch_p.msky130_fd_pr__pfet_01v8_lvt[vth])
let gate = (n_margin + p_margin + abs(n_margin - p_margin)) / 2
let gate_worst = gate[0]
let gate_worst_level = 0
let point = 0
while point le last
  if gate[point] lt gate_worst
    let gate_worst = gate[point]
    let gate_worst_level = sweep[point]
  end
  let point = point + 1
end
let capacitance = @m.xmember.msky130_fd_pr__pfet_01v8[cgg]
let point = last
while point gt 0
  if capacitance[point - 1] lt 0.9 * capacitance[last]
    break
  end
  let point = point - 1
end
let member_knee = sweep[point]
let member_margin = (split_level - member_knee) * 1e3
let switch_n_margin = n_margin[last] * 1e3
let switch_p_margin = p_margin[last] * 1e3
let gate_margin = gate[last] * 1e3
let gate_worst = gate_worst * 1e3
let margin = gate_worst
if member_margin lt margin
  let margin = member_margin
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
  let split_level_mv = split_level * 1e3
  let gate_worst_level_mv = gate_worst_level * 1e3
  let member_knee_mv = member_knee * 1e3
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
  let carry3 = carry[3]
  let carry4 = carry[4]
  let carry5 = carry[5]
  echo "carry3_lsb = $&carry3"
  echo "carry4_lsb = $&carry4"
  echo "carry5_lsb = $&carry5"
  echo "carry_worst_lsb = $&carry_worst"
  echo "split_level_mv = $&split_level_mv"
  echo "switch_n_margin_mv = $&switch_n_margin"
  echo "switch_p_margin_mv = $&switch_p_margin"
  echo "gate_margin_mv = $&gate_margin"
  echo "gate_worst_margin_mv = $&gate_worst"
  echo "gate_worst_level_mv = $&gate_worst_level_mv"
  echo "member_knee_mv = $&member_knee_mv"
  echo "member_margin_mv = $&member_margin"
  echo "margin_mv = $&margin"
end
.endc

.end
