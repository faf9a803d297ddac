# Bad input for the layout rule (tests/rule.test, not a faults.tsv row): a 1 um square of rmetal1
# (a metal-1 resistor, a type that holds m1 but that rule::holds does not list) 2 um beyond the
# upper-right corner of th_plain. The rule must stop and name the type, not count it as no m1.
load th_plain
select top cell
lassign [box values] x0 y0 x1 y1
set um [expr {round(1.0 / [cif scale out])}]
box values [expr {$x1 + 2 * $um}] [expr {$y1 + 2 * $um}] [expr {$x1 + 3 * $um}] [expr {$y1 + 3 * $um}]
paint rmetal1
