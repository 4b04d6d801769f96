Huacol column readout datasheet
===============================

.. This file is the template of doc/datasheet.rst. doc/datasheet.py fills the fields in double
   braces from one signoff run and writes the datasheet and its plots.

Huacol reads one pixel column of a CMOS image sensor in SKY130. A 4T pixel drives the column
line against a long-channel current sink, an AC-coupled correlated double sampler (CDS) holds the
reset and signal levels on two MIM capacitors, and a fully differential double-tail dynamic
comparator compares the held pair against a 128-step ramp, one decision per 10 ns clock. A 6-bit
capacitive trim on the comparator's first-stage nodes cancels its offset. You find the trim code
once per part in test mode, with a successive-approximation search that runs on the comparator
itself, and then apply it as a pin. An SR latch holds each decision on DOUT for your column
counter.

The pixel, sink and column-side switches are 5 V devices (g5v0d10v5) on VDD33, and everything
else runs on VDD18. The macro works from -20 to 85 C.

::

    RST_N TX RS        SHR SHS TM  AZ                  CLK
         |                  |       |                    |
    [pixel]--COL--+------[CDS]----INP,INN----[comparator]----OUTP,OUTN----[SR latch]----DOUT
                  |         |                 |   |    |
           [column sink]   VCM      RAMPP,RAMPN   |   D1,D2
                  |                               |    |
                IBIAS ----------- TBIAS ----------+  [trim] <-- TRIM[5:0], SEARCH

The electrical characteristics, the trim steps, the offsets and the noise terms come from
{{run}}. The transfer and the decision time against overdrive come from records made outside CI:
{{records_run}}. Each table says whether a figure comes from the extracted layout of the
comparator and trim array (the other blocks are schematics with estimated wire loads), or from
the real-number model.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 60

   * - Pin
     - Direction
     - Level
     - Function
   * - COL
     - in
     - 3.3 V analog
     - Column line from the pixel array. The row timing settles a 1 pF line (simulated as
       0.5 pF, 200 ohm, 0.5 pF). On a heavier line the column has not settled when SHS falls,
       so bright levels are held low.
   * - IBIAS
     - in
     - 1 uA
     - Reference current into the mirror diode. It sets the column sink (5 uA) and the
       comparator's tail bias. Source it from VDD33.
   * - VCM
     - in
     - 0.9 V
     - Common mode for AZ, TM and RAMPN. Drive it from a low impedance (50 ohm was simulated).
   * - RAMPP, RAMPN
     - in
     - 0.4 to 0.9 V
     - Ramp pair. RAMPP steps down by 0.5 V / 128 per step while CLK is low, and RAMPN stays at
       VCM.
   * - CLK
     - in
     - 1.8 V
     - Comparator clock, 100 MHz, evaluation while high. Run it only during the trim search and
       the ramp.
   * - AZ
     - in
     - 1.8 V
     - Resets INP and INN to VCM while high
   * - SHR, SHS
     - in
     - 1.8 V
     - Sample the reset and signal levels while high (shifted to 3.3 V inside)
   * - TM
     - in
     - 1.8 V
     - Test mode. Ties both column-side plates to VCM while high
   * - SEARCH
     - in
     - 1.8 V
     - Half-step element. Hold it high through the six decisions of the trim search, low
       otherwise
   * - TRIM[5:0]
     - in
     - 1.8 V
     - Trim code, from the trim search or from fuses
   * - DOUT
     - out
     - 1.8 V
     - Latched decision, high once the ramp has passed the held level. It drives one standard
       cell input.
   * - VDD33, VDD18, VSS
     - supply
     - 3.3 V, 1.8 V, 0 V
     - VDD33 3.13 to 3.47 V, VDD18 1.71 to 1.89 V

Row timing
----------

One row takes 256 clocks of 10 ns (2.56 us). Cycles 0 to 127 reset and sample the pixel, and
cycles 128 to 255 carry the ramp.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cycle
     - Action
   * - 0
     - RS high. RST_N low, SHR, SHS and AZ high. CLK rests low, with the comparator in reset.
   * - 40
     - RST_N high. The column settles on the reset level.
   * - 80
     - AZ low, then SHR low at 84, so Cr holds the reset level.
   * - 88 to 96
     - TX high. The column falls by the signal.
   * - 124
     - SHS low, so Cs holds the signal level.
   * - 125 to 127
     - Three dummy clocks, which settle the held common mode before the ramp.
   * - 128 to 255
     - CLK runs. Ramp step k (k = 0 to 127) puts RAMPP at VCM - (k + 1/2) LSB, changing while
       CLK is low.

.. image:: plots/timing.png

The code is the k of the first ramp step whose decision is high, so codes round to nearest and a
held level within half an LSB of VCM reads 0. If no step decides high, the conversion has failed
(the held level lies beyond the ramp). DOUT rises during the evaluation of that step, within the
decision time below of the rising clock edge, so your counter must sample it on the falling
edge.

A held level of x LSB reads code x rounded to the nearest integer, within one LSB. The held
differential is the CDS gain times the column's fall between the two samples, plus a pedestal
that a dark pixel leaves (see `Dark level`_).

Electrical characteristics
--------------------------

Each limit is the specification's, except the rows marked own, which the design adds. The worst
figure is taken over the corners, levels and mismatch samples that the row names. The corners
are tt (27 C, VDD18 1.8 V, VDD33 3.3 V), ss_cold (ss devices, high resistance and capacitance,
-20 C, 1.71 V and 3.13 V) and ff_hot (ff devices, low resistance and capacitance, 85 C, 1.89 V and
3.47 V).

{{electrical_table}}

Rows that are missed are not signed off, and their reasons stand in the pending list of the
project. The noise figures are estimates from .noise, because ngspice has no periodic noise
analysis of a clocked circuit.

Transfer and linearity
----------------------

The transfer below comes from the real-number model with the parameters that the model bench
extracted from block simulations at tt. The model agrees with the transistors within the
figure model_agreement above.

{{model_text}}

.. image:: plots/transfer.png

Offset and trim
---------------

The comparator's offset before trim comes mostly from its input quads and its latch. The trim
moves the trip in 64 binary-weighted steps, and the search biases its last decision by half a
step, so the code that it keeps leaves at most half a step.

{{trim_table}}

.. image:: plots/offset.png

.. image:: plots/trim.png

Decision time
-------------

The comparator decides faster the further the input lies from its trip. The table gives the time
from the rising clock edge to the first comparator output crossing half the supply, the slower
of both polarities, with the trim at mid code (core bench of the drawn comparator). The SR latch
adds its own delay to DOUT, which the row decision_time includes.

{{decision_text}}

.. image:: plots/decision.png

Read noise
----------

Read noise is referred to the held differential, like the codes. It sums the source follower's
noise through the CDS transfer, the kT/C of the autozero, hold and ramp capacitors, and the
comparator's noise, whose estimate integrates its first stage and adds the output reset and the
latch along its regeneration.

{{noise_table}}

.. image:: plots/noise.png

Layout
------

The comparator and the trim array are drawn, with common-centroid input quads, and extracted
(capacitance only). The other blocks are schematics.

.. image:: layout.png

Tester procedure
----------------

Each part needs its own trim code, because the offset before trim spreads by several millivolts
from part to part while one trim step is below 1 mV.

Finding the code
^^^^^^^^^^^^^^^^

1. Power the macro, bias IBIAS with 1 uA and hold VCM at 0.9 V. Hold CLK low, SEARCH low, SHR
   and SHS low, and RAMPP and RAMPN at VCM.
2. Raise TM and AZ together, so both column-side plates and both held nodes sit on VCM.
3. Lower AZ, then lower TM 40 ns later. The held nodes now float on their capacitors as they do
   in a conversion, with zero input between them.
4. Run three dummy clocks to settle the held common mode.
5. Run the search: it raises SEARCH and makes six decisions in seven clocks, one bit a clock
   from bit 5 down, sampling DOUT and moving TRIM on each falling edge while the comparator is
   in reset. The trim search block (rtl/trim_search.sv) does this from one START pulse across a
   falling clock edge. SEARCH falls after the sixth decision, and the code stays on TRIM.

Applying the code
^^^^^^^^^^^^^^^^^

Read the six TRIM bits out (through your scan chain or test bus), and write them into the part's
fuses. In operation, the fuses drive TRIM[5:0] and SEARCH is held low. The search logic is not
needed once the code is fused.

Checks after trimming
^^^^^^^^^^^^^^^^^^^^^

With the fused code applied and SEARCH low:

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Check
     - How
     - Pass
   * - Code inside the span
     - Read the fused code
     - 1 to 62. Code 0 or 63 means that the offset may lie beyond the trim span.
   * - Zero input reads 0
     - Convert a row in test mode: TM high with AZ, TM low when SHR would open, SHR and SHS held
       low, then the usual ramp
     - Code 0
   * - Offset after trim
     - In test mode, step RAMPP below VCM in 0.1 mV steps, one decision each, and take the trip
     - Within 1.0 mV of VCM
   * - Full scale
     - Convert an illuminated row at about 90 % of full scale
     - A high decision before step 127. No high decision is a failed conversion.

A failing part shows one of these: an end code (0 or 63) with a zero-input conversion that does
not read 0, which means an offset beyond the trim span; a zero-input code of 1 or more with a
code inside the span, which points at a trim step that lost its size (a broken trim element) or
a comparator with memory of its last decision; DOUT that never rises in a ramp, or that is high
before step 0, which means a stuck comparator or latch.

Dark level
^^^^^^^^^^

A dark pixel does not read code 0. The pixel's transfer gate leaves a pedestal between the reset
and signal samples, and the comparator converts it like a signal. The dark conversion record
(make dark_conversion, extracted core of commit 83a10fe) reads a dark pixel as code 8, 6 and 13 at
tt, ss_cold and ff_hot, while the zero-input conversion in test mode reads 0 at every corner.
These codes hold for the benches' photodiode, 5 fF emptied through the transfer gate with TX
high and RST_N low for 100 ns before the row. A transfer pulse that lasts longer than the
photodiode's last emptying draws more charge from the diffusion, so the pedestal grows, and you
must reserve range for the pedestal of your own pixel timing.
The pedestal moves with corner and temperature, so you must subtract a black level measured in
the same frame (optically black columns, or a dark frame at the operating temperature), not a
fixed constant. Do not use a dark pixel's code as a trim check.
