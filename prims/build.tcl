# Library cell build

# Magic would load extra command-line names as cells, so the cell comes
# in OKAWEAVE_CELL.
set root [pwd]
source [file join $root lib okaweave.tcl]
source [file join $root prims sizes.tcl]

set cell $env(OKAWEAVE_CELL)
if {![dict exists $okaweave::sizes $cell]} {
    puts stderr "build: no size $cell in prims/sizes.tcl"
    quit 1 -noprompt
}
set call [dict get $okaweave::sizes $cell]
set generator [lindex $call 0]
puts "build: $cell from $call"

# start from a clean cell
foreach folder {mag gds spice prims} {
    file mkdir [file join $root build $folder]
}
cd [file join $root build mag]
# Only the generators' own subcells go, so that building mim_array_cc
# leaves mim_array_cc_bare alone.
foreach stale [glob -nocomplain ${cell}.mag ${cell}_row.mag ${cell}_unit.mag ${cell}_segment.mag] {
    file delete $stale
}
load $cell -silent

# draw, then write every view
if {[catch {okaweave::$generator {*}[lrange $call 1 end]} layout]} {
    puts stderr "build: $cell: $layout"
    quit 1 -noprompt
}
save $cell
gds write [file join $root build gds $cell.gds]
set channel [open [file join $root build spice $cell.spice] w]
puts -nonewline $channel [okaweave::${generator}_spice $layout]
close $channel
set channel [open [file join $root build prims $cell.dict] w]
puts $channel $layout
close $channel
puts "build: $cell written"
quit -noprompt
