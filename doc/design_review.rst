Design review
=============

The plan of Samdriv was reviewed before any circuit existed, by working
concrete cases through it at the worst corner, and a second time later. Each
finding below is a failing case that could be shown, with its fix and the
test or run that now covers it. No limit was eased.

Findings of the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 10% duty at 3.0 V: the coil valley is only -43 to -55 mA against the
       55 mA that a full swing of a 6 pF node needs, so the rising edge of sw
       can become hard-switched after the dead time.
     - serious
     - The low-side turn-off path leads the high-side one by 0.2 ns, so that
       errors lengthen the pulse. sw is kept near 6 pF. The 10% duty budget
       counts the hard-switched edge.
     - duty bench at 10% at every corner (duty_error, sw_crossings, valley_ma
       printed)
   * - R2
     - slow_cold at 10%: with a dead time that spreads 0.3 to 1.2 ns, the
       high side turns on after the node has rung back through 50%, and sw
       crosses 50% four times in a period.
     - serious
     - Dead time 0.25 to 0.4 ns rising and 0.25 to 0.9 ns falling at every
       corner, from a delay that tracks R C. Duty is time above 50%, and the
       bench prints the crossings per period.
     - duty bench at 10% and 90% at every corner (dead_time_rise,
       dead_time_fall, sw_crossings), and ``make crossings`` with resistors
       and capacitors against the transistors (``doc/crossings.md``)
   * - R3
     - ss, -40 C, vdd 1.62 V with vdrv 3.6 V: the latch PMOS is 1.5 times
       stronger than at 3.0 V and the shifter's pull-down edge slows to about
       2.5 ns.
     - serious
     - The pull-down stack is sized for twice the opposing PMOS current at
       that crossing, and the PMOS is weakened by length.
     - ``make crossings`` (the shifter's own bench and the duty bench at
       that crossing, ``doc/crossings.md``), and the shifter rows of
       signoff/core.toml on its extracted layout
   * - R4
     - typical and slow_hot at 10%: a precharge with a fixed R_on, a coil
       current started on an edge and a bias started under uic leave 20 to
       36 mA of coil-current error at clocks 11 and 12.
     - serious
     - The bench starts at the middle of an on-time, precharges with the
       corner's own R_on, starts the bias and latches settled, and runs
       thirteen clocks. It then holds the output at the average of sw over
       the last period for the first 9.5 clocks, because the precharge alone
       still left 9 to 13 mA at clocks 11 and 12.
     - steady bench and its rows steady_valley and steady_duty (clocks 11
       and 12 against 38 and 39, at 10%, 20%, 50% and 90%, typical and
       slow_hot), also run by ``make steady``
   * - R5
     - every corner: a 50% pwm into a discharged output drives the coil to
       1.7 to 2.1 A.
     - serious
     - The wake bench runs 10% pwm into a resistive 100 mA load, and the
       datasheet asks the controller to start at 10% or less.
     - wake bench at every corner (coil_peak_wake)
   * - R6
     - vin and vdrv up with vdd at 0 V: the cascode gates sit at 0 V, the
       latches power up at random and the high side can turn on.
     - serious
     - A vdd-absent hold in the level shifter forces both channels off.
     - powerup bench and its rows powerup_gh, powerup_gl, powerup_coil and
       powerup_hold, every corner and all four start states of the latches
   * - R7
     - en low: a start-up that acts while the loop carries no current also
       acts in power-down and draws about 26 uA.
     - serious
     - The start-up acts only while en is high.
     - power_down row at 105 C, with the planted fault that leaves the
       start-up ungated
   * - R8
     - No planted fault could move a model figure.
     - serious
     - Four faults, each aimed at a short bench: bias start-up (power_down),
       dead-time capacitor (nonlinearity), core MIM (the core's row),
       sequencer edge count (sequencer_bench).
     - the faults check of ``signoff run signoff/samdriv.toml`` and
       ``signoff run signoff/core.toml``: the bias fault fails power_down,
       the core MIM fault fails LVS of dead_time (see C5), the sequencer
       fault (release on the sixth edge) fails sequencer_bench; the
       dead-time capacitor fault (Ch four times too large,
       tests/faults/dead_time_capacitor_large.patch) moves the model's
       rising dead time from 0.57 to 0.65 ns at typical, but the
       nonlinearity row already fails at three corners without it, so it
       cannot be caught and stands in signoff/pending
   * - m1
     - The sw-rising path had one inversion more than the sw-falling path.
     - minor
     - Both requests come from one complementary stage.
     - duty bench, delay_rise against delay_fall
   * - m2
     - 8 mm of high-side PMOS gives about 0.8 ohm at typical.
     - minor
     - The high-side array is about 9 mm wide.
     - switch DC bench (benches/blocks/switch_tb.sp)
   * - m3
     - A 5 um2 cascode alone gives 0.14 ns of duty mismatch (3 sigma).
     - minor
     - Input and cascode devices of the shifter are at least 20 um2.
     - duty_error_mismatch (10 samples at typical)
   * - m4
     - The power-down bench with the output at 0 V leaves the low side's
       leakage untested.
     - minor
     - The bench runs with the output at 0 V and at vin.
     - power_down row
   * - m5
     - The 1.0 V dead-time thresholds read up to 0.25 ns short of the true
       non-conduction time at slow corners.
     - minor
     - The dead-time budget says so, and the windows keep that margin.
     - dead_time rows
   * - m6
     - At the crossings of resistors and capacitors against the transistors,
       a delay biased from the beta multiplier spreads 0.46 to 2.13 times.
     - minor
     - The delay tracks R C.
     - ``make crossings`` (``doc/crossings.md``)

Second review
-------------

A second reading of the plan raised four more cases. Each was run on the
schematic at the corner that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - slow_hot at 10%: with a rising non-conduction time near 0.5 ns the
       weak reversal leaves the node well short of vin when the high side
       turns on, and the averaged output at 10% loses about 1.3% of vin.
       The line through 10% and 90% then misses 20% by more than the 1%
       nonlinearity limit, although typical passes.
     - serious
     - The model must budget the rising non-conduction time at the slow
       corners. The rising dead time there is 0.27 to 0.53 ns on the
       schematic.
     - nonlinearity row, not built yet and pending with this rule
   * - S2
     - A signed duty error passes a row with only a maximum however short
       the sw pulse is, and the slow corners at 10% err in that direction.
     - serious
     - duty_error_pct is the largest magnitude of sw duty less pwm duty over
       the measured periods. The agreement figure error_pct must be a
       magnitude too.
     - tests/measure.test, with errors of each sign; the agreement rule is
       pending with model_agreement
   * - S3
     - With run high, all four shifter rails are low for a moment on both
       pwm edges, so gates that read the rails alone cannot tell turn-on
       from turn-off.
     - serious
     - Each dead_time side has a latch that keeps the last complete rail
       state and selects which falling rail acts next. Its state under the
       vdd-absent hold must be off.
     - duty bench at every corner and duty (both edges at 2 ns pulse
       widths); the hold's state is pending with the hold
   * - S4
     - A rising dead time of 0.25 ns at the shortest corner less a 3 sigma
       mismatch of 0.08 ns gives 0.17 ns, while the mismatch row runs only
       at typical.
     - serious
     - Mismatch samples run at the fast corners too. On the schematic the
       spread of 10 samples is about 0.01 ns (sigma 0.003 ns), and the least
       sample is 0.223 ns at fast_hot and 90%.
     - project row dead_time_rise_mismatch_fast (10 samples at fast_hot
       and 90%, the shortest point of a run of 10 samples at each fast
       corner and at 50% and 90% on the extracted core: 0.299 ns there,
       0.414 ns or more elsewhere)


Review of the first circuit
---------------------------

The first circuit was read at its netlists and at its schematic waveforms at
every corner, with steady averages from 40-clock runs and the switch channel
currents probed in a copy of the design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Steady averages of sw against duty at slow_hot bow 1.83% of vin from
       the line through 10% and 90% (typical 1.02%). At 10% the valley is
       only -20 mA, the node barely moves before the high side turns on,
       and the pulse loses about 0.6 ns against 50%.
     - serious
     - A per-cycle pulse-width correction in dead_time stretches each sw
       pulse by a share of its own rising lateness (``doc/correction.md``).
     - ``make linearity`` (``doc/linearity.md``), duty rows at every corner,
       and the nonlinearity row on the real-number model, whose transfer
       ``make model-check`` sets beside that record (within 0.84% of vin
       at 10% and 90% at every corner); the model gives 0.82% at typical,
       0.73% at fast_cold and 1.37 to 5.29% at the other corners, the
       transistors' record 1.22 to 4.09%, and the row is pending
   * - C2
     - slow_cold at 10%: delay_fall reads 0.176 ns, because the pwm fall is
       paired with the ring-back dip of sw after its rise. The true delay is
       about 2.1 ns.
     - serious
     - Each delay pairs an input edge with the settled sw edge that follows
       it.
     - ``tests/measure.test``, case with a ring-back dip before the true
       edge
   * - C3
     - typical at 20%: between clocks 11 and 12 and clocks 28 and 29 the
       valley moves 90 mA and the duty 0.44%.
     - serious
     - The start of the duty bench is corrected at its cause, at every duty.
     - steady rows at 10%, 20%, 50% and 90%, typical and slow_hot; on the
       extracted core they are met since dead_time senses gh, which stopped
       the output filter ringing at slow_hot and 10%
   * - C4
     - fast_hot at 90% with mismatch: the rising dead time is 0.223 ns
       against the 0.2 ns minimum.
     - serious
     - The rising dead time is centred in its window by the redesign of
       dead_time.
     - dead_time_rise_mismatch_fast
   * - C5
     - A MIM of about 20 fF behind 1 kohm, left unconnected, moves the
       rising delay by 14 to 25 ps, which no row fails.
     - serious
     - The layout fault is aimed at the check that a designer would rely on
       for that slip.
     - the faults check of ``signoff run signoff/core.toml``. A MIM of the
       redesigned dead_time left open moves no row past its limit (Ch moves
       on_hs by about 20 ps), so the fault is aimed at LVS
   * - C6
     - The second step adds about 340 CPU-minutes to CI at the plan's
       per-run ceilings.
     - serious
     - The powerup bench takes a step that suits its ramps, and each
       bench's run time is recorded.
     - the time of the whole CI run, in the README
   * - C7
     - The correction as first proposed overshoots with a full copy of the
       lateness, adds 0.22 to 0.27 ns at every duty, decides at vin/2 on the
       slow_cold plateau, and waits for the bias to release the hold.
     - serious
     - A share below one, the low-side lead removed, a sense trip near
       0.8 vin, and a clear and release through plain gates whenever run is
       low.
     - ``make linearity``, duty rows, disable bench (disable_off,
       coil_peak_disable) at every corner
   * - c1
     - The duty error spreads from -2.37% to about +1.5% over corners and
       duties.
     - minor
     - The duty error is re-centred, and the bench prints the signed error
       (duty_error_signed_pct) beside its magnitude.
     - duty rows
   * - c2
     - sw reaches -1.0 to -1.8 V in the falling dead time and overshoots vin
       by up to 1.6 V in the rising one (the switches' body diodes).
     - minor
     - Stated in the README.
     - none (a property of the power stage)
   * - c3
     - slow_cold at 10%: gh's fall pulls sw back through vin/2, which gives
       the four crossings of sw_crossings.
     - minor
     - Left to the redesign of dead_time.
     - sw_crossings
   * - c4
     - The 13-clock duty bench reads -23.5 mA of valley at slow_hot and 10%
       against -20.3 mA after 40 clocks.
     - minor
     - As C3.
     - steady rows
   * - c5
     - dead_time and the buffers are schematics of labels with no wires, and
       the level shifter gives no reason for its device sizes.
     - minor
     - The buffers' chains and the redesigned dead_time are drawn with
       wires, and every device carries a reason for its size.
     - none (read by hand)

Review of the pulse-width correction
------------------------------------

The correction of the dead-time generator (see ``doc/correction.md``) was
read before it was built, against the specification and the plan, with the
timings of the first circuit measured at the five corners and 10%, 50% and
90% duty (duty bench, schematic, copies with extra probes) and small decks
of a trial sense inverter, mirror and comparator.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - slow_hot at 10%: the high-side request goes off 2.61 ns after pwm
       rises, before sw reaches 0.8 vin at 2.76 ns, so a charge that also
       ended on the request would stop 0.15 ns early.
     - serious
     - The charge ends on the sw sense alone. The request going off only
       allows the discharge to start.
     - duty bench at slow_hot and 10%, and ``make linearity``
   * - P2
     - slow_hot at 90%: gl peaks at 0.752 vin and stays above 0.75 vin for
       0.03 ns, so a clear taken from gl would be a runt or missing.
     - serious
     - The clear is taken from ls_on, which swings fully, and gl is sensed
       through a low trip for the start of the charge.
     - duty bench at 90% at every corner
   * - P3
     - A comparator starved by one bias unit (5.6 uA at slow_cold, 20 uA at
       fast_hot) takes 1.19 to 2.26 ns to switch, a spread of 5.4% of duty.
     - serious
     - The comparator is starved by about ten units or is an unstarved gain
       stage switched off with the macro. Its delay with the hold gate is at
       most 0.37 ns at slow_hot and 90%, with a spread of at most 0.1 ns.
     - dead-time block bench at the five corners, duty rows
   * - P4
     - The budget, recomputed with k = 0.5: removing the lag inverters
       gives back 0.32 to 0.56 ns, and the charge time at 90% is 0.16 to
       0.45 ns longer than at 50%, so the duty error would span -0.83%
       (slow_hot, 10%) to +2.41% (slow_hot, 90%).
     - minor
     - k is chosen with ``make linearity`` with both ends corrected, and
       the duty error is re-centred on the built circuit.
     - ``make linearity``, duty rows
   * - P5
     - A disable bench with en falling 1 ns after sw rises misses the hold,
       which ends 3.0 to 3.2 ns after pwm rises.
     - minor
     - en falls at offsets from the high-side request going off that lie
       inside the hold.
     - disable bench at every corner (disable_off, coil_peak_disable),
       with en falling at 0.1, 0.5 and 0.9 of the hold
   * - P6
     - With both switches off, sw follows the output and can rest at the sw
       sense inverter's trip, where a trial inverter draws 14.2 uA at
       fast_hot.
     - minor
     - The sw sense is switched off with the macro.
     - power_down row, with a third case of the powerdown bench at the
       sense trip
   * - P7
     - Enable into a charged output, pwm high: the sw sense, reset to 0 V
       while idle, misses sw's rise; the hold stays closed.
     - serious
     - Reset with ls_on alone, preset high while idle, restore from gh.
     - wake_charged rows
   * - P8
     - The datasheet gave the power-down current without pwm and clk held
       low, and a duty error "from 10% to 90%" from three duties.
     - minor
     - Both statements name their conditions.
     - read by hand
