# ============================================================================
# global_route_post.tcl    restores STOP's waveform after global route
# ============================================================================
# The stock global route step writes a reference SDC by defining the clock
# again from its period alone, which would leave STOP high for half the
# period in every later step. The SDC is read again before the step saves
# its own, and the clock stays propagated.

source $::env(ENCODER_SDC)
set_propagated_clock [all_clocks]
