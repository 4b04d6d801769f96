Run time of the sign-off benches
================================

CI simulates every bench once for each corner, sample and sweep value that its rows name. The
whole CI must stay within about 200 CPU-minutes of simulation, so that a machine with two cores
still finishes inside the two hours that CI has (design review, finding K4). The benches below
were timed one run at a time, with one ngspice thread, on the extracted comparator and trim
array with the other blocks schematic, while other simulations shared the machine. The times
are those of the run folders (one ngspice process at full load, so wall time is CPU time) of
``signoff sim signoff/huacol.toml BENCH --corner tt -j 1``
(``signoff/comparator.toml`` for core), with ``--samples 2`` for rows with samples, because
signoff takes no ``--samples 1``. "Before" is the tree of commit 5709b69, "after" the tree of
this note's commit.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU per run before
     - CPU per run after
     - CPU-minutes in CI before
     - CPU-minutes in CI after
   * - trim
     - 33
     - 10.4 min
     - unchanged
     - 343
     - 343
   * - drift
     - 15
     - 11.2 min
     - 6.5 min
     - 168
     - 98
   * - offset
     - 30
     - 3.7 min
     - 2.1 min
     - 111
     - 63
   * - pairs
     - 50
     - 1.8 min
     - 1.25 min
     - 90
     - 62
   * - column
     - 9
     - 4.0 min
     - unchanged
     - 36
     - 36
   * - noise
     - 3
     - 6.3 min
     - 4.8 min
     - 19
     - 15
   * - decision
     - 3
     - 4.7 min
     - unchanged
     - 14
     - 14
   * - tail
     - 3
     - 3.7 min
     - unchanged
     - 11
     - 11
   * - core
     - 3
     - 0.7 min
     - unchanged
     - 2
     - 2
   * - total
     -
     -
     -
     - 794
     - 644

The per-run times were taken at tt. Those of the other corners differ (the noise bench took
7.6 min before and 5.7 min after at ss_cold), and the CI run of
commit e91a3e7, on an otherwise idle machine, took about half of these for every bench (trim
4.5 min, drift 5.2, offset 1.9, pairs 1.1 and column 2 minutes a run).

Offset and drift
----------------

The offset bench sweeps the ramp down in 0.2 mV steps from VCM + 5 mV, each level after its
prior, and reads the trip at the first level that decides high. The levels below the trip add
nothing to any figure, so the run now pauses at the sweep's first high decision and goes on
only 8 ns further, far enough for the measurement to read that decision. The sweep up to the
trip is the same as before, clock for clock. The drift bench builds its three decks from the
offset deck, so it ends each of them the same way. held_move_mv now spans the levels up to the
trip only.

The pause is triggered from a copy of DOUT that stays at zero until 499 ns, so the run is not
interrupted before the trip. An interruption changes the run: a pause at 499 ns alone (resumed
at once) moved the trip at ff_hot by one sweep step, 0.19 mV, in both samples tried, while
ss_cold stayed within 1 uV. A trip read at ff_hot is therefore only repeatable to about one
sweep step under changes that leave the circuit as it is.

Pairs
-----

The pairs bench bisects the trip from the operating point in a fresh transient for every level,
after checking both ends of its +-50 mV window. Eleven steps in place of fifteen close the
window to 49 uV, and the clock now starts 1 ns after the operating point in place of 5 ns, with
every decision read 9 ns after its edge as before. The four idle nanoseconds and four steps
are all that was taken out.

Noise
-----

The noise bench takes its spectra at twenty points a decade in place of a hundred, and the
latch's noise current only over the white band from 100 MHz to 1 GHz, which is all that the
measurement reads from it. Decimating the spectra of the run before the change to twenty points
a decade moved read_noise_mv by 0.00001 mV. Its two transients now stop once the largest output
split passes 120 mV, because nothing after the 100 mV split is read. The read time and every
figure came out the same to the last digit at tt. Most of what remains is fourteen operating
points of a circuit of 23,380 equations (about 13 s each), one for every AC and noise analysis.

Trim
----

The trim bench was not changed. The searches below were written and run on the extracted
comparator and trim array, and each was compared with the 15-step bisection of the tree of
commit 5709b69 (runs before_trim at tt, base_ss_cold and base_ff_hot, all with
``--samples 2``). A search passes when every trip figure (offset_mid_mv, the steps, the half step and the
spans) agrees within 20 uV, half_step_lsb, gap_lsb and the carries within 0.02 LSB, monotonic
exactly and margin_mv within 0.5 mV.

The split at a fixed time
~~~~~~~~~~~~~~~~~~~~~~~~~

Near the trip the split of OUTP and OUTN grows in proportion to the level's distance from the
trip, but it rides on a part of about -10 mV (tt, sample 1) that the trim code sets and that
does not grow. While the split of a level 1.25 mV from the trip is still below about 0.3 V,
that part is not yet small against the growing one, so the split crosses zero away from the
trip. Read 2.0 ns after the edge, between two levels 1.25 mV either side of the trip, the zero
lay 14 to 105 uV below the trip on the twelve codes (tt, sample 1). A six-step bisection
followed by one interpolation therefore cannot give the trips to 20 uV. The rise of the split
over 0.2 ns drops most of that part, and the searches below interpolate that rise, at the
latest time at which neither end of the window has split by more than 0.3 V.

How closely a trip repeats
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every code is tested after the code before it in the same transient, and the high prior between
them does not clear all of the earlier decision. A high rather than a low decision of the
previous code moved the trip of the next code by 4 to 11 uV (tt, sample 1, odd codes held at
their trips). In the last bisection steps the previous code sits within microvolts of its own
trip and decides either way, so a trip depends on the order in which the levels were tried. A
level tested inside a 156 uV window fell up to 17 uV off the line through the window's ends
(tt, sample 1, the first eleven bisection steps rerun with their waveforms kept). The present
bench itself, with the low end of its window at 0.8201 V or 0.8199 V in place of 0.82 V, moved
its figures as in the table below (runs shift_tt_sample_1, shift_ss_cold_sample_1 and
shift2_ss_cold_sample_1, made with ngspice on the netlists of the run folders above). At
ss_cold sample 1 it misses the limits of the comparison against its own run.

.. list-table::
   :header-rows: 1

   * - Low end of the window (corner, sample)
     - Largest trip difference
     - Largest LSB difference
     - margin_mv difference
   * - 0.8201 V (tt, 1)
     - 13.3 uV (step3_mv)
     - 0.015 (gap_lsb)
     - 0.00 mV
   * - 0.8201 V (ss_cold, 1)
     - 36.3 uV (span_up_mv)
     - 0.064 (carry3_lsb)
     - 0.20 mV
   * - 0.8199 V (ss_cold, 1)
     - 13.9 uV (step0_mv)
     - 0.047 (carry3_lsb)
     - 0.85 mV

Searches tried
~~~~~~~~~~~~~~

Eleven bisection steps with interpolation in the last 78 uV window take twelve transients in
place of sixteen. Three bisection steps followed by two stages of probes take eight. Each stage
places one test a margin below the interpolated trip and one a margin above it, 1/32 and then
1/12 of the window, so that the window closes on both sides. The CPU time per run below comes
from the run folders (one ngspice process at full load, so wall time is CPU time). The number
of other simulations on the machine changed from run to run, so compare the transients, or the
two runs that ran side by side (shift_tt_sample_1 took 9.5 min while new2_tt sample 1 took 7.3
min). The bisection took 13.0 to 13.2 min a run at ff_hot (base_ff_hot).

.. list-table::
   :header-rows: 1

   * - Search (runs)
     - Transients
     - CPU per run at tt
     - CPU per run at ss_cold
   * - 15-step bisection (before_trim, shift_tt_sample_1, base_ss_cold)
     - 16
     - 9.5 to 10.5 min
     - 15.2 to 15.6 min
   * - 11 steps and interpolation (new2_tt, new2_ss_cold)
     - 12
     - 4.7 to 7.8 min
     - 8.7 to 8.8 min
   * - 3 steps and two probe stages (ngspice on the netlists of before_trim, sample 1)
     - 8
     - 5.4 min
     - not run

The table gives, for each run, the largest difference from the bisection among the trip figures
and among the LSB figures. monotonic and margin_mv agreed in every run.

.. list-table::
   :header-rows: 1

   * - Search (corner, run)
     - Largest trip difference
     - Largest LSB difference
     - Result
   * - 11 steps (tt, no mismatch)
     - 10.9 uV (span_up_mv)
     - 0.023 (carry4_lsb)
     - fails
   * - 11 steps (tt, 1)
     - 17.5 uV (half_step_mv)
     - 0.014 (half_step_lsb)
     - passes
   * - 11 steps (tt, 2)
     - 6.9 uV (step1_mv)
     - 0.006 (carry5_lsb)
     - passes
   * - 11 steps (ss_cold, no mismatch)
     - 10.5 uV (half_step_mv)
     - 0.012 (carry3_lsb)
     - passes
   * - 11 steps (ss_cold, 1)
     - 45.2 uV (span_up_mv)
     - 0.045 (carry3_lsb)
     - fails
   * - 11 steps (ss_cold, 2)
     - 7.0 uV (step2_mv)
     - 0.019 (carry3_lsb)
     - passes
   * - probes (tt, 1)
     - 22.1 uV (span_up_mv)
     - 0.014 (gap_lsb)
     - fails

The eleven-step search failed at tt without mismatch, where a 10 uV change of step0_mv moved
gap_lsb and carry4_lsb by 0.023 LSB, and at ss_cold sample 1, where span_up_mv (code 63) moved
by 45 uV and step3_mv (code 8) by 26 uV. There the bisection with its window moved by 0.1 mV
lies closer to the eleven-step search (span_up_mv 9 uV, step3_mv 5 uV, carry3_lsb 0.020 LSB)
than to the bisection's own first run. The ff_hot runs were stopped after that failure. The
probe search failed at tt sample 1 on code 63 alone. The bench therefore keeps its bisection. A
faster search can only be judged against limits above the spread that the bisection itself
shows when the order of its levels changes, about 40 uV on a trip, 0.065 LSB and 0.9 mV of
margin at ss_cold sample 1.

What was tried and not taken
----------------------------

* Trim, coarse steps at reltol=1e-4: a transient at 1e-4 takes well under half the time of one
  at 1e-5, but on sample 1 at tt seven bisection steps at 1e-4 placed the trip of code 32
  between 5.00 and 6.25 mV above VCM, where the bench at 1e-5 finds it at 8.60 mV. A coarse pass at 1e-4 does not
  bracket the trip that the figures need.
* Trim, interpolated fine steps: see the trim section above. Two such searches were run against
  the bisection, and neither stayed within the comparison's limits at every run.
* Offset, a bisection of the same grid in one transient (about 65 s a run at tt), and a coarse
  pass over every fifth level followed by a fine one: the bisection agreed within 10 uV at tt,
  and both moved a trip at ff_hot by one sweep step, because their tests follow other decisions
  than those of a falling sweep.
* Pairs, all levels in one transient: the offset moved by up to 1.65 mV (-8.99 to -7.34 mV, tt,
  pair 5, sample 2), because every test then follows the decisions of the one before rather
  than an operating point.

Figures before and after
------------------------

Every figure of a bench was compared between the run before and the run after, with
``--samples 2`` at each corner named below, extracted. The codes agree in every run.

.. list-table::
   :header-rows: 1

   * - Figure (bench, corner, sample)
     - Before
     - After
   * - offset_mv (offset, tt, 1 / 2)
     - -0.581045 / 0.507602
     - -0.581543 / 0.507510
   * - offset_mv (offset, ss_cold, 1 / 2)
     - 0.457736 / 0.382210
     - 0.458426 / 0.381626
   * - offset_mv (offset, ff_hot, 1 / 2)
     - 0.480614 / 0.404052
     - 0.480622 / 0.209491
   * - drift_mv, offset at 27, -20 and 85 C (drift, tt, 1)
     - 1.45735, -0.581045, -1.04923, 0.876307
     - 1.45796, -0.581543, -1.04827, 0.876413
   * - drift_mv, offset at 27, -20 and 85 C (drift, tt, 2)
     - 0.348367, 0.507602, 0.855969, 0.177222
     - 0.349131, 0.507510, 0.856641, 0.176869
   * - offset_mv (pairs, tt, pair 5, 1 / 2)
     - 22.0871 / -8.9859
     - 22.0947 / -9.0088
   * - read_noise_mv, comparator_noise_mv (noise, tt)
     - 0.572639, 0.501787
     - 0.572626, 0.501804
   * - read_noise_mv, comparator_noise_mv (noise, ss_cold)
     - 0.384694, 0.292048
     - 0.384673, 0.292065

The offset and drift figures agree within 1 uV except at ff_hot sample 2, which moved by one sweep step.
There the level that decides first in the run after (grid index 26) took 3 ns to resolve, so it
lies within microvolts of the trip, and the two runs already differ by about 1 uV on the held
nodes from the search on (450 ns), because the added stop node changes the solver's rounding.
Which of the two neighbouring levels trips is then not fixed by the circuit, and the bench
reads it to one sweep step, 0.2 mV, in either run. The pairs offsets agree within the 49 uV
window of the shorter bisection. held_move_mv shrinks, as it now spans the sweep up to the trip
(0.10 and 0.14 mV at tt against 0.23 mV over the whole sweep).

What is left
------------

These changes take the benches from about 794 to 644 CPU-minutes on this machine, 19 % less.
Scaled to the CI machine, which ran them about twice as fast, that is about 310 CPU-minutes
against the 150 that these benches may take, so the budget is not met. The trim bench, 53 % of
what is left, is where the rest must come from. Its bisection was kept because no faster
search could be shown to give the same trips within limits that the bisection itself does not
meet when its window moves (see the trim section). The column, tail and decision
benches simulate a whole row or a fixed number of fresh transients and were not changed.

The clean-clone CI run of commit 44ce233
----------------------------------------

``.ci/run`` was started on a clean clone of commit 44ce233 with an empty HOME and nothing else
running, and stopped by hand after 84 minutes, when its signoff run of the macro had finished
every bench but 14 of the 33 trim runs, and its planted faults had not run. The drawn core's
configuration, which runs first, had passed in about a minute (SIGNOFF PASS). Its children had used 566 CPU-minutes by then. The run folders give these
wall times a run with eight simulations at once (one thread each, so about their CPU time):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
     - CPU-minutes
   * - model
     - 3
     - 34.1
     - 102
   * - trim
     - 33
     - about 14.5 (the runs that finished)
     - about 480
   * - drift
     - 15
     - 7.6
     - 115
   * - pairs
     - 50
     - 1.6
     - 82
   * - offset
     - 30
     - 2.6
     - 78
   * - column
     - 9
     - 5.9
     - 53
   * - noise, decision, tail
     - 3 each
     - 6.4, 6.3, 5.2
     - 54
   * - logic_flow, logic_bench, logic_reset
     - 1 each
     - 1.9, 0.1, 0.0
     - 2

That is about 970 CPU-minutes for the macro alone, about 2 hours on eight cores. The same benches
took two to three times less a run in the CI run of commit e91a3e7 on the machine of that day
(trim 4.5 minutes), so this machine runs them two to three times slower, and the whole CI would
take more than the two hours that CI may take.

Two benches were then cut. The pairs bench bisects in 8 steps in place of 11, to 0.39 mV, which
adds about 0.11 mV rms to offsets whose sigma is several millivolts. It read offsets of 22.070 and
-9.180 mV for pair 5, samples 1 and 2 at tt, where the 11-step bench read 22.095 and -9.009 mV,
each within its 0.39 mV window. The trim bench bisects in 10 steps in place of 15, to 156 uV,
which saves 5 of its 16 transients. That resolution is coarser than its figures want (0.12 of a
bit-0 step at ss_cold, against about 40 uV by which a trip moves with the order of the
bisection's levels, the trim section above), and it is taken only because the trim runs, which
start last, would otherwise carry CI past its two hours on this machine. A 12-step bench at tt
without mismatch read offset_mid_mv 1.6992, span_down_mv 40.703, span_up_mv 38.477, step0_mv
1.2891, half_step_lsb 0.4545, gap_lsb 0.4242, carry_worst_lsb 1.4242 and margin_mv 324.25, where
the 15-step bench of the CI run of commit 44ce233 read 1.7017, 40.718, 38.477, 1.2744, 0.4636,
0.4521, 1.4521 and 324.48. The 10-step bench at tt without mismatch read 1.6406, 40.625, 38.594,
1.4063, 0.3333, 0.3333, 1.3333 and 323.87: its half step reads 0.13 of a bit-0 step lower, below
the row's 0.35, from its resolution alone. By the times above the two cuts take the macro to about 810
CPU-minutes, still about four times the 200 CPU-minutes aimed at, and about 105 minutes on eight
cores of this machine. The whole CI was not run again after these cuts.

