Kokarev 0.6 V bandgap reference
===============================

Kokarev is a 0.6 V current-summing bandgap reference for a power-management chip on IHP
SG13G2. It runs from a 1.14 to 1.32 V rail, draws 2.7 µA, drives 0.1 to 5 pF and holds
60 ppm/C from -20 to 105 C once its 4-bit trim is set at 27 C.

Design
------

Three equal PMOS mirrors (MPa, MPb, MPo) share one gate net, gp. MPa feeds Q1 (9
npn13G2) in parallel with Rsa at node va. MPb feeds Rb in series with Q2 (216 npn13G2, so
N = 24) and, in parallel, Rsb at node vb. An NMOS-input folded-cascode amplifier, + input on
vb and - input on va, drives gp so that va and vb are equal. Each branch then carries a
PTAT current dVbe/Rb and a CTAT current Vbe1/Rs. MPo copies their sum into the tapped Rout
string, and the trim selects the tap that becomes Vref:

.. code-block:: text

   Vref = k(code) · Rout · (Vbe1/Rs + dVbe/Rb)

The amplifier's input pair runs in weak inversion at long L, and its tail and cascode
biases are copies of the core current, so the amplifier needs no bias of its own. Its
input offset Vos reaches Vref with a gain of 4.25 at tt (model bench, in the CI run named
under the electrical characteristics). With that run's resistors, the string below the tap
over Rb gives 3.3 of it and over Rs 0.57, and the rest comes from the change in the Q1 to
Q2 current ratio that the offset makes. A start-up circuit senses the Rb drop and pulls
gp down until the core runs. Every block is drawn and extracted, and the five blocks form
one macro (section "Layout and abstract").

.. figure:: kokarev_core_layout.png
   :width: 60 %

   Drawn core, 152.3 x 204.5 µm (made by layout/plot_layout.py from the GDS that
   layout/kokarev_core.tcl draws).

Normal operation
----------------

Tie vdd and vss to the rail, set the trim code on trim3 to trim0 and drive en high, or tie
en to the rail. Use Vref once ready is high. Vref rises without overshoot and settles within 1 % within the
specification's 200 µs of en (at most 146 µs, slow_cold, -20 C, 5 pF, startup bench, runs of
2026-12-27). The reference regulates a current, not
a voltage, so Vref is the voltage of a resistor tap: load it with a gate or a buffer and
with no DC current. With en low the core draws only leakage and Vref falls towards ground
through Rout.

Ports
-----

================ ========= ===============================================================
Port             Direction Description
================ ========= ===============================================================
vdd              supply    1.14 to 1.32 V
vss              ground    ground and substrate
en               input     enable, active high, vdd-level CMOS
trim3 to trim0   input     static trim code, straight binary, trim3 the most significant
                           bit, vdd-level CMOS
vref             output    600 mV after trim, 0.1 to 5 pF, no DC load
ien              input     enables the current outputs, gated with en inside the cell,
                           vdd-level CMOS
ready            output    high while Vref is within 1 % of its final value, vdd-level CMOS
isink            output    500 nA into the pin, compliance 0.3 V to vdd
isource          output    500 nA out of the pin, compliance 0 to vdd - 0.35 V
================ ========= ===============================================================

Operating conditions
--------------------

======================== ====== ====== ====== ======
Condition                Min    Typ    Max    Unit
======================== ====== ====== ====== ======
Supply vdd               1.14   1.2    1.32   V
Temperature              -20    27     105    C
Load capacitance on vref 0.1           5      pF
DC load current on vref                0      A
======================== ====== ====== ====== ======

Electrical characteristics
--------------------------

Typical figures are at the tt corner (1.2 V, 27 C). Minimum and maximum are over the tt,
slow_cold (ss models, wcs passives, 1.14 V, -20 C) and fast_hot (ff models, bcs passives,
1.32 V, 105 C) corners, at 27 C where a row names it, and a row that names other
conditions holds them. Every figure comes from the CI run (``make check``) of commit 2e2b237
on a clean clone, except two kinds of row, both on the design as it ships, with the
supervisor and the smaller switches of the tap-select tree (blocks extracted, the supervisor
and the current output as schematics): rows whose source says "runs of 2026-12-27" come from
``signoff sim`` runs of that day, and rows whose source says "CI 87f0b26" come from the CI
run (``.ci/run``) of commit 87f0b26 on a clean clone. The Netlist column says what each row
simulated:

- blocks: ``signoff run signoff/kokarev.toml``, whose benches simulate the extraction of
  every block (the core with selft=0 on its npn13G2, as in the schematic) with the
  estimated wire loads of cells/kokarev_wires.spice between them;
- macro: ``signoff run signoff/kokarev_macro.toml`` on the extraction of the whole macro,
  wiring between the blocks included;
- a block alone: ``signoff run signoff/kokarev_blocks.toml`` on that block's extraction;
- GDS: the drawn layout's bounding box.

The loop bench's margins come from ngspice's transient operating point and read 2 to 4
degrees high (design notes).

.. list-table::
   :header-rows: 1
   :widths: 24 22 7 8 7 7 15 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Netlist
   * - Trimmed Vref
     - 27 C, each corner's code
     - 597.78
     - 597.78
     - 601.41
     - mV
     - trim bench
     - blocks
   * - Trimmed Vref of the macro
     - tt, code 7
     -
     - 597.78
     -
     - mV
     - trim bench
     - macro
   * - Drift, box method
     - -20 to 105 C, code of 27 C
     - 9.60
     - 9.60
     - 25.74
     - ppm/C
     - drift bench (CI 87f0b26)
     - blocks
   * - Drift across 30 mismatch samples
     - tt, each sample's code
     - 7.42
     - 23.6 (mean)
     - 52.77
     - ppm/C
     - drift bench, mismatch run (CI 87f0b26)
     - blocks
   * - Amplifier input offset, sigma
     - tt, 30 samples
     -
     - 0.75
     -
     - mV
     - offset bench
     - blocks
   * - Rejection of the rail
     - 100 Hz, pins from quiet sources, code 7
     - 51.6
     - 53.0
     - 57.2
     - dB
     - psrr bench (runs of 2026-12-27)
     - blocks
   * - Lowest rejection of the rail
     - 1 Hz to 1 MHz, 0.1 and 5 pF, pins from quiet sources, code 7
     - 34.8
     -
     - 43.7
     - dB
     - psrr bench (runs of 2026-12-27)
     - blocks
   * - Rejection of the rail, pins at the rail's level
     - 100 Hz, 0.1 and 5 pF, codes 0 and 15 and the corner's own
     - 47.4
     - 52.6
     - 57.7
     - dB
     - psrr_tied bench (runs of 2026-12-27)
     - blocks
   * - Lowest rejection of the rail, pins at the rail's level
     - 1 Hz to 1 MHz, 0.1 and 5 pF, codes 0 and 15 and the corner's own
     - 33.3
     -
     - 43.6
     - dB
     - psrr_tied bench (runs of 2026-12-27)
     - blocks
   * - Loop phase margin
     - three corners, 0.1 and 5 pF
     - 75.3
     - 77.6
     - 81.4
     - deg
     - loop bench (reads 2 to 4 deg high, design notes)
     - blocks
   * - Loop phase margin
     - fast_hot MOS and passives at -20 C, 1.14 and 1.32 V; tt at -20 C
     - 72.5
     -
     - 74.5
     - deg
     - loop bench
     - blocks
   * - Settling to 1 %
     - after a 10 µs ramp, -20 and 105 C, 0.1 and 5 pF
     - 59.2
     -
     - 146.1
     - µs
     - startup bench (runs of 2026-12-27)
     - blocks
   * - Overshoot of Vref at start-up
     - same, and en tied to the rail, and after a dip to 0.2 V
     - 0.000
     -
     - 0.001
     - %
     - startup, tied and dip benches (runs of 2026-12-27)
     - blocks
   * - Settling to 1 %, en tied to the rail
     - 10 µs ramp, -20 and 105 C, 5 pF
     - 89.1
     -
     - 152.2
     - µs
     - tied bench (runs of 2026-12-27)
     - blocks
   * - Supply current
     - enabled
     -
     - 2.73
     -
     - µA
     - supply bench
     - blocks
   * - Supply current
     - en low, code 7, pins from quiet sources, vdd pin
     - 0.98
     - 5.48
     - 89.7
     - nA
     - powerdown bench (runs of 2026-12-27)
     - blocks
   * - Largest excursion in a 100 mV supply dip
     - 1 µs edges, pins from a quiet supply
     - 0.072
     - 0.131
     - 0.147
     - %
     - linestep bench (runs of 2026-12-27)
     - blocks
   * - Output noise
     - 1 kHz
     - 1.33
     - 1.35
     - 1.41
     - µV/√Hz
     - noise bench (.noise)
     - blocks
   * - Output resistance
     - DC, code 7, 5 pF
     - 1.26
     - 1.41
     - 1.79
     - MΩ
     - drive bench (CI 87f0b26)
     - blocks
   * - Average load for a 1 % shift
     - code 7, 5 pF
     - 3.36
     - 4.24
     - 4.72
     - nA
     - drive bench (CI 87f0b26)
     - blocks
   * - Shift under a sampled 10 fF load
     - 1 MHz, reset to ground, 5 pF
     - -1.41
     - -1.77
     - -2.41
     - %
     - sampled bench (CI 87f0b26)
     - blocks
   * - Shift under a sampled 100 fF load
     - 1 MHz, reset to ground, 5 pF
     - -10.4
     - -12.5
     - -15.1
     - %
     - sampled bench (CI 87f0b26)
     - blocks
   * - Model against transistors
     - largest gap, -20 to 105 C
     - 0.022
     - 0.149
     - 0.261
     - mV
     - model bench (model and transistors, CI 87f0b26)
     - blocks
   * - Release threshold of the start-up
     - Rb drop, slow ramp, -20 C
     - 32.8
     - 35.0
     - 37.1
     - mV
     - block_startup bench
     - start-up alone
   * - Headroom of a folding source
     - replica in the bias network
     - 244
     - 273
     - 315
     - mV
     - block_bias bench
     - bias alone
   * - Smallest trim step of the ladder
     - taps alone, vtop held
     - 0.803
     - 0.806
     - 0.806
     - %
     - block_trim bench
     - trim ladder alone
   * - Rsa over Rsb, less one
     - resistors alone
     -
     - 0.000
     -
     - %
     - block_resistors bench
     - resistors alone
   * - Macro area
     - bounding box
     -
     - 59,179
     -
     - µm²
     - drawn macro (GDS)
     - GDS
   * - Core area
     - bounding box
     -
     - 31,157
     -
     - µm²
     - drawn core (GDS)
     - GDS


Temperature
-----------

.. figure:: vref_temperature.png

   Trimmed Vref against temperature at each corner (drift bench, CI run of commit 87f0b26).

The curve is a shallow arch at tt (9.6 ppm/C), rises up to 80 C at slow_cold (16.9 ppm/C)
and falls from -7.5 C at fast_hot, whose drift is the largest (25.7 ppm/C). Mismatch tilts
the curve of each part by its own PTAT error, and Q1's area mismatch gives the largest share
of it (design notes): the worst of 30 samples gives 52.8 ppm/C, within the specification's
60 ppm/C. A trim at 27 C removes the offset of each part, not its tilt.

Trim
----

========= ======================================================
Item      Value
========= ======================================================
Code      0 to 15, straight binary on trim3 (MSB) to trim0 (LSB)
Vref      (0.94 + 0.008 · code) / 1.06 of the string's top voltage
Step      0.791 to 0.827 % (smallest and largest over the corners)
Range     -6.04 % at code 0 and +6.04 % at code 15, from the middle
========= ======================================================

.. figure:: vref_trim.png

   Vref against trim code at each corner, 27 C (trim bench).

To trim, read Vref at a known code c at 27 C and pick

.. code-block:: text

   code = round((600 mV / Vref(c) · (0.94 + 0.008 c) - 0.94) / 0.008)

The trim scales Vref and does not change its ppm/C. Each code selects a tap of the string
through a tree of NMOS switches that carries no current from the string, so a switch's
resistance adds only to the output resistance. The gate current of the tree's on switches
flows down the string: about 0.2 nA at fast_hot, which lifts Vref by about 0.2 mV (estimate
from a DC sweep of one switch).

Output drive
------------

Vref is the voltage of a tap on Rout, and MPo feeds the top of the string as a current
source, so the DC output resistance is the string below the tap and the tap-select tree:
1.26 to 1.79 MΩ over the corners at code 7, the most at slow_cold, where the tree's switches
conduct least (drive and sampled benches in the CI run of commit 87f0b26, on the extracted
blocks, the supervisor and the current output as schematics). A DC or average load current
I moves Vref by I times that resistance, so a shift of 1 % allows 3.36 to 4.72 nA. A 4 pF
capacitor from vtop to vss inside the reference filters the top of the string.

============================================ ==============================================
Load on vref                                 Effect (drive and sampled benches, 5 pF)
============================================ ==============================================
lv CMOS gate (w=1u l=0.13u), static          leakage of at most 8.6 pA, no measurable shift
DC or average current                        1.26 to 1.79 MΩ, 1 % at 3.36 to 4.72 nA
Charge of 10 fC drawn at once                step of 2.0 mV, back within 0.1 % in 6.9 to 8.8 µs
Charge of 60 fC drawn at once                step of 11.9 mV, back within 0.1 % in 26.8 to 36.5 µs
cap_cmim of 10 fF sampling at 1 MHz          Vref lower by 1.41 to 2.41 %
cap_cmim of 100 fF sampling at 1 MHz         Vref lower by 10.4 to 15.1 %
============================================ ==============================================

With 0.1 pF instead of 5 pF the same charge pulls Vref far further at once (60 fC takes it
to about 0.2 V) and it recovers in 16.2 to 21.8 µs. A switched-capacitor load that is reset
between samples draws its charge on every cycle, so it acts as a resistor of 1/(f C) on
vref: drive a comparator input or a static gate directly, and put a buffer in front of any
sampling or switched load. A buffered output is not part of this IP.

Rejection
---------

.. figure:: psrr.png

   Rejection of the rail against frequency with 0.1 pF and 5 pF, trim pins and en from quiet
   sources at code 7 (psrr bench, ``signoff sim`` runs of 2026-12-27, blocks extracted).

With the trim pins and en driven from quiet sources at code 7, rejection is at least 51.6 dB
at 100 Hz over the corners, and at least 34.8 dB at every frequency from 1 Hz to 1 MHz with
either load (psrr bench). With each pin tied through 1 kΩ to the supply or to ground, as a
CMOS driver on the same rail gives it, rejection is at least 47.4 dB at 100 Hz and at least
33.3 dB over the band at codes 0 and 15 and at each corner's own code, the least at fast_hot
with 0.1 pF (psrr_tied bench); the gate current of the tree's on switches, whose gates sit at
the rail, carries part of the ripple into the string. Both from ``signoff sim`` runs of
2026-12-27 on the extracted blocks. Cc runs from gp to vdd, so the
mirrors' gates follow a fast supply step and the current holds. Near the loop's unity gain,
around 100 to 300 kHz, the loop no longer holds the current and Cc does not yet hold gp
fully to the rail. The filter on vtop takes that ripple out of the string, so the curve
with 0.1 pF dips there and then rises again.

Line step
---------

With the trim and enable pins driven from a quiet supply, a 100 mV dip of the rail with 1 µs
edges moves Vref by 0.072 to 0.147 % over the corners, the most at fast_hot (linestep bench,
``signoff sim`` runs of 2026-12-27, blocks extracted, the supervisor and the current output as
schematics). With the pins tied to the rail the dip reaches Vref through the gate current of
the tree's on switches as well; no run of the linestep bench with tied pins was made, so no
figure is given for that case.

Noise
-----

.. figure:: noise.png

   Output noise density against frequency (noise bench, .noise).

The output noise at 1 kHz is 1.33 to 1.41 µV/√Hz over the corners (CI run of commit 2e2b237), so the stretch goal of
1 µV/√Hz is missed. The largest contributors at tt are listed below, from the per-device
noise of a scratch run of the noise bench's deck on the schematic with w=1u resistors
(1.350 µV/√Hz in all, and within 1 % of it on the extracted core). The bench's figure moves
by several percent with the last step of the transient operating point (design notes), and
the drawn resistors' own flicker noise is 0.008 µV/√Hz:

==============================  ===========  ========
Contributor                     µV/√Hz       Share
==============================  ===========  ========
MPb                             0.846        39 %
MPo                             0.624        21 %
Folding sources xmsl, xmsr      0.553        17 %
Input pair                      0.386        8 %
Rb                              0.294        5 %
NMOS mirror, MPa, Rsb, string   under 0.23   under 3 % each
==============================  ===========  ========

The model's own estimate adds the blocks' .noise through its gains and is an estimate: it
gives 1.39 µV/√Hz at tt, 1.47 at slow_cold and 1.32 at fast_hot.

Start-up
--------

.. figure:: startup.png

   Vref after enable at each corner, -20 and 105 C, 0.1 and 5 pF (startup bench).

After the supply has ramped for 10 µs and en rises, the supervisor raises run once the rail
is good and the core starts then; Vref settles within 1 % in 59.2 to 146.1 µs after en over
the corners, temperatures and loads, the longest at slow_cold, -20 C and 5 pF, and it passes
its settled value by at most 0.001 % (startup bench, ``signoff sim`` runs of 2026-12-27,
blocks extracted, the supervisor and the current output as schematics, as every figure of
this paragraph). The start-up pulls gp down with about 240 to 300 nA, limited by its own
bias, so the core's current rises with gp and the comparator releases it before the current
reaches its working value. The same holds with en tied to the rail during a 10 µs ramp
(settled 89.1 to 152.2 µs after the ramp starts, 5 pF, tied bench) and after the rail dips to
0.2 V for 20 µs (settled 86.6 to 129.5 µs after the dip starts, 5 pF, dip bench). Runs outside CI found no overshoot with en tied high during ramps of
1 µs and 1 ms or with en pulsed low for 1 to 30 µs (design notes and design review).

A dip of the rail below the supervisor's trip holds the core off and restarts it on the
return (next section), so a dip to about 0.7 V no longer leaves Vref high on its return, as
it did before the supervisor (6 to 7 % with 0.1 pF, design review item K2).

Loop stability
--------------

.. figure:: loop.png

   Loop gain and phase with 0.1 pF and 5 pF (loop bench, Tian probe between amp_out and gp).

The dominant pole is set by Cc (about 8.4 pF from gp to vdd). The load on Vref sits outside
the loop, behind the string, so the margin barely moves with it. In the CI run of commit
2e2b237, at the three corners the margin is 75.3 to 81.4 degrees, and at the cold end, the
worst place, the project rows hold fast MOS and passives at -20 C (72.5 to 73.5 degrees)
and tt at -20 C (74.4 to 74.5 degrees). The drawn resistors carry a third of the
capacitance of the former w=1u devices on va and vb, which lifts the margins by about 7
degrees (design notes). A sweep over tt, ss and ff MOS with both passive extremes, -20 to
105 C, 1.14 to 1.32 V and both loads (make range, design notes) gave at least 64.0 degrees
with the former resistors, and about 63.2 degrees at fast MOS and passives at -20 C when
read with 50 µs final steps of the transient op. The
bench's margins come from ngspice's transient operating point, which reads the diode
array's impedance low, so most of them read 2 to 4 degrees high (design notes).

Power-down
----------

With en low the amplifier's tail and the bias network are off, gp is held at vdd and the
start-up draws nothing. With the trim pins from quiet sources at code 7, the vdd pin then
draws 0.98 nA at slow_cold, 5.48 nA at tt and 89.7 nA at fast_hot, all leakage (powerdown
bench, ``signoff sim`` runs of 2026-12-27, blocks extracted, the supervisor and the current
output as schematics). The figure depends on the code, because each bit's inverter and the
gates of the tap-select tree's on switches stay on the rail with en low. At fast_hot:

===== ==================== ==========================================================
Code  vdd pin              trim pins
===== ==================== ==========================================================
0     134.2 nA             each low pin takes 0.22 nA from the chip
7     89.7 nA              trim0 to trim2 draw 5.95, 4.49 and 3.76 nA from their drivers
                           (14.2 nA), trim3 takes 0.22 nA from the chip
15    76.2 nA              5.95, 4.49, 3.76 and 3.39 nA from the drivers (17.6 nA)
===== ==================== ==========================================================

The largest is 134.2 nA at code 0 on the vdd pin alone. The pins' currents come from a
scratch copy of the same runs' decks that also reads each pin's source; en's driver takes
0.28 nA. The project's powerdown row (at most 100 nA) runs code 7 alone, so code 0 is
outside it and stands in signoff/pending. Vref falls towards ground through Rout, but leakage into
the string holds it at 0.11 mV at slow_cold, 0.73 mV at tt and 6.7 to 7.2 mV at fast_hot over
the three codes (powerdown bench, the same runs, read 250 to 300 µs after the ramp). Raising en starts the reference as above.

Supply supervisor and ready
---------------------------

The supervisor watches the rail with a Brokaw cell of its own, whose trip is a Vbe plus a
PTAT term and no MOS threshold. Below the trip it holds the core off exactly as en low does,
and above the release it lets the core restart through the start-up's limited pull. A rail
that dips below the trip therefore always returns through a clean start, so no dip can
leave Vref high. A droop detector trips it within a microsecond when the rail falls by about
0.2 V faster than a few microseconds, before Vref can sag. A rail too low for the
supervisor's own comparator, including a rail coming up from 0 V however slowly, reads as
a low rail, so the core never starts below the release level.

ready is high only after a timer that outlasts the start-up has run, and falls at once when
en falls, the supervisor trips or the droop detector fires. Wait for ready before you use
Vref, for example before a trim search or a calibration.

.. figure:: kokarev_supervisor.png

   Trip and release of the drawn supervisor against temperature at the three corners
   (block_supervisor bench of signoff/kokarev_blocks.toml on the extracted block, signoff sim
   runs at commit 634bff6, ramp of about 0.1 V/ms).

==================================== ================ ==============================================
Figure                               Value            Run
==================================== ================ ==============================================
Falling trip                         0.966 to 0.984 V extracted block, the three corners, -20 and 105 C
Release (rising)                     1.031 to 1.041 V same
Hysteresis                           48 to 73 mV      same
Release on a 1 ms ramp from 0 V      1.047 to 1.059 V same
Trip on a 1.2 to 1.9 V/ms ramp       0.946 to 0.977 V rail bench, the three corners, -20 and 105 C
Release on a 1.2 to 1.9 V/ms ramp    1.045 to 1.061 V same
Trip over mismatch                   0.912 to 0.995 V schematic block, 30 samples, tt, -20 and 105 C
Release over mismatch                at most 1.054 V  same
Time from en to ready                135 to 231 µs    start-up bench, the three corners, -20 and
                                                      105 C, both loads
Vref error while ready is high       at most 0.011 %  same
Delay from en falling to ready       7 to 22 ns       rail bench
Supply current with en low           89.7 nA          powerdown bench, fast_hot, code 7, vdd pin
                                                      (134.2 nA at code 0; section Power-down)
==================================== ================ ==============================================

The figures come from ``signoff sim`` runs of 2026-12-26 with the supervisor's and the
current output's schematics and every other block extracted, except the rows marked
extracted block and the supply current with en low, which comes from the runs of 2026-12-27
(section Power-down). The whole reference draws 2.92 µA at tt with ien low, against 2.73 µA
before the supervisor and the current output (CI run of commit 2e2b237). The lowest trip
over mismatch leaves 12 mV to the specification's 0.90 V.

A rail step of more than about 0.2 V within a few microseconds fires the droop detector
even inside the operating range (for example 1.32 V to 1.14 V in 1 µs at -20 C), which
restarts the core (design review, item T2). The line-step row's 100 mV step does not.

Current output
--------------

An amplifier forces Vref across Rz, a series of rppd and rhigh whose temperature
coefficients cancel, and cascoded mirrors copy the current four times to each output.
Drive ien high to turn the outputs on; they follow en and the supervisor as the core does.
The outputs scale with the trim code, because Vref does, and their untrimmed value follows
the kit's sheet resistance.

.. figure:: kokarev_iout.png

   isink and isource against temperature with 0.6 V on vref and the pins at 0.6 V
   (block_iout_drift bench of signoff/kokarev_blocks.toml on the extracted block, signoff sim
   runs at commit 634bff6).

==================================== ======================= ===================================
Figure                               Value                   Run
==================================== ======================= ===================================
Output current, untrimmed, 27 C      450 to 565 nA           extracted block, the three corners
Box drift, -20 to 105 C              13 to 41 ppm/C          same
Change over the compliance range     at most 0.73 % (isink)  same, -20 and 105 C
Phase margin (Tian probe)            at least 86.7 degrees   schematic, the three corners, -20
                                                             and 105 C
Settling after ien or en             at most 116 µs          extracted block
Gate current on vref, on and off     at most 1.8 pA          same
Added supply current, on             0.90 µA                 tt, extracted block
Supply current, off                  at most 6.5 nA          fast_hot, extracted block
==================================== ======================= ===================================

The model
---------

kokarev/model.py predicts Vref against temperature and trim code. It solves the core's
equations from its blocks' own figures, which the model bench (``python3 -m kokarev.bench
model``, run by signoff at each corner) reads from the same extracted blocks as every other
bench:

- the diode array: Vbe1 and dVbe at 200 nA of PTAT current, and their slopes with current;
- the resistors Rb, Rsa and Rsb, and the trim string's Rout and tap ratios, at the core's
  voltages at each temperature;
- the mirrors: MPo over MPb and the current into va over MPb, at the branch current;
- the amplifier's offset at each temperature, with gp held at the branch current and
  amp_out loaded by the gp net's leakage.

The same bench then reads the transistors' trimmed curve, compares the two and prints the
largest gap (at most 2 mV), the model's own drift and its noise estimate. The parameter
file of each run is model_parameters.json in its folder.

.. figure:: model.png

   Trimmed Vref of the transistors and of the model at each corner (model bench, CI run of
   commit 87f0b26).

The table gives the model bench's figures in the CI run of commit 87f0b26.

======================= ======== ========= ========
Figure (model bench)    tt       slow_cold fast_hot
======================= ======== ========= ========
Gap to transistors, mV  0.149    0.022     0.261
Model drift, ppm/C      8.84     17.10     24.54
Offset, mV at 27 C      -0.072   -0.041    -0.171
Offset gain             4.25     4.25      4.29
Noise estimate, µV/√Hz  1.39     1.47      1.32
======================= ======== ========= ========

The model bench also runs the amplifier's offset bench once more with the MOS devices of
one fixed mismatch sample (seed 1) at -20, 30 and 105 C, and puts that offset into the
model. In a signoff sim of the model bench at tt with the code of commit b5c405d, that
sample's offset is -0.152 mV at 27 C and drifts by -2.80 µV/K, against -0.74 µV/K without
mismatch. The model then moves Vref by -0.31 mV and tilts its curve from 8.05 to
18.3 ppm/C. A trim at 27 C removes the shift but not the tilt, which is why the drift
spreads over the mismatch run.

Limits of the kit's models
--------------------------

- The npn13G2 card states a valid range of Vbe from 0.65 to 0.96 V. Q2 runs at 0.57 V at
  -20 C down to 0.32 V at 105 C, and Q1 at 0.64 down to 0.43 V (model bench's array points
  at tt in the CI run of commit abc66b5). Both stay
  within the card's Gummel data, which reach down to 0.3 V, but the card makes no claim
  there.
- Extraction writes each npn13G2 without the schematic's selft=0, so the extracted devices
  have self-heating on. At 22 nA a device heats by about 0.15 mK, but their thermal nodes
  can meet NaN when Newton starts from a guess, so the benches simulate the extraction with
  selft=0 added (make extract).
- From a cold start the kit's MOS models meet NaN at the start-up logic, so a direct Newton
  solve of the whole reference is not reliable.
- ngspice's noise analysis returns no node values, so the noise bench cannot read back the
  operating point of its analysis. It checks the held state before it.

Layout and abstract
-------------------

.. figure:: kokarev_layout.png
   :width: 80 %

   Drawn macro (made by layout/plot_layout.py from the GDS that layout/kokarev.tcl draws).

The macro ``kokarev`` is 290.4 x 467.6 µm in its abstract, views/kokarev.lef (a LEF of
class BLOCK written by Magic from the GDS that ``make macro`` builds, and held equal to the
one just built by signoff/kokarev_macro.toml). Place it as a hard macro and keep your own
wiring off it. The abstract obstructs each layer from GatPoly to TopMetal1 over the part of
the macro where that layer is drawn. The pins are on the bottom edge, on Metal4, as below (x is the pin's centre in the
abstract's frame, origin at the lower-left corner).

======== ======== ========== =========
Pin      x (µm)   Width (µm) Layer
======== ======== ========== =========
trim0    112.55   0.3        Metal4
trim1    113.35   0.3        Metal4
trim2    114.15   0.3        Metal4
trim3    114.95   0.3        Metal4
en       115.75   0.3        Metal4
ien      116.55   0.3        Metal4
ready    117.35   0.3        Metal4
isink    119.75   0.3        Metal4
isource  120.55   0.3        Metal4
vss      122.20   2.0        Metal4
vref     123.85   0.3        Metal4
vdd      134.30   2.0        Metal4
======== ======== ========== =========

The pins lie within 20 µm of each other so that one short bus reaches them. Route vref to
its load as a shielded line, away from the trim and enable lines, because it is a 1.35 MΩ
node (section "Output drive"). vdd and vss carry about 3 µA, so their 2 µm pins need no
wider strap. The macro ties its own substrate, and every N+ area of it lies within 20 µm of
a tie (LU.b, checked by scripts/check_layout_rules.py on the whole macro).

Inside, the core takes the right side and the trim ladder, bias network, start-up,
resistors, supervisor and current output stand in a column on the left, the last two above
the core's height so that their runs into the channel never meet the core's. Each net between them has its own Metal4 column in
the channel between the two, and every run into the channel is Metal2 under a vss plane of
Metal3, which shields it from the columns that it crosses. The trim and enable columns keep
to the block side of the channel, with the vss column between them and vref, gp, va and vb.

Simulating the IP at the top level
----------------------------------

To simulate the drawn macro, run ``make extract-macro`` and include
build/extracted/kokarev_cool.spice, the flat extraction of ``kokarev`` with selft=0 on its
npn13G2. To simulate the schematic, include cells/kokarev.spice, cells/kokarev_wires.spice
and the leaf cells, or the extracted core in place of cells/kokarev_core.spice,
cells/kokarev_amp.spice and cells/kokarev_npn_array.spice, and
instantiate ``kokarev``. The cell carries a .nodeset for each of its nodes, which ngspice
applies to every instance. Use these options:

.. code-block:: text

   .option reltol=1e-4 gmin=1e-15 method=gear
   optran 1 0 0 0.5u 300u 10u      (in .spiceinit or the control block)

gmin must be low, because gp and the amplifier output are gigaohm nodes. The transient op
ramps the supplies over 10 µs and lets the reference start and settle for 300 µs, since the
limited start-up pull takes up to about 100 µs. ngspice keeps the matrix of its last step
as the operating point, so an ac or noise analysis from it sees each npn13G2 with its
charge over that step as a conductance: the diode array's impedance reads low, and loop
margins read 2 to 4 degrees high (design notes). Check the state that you get: the Rb drop (vb - vq2) is 70 to 110 mV when
the core runs, and Vref must not move in a short transient from it. Give each later
analysis in the same run its own ``reset``.

With the extracted core, start from a power-up where the transient op stalls: ramp the
supply and en from zero, run the transient with ``uic`` and leave out the .nodeset lines.
The project's drift, offset and model benches do this (kokarev/common.py: a 50 µs ramp,
``tran 0.5u 200u uic``, Vref read over the last 20 µs).

The plots in this datasheet are made by scripts/plot_datasheet.py from the output of the
CI run named above (``make plots`` after ``make check``).
