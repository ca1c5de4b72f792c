Design notes
============

Each note records a design failure met while the first transistor-level cut
was built, with its cause and the fix. Figures come from schematic
simulations. A figure marked ``dline`` is from that bench at the named corner
through ``signoff sim``. A figure marked "scratch" is from a one-off ngspice
deck with an ideal bias current, run while sizing, that is not kept in the
project.

Unscaled delay far above the plan
---------------------------------

The plan expects the part of the unit delay that does not scale with the
starve current to stay under 20 ps at tt. The first cell, with minimum-size
input devices, fitted ``t = a/I + b`` with b between 75 and 120 ps (scratch,
tt), and with the real tap loads the delay went only as I^-0.3 near code 8.
The input devices, not the starving devices, limited the edges, because each
stage is driven by the slow starved edge of the one before. As a result the
fast end of the code range reached only 24 to 26 % against the 30 % row.

Fix: input devices of 1.0 um (NMOS, low Vt) and 2.0 um (PMOS) at 0.15 um,
so the starving devices limit the current, and a DAC with five fixed units
(W(0)/W(15) = 4). The ``dline`` bench at tt then gives a code range of 39 to
58 % at both ends and a mid-code error of +1.4 to +2.8 %. The unscaled part
is still large, and the plan's budget for it is not met.

Supply slope depends on the corner
----------------------------------

With an ideal bias current, the slope d ln t / d ln VDD of one cell ranged
from -2.0 at ss to +0.7 at ff (scratch, regular-Vt inputs). At ss (1.62 V,
-40 C) the stack of four devices leaves the input devices with almost no
overdrive at mid-swing, so the edge slows sharply as VDD falls. At ff the
starved part dominates and goes as VDD at fixed current. No single reference
exponent cancels both. Low-Vt NMOS inputs and short, wide starving devices
narrowed the spread.

The reference exponent k was then set near 0.8 (see below), between what tt
and ff need. The ``dline`` bench gives static slopes of -0.69 (rise) and
-0.39 (fall) at tt, +0.26 and +0.41 at ff, and -1.67 and -1.20 at ss. The
plan's budget of 0.25 is not met at any corner, and ss is far outside it.
The ripple row stays open until this is solved.

Mirror ratio across channel lengths
-----------------------------------

The first DAC used diode units 1.5 um long, for matching at low current,
against starving devices 0.25 um long. A starve NMOS carried 6 uA where the
ratio of W/L predicted 26 uA (scratch, tt), because the threshold voltages of
the two lengths differ. Every device in the mirror chain (DAC units, starving
devices and the vbp replica) now has a length of 0.5 um.

Reference exponent
------------------

A resistor from VDD into a diode-connected NMOS gives k = VDD / (VDD - Vgs),
about 1.6 at tt and 2 at ss, which pushes the delay the same way as the
channel-length modulation of the starving devices. ``mt_iref`` instead feeds
the diode current to an NMOS eight times wider with a resistor in its source.
The resistor holds most of the difference in gate voltage, so the copied
current has k between 0.73 and 0.86 at the three corners (scratch op runs).
With a PMOS diode of 4/2 um, the copy lost headroom at ss and k rose to 3; a
shorter, wider PMOS (8/1 um) fixed it.

Calibration mux delay and tap0 load
-----------------------------------

With the enable switches of ``mt_mux`` next to the starving devices, the
disabled mux hung its inner nodes on tap0 whenever its input device was on.
The first tap delay was 252 ps against 230 ps for the middle taps (``dline``,
tt). The switches now sit next to the output and are narrower. The mux delay
is 1.24 unit delays (``dline`` ring, tt), which sets the calibration target
to 64.

Last tap carried the divider
----------------------------

Tap 7 drives the calibration mux and the divider, and its delay was 282 to
286 ps against 230 to 238 ps for the middle taps (``dline``, tt). Taps 0 to 6
now each carry a copy of the divider's input devices, and the tap delays at
code 8 agree within 3 ps except the first falling edge (+9 ps).

Rise and fall at tt
-------------------

With the stronger inputs, rise and fall differed by 13 % at code 8, because
the PMOS starve current was higher than the NMOS one and the two inverters of
a cell see different loads. The NMOS replica that feeds the PMOS diode was
narrowed from 3.2 to 2.2 um, which brings rise and fall within 1.2 % at tt
(``dline``). At ss they still differ by 8 % at code 8.

Pulse width
-----------

The delay cells of ``mt_pwc`` did not carry the summer load that the line's
taps carry, so the chip pulse at tap0 was 7.1 unit delays wide instead of 8
(scratch, tt). Each cell of the width delay now carries a copy of the
summer's input devices.

Time step
---------

ngspice stopped with "timestep too small" on a pulse edge at 18 ns, and at
clock edges once kit cells were present. The benches limit the time step to
10 ps, and every run sets ``minbreak=1p``.

Logic time step in d_cosim
--------------------------

The first ``top`` run at tt was voided by three lines of "time reversal in
Icarus Shim VPI", one at each code decision. ngspice had rejected an analog
step of 4 to 7 ps after the Verilog side had moved past it, and the shim flags
any step back longer than the simulation precision, then 1 ps. ``mt_cal`` now
has a precision of 100 ps, longer than any rejected step, and its inputs reach
the logic at most 100 ps late, which does not matter for a count against
16 ns reference cycles. The logic's own testbenches keep 1 ps.

Rest level at ss
----------------

With 100 mV of ripple on the supply, the rest level of ``env`` follows the
ripple's phase, because ``env`` settles to the mid-rail node through the rest
switch in the 4 ns between pulses. The first switch (1 um regular-Vt devices)
barely conducts at mid-rail at ss, and ``top`` at ss gave an offset of 33 mV
against the 30 mV of the ``envelope_rest`` row. A scratch run of the summer
alone with ripple gave 16.8 and 28.8 mV at tt and ss with that switch, and
12.2 and 17.0 mV with low-Vt devices 2 um wide, which the summer now uses. The
first step of the envelope shrinks from 98.7 to 98.1 % of its share at tt (96.8
% at ss), inside the 5 % budget.

Simulation time of the top bench
--------------------------------

The plan expected ``top`` to take 10 to 12 minutes at ss on one thread, with
330 MOSFETs. The design has about 455 (150 in the summer), and ngspice spends
about 12 ms on each time point (3.4 iterations). ``top`` takes about 27 minutes
at ss and ff and 27 to 30 minutes at tt, where one run passed its first
limit of 30 minutes while other runs shared the machine. Looser tolerances and Gear
integration did not help, and a time step larger than 25 ps makes ngspice stop
at pulse edges. The bench limit is set to 60 minutes, and the three corners
run in parallel in CI.

Short chip pulse flattered the sidelobe
---------------------------------------

After the line's taps gained the divider-input copies, the first full ``top``
run at tt gave a chip pulse of 1.68 ns at tap0 and only seven steps on the
envelope, with a first sidelobe of -27.2 dBc. The cells of ``mt_pwc`` lacked
the divider-input load that the taps now carry, so the width delay ran about
18 % fast. With that load added to every cell of ``mt_pwc`` the width is
2148 ps with eight steps, and the sidelobe is -25.7 dBc (``top``, tt). The
shorter pulse had improved the sidelobe while missing the 2.0 ns pulse, which
is why ``top`` now holds the width and the step count as rows.

Open at ss
----------

At ss the search ends at code 13 and ``top`` gives unit delays of 260 ps
(rise) and 232 ps (fall) on average, a split of 12 %, and the supply ripple
moves the worst pulses to 281 and 215 ps, outside the 230 to 270 ps row. The
chip pulse is 2240 ps, against 2160 ps at most, because the latch and
receiver gates of ``mt_pwc`` are not starved and add more of their own delay
at ss (8.35 unit delays at code 8 against 8.19 at tt, ``dline``). Both come
from the same lack of headroom at 1.62 V and -40 C as the supply slope, and
stay open with it.

Ring-domain reset
-----------------

The plan resets the flops of the ``ring_div`` domain directly from ``rst_n``.
In Icarus, and so in d_cosim, a reset held low from time zero gives ``rst_n``
no edge, and ``ring_div`` is idle until ``cal``, so the counter stayed unknown
and the first decision of the search was wrong. These flops now take the
output of the reset synchroniser, which ``rst_n`` still asserts at once and
which is released before ``cal`` starts the ring.

Second circuit
==============

The notes below record the rework of the delay path, the bias chain and the
pulse-width controller after the first circuit missed the ripple row and the
slow corner. Figures marked "scratch" come from one-off ngspice decks with an
ideal bias current, kept out of the project. Figures marked "estimated"
come from ``signoff sim`` on the schematic with wire loads estimated for a
compact layout (3 to 4 fF on each cell's internal node and tap, 1.5 fF on
each starve node, 10 fF on ``tap0``, 60 fF on ``vbp`` and ``vbn``), before
the drawn core was extracted. Figures marked "extracted" come from the benches
with ``mt_core`` simulated from its layout.

PMOS-starved stage
------------------

Each inverter of ``mt_dcell`` is now starved on the PMOS side only, with a
low-Vt PMOS input (l = 0.35 um) and an unstarved low-Vt NMOS pull-down, so
every edge of a cell passes one slow starved rise and one fast fall. With an
ideal bias current and no wiring, the static supply slope of the line at
250 ps was -0.27, +0.01 and +0.32 at ss, tt and ff (scratch, inputs 3 and
1.5 um). Two mechanisms pull in opposite directions. At ss the charge that
the node between the starve and input devices holds at VDD is dumped onto
the output when the input falls, and that charge grows with VDD, so the
delay falls with VDD. At ff the Miller charge of the input on the fast edge
dominates and the delay rises with VDD. Their spread over the corners stayed
near 0.6 for every size tried, and a wider input moves both ends towards
positive slopes. A Miller capacitor between input and output made both ends
worse, because the extra load needs more current. A replica of the input
device in the PMOS diode's leg moved every corner by about +0.1 but leaves
the leg no headroom at high current.

Wire load costs headroom at ss
------------------------------

With 5 fF of wiring on each cell node, 250 ps needs about 20 % more starve
current, and the slope at ss fell from -0.27 to -0.55 (scratch). The first
drawn ``mt_core`` placed every device in its own guard ring and carried 12 fF
on each internal node and tap and 23 to 25 fF on ``tap0`` and ``tap7``. The
line then ran 75 % slow at ss and could not trim to 250 ps (extracted
``ripple`` at ss and code 8, 232 ps pp). The layout was redrawn as a compact
row at a fixed pitch, with the starve devices folded beside their inputs,
shared well and substrate taps, and ``calmux`` beside the last cell so that
``tap7`` carries no return wire. The extracted wiring fell to about 3.9 fF on
each internal node, 1.9 fF on each starve node and 3.8 fF on each tap, with
taps 1 to 7 equal within 3 %.

Leg of the PMOS diode
---------------------

The NMOS leg that feeds the PMOS diode has only the room that the diode
leaves below it. With regular-Vt starve devices and diode the leg sat at
0.14 V against a saturation voltage of 0.09 V at 1.57 V, -40 C, and its
output conductance was 0.68 of its current per volt. The ``ripple`` bench
gave a DAC and mirror term of -61 ps (rise) at ss, the largest of the three
(estimated). Low-Vt starve devices and diode, one flavour and one length,
raise ``vbp`` by about 0.3 V at ss and leave room for a cascode on the leg.
The stages' own term at ss grew from -35 to -50 ps, but the DAC term fell to
-20 ps. The DAC's unit mirror devices were widened to 4 um at 2 um length so
that the leg's saturation voltage is about 0.1 V.

Capacitance from vbp to VSS
---------------------------

With the leg cascoded the DAC term was still -18 to -27 ps at ss and ff
(estimated). The 20 MHz ripple drives a displacement current through every
capacitance from ``vbp`` to VSS (the leg's cascode drains and the wiring),
and that current is taken from the PMOS diode, whose gate-source voltage then
moves. The leg now has one cascode with two fingers on a shared drain, and
about 4 pF of low-Vt MOS capacitance ties ``vbp`` to VDD, which roughly
halves the term. With the 1/gm of the diode the bypass gives ``vbp`` a time
constant of about 15 ns, so the first count cycles after a code change in
the search see a current that is still settling. The cascode bias of the
DAC gained a 0.8 pF capacitor to VSS, because its resistor from VDD put
ripple on the cascode gates.

Reference
---------

``mt_iref`` keeps its degenerated copy from a ``res_high_po`` branch, so its
static supply exponent is 0.80 to 0.82. The copy device is low-Vt against a
regular-Vt diode, so that both stay in strong inversion while the exponent
stays below 1. The output mirror's gate is filtered by a kit resistor and a
low-Vt MOS capacitor to VDD, and the output is a long four-unit PMOS with a
short cascode in its own well, biased from its own 2 uA branch. Its 20 MHz
gain d ln I / d ln VDD is 0.02 to 0.03 at 0.8 V (scratch ``.ac`` and
transient), and its current into the extracted core at code 8 is 44.2, 36.5
and 54.7 uA at tt, ss and ff (``iref``, table below). MIM filter capacitors
in a first version took 1.4 to 2.5 us to charge, and a copy device near weak
inversion broke the overdrive rule. The reference's term in ``ripple`` is
under 1 ps at every corner.

Its filter capacitors are tied to VDD, so the output gate and ``vbp`` start
at VDD and the current starts near zero when the supply rises. A scratch
transient of the ``iref`` deck, with both supplies ramped from 0 V and the
``mt_iref`` schematic feeding the extracted core at code 8 (line at rest),
gave these times from the end of the ramp:

.. list-table::
   :header-rows: 1

   * - Supply ramp
     - Current within 1 % of final, tt / ss / ff (us)
     - ``vbp`` within 1 mV of final, tt / ss / ff (us)
   * - 20 ns
     - 0.47 / 0.49 / 0.44
     - 0.53 / 0.53 / 0.52
   * - 100 ns
     - 0.43 / 0.45 / 0.40
     - 0.49 / 0.50 / 0.48
   * - 100 us
     - settled before the ramp ends
     - settled before the ramp ends

With the 100 us ramp the current follows the supply and is within 1 % about
1.1 us before the ramp ends, and ``vbp`` within 1 mV 0.4 to 0.7 us before.
The datasheet's wait of 1 us from a settled supply to the release of
``rst_n`` is about twice the longest of these times.

Reference gain row
------------------

The row ``reference_gain`` holds the reference's supply gain at 20 MHz,
d ln I / d ln VDD, to at most 0.1. The ``iref`` bench feeds the DAC's diode
input in the extracted core (code 8, line at rest) from ``mt_iref``, reads
the current through a zero-volt source and puts the AC stimulus on the
reference's own supply. The core's supply is clean, so the figure is the
reference's alone. A corner takes about 6 s.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current (uA)
     - Static exponent (1 kHz)
     - Gain at 20 MHz
     - Phase at 20 MHz (deg)
     - Gain at 20 MHz, ``iref_filter_to_vss``
   * - tt
     - 44.19
     - 0.796
     - 0.0166
     - +46.4
     - 3.42
   * - ss
     - 36.47
     - 0.817
     - 0.0269
     - +15.4
     - 4.16
   * - ff
     - 54.71
     - 0.796
     - 0.0148
     - +79.6
     - 2.94

At tt a DC sweep of the reference's supply by 10 mV either side gave a
static exponent of 0.7960, and a transient with 10 mV of 20 MHz ripple gave
a gain of 0.01660, both as in the table (scratch). The fault leaves the
current and the static exponent unchanged.

The limit follows from the span at ss. The 4 pF bypass on ``vbp`` passes
0.33, 0.35 and 0.32 of the reference current's 20 MHz ripple on to the
starve current at tt, ss and ff (``v(vbp)`` at 20 MHz against 1 kHz in the
same bench, scratch), about 90 degrees late. Near the trimmed code the unit
delay goes about as I^-0.5 at ss and I^-0.6 at tt (code steps and range in
``dline``). A gain of 0.1 then moves the 1750 ps span at ss by about 2 ps pp
under 100 mV pp of ripple, a fifth of the 11.3 ps that the ripple row leaves
there (38.7 against 50 ps), and about all of the 2.2 ps that it leaves at ss
devices, 1.62 V and 85 C. The bypass fractions were measured with the
earlier 3.5 um PMOS diode. The same chain gives about 69 ps pp for the fault's gain at tt,
against the 72.7 ps pp that ``ripple`` measured with it.

Pulse width with the PMOS-starved mux
-------------------------------------

``dmux`` delays ``tap0``'s rise by its slow starved transition (355 ps at
tt) and its fall by the fast one (89 ps). ``mt_pwc`` now drives an enabled
copy of ``mt_mux`` from ``pw_n`` with ``tap0``'s load, followed by seven
cells, and the latch is reset by the falling output of an eighth half cell,
the chain's fast edge. ``pw_n`` is the latch's own node, so the pulse ends one
gate after the reset. With an output inverter behind the latch the pulse was
7 tau plus 317 ps at tt; without it, 7 tau plus about 220 ps. A latch NAND
too weak for the two mux inputs on ``pw_n`` slowed ``tap0``'s rise and
shortened the first tap delay by 20 ps, so its pull-down devices are 4 um
wide.

Ripple row attempts
-------------------

The row holds the tap span under 100 mV pp, 20 MHz ripple at the code
nearest 250 ps. Each attempt is the ``ripple`` bench at that code, worse
edge, with the three terms on the rising edge at ss (reference, DAC and
mirror, stages).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss
     - ff
     - Terms at ss (ps)
   * - 0
     - first circuit, stages starved on both sides (schematic)
     - 101
     - 307
     - 34
     - -92, -80, -133
   * - 1
     - PMOS-starved stage with regular-Vt starve devices, cascoded DAC with
       an uncascoded leg, filtered reference (estimated)
     - 
     - 101
     - 
     - -1, -61, -35
   * - 2
     - low-Vt starve devices and diode, cascoded leg (estimated)
     - 
     - 77
     - 29
     - -1, -20, -50
   * - 3
     - 2 pF from ``vbp`` to VDD (estimated)
     - 
     - 71
     - 15
     - 0, -14, -53
   * - 4
     - inputs 5 and 2.5 um, one leg cascode, 4 pF bypass, filtered cascode
       bias (estimated)
     - 23
     - 53
     - 16
     - 0, -8, -40
   * - 5
     - inputs 6 and 3 um (estimated)
     - 17
     - 46
     - 19
     - 0, -8, -35

Layout of mt_core
-----------------

``layout/mt_core.tcl`` places the kit's device generators and draws its own
straight wires. The line is one row at a 5.4 um cell pitch along the top
edge, with each starve device folded into two fingers under its input device,
one n-well with two n-taps (below the starve devices and between them and
the input devices), and a p-tap strip with the VSS rail. The
balance devices on ``mid`` and the divider-input copies sit beside their
nodes. ``calmux`` sits beside ``d7`` and returns its output to ``tap0`` on
metal4, so ``tap0`` carries the return wire and taps 1 to 7 are equal within
0.5 %. The line has no dummy cell at its ends: the seven delay cells see
the same neighbours, but the two muxes at the row's ends do not. The DAC
below is one active row in common-centroid order about the bit-0 unit,
inside a ring of dummies, with the leg units among the switched ones. Its
cascode and bypass capacitors fill the space under the line.

Extracted wiring (``signoff extract``, capacitance only): 4.6 fF on each
cell's ``mid``, 3.3 fF on each starve node, 4.4 fF on each of taps 1 to 7,
10.6 fF on ``tap0``, 71 fF on ``vbp`` (8.5 fF of it to VSS, 45 fF to VDD)
and 97 fF on ``vbn``. Diffusion strips are contacted in metal1 only at the
end where their link leaves, and the gate straps and the ``mid`` runner are on
li. Their series resistance is not in the extraction.

``mt_pwc`` is not drawn. Its schematic carries ``tap0``'s extracted load on
the copy of ``dmux`` and 6 fF on each width cell, a tap's 4 fF and 2 fF for
the wiring that the line's cells carry inside, so its chain runs at the
extracted line's delay. With 2 fF the chain ran 4 % faster than the line and
the pulse came out at 7.5 unit delays (``dline``, tt).

Crossed corners
---------------

``make crossed`` runs ``dline`` and ``ripple`` at four crossings of the
locked corners, outside CI: ss devices at 1.98 V and -40 C (slow and cold at
high supply), ff devices at 1.62 V and 85 C (fast and hot at low supply), and
the passives against the devices (ss with low resistors and capacitors, ff
with high ones). Every block worked at every crossing, and no row of these
two benches missed. ``top`` was not run at these crossings. The crossing of
ss devices with 1.62 V and 85 C is judged in CI by its own row (next
note). Figures are from the extracted core, and the ripple-terms split was
not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code nearest 250 ps, codes spare
     - Unit delay at code 8, rise / fall (ps)
     - Pulse width at code 8 (unit delays)
     - Ripple span, rise / fall (ps pp)
   * - ss, 1.98 V, -40 C, passives high
     - 8, 7
     - 248 / 253
     - 7.93
     - 13.1 / 13.9
   * - ff, 1.62 V, 85 C, passives low
     - 7, 7
     - 234 / 240
     - 8.25
     - 14.6 / 16.6
   * - ss, 1.62 V, -40 C, passives low
     - 7, 7
     - 242 / 243
     - 8.55
     - 35.7 / 37.7
   * - ff, 1.98 V, 85 C, passives high
     - 8, 7
     - 250 / 261
     - 7.72
     - 27.2 / 29.4

The rise and fall at code 8 differ by 4 % with ff devices and high
passives, against the 3 % that the plan allows a unit delay. Its cause was
not studied, and the trimmed delay at that crossing is judged by no bench,
because ``top`` runs only at the locked corners and at ss devices, 1.62 V
and 85 C (by hand, next note).

Ripple at ss devices, 1.62 V and 85 C
-------------------------------------

At ss devices, 1.62 V and 85 C, with resistors and capacitors high, the
search of ``ripple`` picked code 14 of 15, and the span moved 57.1 and
63.6 ps pp (rise, fall) against the 50 ps of the ripple row. The locked
corners take ss devices cold only, and the crossings above took them at
1.98 V only. The
ripple-terms split at the crossing put -52.7 and -59.8 ps of it in the
stages, -1.6 and -1.5 ps in the DAC and mirror and nothing in the reference,
and ``VDD - vbp`` moved by only 6.4 mV pp (``ripple_terms`` through
``signoff sim`` with ``--at temp=85``).

The cause is the starve device's headroom. During the starved rise the
input device's gate is at 0 V, so it works as a common-gate stage and holds
its source a gate-source drop above 0 V. That drop includes the body effect
of a source 0.5 V below its well, and at this crossing it was 1.1 V, which
left the starve device 0.50 V against a saturation voltage of 0.51 V, and
0.34 V by the time the tap crossed mid-supply (one cell probed at code 14,
scratch). Its current then followed its drain voltage, and with it the
supply, at 0.7 to 1.7 times its current per volt. With ideal current
sources in place of the starve devices, the line's static d ln span /
d ln VDD at the crossing was +0.05 and +0.10 (rise, fall), against -0.63
and -0.54 with the devices (scratch). The hot, slow line needs more
current than the cold one (code 14 against 12), so its starve devices run
at a higher overdrive. The saturation voltage at ss and -40 C was not
probed.

The fix widens every starve device to 24 um (two fingers of 12 um) and
every input device to 7.8 um, in the cells, the muxes and the half cell of
``mt_pwc``. The wider starve device saturates at 0.40 V for the same
current, and the wider input device holds its source a little lower, so at
the crossing the starve device keeps 0.50 V against 0.40 V through most of
the edge (scratch probe at code 13). The DAC's PMOS diode went from 3.5 to
5.8 um with them, which puts the starve current at 4.1 times the leg's and
keeps the code range centred at tt (34.5 % at the slow end, 35.1 % at the
fast end, ``dline``). The taller cell put the input devices more than 15 um
from the line's n-tap (LU.3), so a second n-tap runs between the starve and
input rows. Three other levers were measured in scratch runs and not
taken. Wider pull-downs slowed the line and moved ss further negative. A
regular-Vt input device of 0.15 um made the static slopes at ss two to
three times steeper. A 0.6 um starve device took the span at ff to 42 ps.

.. list-table:: Attempts at the ripple row at ss devices, 1.62 V and 85 C
   :header-rows: 1

   * - Attempt
     - Starve, input, diode width (um)
     - ss, 1.62 V, 85 C (code)
     - ss
     - tt
     - ff
   * - 0
     - 12, 6, 3.5 (as landed)
     - 57.1 / 63.6 (14)
     - 40.1
     - 11.0
     - 24.4
   * - 1
     - 24, 7.2, 6.3 (scratch)
     - 41.6 / 46.6 (13)
     - 39.0
     - 13.4
     - 29.1
   * - 2
     - 24, 7.8, 5.6 (scratch)
     - 37.9 / 43.2 (12)
     - 37.1
     - 9.1
     - 30.2
   * - 3
     - 24, 7.8, 5.6 (drawn)
     - 40.1 / 45.1 (12)
     - 39.6
     - 11.6
     - 28.4
   * - 4
     - 24, 7.8, 5.8 (drawn, taken)
     - 43.0 / 47.8 (13)
     - 38.7
     - 11.9
     - 28.3

Each attempt is the ``ripple`` bench's own deck, span pp in ps, worse edge
at the locked corners (attempt 4 from the CI run of ``signoff/mautap.toml``). The scratch attempts edit the device sizes in the
extracted netlist of the landed core, so they keep its wiring. The drawn
attempts are the redrawn core through ``signoff sim``. Attempt 3 left only
1.1 % of the code range spare at tt (31.1 % at the slow end), so the diode
was widened to 5.8 um, which moved the crossing's search from code 12 to
code 13 and its span to 47.8 ps. The span at this crossing depends on the
code that the search lands on, since a higher code runs the starve device at
a higher overdrive.

What the wider line costs, from the clean-clone CI run of the landed line
(31.7 minutes, "Bench limits") against that of the widened one (all on the
extracted core): the average power of ``top`` at tt rose from 1.054 to
1.159 mW, 3.5 % under the row's 1.2 mW (0.730 to 0.773 mW at ss, 1.618 to
1.838 mW at ff). The chip pulse at ss rose from 2104 to 2127 ps, 33 ps
under 2160. The model's span against the transistors' rose from at most
2.05 to at most 3.60 % (limit 5), and the tap mismatch from 2.4 / 2.1 to
2.7 / 2.2 % (limit 5). The cause of the model's larger error was not
studied. The ``mt_mux`` switch device stays at 6 um under the 7.8 um input;
the tap span does not pass through a mux, and its effect on the ring's mux
factor was not measured apart from ``dline``'s 1.06 to 1.18 unit delays.

``top`` at the crossing (``signoff sim signoff/mautap.toml top --corner ss
--at temp=85``, by hand, with the search of "Count at the boundary at ff"
and the reset released at 66 ns) ended the search on code 13 after 1.777 us,
with unit delays of 243.1 to 243.6 ps on the worst pulses, a chip pulse of
2134 ps, eight steps and a first sidelobe of -25.46 dBc.

The record of ``make search-ends`` was made with the earlier line and was
not run again. The slowest ring that a search can visit is now code 0 at
this crossing, 441 and 447 ps a unit delay (``sweep`` with ``--at
temp=85``, by hand), which by arithmetic with the ss mux factor is a
``ring_div`` period of about 14.3 ns, and the fastest is code 15 at ff, 139
and 143 ps, about 4.6 ns.
Both lie inside the 3.7 to 16 ns that the ``logic`` bench covers.

Pulse width
-----------

After the search ``top`` gave a chip pulse of 1929 ps at tt (code 9) but
1824 ps at ff (code 6), against 1840 ps at least. Without ripple and at
code 8, ``dline`` gave 7.80, 8.00 and 7.64 unit delays at tt, ss and ff. The
chain of ``mt_pwc`` ends after seven cells and a half cell, and the latch
and the mux's fast edge add a delay that does not scale with the trim and is
shortest at ff.

Each node of the width chain (the copy of ``dmux`` and the seven cells) now
carries one more NMOS gate of 1.3/0.15 um, about 2 fF. In scratch runs of the
line fixture without ripple, at code 6 and ff, the pulse went from 7.56 to
7.66 unit delays with one 0.65 um gate a node and to 7.76 with two, and with
the 1.3 um gate it is 8.48 unit delays (2068 ps) at ss and code 12. The
starve devices of the chain's cells were also split into two fingers as in
the drawn line, which shortened the pulse at ff to 7.51 unit delays, so the
chain keeps each starve device in one finger.

.. list-table:: Attempts at the chip pulse width row (1840 to 2160 ps)
   :header-rows: 1

   * - Attempt
     - Pulse-width controller
     - Result
   * - 1
     - eight cells starved on both sides, reset through an inverter (first
       circuit)
     - 2148, 2240 and 2149 ps at tt, ss and ff (``top``, schematic)
   * - 2
     - copy of ``dmux``, seven cells and a half cell, latch with an output
       inverter
     - 7 unit delays plus 317 ps at code 8 (``dline``, tt), about 2067 ps at
       250 ps, with more unscaled delay at ss
   * - 3
     - as 2, with ``pw_n`` taken from the latch's own node and 6 fF on each
       width cell
     - 1929 ps at tt and 1824 ps at ff (``top``, extracted core)
   * - 4
     - as 3, with a 1.3/0.15 um gate load on each chain node
     - 1880 ps at ff before the target change below; then 1992, 2108 and
       1873 ps at tt, ss and ff (``top``, extracted core)

Target count at ss
------------------

The first ``top`` run at ss with the gate loads ended the search on code 11
(260 ps) and gave a chip pulse of 2230 ps, over the 2160 ps limit. Code 12
runs at 243.6 and 244.2 ps (rise and fall) at ss without ripple, which is
65.4 edges of ``ring_div`` in the window with the ss mux (m = 1.04). The
count read 65 or 66 by phase, and the target of 65, which had been worked
out with tt's mux delay, rejected code 12. The target became 66, the count of
a 242.5 ps ring with the ss mux (65.8). No decision moves at tt and ff, where
the next faster codes count 67.7 and 67.2. ``top`` then ended on code 12 at
ss with unit delays of 239.7 to 240.3 ps and a chip pulse of 2108 ps.

Count at the boundary at ff
---------------------------

With ``rst_n`` released at 66 ns instead of 50 ns, ``top`` at ff kept code 6
and missed two rows: the worst rising unit delay was 229.53 ps against 230
and the chip pulse 1836.4 ps against 1840. Releases at 82 and 98 ns gave the
same code, with 228.85 and 228.94 ps (runs ending at 2.52 us). Code 6 was a
boundary code. The count is the number of ``ring_div`` edges between the
two reference edges that open and close the window, since its synchroniser
delays both ends alike, and the window opened on the edge that changed the
code. In that run the window at code 6 held 66.06 rising edges (counted on
``top``'s ``tap7`` waveform), against 66.31 for the ring settled at code 6
(scratch transient of the ``dline`` fixture with the extracted core, the
code stepped from 4 to 6, counted over 300 to 720 ns). The bias was still
settling from the step, and the target was 66, so the count read 66 or 67
by the ring's phase. Released at 50 ns the count came out above 66, so code
6 was cleared and the fault stayed hidden.

A kept code 6 misses because the ff line is slower on its falling edge than
on its rising one. Without ripple, code 6 runs at 230.5 ps rising and
240.2 ps falling (scratch run of the ``dline`` fixture, mean of four pulses,
extracted core). Most of the difference is in the first and last rising
stages, 222.1 and 197.9 ps against about 238.7 ps for the five middle ones,
while the falling stages run at 239.0 to 243.9 ps. The ring's count goes
with the mean of both edges, and at the ss mux factor the target of 66 was
the count of a 241.0 ps ring, so one count of quantisation (1.5 % of the
unit delay) was enough to put ff's rising edge under the limit.

Both edges of ``ring_div`` are now counted, each by its own counter behind
its own synchroniser, and the two counts are summed, so one count is
0.75 % of the unit delay. The target is 131 edges. With both edges counted
the decisive trials, ss's code 11 after code 10 and ff's code 6 after code
4, still lay only 2.1 edges apart in ``top`` (129.99 and 132.11 edges in
their windows), which left ff's code 6 only 0.11 edges from the phase at
which it reads 131 and is kept. In the fixture's transients its window held
131.93 edges. Each window therefore opens one reference cycle after its code
change, the most that the search's 2.4 us allows (147 cycles to the final
code). The counts of both edges in the window, from ``top``'s ``tap7``
waveform, are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Kept code
     - Next code
   * - tt
     - 8, 128.19
     - 9, 135.12
   * - ss
     - 11, 130.21
     - 12, 137.91
   * - ff
     - 5, 127.21
     - 6, 132.42
   * - ss devices, 1.62 V, 85 C
     - 13, 128.82
     - 14, 135.75

A count of at most 131 keeps ss's code 11 while its window holds under 131
edges, 0.79 edges of margin, and clears ff's code 6 while its window holds
over 132, 0.42 edges of margin. The ring settles at 130.26 edges at ss's
code 11 and 132.62 at ff's code 6 (fixture transients). ``top`` ended on
codes 8, 11 and 5 at tt, ss and ff, and on code 13 at ss devices, 1.62 V
and 85 C, with the reset released at 66 ns. In the flow (``flow/run.sh``)
the worst setup path is the rising-edge counter's increment at the slow
corner, and the worst hold path its window synchroniser at the fast
corner.

Start of done in top
--------------------

With the tolerances of the next section, ``top`` at ss and ff failed in its
post script, which found ``done`` rising twice. ``done`` started above
mid-rail and fell at time zero, before the logic's first event had set the
output bridge. The post script now takes only the edges of ``done`` after
reset release.

Sidelobe of short pulses
------------------------

The end-of-range runs of ``top`` at tt and ff with the search forced to
code 15 (167 and 143 ps, pulses of 1.41 and 1.20 ns) printed a first
sidelobe of 0 dBc. On 5 of the first 12 pulses at tt the spectrum rose by
less than 0.1 % between 0 and 1 MHz, and the measurement took that rise as
the first null, so its band held the main lobe. The first null is now the
first local minimum after the magnitude has fallen below half of its value
at 0 Hz. The same runs then gave -25.7 and -25.2 dBc, and the ``top`` runs
at the corners' own codes gave the same figures as before (-25.32, -25.47
and -25.44 dBc at tt, ss and ff).

Run time of the top bench
-------------------------

With the extracted core, the larger DAC and the wider stages, ``top`` took
44 minutes at tt alone and about an hour a corner with its three corners
running side by side. The KLU solver saved 6 % on a 300 ns piece of the run,
which was not taken. ngspice spends about 70 % of the run evaluating the
devices, and the step was held near 20 ps by the 25 ps limit and the
default tolerances.

On the first 150 ns of the run (scratch, tt), a relative tolerance of 2e-3
with device bypass and a 50 ps step limit cut the time points from 7405 to
4952. Bypass alone, or a looser tolerance alone, saved under 10 %, and Gear
integration added time. A full run at tt with these settings gave a search
of 1.681 us against 1.68 us, code 9 in both, unit delays of 243.8 to
250.5 ps against 243.6 to 249.2 ps, a chip pulse of 1932 against 1929 ps, a
sidelobe of -25.57 against -25.5 dBc, a rest level of 12.4 against 11.7 mV
and 1.036 against 1.035 mW (before the logic and ``mt_pwc`` changes above,
both runs with the same design). The bench now uses them. It took 39 to 40
minutes a corner with six simulations side by side on 8 cores, against the
30 minutes planned. In the CI run of ``make check`` on a clean clone, where
up to eleven simulations shared 8 cores, the three corners took 48 to 57
minutes and the whole run 83 minutes, against the 45 minutes planned. The
planted faults run after every row, and the three ``ripple`` runs of
``iref_filter_to_vss`` took most of their 26 minutes.

Count read at long ring periods
-------------------------------

``mt_cal`` compared the count two reference cycles (32.05 ns) after the
window closed. The counter stops two ``ring_div`` periods after the window
reaches its synchroniser, so at a 16 ns period it stopped 52 ps before the
compare in a zero-delay simulation, which left no time for the window and
count crossings. The logic testbench now visits periods up to 16 ns and
checks that the count has stood still for 13.7 ns before each compare (the
sum of the flow's bounds on the two crossings) and does not move after it.
With the compare two cycles after the window it failed 25 such checks, all
in cases that visit 13.9 to 16 ns.

The compare was moved to three cycles after the window, so a step took 35
cycles, the final code was held 143 cycles (2.29 us) after reset release and
``done`` followed two cycles later. The testbench passes with periods of 3.7
to 16.0 ns, and the count stood still at least 17.3 ns before every compare.
``done`` then rose about 2.37 us into ``top``, so the bench ran to 2.52
us instead of 2.45 us to keep 15 pulse periods after it. ``top`` then held
its final code 1.729 us after reset release at tt and 2.290 us at ss and ff.

Calibration logic flow
----------------------

``flow/run.sh`` takes ``rtl/mt_cal.sv`` through the stock
OpenROAD-flow-scripts of ``$FLOW_HOME`` on sky130hd, from synthesis to the
final report, and then times the routed block itself. Synthesis reads the
SystemVerilog through slang with ``SYNTHESIS`` defined, so the clock gate is
the kit's ``sky130_fd_sc_hd__dlclkp_1`` and is timed by its own gating
checks, while Icarus keeps the latch and AND. The block has about 230 cells
with 43 flops and is placed in a 70 x 70 um die. The flow repairs the
design at the slow (``ss_100C_1v60``) and fast (``ff_n40C_1v95``) Liberty
corners at once, with setup and hold margins of 0.2 and 0.1 ns.

The script then loads ``6_final.odb`` with ``6_final.spef`` into OpenROAD
twice, each time with only one of the two Liberty files, derates early
delays by 0.95 and late delays by 1.05, and takes the worst setup and hold
slack over both. Routed violations are the detailed router's DRC count
plus the nets that its last antenna check flags. The output goes to
``$SIGNOFF_DIR`` under signoff and to ``build/flow`` with ``make flow``.

.. list-table:: Constraints (``flow/constraint.sdc``)
   :header-rows: 1

   * - Path or clock
     - Constraint
     - Reason
   * - ``clk``
     - 16.026 ns
     - 62.4 MHz reference
   * - ``ring_div``
     - 3.7 ns
     - fastest ring at ff and code 15, with margin
   * - Both clocks
     - 0.1 ns uncertainty
     -
   * - ``clk`` to ``ring_div`` (``window``, ``reset_n``)
     - max delay 3.7 ns
     - one ``ring_div`` period
   * - ``ring_div`` to ``clk`` (``ring_count``)
     - max delay 10 ns
     - the compare 48.1 ns after the window leaves 12.4 ns after two 16 ns
       periods and the window's 3.7 ns
   * - ``rst_n``
     - max delay 5 ns
     - asynchronous, into the reset synchroniser
   * - Hold between the clocks and from ``rst_n``
     - false path
     - asynchronous
   * - Outputs
     - 3.2 ns output delay, 10 fF
     - 20 % of the reference cycle

The SDC has no clock group. OpenSTA drops a ``set_max_delay`` between
clocks of an asynchronous group (``report_checks`` then finds no path), so
the crossings are bounded by the max delays alone.

The figures below come from the ``flow`` bench in the CI run of ``make
check`` (``signoff run``), with OpenROAD 26Q2 and Yosys 0.69, both edges of
``ring_div`` counted, the target at 131 and each window a cycle after its
code change. The bench took 2 minutes. The first runs, with one counter and
the target at 65, gave 0.939 ns of setup slack and 0.082 ns of hold slack.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Printed
     - Row
   * - Setup slack (ns)
     - 0.305
     - 2.565
     - 0.305
     - at least 0
   * - Hold slack (ns)
     - 0.580
     - 0.110
     - 0.110
     - at least 0
   * - DRC and antenna violations
     -
     -
     - 0
     - 0
   * - Power after ``done`` at tt (mW)
     -
     -
     - 0.0017
     - printed

In the first runs the worst setup path was the ring counter's increment at
the slow corner, and the worst hold the removal check of the synchronised
reset at a set flop at the fast corner. The power figure is taken at tt with the
gating cell's arc from ``CLK`` to ``GCLK`` disabled and no activity on
``GCLK``, no clock on ``ring_div`` (``cal`` has opened the ring) and static
inputs. It is the gating cell's own power from the running reference, 1.65
uW, and 0.7 nW of leakage, and it is reported beside ``top.power_mw``.

Two problems were met on the way. With the platform's adder map, the ring
counter's increment was a ripple of six half adders and missed setup at the
slow corner by 0.19 ns, so the flow now leaves the increment to ABC. A
``set_case_analysis`` on the gated clock, on ``ring_div`` or on the gate's
enable made ``report_power`` crash in this OpenROAD, so the done state is
set by activities.

Model
=====

The envelope model (``mautap/model.py``) builds one chip pulse of the
envelope from the edges of the eight taps. Tap k rises at :math:`R_k`, the sum
of the first k rising stage delays, and falls at :math:`F_k`, the chip pulse
width W at ``tap0`` plus the sum of the first k falling stage delays. Each tap
turns one summer unit on and off. A unit's step has the shape that the summer
gives one unit, :math:`s_r` for a rising tap and :math:`s_f` for a falling
one, each normalised from 0 to 1 and timed from the tap's mid-level crossing.
The envelope and its spectrum are

.. math::

   e(t) = \sum_{k=0}^{7} \left[ s_r(t - R_k) - s_f(t - F_k) \right]

   H(f) = \frac{1}{j 2 \pi f} \sum_{k=0}^{7}
          \left[ E_r(f)\, e^{-j 2 \pi f R_k} - E_f(f)\, e^{-j 2 \pi f F_k} \right]

where :math:`E_r` and :math:`E_f` are the spectra of the steps' derivatives,
exact for piecewise-linear steps, and H(0) is the envelope's area. The
spectrum is taken on a 1 MHz grid from 0 to 3/W. The first sidelobe is the
highest :math:`|H(f)|/|H(0)|` between the first null :math:`f_1` and
:math:`2 f_1`, found by ``first_sidelobe`` of ``mautap/envelope.py``, the
same function that judges the transistor envelope in ``top``. Eight equal
250 ps taps with a 2.0 ns pulse and ideal edges give -26.06 dBc at
0.717 GHz. Note that a width of exactly eight unit delays is the worst case
for this sidelobe (2.1 ns gives -26.19 dBc).

The sidelobe row takes the 95th percentile of 1000 draws with a fixed seed.
Every draw scales each stage delay by :math:`1 + \sigma z`, with z normal and
the rising and falling delay of one stage correlated by the measured
:math:`\rho`. A 100 mV pp, 20 MHz ripple of random phase scales each stage
delay by :math:`1 + S\, v(t)/V_{DD}`, with v taken at that stage's own edge
and S the span's sensitivity d ln span / d ln VDD on that edge. The chip
pulse width moves by its own sensitivity in the same way. Jitter adds a
normal error of the stage's rms jitter to every stage edge, so it adds up
along the line, and :math:`\sqrt{8}` times that to the width.

Inputs
------

The ``model`` bench (``benches/model/run.py``) makes every input at the
corner and mismatch sample that it runs at, in three ngspice runs on one
thread, and reads nothing from another bench.

.. list-table:: Inputs of the model
   :header-rows: 1

   * - Input
     - Simulation
   * - Trimmed code, stage delays on each edge, chip pulse width at ``tap0``
     - ``line``: the line fixture of ``dline`` with the extracted core and
       the search of ``trim_search.spice``, whose own 17 ns trial at the code
       found is measured (pulses after 3 ns, no ripple)
   * - Span sensitivity on each edge, pulse-width sensitivity
     - ``line``: 62 ns at that code with 100 mV pp at 20 MHz on VDD, at least
       six pulses after 5 ns, about one ripple period, as a least-squares
       slope of ln span against ln of the supply's mean over each span
   * - Mismatch sigma and rise-fall correlation
     - ``cells``: 40 separate instances of the drawn delay cell in a chain,
       each node loaded as a tap, on the bias of ``mt_iref`` and the DAC of
       the extracted core at the trimmed code with the line at rest. Sigma
       over mean of the stage delays, the larger edge
   * - Summer unit edge on each edge
     - ``cells``: unit 0 of ``mt_summer`` driven by node 20 of the chain,
       the other units at rest, 200 fF on ``env``, normalised over -0.1 to
       +1.0 ns about the node's crossing
   * - Jitter of one stage edge (estimate)
     - ``noise``: below
   * - Span for the agreement row
     - ``cells``: the first stage (a copy of ``dmux`` driving a node loaded as
       ``tap0``), five middle stages (the chain's mean) and the last stage
       (a node loaded as ``tap7``, with the disabled ``calmux`` input and the
       divider)

The delay cells of ``cells`` and ``noise`` are cell 4 of the extracted
``mt_core``, cut out by the bench with its devices and its wiring
(capacitance between its own nodes kept, the rest to VSS). Each node of the
chain also carries the extracted wiring that a tap has outside its cells,
a summer input and a divider input, as the taps do. Each instance has its own
mismatch draw.

The jitter is an estimate, because ngspice has no periodic noise analysis
and its devices are silent in transient. One drawn cell on the same bias has
its input set by bisection so that its starved node ``mid`` sits at VDD/2.
``.noise`` (Sparse solver) integrates the noise at ``mid`` from 10 MHz to
50 GHz, and the result divided by the slope of the rising edge of ``mid`` in
the chain is the rms jitter of one stage edge. The operating point holds both
devices of the inverter in conduction, which a starved edge does not, so the
figure is an order of magnitude rather than a bound.

The ``res_high_po`` resistors of ``mt_iref`` and of the DAC's cascode bias
make thermal noise in ``.noise``. The run lists each as
``onoise_total_r.<instance>.rbody`` and ``.rhead``, and the bench prints their
sum at ``mid`` per block. Their flicker part is zero in ngspice with the kit's
model. At
``mid`` they give 8 to 20 uV rms (``mt_iref``) and 1.4 to 1.7 uV (DAC)
against 1.6 to 1.9 mV in all, so the cell's own devices set the jitter.

Figures
-------

Run: ``signoff sim signoff/mautap.toml model --corner C`` with two mismatch
samples at each corner. The figures are the model's, fed by block simulations
of the extracted core and cells and the schematic ``mt_iref``, ``mt_pwc``,
``mt_summer`` and ``mt_div2``.

.. list-table:: Model figures (``model`` bench)
   :header-rows: 1

   * - Corner
     - Sample
     - Sidelobe p95 (dBc)
     - Span agreement, rise / fall (%)
     - Code
     - Unit delay, rise / fall (ps)
     - Chip pulse (ps)
     - Mismatch sigma (%)
     - Supply sensitivity, rise / fall, width
     - Unit edge 10-90, rise / fall (ps)
     - Jitter (fs, estimate)
   * - tt
     - 1
     - -25.70
     - 3.33 / 2.32
     - 8
     - 240.0 / 246.3
     - 1976
     - 1.28
     - +0.01 / -0.06, -0.09
     - 55 / 50
     - 753
   * - tt
     - 2
     - -25.83
     - 2.56 / 2.48
     - 8
     - 244.0 / 250.0
     - 2018
     - 1.30
     - -0.04 / +0.03, -0.09
     - 55 / 49
     - 699
   * - ss
     - 1
     - -25.93
     - 3.42 / 2.56
     - 10
     - 254.8 / 257.0
     - 2181
     - 1.56
     - -0.29 / -0.34, -0.53
     - 76 / 59
     - 450
   * - ss
     - 2
     - -26.18
     - 3.60 / 3.39
     - 11
     - 245.7 / 247.0
     - 2124
     - 1.34
     - -0.32 / -0.35, -0.55
     - 73 / 60
     - 404
   * - ff
     - 1
     - -25.42
     - 2.91 / 1.95
     - 4
     - 248.5 / 261.0
     - 1974
     - 1.36
     - +0.22 / +0.17, +0.13
     - 44 / 44
     - 783
   * - ff
     - 2
     - -25.58
     - 2.13 / 1.24
     - 5
     - 241.5 / 252.1
     - 1931
     - 1.27
     - +0.15 / +0.17, +0.15
     - 48 / 45
     - 676

The sidelobe row is met at every corner and sample. The stretch row of
-25.5 dBc is met at tt and ss and missed at ff in sample 1, where the
nominal sidelobe is -25.57 dBc. The largest term there is the spread of
the line's own stages, chiefly its short first and last rising stages (see
"Ends of the line" below). With every stage at its edge's mean delay, sample
1 at ff gave -26.18 dBc in the bench's first runs, before the gate loads of
``mt_pwc`` (model, same inputs otherwise). Mismatch is 1.3 to 1.6 % per
stage against the 3.5 % that the plan allows. In those first runs each run
took at most 5.6 minutes at ss with both samples side by side on a loaded
machine: ``line`` 223 to 260 s, ``cells`` 55 to 57 s, ``noise`` 20 to 21 s
and the model under 1 s.

The planted fault ``iref_filter_to_vss`` (the output gate filter of
``mt_iref`` drawn to VSS) moves the supply sensitivity that the model takes.
With it, the model bench at tt gave +0.056 and +0.080 on the rising edge for
the two samples, against -0.007 and -0.030 without it, and ``ripple`` at tt
gave 72.7 ps pp, which fails the ripple row. The sidelobe percentile was
-25.65 to -25.73 dBc with and without it, because ripple scales all stages
together. A rerun of the model bench at tt, with the line before its starve
and input devices were widened, gave the same figures, and on the falling edge -0.053 and -0.069 with the fault
against -0.049 and -0.019 without it. The model takes only the part of the
span's response in phase with the supply, and with the fault the starve
current's ripple lags the supply by about 100 degrees (estimated from the
``iref`` bench), so the model's sensitivity moves by less than a fifth of
the term's size. The fault is caught by ``reference_gain`` (see "Reference
gain row").

Schematic delay cell faster than the drawn one
----------------------------------------------

The first cut of the bench used the schematic ``mt_dcell`` with the drawn
cell's wiring added. Its stages were 3 % faster than the line's middle
stages at ss (235.2 and 235.6 ps against 242 and 243 ps on rise and fall,
without mismatch), and the agreement row was missed at ss (3.9 to 5.6 %).
The schematic draws each starve device as one finger, while the layout has
two. With the two fingers merged into one in a copy of the
drawn cell, its stages gave 235.2 and 235.6 ps again, so the finger split
alone accounts for the difference. Fix: the bench uses the drawn cell. Note
that ``mt_pwc`` still simulates the schematic cell, so a drawn pulse-width
controller can be expected to run about 3 % longer.

Ends of the line
----------------

With the model's span taken as seven middle stages, the agreement row was
missed at ff (5.3 % on the rising edge of one sample). The line's first and
last rising stages were 218 and 205 ps there against about 252 ps in the
middle (tt: 242 and 229 ps). ``tap0`` is driven by ``dmux``, and ``tap7``
carries the disabled ``calmux`` input and the divider in place of a next
cell and a divider copy. Fix: the model span takes its first and last stages
from fixtures with those neighbours, which reproduce both (224 and 204 ps at
ff). The line's stages are therefore unequal at ff, although the plan gives
every tap the same load, and this spread sets most of the sidelobe there.

Trip point of the noise run
---------------------------

A ``.dc`` sweep of the cell's input to find its trip point ran gmin stepping at
every point and took minutes. The bench finds it by bisection with 14
operating points, in 5 to 21 s.

Sign-off cost
-------------

``.ci/run`` took 83 minutes on 8 cores at the previous landing, against 45,
and a 2-core machine could not have finished it within the landing limit.
The budget is 45 minutes on 8 cores and 100 minutes pinned to two. The CPU
time of every process of a CI run is recorded by ``benches/cpu_record.py``
(``make check-cpu``, or around ``bash .ci/run``), which reads each process
from ``/proc`` once a second and groups it by its run folder. A process
loses at most its last second, and the command's own total is printed
beside the sum of the processes.

Before: a clean clone of the landed design, ``.ci/run`` with an empty HOME
pinned to five cores while three validation runs of ``top`` shared the
machine, took 61.7 minutes with SIGNOFF PASS on both configurations. After:
the clean-clone run pinned to six cores, recorded under "Bench limits"
below. The last column is the clean-clone run after the line's starve and
input devices were widened, on a machine that ran about 1.8 times slower
(also under "Bench limits").

.. list-table::
   :header-rows: 1

   * - Runs
     - Count
     - CPU minutes before
     - CPU minutes after
     - CPU minutes, wider line, slower machine
   * - ``top``
     - 3
     - 73.7 (23.1 to 25.9 each)
     - 76.2 (24.1 to 26.8 each)
     - 135.6 (42.9 to 46.6 each)
   * - ``ripple`` in ``signoff/mt_core.toml``
     - 3
     - 26.7
     - 6.7
     - 12.2
   * - ``ripple`` in ``signoff/mautap.toml``
     - 3
     - 22.3
     - 7.0
     - 15.8 (with the crossing's row)
   * - ``ripple`` rerun by ``iref_filter_to_vss``
     - 3
     - 17.1
     - none
     - none
   * - ``iref``, and its rerun by ``iref_filter_to_vss``
     - 3 + 3
     - none
     - 0.1
     - 0.2
   * - ``model``
     - 6
     - 14.0
     - 8.6
     - 16.5
   * - ``dline``, and its rerun by ``iref_resistor_half_length``
     - 3 + 1
     - 11.5
     - 6.9
     - 13.2
   * - ``mismatch``
     - 30
     - 8.8
     - 6.1
     - 8.9
   * - Logic flow (OpenROAD, Yosys, KLayout)
     - 1
     - 2.1
     - 2.2
     - 4.3
   * - DRC, LVS, extraction, layout, logic, pytest
     -
     - 1.1
     - 0.9
     - 2.1
   * - Seen process by process
     -
     - 177.2
     - 114.6
     - 208.7
   * - The command's own total
     -
     - 178.6
     - 116.1
     - 210.4

CPU time was read on a shared machine in both runs, and it rises when
simulations compete for the caches, so a run's figure moves by some 10 to
20 % from one CI to the next (``top`` at tt took 28.3 CPU minutes in its
validation run beside eight other simulations and 25.3 in the CI run).

The changes, in order of what they saved:

- ``ripple`` runs the row's transient alone in both configurations. Its two
  diagnostic runs (reference held, bias held) feed no row and moved to
  ``ripple_terms`` (``signoff/terms/``), run by ``make ripple-terms`` and
  recorded in "Terms of the tap span under supply ripple".
- ``iref_filter_to_vss`` is caught by the row ``reference_gain`` of the
  ``iref`` bench (see "Reference gain row"), which takes seconds, in place
  of three ``ripple`` runs.
- The KLU solver in every deck without a noise analysis.
- ``model`` reads the taps at the trimmed code from the search's own trial
  at that code, in place of a separate run, and every trim-search trial and
  ``mismatch`` sample ends at 17 ns, 1.2 ns after the last edge that it
  measures. The figures of ``model`` at tt and ff and one sample at ss, and
  of three ``mismatch`` draws at tt, came out the same to every printed
  digit (scratch comparison).
- ``top`` became more expensive, not cheaper (next note).

Simulator setting of the top bench
----------------------------------

``top`` ran with Sparse, device bypass, a relative tolerance of 2e-3, a
50 ps step limit and trtol 1, which ngspice forces for the whole circuit
when an XSPICE device is present. Each setting tried was run at tt, ss and
ff against a tight reference (Sparse, trtol 1, reltol 1e-3, no bypass, 25 ps
step limit), same design and before the defined start of the next note, in
copies of the project with ``rusage`` added to the control block. A setting
passes when the code and the search time agree (within one 100 ps step of
the logic's time base), each edge's worst unit delay within 1 ps, the chip
pulse within 2 ps, the sidelobe within 0.05 dB, the rest level within 1 mV,
the power within 0.5 % and the ring period in every 100 ns window of the
search within 0.05 %.

.. list-table::
   :header-rows: 1

   * - Setting
     - Time points (tt / ss / ff)
     - CPU min (tt / ss / ff)
     - Largest differences against the reference
     - Result
   * - As committed: Sparse, bypass, reltol 2e-3, 50 ps, trtol 1
     - not printed
     - 24.7 / 25.9 / 23.1 (in the CI run above)
     - worst rising pulse at ff 234.2 against 236.5 ps, chip pulse at ff
       1873 against 1886 ps, rest level at ss 17.7 against 16.6 mV
     - fails
   * - KLU, xtrtol 7, reltol 1e-3, no bypass, 25 ps
     - 108,199 / 107,933 / 108,895
     - 20.9 / 21.8 / 21.9
     - worst falling pulse at tt 251.0 against 249.1 ps, chip pulse at ss
       2110.1 against 2104.0 ps and at ff 1888.1 against 1885.9 ps
     - fails
   * - KLU, trtol 1, reltol 1e-3, no bypass, 25 ps (taken)
     - 133,806 / 153,668 / 129,804
     - 28.3 / 32.6 / 28.9
     - 0.06 ps on the unit delay, 0.2 ps on the chip pulse, 0.008 dB, 0.01
       mV, 0.002 %, ring period 0.03 %
     - passes
   * - Reference: Sparse, trtol 1, reltol 1e-3, no bypass, 25 ps
     - 133,812 / 153,742 / 129,781
     - 34.5 / 36.0 / 30.5
     -
     -

A third setting, the second with a 35 ps step limit, was stopped before it
finished once the second had failed, since a longer step can only move the
edges further. The whole comparison of the taken setting is the record
"Simulator setting of top against a tight reference" (``make
top-reference``), written from these runs. The taken setting's ring period
agreed with the reference's within 0.03 % in every window. Within one code,
once the bias had settled, the committed setting's period wandered by 0.55,
0.67 and 4.5 % at tt, ss and ff (device bypass), and the other settings' by
at most 0.06 %. The first window after a code change runs up to 0.9 % off
the rest of that code, which is the bias settling after the code step, not
the simulator.

The figures of ``top`` move with the setting: at ff the worst rising pulse
is 236.5 ps, not 234.2 ps, and the chip pulse 1886 ps, not 1873 ps. With
the defined start of the next note added, the CI run of the same setting
moved by at most 0.09 ps on the worst unit delay and 2.0 ps on the chip
pulse at ff (1887.8 ps), against the validation run without it. The
committed setting shortened the line's edges at ff. The cost is about 76
to 90 CPU minutes for the three corners (in CI and in the validation runs),
against 74 before. The records of ``make search-ends`` and ``make crossed``
and the datasheet's curves were made with the earlier setting and were not
run again.

Solver in the other benches
---------------------------

With the defined start of the next note, ``dline`` and ``mismatch`` at tt
printed the same figures with KLU and with Sparse to every printed digit
(all 30 ``mismatch`` samples), and so did ``ripple`` at tt. ``ripple`` at
ff gave 24.11 / 24.43 ps pp (rise / fall) with KLU and 25.35 / 23.86 ps with
Sparse: the peak-to-peak of 25 spans at ff moves by about 1 ps with the
solver's step sequence, which is the resolution of that figure at ff. The
two configurations, same deck and solver, had already differed by 0.6 ps at
ff before any change (23.80 and 24.41 ps on the rising edge).

Before the defined start, KLU and Sparse differed by up to 0.77 ps in two
of the 30 ``mismatch`` samples at tt, where one solver needed gmin stepping
and the other did not, and ``model`` at ss hung in its second sample: at
the code-12 trial of its trim search every stepping method failed and
ngspice's transient operating point never finished, while Sparse converged
by gmin stepping.

Operating points
----------------

ngspice's operating points of the benches needed gmin stepping at nearly
every code, and at ss some of ``ripple``'s fell back to ngspice's transient
operating point. ``dline`` and ``ripple`` at ff needed source stepping, and
``top`` at ss and ff true gmin stepping. The latches of ``mt_pwc`` and
``mt_div2``, the summer's rest logic and the inner nodes of the disabled
muxes then start wherever the fallback leaves them.

Gmin stepping did not always land on a state the circuit starts in either.
In scratch runs of the operating points alone, ``top`` at ss started with
the latches of ``mt_pwc`` and ``mt_div2`` and the summer's rest logic near
mid-rail (``pw_n`` at 1.04 V), and two of the 30 ``mismatch`` draws at tt
(27 and 30) started with the latch of ``mt_pwc`` at 0.81 and 0.86 V, with
nothing in the log but a completed gmin stepping. Those two draws are the
ones whose delays had moved by up to 0.78 ps with the solver.

Every deck now gives ngspice a first guess (``.nodeset``) of the state at
time zero: pulse low, ring open, the line at rest, reset asserted in
``top``, the muxes' floating inner nodes low and the two bias nodes a diode
drop from their rails. Nodesets only start Newton's method, so the
operating point is still the circuit's own, found to ngspice's tolerance.
With the guess on ``vbn`` and ``vbp``, Newton's method converges directly
but stops up to 1 mV from the exact ``vbp`` (against a reltol 1e-7
solution, scratch), and the 4 pF on ``vbp`` holds that error through a
20 ns run: ``dline``'s pulse width at code 8 and tt moved by 1 ps (2088.5
to 2087.5 ps) and its unit delays by 0.06 ps at most. Without the bias
guess about a third of the operating points still need dynamic gmin
stepping, which ends on the exact solution. The guess was kept, since every
row's figure moved by far less than its resolution. A rough operating point
first, then the run started from it, would give both, at one more
operating point and reset a run; it was tried on one case and not built. Every post script, and the
``model`` bench for its own decks, reads the run's log and fails the run
when an operating point fell back to the transient one or failed, or when
the log holds fewer operating points than the bench runs. Gmin and source
stepping pass, since they end on a solution of the circuit. The logs of
three small decks that force each path are kept as test cases. The log
cannot show a latch that an operating point left at mid-rail after a
completed stepping, as in the two ``mismatch`` draws above, so the decks'
first guesses are what guards that case. At the crossing ss_high_supply of
``make crossed``, one operating point of ``dline`` (code 8, supply 50 mV
low) fell back to the transient one before the change and still did with
the first guesses but without the one on the bias (scratch run of the
operating points alone), which would make ``make crossed`` fail there. The
crossings were not run with the committed guesses.

The operating points of the CI run before and after, summed over the runs
(each cell before / after). A stepping method counts once each time ngspice
starts it, so one operating point can count twice.

.. list-table::
   :header-rows: 1

   * - Runs
     - Operating points
     - Gmin stepping
     - Source stepping
     - Transient fallback
   * - ``dline``, three corners
     - 30 / 30
     - 29 / 0
     - 4 / 0
     - 0 / 0
   * - ``ripple`` in ``signoff/mautap.toml``, three corners
     - 21 / 15
     - 21 / 0
     - 2 / 0
     - 0 / 0
   * - ``ripple`` in ``signoff/mt_core.toml``, three corners
     - 21 / 15
     - 30 / 0
     - 13 / 0
     - 6 / 0 (all at ss)
   * - ``top``, three corners
     - 3 / 3
     - 5 / 0
     - 0 / 0
     - 0 / 0
   * - ``mismatch``, 30 samples
     - 30 / 30
     - 20 / 0
     - 0 / 0
     - 0 / 0
   * - ``model`` line runs, six
     - 36 / 30
     - 44 / 0
     - 5 / 0
     - 0 / 0
   * - ``model`` cell chains, six
     - 6 / 6
     - 6 / 1
     - 0 / 0
     - 0 / 0
   * - ``model`` noise runs, six
     - 90 / 90
     - 45 / 27
     - 0 / 0
     - 0 / 0

The noise run's operating points hold one cell's input at its trip point,
where the gain is highest, and still need gmin stepping about one time in
three.

Bench limits
------------

``signoff run`` runs as many simulations as it has cores for each
configuration, and ``make check`` runs both configurations side by side, so
on 2 cores a simulation gets about half a core. Each bench's limit is about
three times the CPU minutes that one of its runs took in CI: 100 minutes
for ``top``, 15 for ``dline``, ``ripple`` and ``model``, 5 for
``mismatch``, ``iref`` and ``logic``, 20 for ``flow``.

The sign-off of this version was run twice at the same time on this
8-core machine, each from a clean clone with an empty HOME and a read-only
copy of shared/ beside it, while short scratch simulations also ran. Pinned
to cores 2 to 7, ``bash .ci/run`` took 33.4 minutes (116.1 CPU minutes,
SIGNOFF PASS on both configurations, 150 tests passed). Pinned to cores 0
and 1 (``taskset -c 0,1``), it took 55.2 minutes (107.3 CPU minutes,
SIGNOFF PASS on both configurations). After the recorders' option parsing
and documents had changed, the project was run again from a clean clone on
all 8 cores with nothing else running (only these figures were written into
the documents after it): 31.7 minutes,
118.6 CPU minutes, SIGNOFF PASS on both configurations, 150 tests passed,
and every figure the same as in the six-core run. The budgets of 45 and
100 minutes are met.

After the line's starve and input devices were widened, the sign-off was
run the same way, from two clean clones at the same time with an empty HOME
and a read-only copy of shared/ beside each. Pinned to cores 2 to 7 after
its first minute, ``bash .ci/run`` took 53.0 minutes (210.4 CPU minutes).
Pinned to cores 0 and 1, it took 104.0 minutes (202.4 CPU minutes). Both
gave SIGNOFF PASS on both configurations, and 150 tests passed. Both are
over the budgets of 45 and 100 minutes, and within the landing's 120. The
machine ran about 1.8 times slower than in the runs above. The logic flow,
whose design and tools did not change, took 4.3 and 3.7 CPU minutes against
2.2, and ``top`` at tt, run at the same time on two otherwise idle cores,
took 43.2 CPU minutes for the earlier line and 44.6 for the widened one,
against 24 to 27 minutes a corner in the runs above. The row at ss devices,
1.62 V and 85 C adds one ``ripple`` run of about 4 CPU minutes.

After the datasheet's statements on reset release and recalibration were
added (documents only), the project was run again from a clean clone with an
empty HOME and nothing beside it, on all 8 cores with nothing else running:
``bash .ci/run`` took 60.4 minutes (239.7 CPU minutes), with SIGNOFF PASS on
both configurations, 150 tests passed and every figure of the tables the
same as in the runs before. ``top`` took 53.3, 53.2 and 50.1 CPU minutes at
tt, ss and ff, and as the longest run it sets the wall time. The lock check
found no shared lock beside the clone and compared nothing, as the
sign-off's report says. The budget of 45 minutes on 8 cores is missed on
this machine today; the run pinned to two cores was not repeated then.

With the documents of the wider line's costs added, the sign-off was run
again from two clean clones at the same time, each with an empty HOME and
a read-only copy of shared/ beside it. Pinned to cores 2 to 7, ``bash
.ci/run`` took 44.0 minutes (170.9 CPU minutes, ``top`` 36.8, 38.4 and
35.7 CPU minutes at tt, ss and ff). Pinned to cores 0 and 1, it took 83.8
minutes (163.4 CPU minutes, ``top`` 37.6, 38.9 and 31.9). Both gave SIGNOFF
PASS on both configurations with the lock compared, and 150 tests passed,
with every figure of both configurations the same as in the 60.4-minute
run. Both meet the budgets of 45 and 100 minutes, the six-core one by one
minute. The same circuits ran 1.4 to 1.8 times slower in the runs above on
the same day, so the budgets hold on this machine only when it runs at the
speed of these two runs.

With both edges of ``ring_div`` counted and the reset of ``top`` released
at 66 ns, the sign-off was run again from two clean clones at the same
time, each with an empty HOME and a read-only copy of shared/ beside it.
Pinned to cores 2 to 7, ``bash .ci/run`` took 18.0 minutes (71.1 CPU
minutes, ``top`` 15.6, 15.8 and 14.7 CPU minutes at tt, ss and ff). Pinned
to cores 0 and 1, it took 36.3 minutes (70.5 CPU minutes, ``top`` 15.9,
15.1 and 13.6). Both gave SIGNOFF PASS on both configurations with the lock
compared, and 150 tests passed, with the same figures in both. The machine
ran about 2.4 times faster than in the 44.0-minute run the day before (3.4
times against the 60.4-minute run), while the runs themselves grew only by
the 16 ns that ``top``'s transient gained, so these times say more about
the machine than about the change.

With each window opened a cycle after its code change and ``top`` run to
2.6 us, the sign-off was run once more the same way, from two clean clones
at the same time. Pinned to cores 2 to 7, ``bash .ci/run`` took 19.7
minutes (77.8 CPU minutes, ``top`` 16.5, 17.2 and 14.9 CPU minutes at tt,
ss and ff). Pinned to cores 0 and 1, it took 40.6 minutes (79.2 CPU
minutes, ``top`` 19.3, 18.5 and 14.2). Both gave SIGNOFF PASS on both
configurations with the lock compared, and 150 tests passed, with the same
figures in both. The tables of the README and the datasheet are from these
runs.
