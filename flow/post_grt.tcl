# The stock step that writes a reference period redefines the clock without its
# waveform, which moves the falling edge to half the period. The constraints
# are read again so that the rest of the flow times the real 1.5 ns high time.
set ::clock_tree_built 1
source $::env(BIST_SDC_FILE)
