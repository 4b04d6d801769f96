Huacol comparator decision time

.include $ROOT/spice/huacol.spice

.param vcm=0.9
.param prior=0.91 level=0.9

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
* The plates are tied to VCM while AZ sets the held nodes, then float, so INP and INN sit on
* their own capacitors and take the kickback of every decision as they do in conversion.
vaz az_source 0 pwl(0 {vdd} 49.95n {vdd} 50.05n 0)
vtm tm_source 0 pwl(0 {vdd} 69.95n {vdd} 70.05n 0)
vshr shr_source 0 0
vshs shs_source 0 0
raz az_source az 200
rtm tm_source tm 200
rshr shr_source shr 200
rshs shs_source shs 200

* clock, six settling decisions and the timed one at 160 ns
vclk clk_source 0 pulse(0 {vdd} 99.95n 100p 100p 4.9n 10n 7)
rclk clk_source clk 100

* ramp pair
* RAMPP holds VCM while AZ and TM sample the held nodes, as in a row, so the pair sources rest
* at the same level in both histories when the held nodes start to float. It then takes the
* prior level for six decisions, which all go one way, and steps to the level under test as
* the clock falls before the timed edge.
vrampp rampp_source 0 pwl(0 {vcm} 95n {vcm} 95.1n {prior} 155.15n {prior} 155.25n {level})
vrampn rampn_source 0 {vcm}
rrampp rampp_source rampp 300
rrampn rampn_source rampn 300

* macro with the trim code at mid scale
xdut col ibias vcm rampp rampn clk az shr shs tm search trim0 trim1 trim2 trim3 trim4 trim5
+ dout vdd33 vdd18 0 huacol

* output load
cdout dout 0 5f
xdout_load dout 0 0 vlogic vlogic dout_b sky130_fd_sc_hd__inv_1

* replica tails
* A copy of each tail device sits outside the macro with its gate on TBIAS and its drain held
* at the tail node through a unity buffer, so its saturation voltage can be read from the
* same instance name in the schematic and the extracted netlist.
xreplica_a replica_a xdut.tbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.7 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=20
xreplica_b replica_b xdut.tbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.7 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=20
ereplica_a replica_a 0 xdut.xcomp.tail_a 0 1
ereplica_b replica_b 0 xdut.xcomp.tail_b 0 1

* trim drivers and their wires
xbuf5 vlogic 0 0 vlogic vlogic trim5 sky130_fd_sc_hd__buf_2
xbuf4 0 0 0 vlogic vlogic trim4 sky130_fd_sc_hd__buf_2
xbuf3 0 0 0 vlogic vlogic trim3 sky130_fd_sc_hd__buf_2
xbuf2 0 0 0 vlogic vlogic trim2 sky130_fd_sc_hd__buf_2
xbuf1 0 0 0 vlogic vlogic trim1 sky130_fd_sc_hd__buf_2
xbuf0 0 0 0 vlogic vlogic trim0 sky130_fd_sc_hd__buf_2
xbufs 0 0 0 vlogic vlogic search sky130_fd_sc_hd__buf_2
ctrim5 trim5 0 5f
ctrim4 trim4 0 5f
ctrim3 trim3 0 5f
ctrim2 trim2 0 5f
ctrim1 trim1 0 5f
ctrim0 trim0 0 5f
csearch search 0 5f

.control
set num_threads=1
option noinit
save clk dout vdd18 xdut.xcomp.tail_a xdut.xcomp.tail_b
+ @m.xreplica_a.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xreplica_b.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* Find the trip point
* Each level is tried after six priors 10 mV above it. The trip found sets the priors of both
* histories below, so that they stay 10 mV from it when mismatch or wiring moves it from VCM.
echo "decision: finding the trip with priors 10 mV above each level"
let window_low = 0.836
let window_high = 0.964
let low = window_low
let high = window_high
let step = 0
while step < 7
  let middle = (low + high) / 2
  let above = middle + 10m
  alterparam prior = $&above
  alterparam level = $&middle
  reset
  tran 20p 166n 0 0.5n
  let final = v(dout)[length(v(dout)) - 1]
  let half = v(vdd18)[0] / 2
  if final gt half
    set decided = 1
  else
    set decided = 0
  end
  destroy all
  if $decided > 0
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
if low le window_low + 1e-4 or high ge window_high - 1e-4
  echo "decision: error, the trip lies outside VCM plus and minus 64 mV"
  quit 1
end
let center = (low + high) / 2
let center_mv = (center - 0.9) * 1e3
echo "decision: trip near $&center_mv mV from VCM"

* Time both polarities
* Each polarity has its own history: six low decisions before a rising DOUT, six high ones
* before a falling DOUT, 10 mV from the trip found above. Its trip level is bisected for the
* timed clock after that history.
let polarity = 0
while polarity < 2
  if polarity eq 0
    echo "decision: bisecting the trip after six low decisions"
    let prior_level = center + 10m
  else
    echo "decision: bisecting the trip after six high decisions"
    let prior_level = center - 10m
  end
  alterparam prior = $&prior_level
  let window_low = center - 2m
  let window_high = center + 2m
  let low = window_low
  let high = window_high
  let step = 0
  while step < 8
    let middle = (low + high) / 2
    alterparam level = $&middle
    reset

    * Tighten the tolerance
    * A reset restores the configuration's reltol=1e-4, at which the trip after six low
    * decisions moved by 0.1 mV with the bisection's grid (decision bench, ss_cold, schematic,
    * no mismatch). At 1e-5 two grids agree within one 16 uV step.
    option reltol=1e-5
    tran 20p 166n 0 0.5n
    let full = v(vdd18)[0]
    let half = full / 2
    let final = v(dout)[length(v(dout)) - 1]
    if final gt half
      set decided = 1
    else
      set decided = 0
    end

    * Check that all six priors went one way
    * DOUT must keep one level from the first prior's result to the timed edge. It is read from
    * the waveform, because a failed measure would keep an old value.
    let held = (time ge 109e-9) * (time le 159e-9)
    if polarity eq 0
      let prior_extreme = vecmax(v(dout) * held)
      let priors_ok = prior_extreme lt 0.2 * full
    else
      let prior_extreme = vecmin(v(dout) * held + full * (1 - held))
      let priors_ok = prior_extreme gt 0.8 * full
    end
    if priors_ok
      set priors_valid = 1
    else
      set priors_valid = 0
    end
    destroy all
    if $priors_valid eq 0
      echo "decision: error, a prior did not decide its own way"
      quit 1
    end
    if $decided > 0
      let low = middle
    else
      let high = middle
    end
    let step = step + 1
  end
  if low le window_low + 1e-6 or high ge window_high - 1e-6
    echo "decision: error, the trip lies more than 2 mV from the one found first"
    quit 1
  end
  let trip = (low + high) / 2
  let trip_mv = (trip - 0.9) * 1e3
  echo "decision: trip $&trip_mv mV from VCM"
  if polarity eq 0
    set rise_trip = "$&trip_mv"
  else
    set fall_trip = "$&trip_mv"
  end

  * Time the edge 1 mV beyond the trip
  if polarity eq 0
    let overdriven = trip - 1m
  else
    let overdriven = trip + 1m
  end
  alterparam level = $&overdriven
  reset
  option reltol=1e-5
  tran 10p 166n 0 0.2n
  let half = v(vdd18)[0] / 2
  let delay = -1
  if polarity eq 0
    meas tran delay trig v(clk) val=$&half td=159n rise=1 targ v(dout) val=$&half td=159n rise=1
  else
    meas tran delay trig v(clk) val=$&half td=159n rise=1 targ v(dout) val=$&half td=159n fall=1
  end

  * Read the tails' saturation margin 1 ns into the timed evaluation
  let margin_a = v(vdd18) - v(xdut.xcomp.tail_a) - @m.xreplica_a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let margin_b = v(vdd18) - v(xdut.xcomp.tail_b) - @m.xreplica_b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let tail_a_margin = -1
  let tail_b_margin = -1
  meas tran tail_a_margin find margin_a at=161n
  meas tran tail_b_margin find margin_b at=161n

  * Stop on a failed measure
  * A failed measure keeps the value set above, so a delay or margin left there fails the row.
  if delay le 0
    echo "decision: error, DOUT did not switch after the timed edge"
    quit 1
  end
  if tail_a_margin eq -1 or tail_b_margin eq -1
    echo "decision: error, the tail margin was not read"
    quit 1
  end
  let margin = (tail_a_margin + tail_b_margin - abs(tail_a_margin - tail_b_margin)) / 2
  if polarity eq 0
    set rise_delay = "$&delay"
    set rise_margin = "$&margin"
  else
    set fall_delay = "$&delay"
    set fall_margin = "$&margin"
  end
  destroy all
  let polarity = polarity + 1
end

* Report the slower polarity
let rise = $rise_delay * 1e9
let fall = $fall_delay * 1e9
let worst = (rise + fall + abs(rise - fall)) / 2
let margin = ($rise_margin + $fall_margin - abs($rise_margin - $fall_margin)) / 2 * 1e3
let trip_after_low = $rise_trip
let trip_after_high = $fall_trip
let trip_memory = abs(trip_after_high - trip_after_low)
echo "trip_after_low_mv = $&trip_after_low"
echo "trip_after_high_mv = $&trip_after_high"
echo "trip_memory_mv = $&trip_memory"
echo "decision_rise_ns = $&rise"
echo "decision_fall_ns = $&fall"
echo "decision_ns = $&worst"
echo "tail_margin_mv = $&margin"
.endc

.end
