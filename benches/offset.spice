Huacol trimmed comparator offset

.include $ROOT/spice/huacol.spice

.param vcm=0.9
.param tclk=10n
.param sweep_start=500n
.param sweep_top=5m
.param sweep_step=0.2m
.param ramp_step={0.5/128}
.param az_open=300n tm_open=340n search_start=397n

* clock, three dummy and seven search cycles, then three dummy and 102 sweep cycles
vclk_search clk_search 0 pulse(0 {vdd} 369.95n 100p 100p 4.9n {tclk} 10)
vclk_sweep clk_source clk_search pulse(0 {vdd} {sweep_start - 30n - 50p} 100p 100p 4.9n {tclk} 105)
rclk clk_source clk 100

* ramp pair
* Each level under test follows a prior one ramp step (0.5 V / 128) above it, which decides low
* as the step before a trip does in a conversion. The tested levels fall from VCM + sweep_top
* by sweep_step, and only their decisions are read. RAMPP takes the first prior's level after
* the search, so the dummy cycles decide as a conversion's first steps do.
* The edges take 2% of a cycle, just after the clock falls.
.param edge=0.02
.func sweep_entry(t) {min(1, max(0, (t - 466n)/1n))}
.func sweep_phase(t) {min(max((t - sweep_start + 4.9n)/tclk, -1), 101.5)}
.func sweep_level(c) {sweep_top - sweep_step*floor(max(c, 0)/2) +
+ ramp_step*(1 - max(c, 0) + 2*floor(max(c, 0)/2))}
.func sweep_smooth(u) {sweep_level(floor(u) - 1) +
+ (sweep_level(floor(u)) - sweep_level(floor(u) - 1))*min(1, (u - floor(u))/edge)}
brampp rampp_source 0 v = {vcm} + sweep_entry(time)*sweep_smooth(sweep_phase(time))
vrampn rampn_source 0 {vcm}
rrampp rampp_source rampp 300
rrampn rampn_source rampn 300

.include $ROOT/benches/test_mode.spice

* DOUT during the sweep, for the control block to stop on
bsweep_decision sweep_decision 0 v = time > 499n ? v(dout) : 0
rsweep_decision sweep_decision 0 1meg

.control
set num_threads=1
save vdd18 dout rampp rampn trim0 trim1 trim2 trim3 trim4 trim5 search xdut.inp xdut.inn sweep_decision

* Stop at the trip
* The levels below the trip add nothing, so the run pauses at the sweep's first high decision.
* A pause before the trip would change the run: one at 499 ns, resumed at once, moved the trip
* by one sweep step at ff_hot.
stop when v(sweep_decision) > 0.9

* Give the maximum step. By default it equals the 20 ps print step, and the run
* then stops on a collapsed timestep at the first row-line breakpoint.
tran 20p 1525n 0 1n

* Go on far enough for the measurement to read the trip's decision
let risen = time[length(time) - 1]
delete all
if risen lt 1500n
  let last_read = risen + 8n
  stop when time > $&last_read
  resume
  delete all
end

* write waveforms for the measurements
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata offset.txt v(vdd18) v(dout) v(rampp) v(rampn) v(xdut.inp) v(xdut.inn)
+ v(search) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc

.end
