* Kokarev core resistors

* Each resistor is one rppd device, because hundreds of short bars in series stall the
* operating point once the kit's resistor mismatch is drawn.
.subckt kokarev_resistors va vb vq2 vss
xrb vb vq2 vss rppd w=1u l=1596u b=0 ; 412 kOhm, 200 nA of PTAT current in Q1 and Q2 at 27 C
xrsa va vss vss rppd w=1u l=9180u b=0 ; 2.36 MOhm, the CTAT part, ratio to Rb nulls the Vref slope
xrsb vb vss vss rppd w=1u l=9180u b=0 ; equal to xrsa
.ends kokarev_resistors
