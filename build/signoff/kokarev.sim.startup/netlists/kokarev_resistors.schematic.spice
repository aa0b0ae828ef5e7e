* kokarev_resistors
.subckt kokarev_resistors va vb vq2 vss
xrb vb vq2 vss rppd w=1u l=1596u b=0
xrsa va vss vss rppd w=1u l=9044u b=0
xrsb vb vss vss rppd w=1u l=9044u b=0
.ends kokarev_resistors
