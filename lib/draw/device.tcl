# Kit device in its own cell

# draw a kit MOS device in a cell of its own and measure it
# The kit always draws around the origin of the edit cell, so every row
# gets its own cell. Lengths come back in um in that cell's frame.
proc okaweave::draw::device {cell model parameters} {
    set parent [cellname list window]
    load $cell -silent
    box values 0 0 0 0
    set merged [dict merge [::sky130::${model}_defaults] $parameters]
    ::sky130::${model}_draw $merged

    # diffusion box
    box values -100000 -100000 100000 100000
    select area ndiff,pdiff
    set bounds [select bbox]
    select clear
    lassign [lmap value $bounds {expr {$value * 0.005}}] xlo ylo xhi yhi

    # gate contact pads above the diffusion
    box values -100000 [expr {round($yhi / 0.005) + 1}] 100000 100000
    select area metal1
    set pads [select bbox]
    select clear
    if {[llength $pads] != 4} {
        error "device: no gate contacts drawn above the diffusion of $cell"
    }
    set pad_lo [expr {[lindex $pads 1] * 0.005}]
    set pad_hi [expr {[lindex $pads 3] * 0.005}]

    # finger pitch from the diffusion length
    set fingers [dict get $merged nf]
    set pitch [expr {($xhi - $xlo - 0.29) / $fingers}]

    save $cell
    load $parent -silent
    return [dict create xlo $xlo ylo $ylo xhi $xhi yhi $yhi \
        pad_lo $pad_lo pad_hi $pad_hi pitch $pitch]
}
