Design review
=============

The plan was reviewed before design work against the specification and its
locked limits, and a second review added two cases about the envelope (rows
1 to 12). After the first circuit a third round decomposed the ripple span
of that circuit in a scratch copy and reviewed the revised plan (rows R1 to
R20). A review of the built design, with a clean-clone CI read as a designer
would and a timed piece of ``top``, gave rows T1 to T11, of which T5 and T10
are taken here. Row C1 comes from a run at a crossing of the corners that no
bench had covered, and row C2 from ``top`` with ``rst_n`` released at
another phase. The table keeps each failing case that held for the plan, its
severity, the fix, and the run that covers it with that run's latest result.
Results name their bench. ``mt_core`` is simulated from its extracted layout
in every bench, and the other blocks are schematics. Cases marked open are
listed in ``signoff/pending``.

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
     - Met. Span 11.9, 38.7 and 28.3 ps pp at tt, ss and ff at the codes
       nearest 250 ps (8, 11 and 5), and 47.8 ps at ss devices, 1.62 V and
       85 C (row C1), extracted core. The stages are now starved on the
       PMOS side only (rows R1 to R3).
   * - 2
     - A restoring stage balanced at tt splits rise and fall by 3 to 5 % each
       way at ss, which the ring cannot trim.
     - High
     - Every edge of ``mt_dcell`` has one NMOS-starved and one PMOS-starved
       transition.
     - ``dline`` per edge; ``top`` ``unit_delay_ps`` per edge at every corner
     - Rise and fall at code 8 are 243 and 248 ps at tt, 288 and 289 ps at
       ss, and 210 and 218 ps at ff (``dline``, extracted). After the search
       (``top``) the worst pulses lie between 242.6 and 246.9 ps at tt,
       242.1 and 242.8 ps at ss, and 240.0 and 254.0 ps at ff.
   * - 3
     - An unstarved calibration mux is outside the trim and pulls the trimmed
       delay to 236 ps at ss.
     - High
     - ``mt_mux`` is a starved tri-state inverter with the devices of
       ``mt_dcell``, so its delay is a fixed fraction m of the unit delay.
     - ``dline`` ring run at tt, ss and ff; ``top`` at ss and ff
     - m is 1.14, 1.06 and 1.18 at tt, ss and ff on the extracted line.
       The target of ``mt_cal``, 131 edges of ``ring_div``, is the count of
       a 242.8 ps ring with the ss value.
   * - 4
     - A linear current DAC gives unequal steps, a code 8 far from 250 ps and
       no spare code at ss.
     - High
     - Binary diode units switched on the DAC's input side, bits inverted,
       so the delay is linear in the code.
     - ``dline`` at tt (code range, mid-code error); ``dline`` at ss and ff
     - Met at tt. Code range 34.5 to 38.1 % at both ends and edges, steps
       11.7 and 12.2 ps, mid-code error -2.7 and -0.7 %. The DAC's units are
       now cascoded and switched by their cascode gates (row R2). ss trims
       at code 11 and ff at code 5.
   * - 5
     - The trim budget left out the ripple and understated the count step,
       leaving 226.5 ps at tt.
     - Medium
     - Ripple added to the budget. ``unit_delay_ps`` is the worst of all
       pulses after the search, on each edge, over at least one ripple period.
     - ``top`` at every corner
     - Met at every corner: 242.6 to 246.9 ps at tt (code 8), 242.1 to
       242.8 ps at ss (code 11) and 240.0 to 254.0 ps at ff (code 5).
   * - 6
     - A handshake after each window costs 2.42 us, and a count read one cycle
       after the window is still moving.
     - High
     - The count is compared two reference cycles after the window with no
       handshake, and the next bit is set in the same cycle.
     - ``logic`` (random phase, ring_div periods from 3.7 to 16 ns); ``top``
     - ``logic`` has 0 failures. The compare moved to three cycles after the
       window (final code at 143 cycles, 2.29 us), because at 16 ns the
       counter stopped only 52 ps before the compare. Each window now opens
       a cycle after its code change (row C2), and ``top`` holds the final
       code 2.35 us after reset release at tt and 1.78 us at ss and ff.
   * - 7
     - Codes 0 and 15 are never the answer on transistors.
     - Medium
     - The ``logic`` bench covers both ends with a ring model. A recorded
       make target runs ``top`` with the target moved to code 0 and 15.
     - ``logic``; recorded end-of-range runs
     - ``logic`` passes at both ends. ``make search-ends`` runs ``top`` at
       each corner with the target forced to each end, recorded in the
       search-ends record (Search from the ends of the code range).
   * - 8
     - The shared bias chain moves every tap together and counts in full in
       the mismatch figure.
     - Low
     - Shared devices are sized for about 1 to 2 % each. The bench also
       prints the spread of adjacent-tap differences, ungated.
     - ``mismatch`` at tt
     - Met. sigma/mean 2.7 % (rise) and 2.2 % (fall) over 30 draws
       (``signoff run``, extracted core).
   * - 9
     - The logic's power is missing from the power figure.
     - Low
     - The logic's clock is gated off once done is set. Its power comes from
       its flow.
     - ``logic`` (no gated clock edge after done); ``flow`` power report
     - Clock gate checked in ``logic``. The kit's clock-gating cell is timed
       in the flow, and the logic draws 1.7 uW after ``done`` (``flow``,
       tt Liberty) against 1.146 mW for the IP (``top``, tt).
   * - 10
     - A planted fault on a row of ``top`` costs about 35 CPU minutes.
     - Low
     - No planted fault aims at a row of ``top``.
     - CI wall time
     - The faults aim at ``dline`` (a reference resistor at half length),
       ``iref`` (the reference's output filter drawn to VSS), ``logic``
       and the layout's LVS. ``top`` took 14 to 19 CPU minutes a corner in
       the clean-clone runs of 19.7 minutes on six cores and 40.6 minutes
       on two, and up to 53 on the same machine when it ran slower (design
       notes, "Bench limits").
   * - 11
     - ``env`` is biased only through a resistive divider, so its average sits
       at mid-rail and the rest level before each pulse falls by about
       0.175 V once a 124.8 MHz stream has run.
     - Medium
     - ``mt_summer`` has no resistor on ``env``. A transmission gate joins
       ``env`` to a decoupled mid-rail divider while every tap is low and opens
       before the first unit moves, so no charge leaves ``env`` during a pulse.
     - ``top`` row ``envelope_rest`` (at most 30 mV)
     - Met. 12.1, 17.1 and 12.3 mV at tt, ss and ff (``top``).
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
       load. Now 1985, 2128 and 1907 ps at tt, ss and ff, with eight steps
       (row R16).
   * - R1
     - A fully starved stage's delay does not go as VDD^(1-k), so the
       reference's exponent made most of the first circuit's span at tt.
     - High
     - The reference's 20 MHz gain is designed separately from its static
       exponent: its output gate is filtered to VDD and its output is
       cascoded.
     - ``ripple`` at tt, ss and ff, reference term
     - Met. The reference term is under 1 ps at every corner (extracted core).
   * - R2
     - The DAC was no cascode mirror, its series switches had 74 to 83 mV of
       overdrive and its leg fell into triode at ss.
     - High
     - Cascoded units on the diode side, switched by their cascode gates
       between a cascode bias referred to VSS and VSS. Low-Vt starve devices
       and diode give the leg room for one cascode. A 4 pF bypass ties
       ``vbp`` to VDD.
     - ``ripple`` DAC and mirror term; ``dline`` at every corner
     - DAC and mirror term -3.9 ps at ss, -6.0 ps at tt and -4.2 ps at ff
       (rise, extracted).
   * - R3
     - The stages sped up with VDD at ss and slowed down at ff.
     - High
     - PMOS-starved stage with low-Vt inputs. Its spread between ss and ff
       stays near 0.6 in d ln span / d ln VDD, and the input width centres
       it (design notes, "PMOS-starved stage").
     - ``ripple`` stages term at each corner
     - Stages term -28.5, +9.3 and +19.1 ps at ss, tt and ff (rise,
       extracted). At ss devices, 1.62 V and 85 C see row C1.
   * - R4
     - ``ripple`` held code 8 at every corner.
     - High
     - ``ripple`` and ``dline`` find the code nearest 250 ps in their own
       runs by a binary search and hold it.
     - ``ripple`` and ``dline`` print the code
     - Codes 8, 11 and 5 at tt, ss and ff (extracted).
   * - R5
     - The static slope understates the 20 MHz response.
     - Medium
     - The budget is taken from ``ripple``, and the static slope of
       ``dline`` gates nothing.
     - ``ripple``
     - Span 11.9, 38.7 and 28.3 ps pp at tt, ss and ff against 50 (extracted).
   * - R6
     - No spare codes at ss once extracted.
     - High
     - Range centred with six fixed units and a reference raised by 10 %, and
       an own row ``trim_spare_codes`` (at least 2).
     - ``dline`` at every corner
     - Spare codes 7, 4 and 5 at tt, ss and ff (extracted).
   * - R7
     - Rise and fall split and the pulse was 2240 ps at ss.
     - High
     - Every cell edge passes one slow starved rise and one fast fall, with
       ``mid`` loaded like a tap. The pulse-width controller carries a copy
       of ``dmux`` and ends the pulse on the chain's fast edge.
     - ``top`` rows ``unit_delay`` and ``chip_pulse_width`` at every corner
     - See rows 2, 5 and 12.
   * - R8
     - Test inputs described as made by hand.
     - Low
     - Each test input has the command that made it.
     - ``tests/cases/README.md``
     - Met. Every input there is made by the command that the README gives,
       and each command reproduces its committed file.
   * - R9
     - Filtering the reference fully breaks ff, where the reference cancelled
       the stages.
     - High
     - The PMOS-starved stage's own term is small enough at ff that the
       reference is filtered to a gain near zero.
     - ``ripple`` at ff
     - Met at ff, 28.3 ps (extracted).
   * - R10
     - Three budgets added as magnitudes exceed the row.
     - Medium
     - The terms are printed signed, and the sum is judged by the row itself.
     - ``ripple`` terms
     - At ss the DAC and stages terms are -3.9 and -28.5 ps (rise), and the
       span is 38.7 ps.
   * - R11
     - The ss step and the trim left one code spare at ss.
     - Medium
     - Own row on the spare codes.
     - ``dline`` at ss
     - Spare codes 4 at ss. The ss step is 14.1 ps (5.6 % of 250 ps),
       within the plan's 6 %.
   * - R12, R18
     - The ring arithmetic assumed m = 0.5, and a target from the tt step
       leaves the ss search slow.
     - Medium
     - m is re-measured on the extracted line (1.06, 1.14 and 1.18 at ss,
       tt and ff), and the target (131 edges of ``ring_div``) is the count
       of 242.8 ps, about half an ss step below 250 ps, with the ss mux. A
       target worked out with tt's mux ended the ss search on code 11
       (260 ps).
     - ``dline`` ring; ``top`` unit delay; ``logic``
     - See row 5. ss ends on code 11. The logic bench covers ring_div
       periods up to 16 ns.
   * - R13
     - ``top`` exceeds its CPU bound.
     - Medium
     - A relative tolerance of 2e-3, device bypass and a 50 ps step limit
       in ``top``, which moved its figures at tt by at most 1.3 ps.
     - CI time printed
     - The setting was replaced after rows T5 and T10, since it moved the
       figures at ff against a tight reference. See T10 for the run time.
   * - R14, R19, R20
     - The PMOS-starved stage was the flattest found, but its ss term needed
       a lever, and a starve device next to the output was worse.
     - High
     - Starve device kept at the rail. Low-Vt starve devices (with the
       diode) and wider inputs (now 7.8 and 3 um, row C1) move the stage's
       ss term from -0.44 towards zero while ff stays under its budget.
     - ``ripple`` with its terms
     - See R3. Attempts are listed in the design notes ("Ripple row
       attempts").
   * - R15
     - With the PMOS-starved stage no reference gain helps at ss.
     - High
     - Reference filtered to a gain of 0.02 to 0.03.
     - ``ripple`` reference term
     - Met, see R1.
   * - R16
     - A single PMOS-starved mux shortens every pulse by nearly a unit
       delay.
     - High
     - ``mt_pwc`` drives an enabled copy of ``mt_mux`` with ``tap0``'s load
       before its width cells.
     - ``top`` rows ``chip_pulse_width`` and ``envelope_steps``
     - Eight steps at every corner. Width 1985, 2128 and 1907 ps at tt, ss
       and ff, after a gate load was added on each width node.
   * - R17
     - Starve devices and diode of different flavours double the ss step.
     - High
     - One flavour (low-Vt) and one length (0.5 um) for the diode and every
       starve device.
     - ``dline`` steps at every corner
     - Steps 11.7, 14.1 and 10.0 ps at tt, ss and ff (rise, extracted).
   * - T5
     - ``top`` ran with trtol 1, the Sparse solver and device bypass. ngspice
       lowers trtol to 1 for the whole circuit when an XSPICE device is
       present, and with bypass the ring period wandered by 0.5 to 2 %
       between 100 ns windows of one code.
     - Medium
     - KLU, no bypass, reltol 1e-3 and a 25 ps step limit, each setting
       checked against a tight reference at every corner. trtol stays at 1,
       because restoring 7 with ``xtrtol`` moved the worst pulse by 1.9 ps
       and the chip pulse by 6 ps.
     - ``make top-reference`` (record "Simulator setting of top against a
       tight reference"); design notes, "Simulator setting of the top
       bench"
     - Within every tolerance at tt, ss and ff: 0.06 ps on the unit delay,
       0.2 ps on the chip pulse, ring period 0.03 %. The committed setting
       had wandered by 0.55 to 4.5 % within a code and put the worst pulse
       at ff 2.4 ps short.
   * - T10
     - The sign-off's cost exceeds its budget before anything is added:
       about 264 CPU minutes in the review's CI, 178.6 in a clean-clone CI
       run here, against a 2-core machine's 100 minutes.
     - High
     - ``ripple``'s diagnostic runs moved to ``make ripple-terms``; the
       reference fault aimed at the ``reference_gain`` row of the short
       ``iref`` bench; KLU; shorter trim trials and ``mismatch`` runs; the
       CPU of every run recorded.
     - CPU table in the design notes ("Sign-off cost"); clean-clone CI runs
       on 8 cores and pinned to two
     - Met when it was built: a clean-clone CI took 31.7 minutes on 8 cores
       and 55.2 minutes pinned to two, with 116 to 119 CPU minutes against
       178.6 before. Missed on a machine that ran about 1.8 times slower:
       53.0 minutes on six cores and 104.0 pinned to two.
   * - C1
     - At ss devices, 1.62 V and 85 C the span moved 63.6 ps pp, starve
       devices near triode.
     - High
     - Starve devices 24 um, inputs 7.8 um, DAC diode 5.8 um.
     - Own row ``ripple_span_slow_hot``
     - Met, 47.8 ps (code 13).
   * - C2
     - ``top`` at ff kept code 6, its count on the target, rising unit
       delay 229.5 ps.
     - Medium
     - Both edges counted, target 131, window a cycle after the change.
     - ``top``, reset released at 66 ns
     - Met, ff ends on code 5.
