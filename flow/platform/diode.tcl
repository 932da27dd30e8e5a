# ----------------------------------------------------------------------------
# diode.tcl  the antenna repair's diode cell
# ----------------------------------------------------------------------------
# repair_antennas takes the one master of LEF class CORE ANTENNACELL that it
# finds, and with none it warns (GRT-0246) and leaves every net unrepaired.
# The flow stops here instead when that master is not the platform's diode
# cell, or when a second diode cell would let the repair pick another.

set diode_name $::env(RHBD_DIODE_CELL)
set found {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    if {[$master getType] eq "CORE_ANTENNACELL"} {
      lappend found [$master getName]
    }
  }
}
if {$found ne [list $diode_name]} {
  error "diode: the diode cells are {$found}, not $diode_name alone"
}
