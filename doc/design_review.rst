Design review
=============

The plan was reviewed before design work against the specification and its
locked limits, and a second review added two cases about the envelope. The
table keeps each failing case that held for the plan, its severity, the fix,
and the run that covers it with that run's latest result. Results are from
schematic simulations through ``signoff sim`` or ``signoff run``. Cases
marked open are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 24 20 21

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Result now
   * - 1
     - An unstarved restoring inverter is a third of the unit delay at ss and
       moves the span by 55 to 76 ps pp for 100 mV of ripple.
     - High
     - Both inverters of ``mt_dcell`` are starved on both sides, and the
       reference exponent is chosen (0.73 to 0.86 at the three corners).
     - ``ripple`` at tt, ss and ff; ``dline`` static slope at VDD +-50 mV
     - Open. Span 101, 307 and 34 ps pp at tt, ss and ff, at the codes
       nearest 250 ps (8, 13 and 8). At ss the reference, the DAC and
       mirror and the stages give -92, -80 and -133 ps on the rising edge.
       Static slope at code 8 is -0.69 and -0.39 (rise, fall) at tt, -1.67
       and -1.20 at ss, +0.26 and +0.41 at ff. The starved stack runs out of
       headroom at ss (design notes, "Supply slope depends on the corner").
   * - 2
     - A restoring stage balanced at tt splits rise and fall by 3 to 5 % each
       way at ss, which the ring cannot trim.
     - High
     - Every edge of ``mt_dcell`` has one NMOS-starved and one PMOS-starved
       transition.
     - ``dline`` per edge; ``top`` ``unit_delay_ps`` per edge at every corner
     - Rise and fall at code 8 are 257 and 254 ps at tt and 242 and 240 ps at
       ff, but 347 and 320 ps at ss. After the search (``top``) the worst pulses are 265 and 260 ps
       at tt and 265 ps at ff, but 281 and 215 ps at ss. Open at ss.
   * - 3
     - An unstarved calibration mux is outside the trim and pulls the trimmed
       delay to 236 ps at ss.
     - High
     - ``mt_mux`` is a starved tri-state inverter with the devices of
       ``mt_dcell``, so its delay is a fixed fraction m of the unit delay.
     - ``dline`` ring run at tt, ss and ff; ``top`` at ss and ff
     - m is 1.23, 1.15 and 1.20 at tt, ss and ff. The target count of
       ``mt_cal`` (64) assumes m = 1.24.
   * - 4
     - A linear current DAC gives unequal steps, a code 8 far from 250 ps and
       no spare code at ss.
     - High
     - Binary diode units switched on the DAC's input side, bits inverted,
       so the delay is linear in the code.
     - ``dline`` at tt (code range, mid-code error); ``dline`` at ss and ff
     - Met at tt. Code range 39 to 58 % at both ends and edges, steps 16.0 and
       16.7 ps, mid-code error +1.4 and +2.8 %. Code 8 is 28 to 39 % slow at
       ss, so ss trims near code 13; ff is 3 to 4 % fast at code 8.
   * - 5
     - The trim budget left out the ripple and understated the count step,
       leaving 226.5 ps at tt.
     - Medium
     - Ripple added to the budget. ``unit_delay_ps`` is the worst of all
       pulses after the search, on each edge, over at least one ripple period.
     - ``top`` at every corner
     - Met at tt (260 to 265 ps, code 8) and ff (265 ps, code 7). Open at
       ss, where the worst pulses are 281 and 215 ps at code 13.
   * - 6
     - A handshake after each window costs 2.42 us, and a count read one cycle
       after the window is still moving.
     - High
     - The count is compared two reference cycles after the window with no
       handshake, and the next bit is set in the same cycle.
     - ``logic`` (random phase, ring_div periods from 3.7 to 14 ns); ``top``
     - ``logic`` has 0 failures. ``top`` holds the final code 2.23 us after reset
       release at tt and 1.68 us at ss and ff.
   * - 7
     - Codes 0 and 15 are never the answer on transistors.
     - Medium
     - The ``logic`` bench covers both ends with a ring model. A recorded
       make target runs ``top`` with the target moved to code 0 and 15.
     - ``logic``; recorded end-of-range runs
     - ``logic`` passes at both ends. The recorded runs are not built yet.
   * - 8
     - The shared bias chain moves every tap together and counts in full in
       the mismatch figure.
     - Low
     - Shared devices are sized for about 1 to 2 % each. The bench also
       prints the spread of adjacent-tap differences, ungated.
     - ``mismatch`` at tt
     - Met. sigma/mean 4.1 % (rise) and 3.3 % (fall) over 30 draws in
       ``signoff run``. The rising edge is above the 3.5 % budget.
   * - 9
     - The logic's power is missing from the power figure.
     - Low
     - The logic's clock is gated off once done is set. Its power comes from
       its flow.
     - ``logic`` (no gated clock edge after done); ``flow`` power report
     - Clock gate checked in ``logic``. The flow is not built yet.
   * - 10
     - A planted fault on a row of ``top`` costs about 35 CPU minutes.
     - Low
     - No planted fault aims at a row of ``top``.
     - CI wall time
     - The faults aim at ``dline`` and ``logic``. ``top`` takes 27 to 30
       minutes at tt on one thread, over the plan's 15 minutes at ss.
   * - 11
     - ``env`` is biased only through a resistive divider, so its average sits
       at mid-rail and the rest level before each pulse falls by about
       0.175 V once a 124.8 MHz stream has run.
     - Medium
     - ``mt_summer`` has no resistor on ``env``. A transmission gate joins
       ``env`` to a decoupled mid-rail divider while every tap is low and opens
       before the first unit moves, so no charge leaves ``env`` during a pulse.
     - ``top`` row ``envelope_rest`` (at most 30 mV)
     - Met. 11.7, 17.0 and 11.9 mV at tt, ss and ff.
   * - 12
     - No figure checks the 2.0 ns chip pulse. A 1.6 ns pulse gives seven steps
       and a better sidelobe, so every row passes.
     - Medium
     - ``top`` measures the pulse width at tap0 after the search and counts
       the envelope's steps.
     - ``top`` rows ``chip_pulse_width`` (within 8 % of 2.0 ns) and
       ``envelope_steps`` (exactly 8)
     - The first ``top`` run at tt found this fault in the design itself:
       1.68 ns and seven steps, because the width cells lacked the divider
       load. Now 2148, 2240 and 2149 ps at tt, ss and ff, with
       eight steps at every corner. The width is open at ss.
