Mautap datasheet
================

Mautap is a self-calibrating pulse shaper for the ultra-wideband ranging
transmitter of a wireless microcontroller, in SKY130 with 1.8 V devices. Each
2 ns chip pulse from the baseband runs down a seven-tap current-starved delay
line with a unit delay of 250 ps, and eight equal switched-capacitor units add
the eight taps into a mid-rail output (``env``). The output is an eight-step
trapezoidal envelope for the power amplifier's amplitude path. At power-up
the calibration logic closes the line into a ring through its calibration
mux, counts the ring against the 62.4 MHz reference, and sets the 4-bit bias
DAC by a binary search. The unit delay then holds while the logic of the
microcontroller puts ripple on the shared supply. The carrier, the
oscillator and the power amplifier are outside this IP.

Block diagram
-------------

::

   in --> mt_pwc --pw_n--> dmux --> tap0 --> D1 --> ... --> D7 --> tap7
          (8 unit delays)          ^                              |
                                   +---- calmux (cal) <-----------+
   tap0..tap7 --> mt_summer (8 units, cap_mim_m3_1) --> env (200 fF)
   tap7 --> mt_div2 --> ring_div --> mt_cal --> code[3:0], cal, mute, done
   mt_iref --> mt_dac (code[3:0]) --> vbp --> every starved stage

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Function
   * - ``mt_iref``
     - Reference current through a ``res_high_po`` resistor, rising with
       the supply (exponent 0.80 to 0.82), output gate filtered against
       20 MHz ripple
   * - ``mt_dac``
     - 4-bit binary cascode mirror, six fixed and 1, 2, 4, 8 switched units,
       into the PMOS diode that sets ``vbp``
   * - ``mt_dcell``
     - One unit delay, two inverters starved on the PMOS side from ``vbp``
   * - ``mt_mux``
     - Starved tri-state inverter, used as ``dmux`` (pulse path) and
       ``calmux`` (ring path)
   * - ``mt_core``
     - Line of seven cells, both muxes and the DAC, drawn in Magic
   * - ``mt_pwc``
     - Latch set by the chip pulse's rising edge and reset through a copy of
       ``dmux``, seven delay cells and a half cell, so the pulse is about 8
       unit delays wide
   * - ``mt_summer``
     - Eight identical units (``mt_summer_unit``), each a gated tap receiver,
       three delay inverters, a predriver and a driver into a 16 fF MIM
       capacitor on ``env``, with a rest switch to the mid-rail divider
   * - ``mt_div2``
     - Divide-by-two of ``tap7`` for the counter, enabled by ``cal``
   * - ``mt_cal``
     - Calibration logic (SystemVerilog), clock-gated after ``done``

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``in``
     - input
     - Chip pulses, 2.0 ns wide, at up to 124.8 MHz; only the rising edge
       is used
   * - ``clk``
     - input
     - 62.4 MHz reference clock of the calibration logic
   * - ``rst_n``
     - input
     - Asynchronous reset, active low; its release starts the calibration.
       Release it at least 1 us after ``VDD`` has settled (Calibration)
   * - ``env``
     - output
     - Envelope, at mid-rail at rest, rising by about 0.7 V in eight steps;
       load 200 fF
   * - ``done``
     - output
     - Asserted when the calibration has ended and pulses pass
   * - ``VDD``, ``VSS``
     - supply
     - 1.62 to 1.98 V, shared with digital logic

``code[3:0]``, ``cal``, ``mute`` and ``ring_div`` run between ``mt_cal`` and
the analog blocks and are not pins of the IP. ``mute`` blocks the chip
pulses at ``mt_pwc`` and holds the summer's units off while the ring runs.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply ``VDD``
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Supply ripple, 20 MHz
     -
     -
     - 100
     - mV pp
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Reference clock
     -
     - 62.4
     -
     - MHz
   * - Pulse repetition frequency
     -
     - 124.8
     -
     - MHz
   * - Chip pulse width at ``in``
     -
     - 2.0
     -
     - ns
   * - Load on ``env``
     -
     - 200
     -
     - fF

The corners of characterisation are tt (1.8 V, 27 C), ss (1.62 V, -40 C,
resistors and capacitors high) and ff (1.98 V, 85 C, resistors and
capacitors low). The ripple row is also judged at ss devices, 1.62 V and
85 C. The testbenches drive ``clk``, ``rst_n`` and ``in`` through
50 ohm with 100 ps edges and put 100 mV pp of 20 MHz ripple on ``VDD``.

Calibration
-----------

The search starts when ``rst_n`` is released and runs on ``clk``.

Release ``rst_n`` at least 1 us after ``VDD`` has settled inside 1.62 to
1.98 V. An earlier release fails, because the bias is still starting and
the search can end outside the unit-delay limits of 230 to 270 ps. The
filter capacitors of the reference and the DAC are tied to ``VDD``, so the
starve current starts near zero when the supply rises and no circuit in the
IP signals when it has settled. From the end of a supply ramp of 20 ns to
100 us, the reference's current is within 1 % of its final value after at
most 0.49 us, and ``vbp`` within 1 mV after at most 0.53 us (a scratch
transient of the ``iref`` deck with the extracted core, design notes,
"Reference").

The search runs once after each release of ``rst_n``, and the code it
finds is then held. The trim holds at the temperature and the static
supply at which it was taken, and against ripple on the supply, but the
unit delay at a held code moves with temperature and with the static
supply. Pulse ``rst_n`` low again to recalibrate after the temperature or
the static supply has moved: the search restarts from code 8, ``mute``
blocks the chip pulses and holds ``env`` at rest until ``done`` rises
again, and no wait is needed while the supply stays up. The logic bench
(``logic``) runs its searches back to back this way, each after ``rst_n``
held low for three cycles of ``clk``.

.. list-table::
   :header-rows: 1

   * - Phase
     - Reference cycles
     - Action
   * - Reset synchroniser
     - 2
     - ``mute`` and ``code`` = 8 held
   * - Start
     - 1
     - ``cal`` closes the ring
   * - Four steps, code3 to code0
     - 4 x 36
     - The bit is set, and from the next cycle both edges of ``ring_div``
       are counted over 32 cycles. The count is compared with the target
       three cycles after the window, and the bit is cleared if the count
       is above it
   * - Drain
     - 2
     - ``cal`` falls, the line empties, then ``mute`` falls and ``done``
       rises
   * - Done
     -
     - The logic's clock is gated off until the next reset

The final code is held 147 cycles (2.36 us) after reset release and ``done``
rises two cycles later. The cycle between a code change and its window lets
the bias settle from the step. Both edges of ``ring_div`` are counted, so
one count is about 0.75 % of the unit delay, and a trial code is kept when
it counts at most 131 edges. With the ss mux delay measured on the extracted
line (1.06 unit delays, against 1.14 at tt and 1.18 at ff, ``dline``), 131
edges in the 512.8 ns window are, by arithmetic, a ring whose unit delay is
242.8 ps, about half an ss code step (14.1 ps) below 250 ps. The ff line's
rising edge is about 4 % faster than its falling edge, so the target also
lies under the count that the code above ff's trim reads in its window,
whose rising unit delay is under 230 ps (design notes, "Count at the
boundary at ff").

Electrical characteristics
--------------------------

Figures come from ngspice through ``signoff sim`` on the bench named, with
``mt_core`` simulated from its extracted layout (capacitance only) and the
other blocks from their schematics, with junction areas and estimated wire
loads (marked "extracted core"). ``top`` is the whole IP from reset with
``mt_cal`` in d_cosim. Model figures come from ``mautap/model.py``, fed by
the ``model`` bench's own block simulations at the same corner. Min and max
are taken over the three corners, with the corner in parentheses, and typ
is tt. The ``top``, ``dline``, ``ripple``, ``iref``, ``mismatch``, ``model``
and flow figures come from the clean-clone CI run of ``make check`` recorded
in the design notes ("Sign-off cost").
On the rising edge the steps between adjacent codes are 10.9 to 12.3 ps at
tt, 13.0 to 14.7 ps at ss and 8.6 to 10.8 ps at ff (``sweep``, extracted
core).
In the two rows of tap span under 100 mV pp, 20 MHz ripple, each tap is
timed where it crosses half the mean supply. Timed at half the instantaneous
supply, the span is larger, and at ss devices, 1.62 V and 85 C it exceeds
50 ps pp.

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 8 13 16

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Unit delay after the search, worst pulse of each edge
     - 240.0 (ff)
     - 242.6 to 246.9
     - 254.0 (ff)
     - ps
     - 230 to 270
     - ``top``, extracted core
   * - Mean unit delay after the search, rise / fall
     - 241.4 / 252.4 (ff)
     - 243.7 / 248.6
     - 244.7 / 245.6 (ss)
     - ps
     -
     - ``top``, extracted core
   * - Code found by the search
     - 5 (ff)
     - 8
     - 11 (ss)
     -
     -
     - ``top``, extracted core
   * - Search holds its final code, from reset release
     - 1.777 (ss, ff)
     - 2.354
     - 2.354 (tt)
     - us
     - at most 2.4
     - ``top``, extracted core
   * - Chip pulse at ``tap0``, worst pulse
     - 1907 (ff)
     - 1985
     - 2128 (ss)
     - ps
     - 1840 to 2160
     - ``top``, extracted core
   * - First envelope sidelobe, worst pulse
     - -25.54 (ss)
     - -25.52
     - -25.46 (ff)
     - dBc
     - at most -24
     - ``top``, extracted core
   * - Steps on the rising envelope, fewest of any pulse
     - 8
     - 8
     - 8
     -
     - exactly 8
     - ``top``, extracted core
   * - Envelope full scale above rest
     - 687.8 (ff)
     - 701.3
     - 701.3 (tt)
     - mV
     -
     - ``top``, extracted core
   * - Rest level of ``env`` from mid-rail
     - 12.1 (tt)
     - 12.1
     - 17.1 (ss)
     - mV
     - at most 30
     - ``top``, extracted core
   * - Average power, 124.8 MHz PRF, ring open
     - 0.763 (ss)
     - 1.146
     - 1.822 (ff)
     - mW
     - at most 1.2 at tt
     - ``top``, extracted core
   * - Calibration logic power after ``done``
     -
     - 0.0017
     -
     - mW
     -
     - ``flow``, routed, tt Liberty
   * - DAC code range about 250 ps, each end and edge, at tt
     - 34.5
     -
     - 38.1
     - %
     - at least 30
     - ``dline``, extracted core
   * - Unit delay error at code 8, rise / fall
     - -15.9 / -12.9 (ff)
     - -2.7 / -0.7
     - +15.1 / +15.6 (ss)
     - %
     -
     - ``dline``, extracted core
   * - Code step, rise
     - 10.0 (ff)
     - 11.7
     - 14.1 (ss)
     - ps
     -
     - ``dline``, extracted core
   * - Code nearest 250 ps without ripple, codes spare
     - 5, 5 (ff)
     - 8, 7
     - 11, 4 (ss)
     -
     - at least 2 spare
     - ``dline``, extracted core
   * - Tap span under 100 mV pp, 20 MHz ripple, worse edge
     - 11.9 (tt)
     - 11.9
     - 38.7 (ss)
     - ps pp
     - at most 50
     - ``ripple``, extracted core
   * - The same at ss devices, 1.62 V, 85 C, code 13
     -
     -
     - 47.8
     - ps pp
     - at most 50
     - ``ripple``, extracted core
   * - Reference current into the DAC at code 8
     - 36.5 (ss)
     - 44.2
     - 54.7 (ff)
     - uA
     -
     - ``iref``, extracted core
   * - Reference supply exponent d ln I / d ln VDD, static (1 kHz)
     - 0.796 (tt)
     - 0.796
     - 0.817 (ss)
     -
     -
     - ``iref``, extracted core
   * - Reference supply gain d ln I / d ln VDD at 20 MHz
     - 0.0148 (ff)
     - 0.0166
     - 0.0269 (ss)
     -
     - at most 0.1
     - ``iref``, extracted core
   * - Tap delay mismatch, sigma / mean over 30 draws, rise / fall
     -
     - 2.7 / 2.2
     -
     - %
     - at most 5
     - ``mismatch``, extracted core
   * - First sidelobe, 95th percentile of 1000 draws, worse sample
     - -25.93 (ss)
     - -25.70
     - -25.42 (ff)
     - dBc
     - at most -24
     - ``model``
   * - Model tap span against the transistors', worse edge and sample
     - 2.91 (ff)
     - 3.33
     - 3.60 (ss)
     - %
     - at most 5
     - ``model``
   * - Stage delay mismatch, sigma / mean, 40 drawn cells
     - 1.27 (ff)
     - 1.28 to 1.30
     - 1.56 (ss)
     - %
     -
     - ``model`` block simulation, extracted cell
   * - Jitter of one stage edge, rms (estimate from ``.noise``)
     - 404 (ss)
     - 699 to 753
     - 783 (ff)
     - fs
     -
     - ``model`` block simulation, extracted cell
   * - Logic: setup slack, hold slack, routed violations
     -
     - 0.305, 0.110, 0
     -
     - ns, ns, -
     - at least 0, at least 0, 0
     - ``flow``, worst of slow and fast with a 5 % derate
   * - ``mt_core`` area
     -
     - 8991
     -
     - um2
     -
     - layout

Curves
------

The curves are drawn by ``doc/plots.py`` (``make plots``) from the run
folders of the benches named, and the layout's picture by
``layout/mt_core_png.py`` (``make layout``).

.. figure:: delay_vs_code.png

   Unit delay (open tap span over seven) against the DAC code, without
   ripple, at the three corners (``sweep`` bench of ``make curves``,
   extracted core).

.. figure:: envelope.png

   One envelope after the search at tt and its spectrum, with the first
   sidelobe marked (``top``, extracted core).

.. figure:: ripple_span.png

   Rising tap span under 100 mV pp, 20 MHz ripple at the code nearest
   250 ps, one point a pulse, less its mean (``ripple``, extracted core).

.. figure:: mt_core_layout.png

   Layout of ``mt_core``: the delay line and muxes in one row along the
   top, the DAC's common-centroid array below (8991 um2).

Open items
----------

Every row of the specification is met at every corner where it applies,
and the ripple row also at ss devices, 1.62 V and 85 C, where the span
moves 47.8 ps pp against 50. The unit delay after the search is within the
4 % stretch row (240 to 260 ps) at every corner. One stretch row, which
gates nothing, is missed: the sidelobe at or below -25.5 dBc at ff, where
the model gives -25.42 dBc. At ff the first and last stages of the line
are shorter than the others, which sets most of that sidelobe.

The whole sign-off of this version took 19.7 minutes on six cores and
40.6 minutes pinned to two, run at the same time from two clean clones,
within the budgets of 45 and 100 minutes, with ``top`` at 14 to 19 CPU
minutes a corner. The machine's speed varies from day to day, and earlier
runs of nearly the same circuits took up to 3 times the CPU time: 60.4
minutes on eight idle cores, and 53.0 and 104.0 minutes for a pair (design
notes, "Bench limits").
The jitter is an estimate from ``.noise`` at one operating point, because
ngspice has no periodic noise analysis. ``mt_pwc``, ``mt_summer``,
``mt_iref`` and ``mt_div2`` are not drawn and are simulated from their
schematics with estimated wire loads.

The wait before the release of ``rst_n`` rests on a scratch transient of
the bias alone. No bench runs the whole IP from a supply ramp, and no bench
has measured how far the unit delay moves at a held code with temperature
or with the static supply, so the datasheet gives no figure for that drift.
