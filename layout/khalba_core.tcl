# ------------------------------------------------------------------------------
# khalba_core.tcl  --  drawn core: driver, sense amplifier, Cc array
# ------------------------------------------------------------------------------

# Run from the output folder:
#   CELL=khalba_driver magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc khalba_core.tcl

drc off
snap internal
set cell $::env(CELL)

# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------

proc draw_khalba_driver {} {
    error "khalba_driver is not drawn yet"
}

# ------------------------------------------------------------------------------
# Sense amplifier
# ------------------------------------------------------------------------------

proc draw_khalba_sense {} {
    error "khalba_sense is not drawn yet"
}

# ------------------------------------------------------------------------------
# Cc array
# ------------------------------------------------------------------------------

proc draw_khalba_cc_array {} {
    error "khalba_cc_array is not drawn yet"
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

load $cell -force
if {[catch {draw_$cell} message]} {
    puts stderr "khalba_core: $message"
    quit -noprompt
    exit 1
}
save $cell
gds write $cell.gds
quit -noprompt
