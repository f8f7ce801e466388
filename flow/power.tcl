# rx_logic: routed power at typical from a simulation's activity
# Environment: RX_RESULTS (ORFS results), RX_SDC, RX_LIB (typical Liberty), RX_VCD, RX_SCOPE.
read_liberty $::env(RX_LIB)
read_db $::env(RX_RESULTS)/6_final.odb
read_sdc $::env(RX_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RX_RESULTS)/6_final.spef
read_vcd -scope $::env(RX_SCOPE) $::env(RX_VCD)
report_activity_annotation
report_power -digits 6
