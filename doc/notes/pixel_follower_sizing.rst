Row select in triode and follower sizing
========================================

The row-select device sits between the source follower and the column. At the reset level its
source is near 1.7 V at ss_cold with its gate at 3.13 V, and a narrow device left the follower
too little drain-source voltage, so dark levels clipped. The row select is W=2, L=0.5, which
holds its drop near 30 mV.

The follower is W/L=1. A wider follower raised the gain from the sink's noise current to the
column, and a narrower one lost the row select's triode margin.
