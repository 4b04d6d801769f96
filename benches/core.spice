Huacol comparator core decision time

.include $ROOT/spice/column_sink.spice
.include $ROOT/spice/sr_latch.spice

.param vcm=0.9
.param level=0.9

* overdrives to time, 1 mV x 10^((k + od_first)/2) for k = 0 to od_points - 1
.param od_points=1 od_first=0
vod_points od_points 0 {od_points}
vod_first od_first 0 {od_first}

* supplies and tail bias through the column sink's mirror
vvdd33 vdd33 0 {vdd33}
vvdd18 vdd18 0 {vdd}
ibias vdd33 ibias 1u
vcol col_source 0 1.6
rcol col_source col 1k
xsink col ibias tbias 0 column_sink

* held inputs, both at VCM on their hold capacitors
vinp inp_source 0 {vcm}
vinn inn_source 0 {vcm}
rinp inp_source inp 1k
rinn inn_source inn 1k
cinp inp 0 500f
cinn inn 0 500f

* ramp pair, RAMPP at the level under test
vrampp rampp_source 0 {level}
vrampn rampn_source 0 {vcm}
rrampp rampp_source rampp 300
rrampn rampn_source rampn 300

* clock, two settling decisions and the timed one at 22 ns
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n 3)
rclk clk_source clk 100

* trim code at mid scale, SEARCH low
vtrim5 trim5 0 {vdd}
vtrim_low trim_low 0 0
rsearch trim_low search 1k

xcomp inp inn rampp rampn clk tbias d1 d2 outp outn vdd18 0 comparator
xtrim d1 d2 trim_low trim_low trim_low trim_low trim_low trim5 search vdd18 0 trim

* output latch and its standard-cell load
xlatch outp outn dout vdd18 0 sr_latch
xdout_load dout 0 0 vdd18 vdd18 dout_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option noinit
save clk outp outn vdd18 od_points od_first

* Bisect the trip on RAMPP
echo "core: bisecting the trip on RAMPP"
let low = 0.86
let high = 0.94
let step = 0
while step < 12
  let middle = (low + high) / 2
  alterparam level = $&middle
  reset

  * A reset restores the configuration's reltol=1e-4, at which the trip of the drawn core
  * scattered by up to 3.6 mV between runs that differ only in the bisection's levels (tt,
  * extracted); at 1e-5 it moves smoothly with temperature and wiring
  option reltol=1e-5
  tran 20p 26.8n 0 0.5n
  let split = v(outp)[length(v(outp)) - 2] - v(outn)[length(v(outn)) - 2]
  let sweep_points = v(od_points)[0]
  let sweep_first = v(od_first)[0]
  set sweep_points = "$&sweep_points"
  set sweep_first = "$&sweep_first"
  if split gt 0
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
let trip = (low + high) / 2
let trip_mv = (trip - 0.9) * 1e3
echo "core: trip $&trip_mv mV from VCM"

* Time the first output at each overdrive beyond the trip, each way
* The bench times 1 mV alone unless od_points and od_first ask for a sweep.
let points = $sweep_points
let first_exponent = $sweep_first
let point = 0
let worst = 0
let timed = 0
while point < points
  let overdrive = 1m * 10^((point + first_exponent) / 2)
  let overdrive_mv = overdrive * 1e3
  let polarity = 0
  let point_worst = 0
  while polarity < 2
    if polarity eq 0
      let overdriven = trip + overdrive
    else
      let overdriven = trip - overdrive
    end
    alterparam level = $&overdriven
    reset
    option reltol=1e-5
    tran 10p 26.8n 0 0.2n
    let half = v(vdd18)[0] / 2
    let rise_p = 1
    let rise_n = 1
    meas tran rise_p trig v(clk) val=$&half td=21.5n rise=1 targ v(outp) val=$&half td=21.5n rise=1
    meas tran rise_n trig v(clk) val=$&half td=21.5n rise=1 targ v(outn) val=$&half td=21.5n rise=1
    let first = (rise_p + rise_n - abs(rise_p - rise_n)) / 2
    if first lt 4.9n
      let delay_ns = first * 1e9
      echo "core: polarity $&polarity at $&overdrive_mv mV decides in $&delay_ns ns"
      let point_worst = (point_worst + delay_ns + abs(point_worst - delay_ns)) / 2
      let timed = timed + 1
    else
      echo "core: polarity $&polarity at $&overdrive_mv mV gave no output crossing"
    end
    destroy all
    let polarity = polarity + 1
  end
  if points gt 1
    set label = "$&point"
    echo "overdrive_{$label}_mv = $&overdrive_mv"
    echo "decision_{$label}_ns = $&point_worst"
  end
  let worst = (worst + point_worst + abs(worst - point_worst)) / 2
  let point = point + 1
end

* Report the slowest, only when every polarity was timed
echo "core_trip_mv = $&trip_mv"
if timed eq 2 * points
  echo "decision_ns = $&worst"
else
  echo "core: decision_ns not printed, a polarity failed"
end
.endc

.end
