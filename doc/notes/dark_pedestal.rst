Dark pedestal
=============

A pixel with no photocurrent does not read code 0. The held differential of a dark pixel is a
pedestal that the pixel adds between the reset and signal samples, and the comparator, CDS and
ramp convert it as they would a signal.

Failure
-------

The whole-column bench at level 0 (no photocurrent, no mismatch, schematic, make
dark_conversion) gives these dark codes, beside a row converted in test mode with both
column-side plates on VCM:

.. list-table::
   :header-rows: 1

   * - Corner
     - Dark code
     - Held pedestal
     - Column drop between the samples
     - Zero-input code
   * - tt
     - 8
     - 29.8 mV
     - 35.9 mV
     - 0
   * - ss_cold
     - 6
     - 23.1 mV
     - 28.1 mV
     - 0
   * - ff_hot
     - 13
     - 49.9 mV
     - 59.9 mV
     - 0

The zero-input conversion reads code 0 at every corner (held differential within 0.05 mV of
zero), so the comparator, the trim and the rest before step 0 leave no pedestal of their own.
The pedestal comes from the pixel.

Cause
-----

Two copies of an earlier tt dark run, with the same pixel and a column reading 35.8 mV, were
stopped after the signal sample, one as it is and one without the transfer pulse. With the pulse the floating diffusion ends 58.4 mV lower than just before
it, and the column falls 35.8 mV between the two samples. Without the pulse the diffusion rises
1.2 mV and the column rises 7.0 mV, as the follower is still settling after reset. The pedestal
is therefore the transfer gate's own charge: its overlap feedthrough and channel charge as it
turns off, and the charge that flows from the diffusion into the photodiode while it is on. These
two runs do not separate the three, and the pedestal was not traced at the other corners.

What you must do
----------------

The pedestal is a black level. The dark codes in the table hold for the benches' photodiode,
5 fF emptied through the transfer gate with TX high and RST_N low for 100 ns before the row. A
transfer pulse that lasts longer than the photodiode's last emptying draws more charge from the
diffusion, so the pedestal grows, and you must reserve range for the pedestal of your own pixel
timing. The pedestal moves with corner and temperature, so you must not subtract a fixed
constant. Subtract a black level measured in the same frame instead, from optically black
columns of the array or from a dark frame taken at the operating temperature. The codes above the
black level keep their one-LSB accuracy, because the rows judge codes against the held level.
