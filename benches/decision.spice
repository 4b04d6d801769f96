Huacol comparator decision time

.param vcm=0.9
.param ramp_level=0.9
.param overdrive=1m

* Supplies
vdd vdd 0 {vdd}
vdd33 vdd33 0 {vdd33}

* Tail bias sink
* A long g5v0d10v5 mirror, as in the column sink, pulls 2 uA out of TBIAS.
ibias vdd33 sink_gate 1u
xsinkref sink_gate sink_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkout tbias sink_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwtbias tbias 0 10f $ estimate

* Held inputs
* INP and INN float on the hold capacitors in the column, so they are fed through 1 Gohm here.
vinp inp_source 0 {vcm}
rinp inp_source inp 1G
chinp inp 0 170f
vinn inn_source 0 {vcm}
rinn inn_source inn 1G
chinn inn 0 170f

* Ramp pair
* RAMPP alternates by the overdrive around ramp_level while CLK is low, so DOUT toggles.
vrampp rampp_source 0 pwl(0 {ramp_level} 17.5n {ramp_level}
+ 17.6n {ramp_level-overdrive} 27.5n {ramp_level-overdrive} 27.6n {ramp_level+overdrive}
+ 37.5n {ramp_level+overdrive} 37.6n {ramp_level-overdrive} 47.5n {ramp_level-overdrive}
+ 47.6n {ramp_level+overdrive} 57.5n {ramp_level+overdrive} 57.6n {ramp_level-overdrive}
+ 67.5n {ramp_level-overdrive} 67.6n {ramp_level+overdrive})
rrampp rampp_source rampp 500
cwrampp rampp 0 50f $ estimate
vrampn rampn_source 0 {vcm}
rrampn rampn_source rampn 500
cwrampn rampn 0 50f $ estimate

* Clock
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
xclkbuf clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
cwclk clk 0 10f $ estimate

* Trim code 100000, search off
vcode_high code_high 0 {vdd}
xcode0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xcode1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xcode2 0 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xcode3 0 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xcode4 0 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xcode5 code_high 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_1
xsearch 0 0 0 vdd vdd search sky130_fd_sc_hd__buf_1

* Comparator group
xdut inp inn rampp rampn clk tbias d1 d2 outp outn vdd 0 comparator
xtrim d1 d2 trim0 trim1 trim2 trim3 trim4 trim5 search vdd 0 trim
xlatch outp outn dout vdd 0 sr_latch
xload dout 0 0 vdd vdd dout_n sky130_fd_sc_hd__inv_1
cwdout dout 0 10f $ estimate

.control
set num_threads=1
save v(clk) v(dout) v(vdd) v(xdut.source_a) v(xdut.source_b) v(xdut.tailgate) @m.xdut.xtaila.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xtailb.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* Bisect the trip level of RAMPP
* A static RAMPP gives the same decision every clock; the third one is read.
echo "decision: bisecting the trip level"
let low = 0.86
let high = 0.94
let step = 0
alterparam overdrive = 0
while step < 14
  let middle = (low + high) / 2
  alterparam ramp_level = $&middle
  reset
  tran 20p 36n
  let last = v(dout)[length(v(dout)) - 1]
  let half = v(vdd)[0] / 2
  if last gt half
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
echo "decision: trip level found"
print trip

* Toggle around the trip level
alterparam ramp_level = $&trip
alterparam overdrive = 1m
reset
tran 10p 76n
let half = v(vdd)[0] / 2

* Clock edges at 40 and 60 ns decide high, 50 and 70 ns decide low
meas tran rise_a trig v(clk) val=$&half td=39n rise=1 targ v(dout) val=$&half td=39n rise=1
meas tran rise_b trig v(clk) val=$&half td=59n rise=1 targ v(dout) val=$&half td=59n rise=1
meas tran fall_a trig v(clk) val=$&half td=49n rise=1 targ v(dout) val=$&half td=49n fall=1
meas tran fall_b trig v(clk) val=$&half td=69n rise=1 targ v(dout) val=$&half td=69n fall=1
let rise = (rise_a + rise_b + abs(rise_a - rise_b)) / 2 * 1e9
let fall = (fall_a + fall_b + abs(fall_a - fall_b)) / 2 * 1e9
let worst = (rise + fall + abs(rise - fall)) / 2
echo "decision_rise_ns = $&rise"
echo "decision_fall_ns = $&fall"
echo "decision_ns = $&worst"

* Tail saturation 1 ns into the evaluation at 50 ns
let vsd_a = v(vdd) - v(xdut.source_a)
let vsd_b = v(vdd) - v(xdut.source_b)
let margin_a = vsd_a - @m.xdut.xtaila.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_b = vsd_b - @m.xdut.xtailb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
meas tran tail_a_margin find margin_a at=51n
meas tran tail_b_margin find margin_b at=51n
meas tran tailgate_eval find v(xdut.tailgate) at=51n
let margin = (tail_a_margin + tail_b_margin - abs(tail_a_margin - tail_b_margin)) / 2 * 1e3
let offset_mv = (0.9 - trip) * 1e3
echo "tail_margin_mv = $&margin"
echo "trip_offset_mv = $&offset_mv"
.endc

.end
