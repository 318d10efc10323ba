# Constraints after global routing

read_sdc $::env(KABRBL_SDC)
set_propagated_clock [all_clocks]
