# ----------------------------------------------------------------------
# run.tcl  compile and run the astep_logic bench in Icarus
# ----------------------------------------------------------------------

set root  [file normalize [file join [file dirname [info script]] .. ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set build $env(SIGNOFF_DIR)
} else {
    set build [file join $root build tests logic]
}
file mkdir $build

set image [file join $build tb_astep_logic.vvp]
exec iverilog -g2012 -Wall -o $image \
    [file join $root rtl astep_logic.sv] \
    [file join $root tests logic tb_astep_logic.sv] >@ stdout 2>@ stderr

# vvp returns non-zero through $fatal, which exec turns into an error.
if {[catch {exec vvp -n $image >@ stdout 2>@ stderr} message]} {
    puts stderr $message
    exit 1
}
