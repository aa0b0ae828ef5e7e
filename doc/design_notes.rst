Design notes
============

Each note is a failure met while the design was brought up, with its cause and the fix
that stands in the design. Figures come from scratch ngspice runs of the schematic at the
typical corner (tt, 1.2 V, 27 C) made during design, not from the CI run, unless a note
says otherwise. The notes from "False operating points" on belong to the work that closed
the corners and drew the core.

Amplifier folding sources starved
---------------------------------

The first amplifier draft gave its PMOS folding sources 340 nA against a tail of 520 nA.
The pair took more than the sources gave, so the fold nodes fell to 0.15 V, the cascodes
carried nothing and the output sat near ground. The tail is now two bias units (220 nA)
and each source gives 220 nA, so 110 nA is left for each folded branch.

Bias diodes left unfed
----------------------

The bias network took the first two core copies through pass devices whose drains did not
reach the diodes, so vbn and vcn stayed at ground. The copies now feed the vbn and vcn
diodes directly, and the clamps alone hold the nodes while the part is disabled.

Start-up comparator stuck at mid-rail
-------------------------------------

The start-up draft used the same long NMOS for its tail and for the leak that defaults
the comparator to pulling. The leak took as much as the pair's difference current, so the
comparator output rested near 0.6 V, the NOR gate behind it drew 1.4 uA and the tail alone
drew 340 nA. The start-up now has its own bias from a narrow long PMOS (about 57 nA),
the tail is a 1:1 copy of it and the leak is four units in series (a quarter). The
comparator output now rests at the rail and the start-up draws under 0.1 uA after release.

npn13G2 self-heating stalls the operating point
-----------------------------------------------

With self-heating on, the npn13G2 thermal node received NaN at zero current and the
operating point never converged. At 22 nA a device heats by microkelvin, so every array
device now has selft=0.

Hundreds of rppd bars stall the operating point
-----------------------------------------------

Rb, Rsa, Rsb and the trim base were first strings of unit bars, 345 rppd devices in all.
Once the kit's resistor mismatch was drawn, the operating point failed in every sample and
fell back to a transient. Each of these resistors is now one rppd device, which also lets
its length be set freely. Matching of Rb to Rs in layout is a question for the drawn
resistors and is not settled by this choice.

Default gmin hides the working state
------------------------------------

With the default gmin of 1e-12 S, Newton iterations failed from every guess, and the
transient fallback returned an unsettled state with 11 uA flowing through the capacitors
and Vref at 537 mV. The amplifier output and mirror nodes are gigaohm nodes, where 1 nS per
junction is not small. All simulations now use gmin=1e-15, and the operating-point benches
start from a guess near the working state (benches/nodeset.spice). The state check of
every bench still rejects any other state.

Systematic amplifier offset rising when hot
-------------------------------------------

With a weak-inversion NMOS mirror, the mirror's diode side (outl) sat at 0.23 V while the
output sat at 0.63 V. That gap divided by the gain (1600 at 27 C, 600 at 105 C) gave an
input offset rising from 0.27 to 1.32 mV, about 4 mV of Vref over the range. The mirror is
now a long strong-inversion device (w=0.5u l=40u), whose Vgs puts outl near 0.5 V and hardly
moves with temperature. The amplifier's own offset is now 0.056 mV at 27 C and 0.069 mV at
105 C (block bench, ideal bias currents).

Temperature sweep jumping between states
----------------------------------------

A dc sweep of temperature that started at -20 C from the 27 C guess found false states at
the first points and carried them along. The drift bench now starts at 25 C and sweeps
outward in both directions, so every point starts from a working neighbour, and it checks
the state at each point.

Leaking trim switches
---------------------

The plan's binary segments shorted by NMOS switches at the grounded end of Rout cannot be
sized. An off lv switch of w=10u l=0.5u with 38 mV across leaks 122 nA at the fast corner
and 105 C, while a switch small enough to leak little has an on resistance that is a large
part of an LSB. Rout is now a tapped string read by a select tree that carries no DC
current and whose off switches have their gates 0.5 V below their channels.

Floating nodes of the trim tree
-------------------------------

The unselected nodes of the tap-select tree sit between two off switches, so with
gmin=1e-15 they are nearly floating. Each new trim code then failed Newton and fell back to
a transient. The command benches now find the working state once, write it as the guess for
every node except the pins and bit inverters, and sweep from there. The deck benches give
the tree nodes a guess of 0.6 V.

Fallback steps that stall
-------------------------

At the slow corner and in a few mismatch samples, ngspice's source stepping or gmin
stepping ran for ten minutes or more, and its default transient fallback of 10 us was too
short to settle the core. The operating point now falls back to a 300 us transient. The
command benches try it first without the stepping and retry with gmin stepping under a
shorter limit. One sample of the mismatch drift run (sample 16) still finds no operating
point, and it stays listed in signoff/pending.

Plot names after repeated solves
--------------------------------

The noise bench read its spectrum from the plot noise1, which no longer existed once two
operating points had run before it. The bench now runs the noise analysis first and keeps
the spot values until the state check has passed. The loop bench had the same trouble with
the plot of its first injection, so both injections now come from two copies in one ac run.

False operating points
----------------------

The sign-off configuration used to start every operating point with
``optran 1 0 0 1u 300u 0``. Its first flag skips Newton altogether, so every operating
point of every bench came from a 300 us transient, and sign-off noted it. Sample 16 of
the drift run, and the slow corner, ended that transient unsettled.

Without it, a direct Newton solve fails in two ways. From a cold start the first
iterations meet NaN in the kit's MOS models at the start-up logic (the NOR gate and the
stacked pull-down with every node at 0 V), at every gmin from 1e-15 to 1e-12. From a
guess near the working state, Newton can stop on a state that is no solution. In one
such state at tt, code 7, Vref was 558.6 mV against 602.2 mV, and the selected path of the
tap-select tree carried 25.5 nA into vref, which has nothing but capacitors to take it.
ngspice accepts such a point because it tests the change of the node voltages and not the
sum of the currents, and the kit's compiled models report no convergence of their own.
Tighter reltol, vntol and abstol left the same state, and a 30 us transient from it moved
Vref back to 602.2 mV at once. Dynamic gmin stepping alone found the right state at tt
and failed at the slow and fast corners.

Every operating point is now found by ngspice's transient op with the supplies ramped
over 10 us and 100 us of settling (``optran 1 0 0 0.5u 100u 10u``), and every bench holds
its operating point for 20 us with a transient and refuses a state in which Vref moves by
more than 0.05 %. Each analysis after the hold starts with ``reset``, because a second
operating point in the same run returned all zeros at the slow corner instead of solving
again. The drift bench solves each temperature on its own for the same reason, since a
``dc temp`` sweep carries one point's state into the next. kokarev_open carries a guess for
every one of its nodes. A plain Newton solve is still not reliable, so sign-off notes
each operating point as coming from the transient op, and signoff/pending lists it.

Leakage of Q2 at the hot end
----------------------------

Vref rose by 0.8 mV between 85 and 105 C at tt (from 597.11 to 597.90 mV, schematic). The
216 collector-substrate junctions of Q2 leak about 13 pA each at 105 C (a lone npn13G2
with all other terminals shorted, biased at 0.35 V), about 2.8 nA that is taken from Q2's
emitter current only. The ring of 207 dummies on qa now draws the same leakage from the
Q1 side. With the ring, the same sweep falls steadily from 597.74 mV at 25 C to 596.49 mV
at 105 C, with no rise at the hot end, and the drift bench on the extracted core now peaks
at 42.5 C (tt).

The start-up pull-down and the hold pull-up leaked onto gp through their floating stack
nodes. With the stack nodes held (xmholdlow, xmpdhigh), their current at ff and 105 C is
below 1e-16 A. The gate current of the mirrors onto gp remains: 0.80, 1.05 and 1.37 nA at
-20, 27 and 105 C at the fast corner (seven PMOS gates, 320 um2). The constant part is
trimmed out. Its change over the range, 0.57 nA, is about 0.22 mV at the amplifier input
(gm of the pair about 2.6 uS when hot), and the drift bench at fast_hot shows no rise at
the hot end (the curve falls from 601.47 mV at 17.5 C to 600.67 mV at 105 C, extracted).

Supply dip through the Miller capacitor
---------------------------------------

A 100 mV dip of the supply with 1 us edges pulled Vref from 602.6 to 548.4 mV and it
overshot to 638.2 mV (schematic, tt, code 7, 5 pF). Cc from gp to va held gp to a
grounded node, so the mirrors' source-gate voltage followed the rail. Cc now runs from gp
to vdd (architecture changes). The same dip moves Vref by 0.07 % (linestep bench, tt).

Trim windows too short for the tree
-----------------------------------

The trim bench now drives the pins through all 16 codes in one transient, 10 us a code.
With 5 pF on Vref the first steps read 3.75 and 4.60 mV against 4.87 mV, because the
select tree's resistance (its switches run near threshold with their sources at 0.6 V)
and 5 pF make a time constant of several microseconds. Vref is a DC figure in this bench,
so it now loads Vref with 0.1 pF, and every step reads 0.80 to 0.81 %.

Crossings
---------

Each block's bench was run once at the crossings that the specification's ranges allow,
with ``make crossings`` (scripts/run_crossings.py on crossings/kokarev_crossings.toml, one
run without mismatch at each corner, extracted core, the other blocks as schematics,
2026-12-25). slow_cold is ss at 1.14 V and -20 C with slow passives. fast_hot_low is ff at
1.14 V and 105 C with fast passives. slow_mos_fast_passives is ss at 1.14 V and -20 C with
res, cap and hbt at bcs, and fast_mos_slow_passives is ff at 1.32 V and 105 C with res,
cap and hbt at wcs. The trim figures are at 27 C, and the start-up figure is the worst of
-20 and 105 C with 0.1 and 5 pF. Every row was met, so no case was added.

=========================  ========  ========  =========  =========
Figure                     slow_cold fast_hot  ss, fast   ff, slow
                                     _low      passives   passives
=========================  ========  ========  =========  =========
Trimmed Vref at 27 C (mV)  600.91    600.23    600.66     601.86
Drift (ppm/C)              17.6      24.9      15.2       24.7
PSRR at 100 Hz (dB)        58.8      46.4      59.3       47.9
Phase margin (deg)         66.7      75.3      65.6       76.1
Settling (us)              32.7      27.4      28.5       32.6
Line step (%)              0.157     0.183     0.153      0.176
Power-down current (nA)    0.37      54.3      0.37       67.1
Smallest trim step (%)     0.805     0.804     0.806      0.798
=========================  ========  ========  =========  =========
