# ----------------------------------------------------------------------------
# antennas.tcl   antenna check of the routed controller
# ----------------------------------------------------------------------------
read_db $::env(ROUTED_ODB)
check_antennas -verbose
