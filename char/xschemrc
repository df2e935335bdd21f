# xschem setup for the characterisation benches

# The shell may carry PDK for another kit, and the kit rc takes its model and symbol paths from it.
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
