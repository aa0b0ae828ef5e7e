Design notes
============

Each note is a failure met while the first cut was brought up, with its cause and the fix
that stands in the design. Figures come from scratch ngspice runs of the schematic at the
typical corner (tt, 1.2 V, 27 C) made during design, not from the CI run, unless a note
says otherwise.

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
