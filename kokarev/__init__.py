# Kokarev bandgap measurements
