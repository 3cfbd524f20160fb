Design review
=============

The plan was reviewed before any circuit work, against the specification
alone, by working concrete cases through it. The table keeps each fault that
held, the fix taken and the test or run that covers it. A second reading of the
plan raised four more cases (R1 to R4), each of which held for the plan. The sign-off rows are those of
``signoff/phoq.toml`` unless another configuration is named; "spec:ROW" names a row and "bench" the bench behind it.
Every row and fault named below was met or caught in the clean-clone CI run
that the README's results name. The crossings are in ``doc/crossings.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 36 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - Pole-resistor body capacitance of 4.7% of the section capacitor turns the
       section into a distributed line, 42 dB with the other budget lines.
     - Body capacitance of each pole resistor at most 0.5% of its capacitor,
       long narrow rhigh units; since the reduced network, 4.0% with the first
       part over an input-tied well (DR24, DR28).
     - spec:suppression (sideband bench, units drawn as kit rhigh devices);
       ``make poles`` prints each ratio and well share and fails outside them
   * - DR2
     - high
     - With IN connected during settle, every capacitor stores the live tone
       and the Q output starts 0.6 V off at slow_cold.
     - MUTE switches the buffer input to VREF in power-down and during settle.
     - spec:function_typical and spec:function (tone bench, tone running
       through release)
   * - DR3
     - high
     - Megohm gain resistors put a feedback pole near crossover (12 to 41
       degrees).
     - R1 = R2 from parallel long units, later set to 30 to 50 kOhm (DR15,
       DR17).
     - spec:stability (loop bench: buffer, output section, inner section,
       drawn section, section in settle mode)
   * - DR4
     - medium
     - 0.1% per pole with opposite signs leaves 1.5 dB of margin.
     - Each pole within 0.05% at typical, from a simulation of its own
       section.
     - ``make poles`` report; spec:suppression at typical
   * - DR5
     - medium
     - The mismatch allowance left out the systematic error.
     - Random sigma with the systematic part at most 0.0046; area rules on
       gain and pole resistors.
     - spec:suppression_mismatch (30 samples); model Monte Carlo yield of
       ``make long`` (10000 samples, spreads from 60 mismatch samples)
   * - DR6
     - high
     - The example trim reaches only 0.64 to 1.32 and leaves 7.7% error.
     - Weak-inversion rhigh core, F = 16, target at code 6, later moved
       to code 7 (DR22).
     - spec:trim at three corners and three supplies; tests/test_trim.py
   * - DR7
     - medium
     - A model from each pole's -90 degree point misses the in-band shape.
     - Pole and gain of each section fitted by complex least squares.
     - spec:model_agreement at every corner (model bench)
   * - DR8
     - medium
     - A DFT on a 10 us maximum step reads 52 dB on a 76 dB network.
     - Maximum step 1 us, at least 4 ms of whole periods.
     - tone bench; tests/test_dft.py (known answer and step check)
   * - DR9
     - medium
     - An op-amp driving a pole capacitor through a few kilohms in settle
       mode shows 41 degrees.
     - Long-channel settle switches of 20 to 50 kOhm at every corner.
     - spec:stability (loop bench: buffer and section q1 each driving
       capacitors through settle switches); ``make poles`` checks the switch
       range at three corners
   * - DR10
     - low
     - A grid of 10 points a decade from 100 Hz misses 3 kHz.
     - AC from 300 Hz to 3 kHz, both ends, 50 points a decade.
     - sideband bench; tests/test_suppression.py (worst point at 3 kHz)
   * - DR11
     - low
     - Headroom holds only with the input pair's well at its source.
     - Input pair in its own n-well tied to its source.
     - spec:suppression and spec:function at slow_cold
   * - DR12
     - low
     - Phase differences that wrap to -270 degrees read as a swapped sign.
     - Phase from the angle of the I/Q ratio.
     - tests/test_suppression.py (raw difference of -270 degrees)
   * - DR13
     - medium
     - A start-up figure timed from the start of a ramp, or a bias stuck at
       zero reading as settled.
     - Time from the supply reaching its final value or PD falling, against
       the settled current of an active operating point; a bias that has not
       settled by the end of the run gives a lower bound (DR16).
     - spec:startup (startup bench); fault startup_device_left_out (the
       bench reads its 150 us lower bound)
   * - DR14
     - high
     - A late or dead wake-up reads as settled.
     - settle_us is the latest of SETTLE falling, the bias band and every
       output's last exit; a wake-up not done by the end of the run gives a
       lower bound (DR16).
     - spec:wake (wake bench); tests/test_measure.py; fault
       timer_capacitor_ten_times (1050 us lower bound at slow_cold)
   * - DR15
     - high
     - A drawn gain pair of 6780 um2 a side misses the 0.3% ratio limit in
       about 7% of 30-sample runs.
     - Every gain resistor has W L of at least 10000 um2 (11000 um2 built).
     - spec:gain_match of ``signoff/section.toml`` (30 samples on the
       extraction, 0.115% worst)
   * - DR16
     - high
     - A planted start-up or timer fault voids its run instead of failing a
       row, because the bench gives up when the bias or SETTLE never settles.
     - The wake and startup benches print the time to the end of the run as
       a lower bound; only a missing probe or measurement voids a run. The
       startup bench ramps the supply from zero with every node at zero.
     - tests/test_measure.py (lower bound cases); faults
       startup_device_left_out and timer_capacitor_ten_times, each failing
       its row on a printed figure
   * - DR17
     - high
     - At 100 kOhm the gain pair's body capacitance puts the feedback pole
       only three times above crossover (41 to 43 degrees) and adds
       unbudgeted error.
     - R1 = R2 of 30 to 50 kOhm at the same area (38 kOhm built), and an
       op-amp that sources and sinks at least 30 uA (ten output units).
     - spec:stability and spec:feedback_pole (loop bench at every corner,
       drawn section included); spec:output_drive (drive bench);
       spec:suppression
   * - DR18
     - medium
     - A bare all-pass fitted to a section AC with op-amp lag reads 59 dB at
       slow_cold on a 77 dB network.
     - The op-amp's gain and bandwidth stay inside the fitted form.
     - spec:model_agreement at slow_cold; tests/test_model.py (known section
       back within 0.01%, half the bandwidth and a bare all-pass both miss)
   * - DR19
     - medium
     - Under the layout fault the match bench probes an unlabelled V- and
       voids.
     - V- is labelled in the section's top cell; the fault names one target.
     - fault r2_unit_unconnected of ``signoff/section.toml`` (gain_match
       reads 25% on the faulted extraction)
   * - DR20
     - medium
     - Precharge alone leaves 2 to 5 mV, inside the wake band, so no corner
       run catches a dead settle switch.
     - An own settle row on the slowest section alone, 2 mV at the end of a
       fixed window.
     - spec:settle (settle bench, at most 0.11 mV over the corners); fault
       settle_switch_tied_off (18.4 mV at typical); the wake bench also runs
       on three mismatch samples (spec:wake_mismatch)
   * - R1
     - high
     - Bands centred on the end of the transient accept an output still
       drifting with a 6.7 ms pole.
     - Each band is centred on the output's value at an active-state
       operating point of the same part, code and corner, taken in a run of
       its own; an output still outside its band at the end gives the time
       to the end as a lower bound.
     - wake bench; tests/test_measure.py (drifting output is a lower bound)
   * - R2
     - high
     - Without mismatch the wake row passes with a dead settle switch,
       because the op-amps have no offset to store.
     - The wake bench also runs on three fixed-seed mismatch samples, held
       to 500 us.
     - spec:wake_mismatch; spec:settle with fault settle_switch_tied_off
   * - R3
     - medium
     - Benches at code 6 judge a part that no trimmed corner part matches,
       which moves the settle window by 20%.
     - Every bench runs the trim search of its part at 27 C and 3.3 V and
       uses that code; the target code remains only for the before-trim figure.
     - phoq/bench.py and phoq/trim.py (each bench repeats the search on the
       bias block alone, which is the first instance everywhere, so a
       mismatch sample draws the same bias devices; a bench at 27 C and 3.3 V
       fails if it reads another current at that code)
   * - R4
     - medium
     - Signed error figures pass rows that have only an upper limit.
     - trim.error_pct is the magnitude of the error; model.error_db is the
       magnitude of the difference of the two worst suppressions.
     - tests/test_trim.py (negative error); tests/test_model.py (both
       orders)

Second stage
------------

The signed-off macro was reviewed as built, by reading its netlists and
layout and by runs of its own benches with one condition changed at a time,
and the plan was changed to make the macro one that can be drawn whole. The
rows below take the faults of that review. DR25 and DR26 belong to the
drawn macro, which is not built yet, and stand in ``signoff/pending`` until
it is.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 36 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR21
     - high
     - Every pole capacitor and both output loads returned to the VREF pin,
       which every bench drove from an ideal source. A pin fed through 1 kOhm
       left 40.3 dB at typical, and a 100 kOhm divider with 470 nF 39.0 dB.
     - The capacitors and hold switches return to VREFI from a reference
       buffer (``spice/refbuf.spice``), and the pin feeds only its input, its
       tie switch and the mute switch. Every macro bench feeds VREF through
       50 kOhm with 100 nF and returns the loads to the system's VDD/2.
     - spec:suppression, spec:function and spec:wake at every corner with the
       new fixture; spec:stability (loop bench, buffer active and in settle
       mode); fault refbuf_enable_from_pd; the model's reference module
       (spec:model_agreement)
   * - DR22
     - medium
     - The target at code 6 left the fast side 7.3% of room, and the bias's
       own mismatch was reported to put 2 of 500 fast samples 6.0 to 6.8%
       over target.
     - Core resistor of 183 um, target at code 7 (23 units), 12.4% of room
       on each side.
     - spec:trim at every corner and supply; ``make trim-spread``
       (``doc/trim_spread.md``: 500 samples each at ff and ss, 3.05% worst,
       none over 5%)
   * - DR23
     - high
     - The wake run stopped at 1.05 ms while the outputs at slow_cold still
       drifted, because the transient started from ngspice's fallback and
       kept gmin on every node.
     - No run may start from the fallback. A power-down transient whose plain
       operating point fails starts the op-amp first stages at VSS, gmin is
       1e-13 S, and the wake run lasts 35 ms, five time constants of q1 at
       slow_cold.
     - spec:wake and spec:wake_mismatch on the 35 ms run;
       tests/test_ngspice.py (a log with the fallback fails);
       tests/test_measure.py (largest excursion)
   * - DR24
     - high
     - The macro holds 508,200 um2 of MIM against the 174,800 um2 of rule
       MIM.gR.
     - 150 pole cells in place of 519, twelve 54 x 54 um Miller capacitors,
       pole resistors 3.4 times longer over an input-tied well (DR28).
     - ``make poles`` counts the macro's MIM from the netlists (174,452 um2)
       and fails over the limit; tests/test_poles.py counts every instance;
       the drawn macro's DRC: ``signoff/pending`` layout_macro
   * - DR25
     - medium
     - A gradient across side-by-side chains moves every I pole against
       every Q pole.
     - One centroid for both chains and a gradient case from the drawn cell.
     - not built: ``signoff/pending`` layout_macro
   * - DR26
     - medium
     - The layout script draws section i1 alone.
     - One section script for all ten sections, in frames with straps.
     - not built: ``signoff/pending`` layout_sections
   * - DR27
     - high
     - At C / 3.4 the dynamic range falls to about 68.6 dB at typical and
       67.4 dB at fast_hot.
     - The largest pole capacitance that the budget leaves, placed where it
       cuts the noisier chain's in-band noise most, and a goal of 67 dB at
       every corner.
     - the noise bench in CI at every corner (stretch row dynamic_range, goal
       67 dB)
   * - DR28
     - medium
     - A half split of the pole resistor over its well leaves the shape term
       at e/24.
     - The first 1/sqrt(3) of each pole resistor's length over the well
       (58.5 to 59.0% after tuning), where the term vanishes.
     - spec:suppression at every corner and spec:suppression_mismatch on the
       reduced network; ``make poles`` fails a section whose well share
       leaves 57 to 59%
   * - DR29
     - medium
     - A fault with the buffer's tie left closed cannot fail a row.
     - The planted fault takes the buffer's enable from PD, so VREFI floats
       while active.
     - fault refbuf_enable_from_pd (spec:suppression)
   * - DR30
     - medium
     - A twelfth op-amp at 60 uA leaves 27 uA to the current limit, and a
       twelfth 5 pF Miller capacitor breaks the MIM budget.
     - The buffer draws at most 30 uA (30.0 uA built) with a 4.38 pF Miller
       capacitor, and the macro at most 710 uA until the op-amp gets an
       output stage; twelve Miller capacitors of 4.38 pF.
     - spec:active_current (supply bench); the MIM count of ``make poles``
       and tests/test_poles.py

Third stage
-----------

The reduced network and a class AB op-amp were first built together, and the
class AB op-amp's operating point failed in half the mismatch samples. The plan
was changed to land the network on the class A op-amp first and to add the
fuse-backed trim register, and the changed plan was reviewed again. DR32, DR34
and DR35 belong to the trim register, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 36 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR31
     - high
     - Under the sign-off options (noopiter) ngspice drops every nodeset, so
       a settle-mode point read back as nodesets would do nothing: a
       cross-coupled latch lands on its metastable point either way.
     - The nodeset attempt runs under ``optran 1 1 1 0 10u 0``. The
       settle-mode point itself is reached by a 100 us transient from
       power-down with SETTLE forced high, because Newton on the whole macro
       failed in 16 of 42 sample decks in either mode.
     - tests/test_ngspice.py (a latch deck follows its nodeset both ways under
       the benches' options and the composed control block, and not under
       noopiter); every macro bench prints the aid that reached its point
   * - DR32
     - high
     - The register's flip-flops leak about 27 nA each at fast_hot, unseen by
       any bench.
     - The power-down row covers both supplies, and the register's leakage is
       printed beside it.
     - not built: ``signoff/pending`` trim_register
   * - DR33
     - medium
     - A 3:4 mirror load balances only at a 4:3 pair current and leaves about
       20 mV of systematic offset, 0.2 V at I and Q.
     - The mirror stays 1:1, and the feedback pole is raised by gain-pair
       units of 4.4 x 500 um in place of 4 x 550 um at the same W L.
     - tests/test_opamp.py (the op-amp bench's systematic offset within its
       0.5 mV budget); spec:feedback_pole at slow_cold
   * - DR34
     - medium
     - PD can be released before the trim code is valid.
     - Internal PD is the PD pin or not LOADED.
     - not built: ``signoff/pending`` trim_register
   * - DR35
     - medium
     - A level shifter whose input cannot flip its latch still reads right
       in an operating point that starts with the code on its pins.
     - The shifter is sized at sf, -40 C and 3.6 V, and its own row loads
       the code from a register reset.
     - not built: ``signoff/pending`` trim_register
   * - DR36
     - high
     - After a frame and 2 ms of power-down, wake-up took 3.9 ms: floating
       first stages kept every output driver draining the VREF pin.
     - A 1/1 um clamp on HOLD holds each op-amp's first stage at VSS.
     - spec:wake_after_frame (frame bench, 2 and 10 ms)
