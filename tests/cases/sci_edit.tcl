# sci_edit.tcl: the edits the SC integrator's planted faults make to a copy of cells/ (tests/sch_faults.test sources a
# case's script with the block's netlist text in `text` and the copy's folder in `cdir`; each case script sources this
# file and edits the file of the cell it names). Nothing here runs by itself.
source [file join [file dirname [info script]] amp_edit.tcl]

# Rewrite cell file NAME of the copy in CDIR through SCRIPT, which sees its text in `text` and leaves the new one there.
proc sci_edit_cell {cdir name script} {
    set f [file join $cdir $name]
    if {![file readable $f]} { error "sci_edit: no $name in $cdir" }
    set text [kit::slurp $f]
    set new [apply [list text $script] $text]
    if {$new eq $text} { error "sci_edit: the edit of $name changed nothing" }
    kit::spit $f $new
}

# The MiM unit INST (a cap_mim_m3_1 line) with its area times F, redrawn square (2 fF/um^2 x (W + 0.15)(L + 0.15)).
proc sci_scale_unit {text inst f} {
    set re "(?n)^($inst \\S+ \\S+ sky130_fd_pr__cap_mim_m3_1) w=(\\S+) l=(\\S+)$"
    if {[regexp -all $re $text] != 1} { error "sci_edit: MiM unit $inst found [regexp -all $re $text] times" }
    regexp $re $text all head w l
    set s [format %.4f [expr {sqrt(($w + 0.15) * ($l + 0.15) * $f) - 0.15}]]
    string map [list $all "$head w=$s l=$s"] $text
}
