#!/usr/bin/env python3
"""Comparator offset with one transistor pair's mismatch."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import ngspice, pairs  # noqa: E402

TOP = [("xcmp", "comparator"), ("xtrim", "trim"), ("xlatch", "sr_latch"), ("xsink", "column_sink"),
       ("xload", "sky130_fd_sc_hd__inv_1")] + [(f"xbuf{bit}", "sky130_fd_sc_hd__buf_2") for bit in range(7)]

DECK = """* pair offset bench
.include "{header}"
.include "{netlist}"

* supplies and bias
vdd18 vdd18 0 {vdd}
vdd33 vdd33 0 {vdd33}
ibias vdd33 ibias 1u
vcol col 0 1.5
xsink col ibias tbias 0 column_sink

* held inputs at VCM behind a source impedance
vcm cm 0 0.9
rinp cm inp 1k
rinn cm inn 1k
cinp inp 0 170f
cinn inn 0 170f
vrampp rampp_source 0 dc 0.9
rrampp rampp_source rampp 200
rrampn cm rampn 200

* clock with real edges
* Every transient starts from the operating point, so the first edge comes after 1 ns.
vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clk_source clk 100

* comparator, trim at mid code, latch and its load
xcmp inp inn rampp rampn clk tbias d1 d2 outp outn vdd18 0 comparator
xtrim d1 d2 trim0 trim1 trim2 trim3 trim4 trim5 search vdd18 0 trim
xlatch outp outn dout vdd18 0 sr_latch
xload dout 0 0 vdd18 vdd18 dout_b sky130_fd_sc_hd__inv_1
cdout dout 0 5f
vlow low 0 0
vhigh high 0 {vdd}
{buffers}

.control
set num_threads=1
option noinit
save dout
{alters}

* Check both ends of the window
* Every let runs in the const plot, because each tran makes a new current
* plot that hides the vectors of the one before.
let lo = -0.05
let hi = 0.05
let ends_ok = 1
let level = 0.9 + lo
alter vrampp dc = level
tran 20p 21n
meas tran dout_low find v(dout) at=20n
if dout_low < 0.9
  setplot const
  let ends_ok = 0
end
setplot const
let level = 0.9 + hi
alter vrampp dc = level
tran 20p 21n
meas tran dout_high find v(dout) at=20n
if dout_high > 0.9
  setplot const
  let ends_ok = 0
end

* Bisect the trip point
* Eight steps close the window to 0.39 mV, which adds about 0.11 mV rms to offsets whose sigma is
* several millivolts.
repeat 8
  setplot const
  let mid = (lo + hi) / 2
  let level = 0.9 + mid
  alter vrampp dc = level
  tran 20p 21n
  meas tran dout_mid find v(dout) at=20n
  if dout_mid > 0.9
    setplot const
    let lo = mid
  else
    setplot const
    let hi = mid
  end
end
setplot const
echo "trip_low = $&lo"
echo "trip_high = $&hi"
echo "ends_ok = $&ends_ok"
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    pair = int(float(os.environ["SIGNOFF_PAIR"]))
    print(f"pairs: pair {pair} ({pairs.PAIRS.get(pair, 'unknown')}) at {os.environ.get('SIGNOFF_CORNER')}, seed {os.environ.get('SIGNOFF_SEED')}")

    # Choose the devices whose mismatch is zeroed
    found = pairs.devices(netlist.read_text(), TOP)
    kept = {path for path, *_ in pairs.varied(found, pair)}
    alters = "\n".join(f"alter {path} = 0" for path, *_ in found if path not in kept)
    print(f"pairs: {len(kept)} of {len(found)} devices keep their mismatch")

    # Write the deck
    code = [0, 0, 0, 0, 0, 1, 0]
    buffers = "\n".join(f"xbuf{bit} {'high' if level else 'low'} 0 0 vdd18 vdd18 {'trim%d' % bit if bit < 6 else 'search'} sky130_fd_sc_hd__buf_2"
                        for bit, level in enumerate(code))
    deck = folder / "pairs.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, vdd=os.environ["SIGNOFF_VDD"],
                                vdd33=os.environ["SIGNOFF_VDD33"], buffers=buffers, alters=alters))

    # Run the bisection
    log = ngspice.run(deck)
    print(f"offset_mv = {pairs.trip_offset_mv(log):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (pairs.MeasureError, ngspice.SimulationError, KeyError, ValueError) as error:
        sys.exit(f"pairs: {error}")
