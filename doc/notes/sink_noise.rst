Column sink noise
=================

The column sink's noise current flows through the follower's output resistance and lands on the
column, where the CDS only partly cancels it. A short-channel sink gave a noise term that did not
fit the read-noise budget. The sink and its mirror use units of W=1, L=8, which lower the sink's
transconductance for the same 5 uA and leave a saturation voltage of 0.33 V, inside the 0.6 V
column headroom at ss_cold.
