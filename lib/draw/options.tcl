# Generator options

# parse and check the options that every generator shares
proc okaweave::draw::options {generator model defaults arguments} {
    set options [arguments $generator $defaults $arguments]

    kit_check $generator ::sky130::${model}_defaults $options
    set kit_defaults [::sky130::${model}_defaults]

    # lengths
    foreach {key limit} [list w [dict get $kit_defaults wmin] l [dict get $kit_defaults lmin]] {
        length_check $generator $key [dict get $options $key] $limit "the kit minimum $limit um for $model"
        kit_length_check $generator $key [dict get $options $key]
    }

    # counts
    foreach key {fingers ratio} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "$generator: -$key must be a whole number of at least 1, got '$value'"
        }
    }
    return $options
}

# check the kit name, and that the kit command the generator needs is loaded
proc okaweave::draw::kit_check {generator command options} {
    set kit [dict get $options kit]
    if {$kit ne $okaweave::kit} {
        error "$generator: -kit $kit is not supported (okaweave draws for $okaweave::kit)"
    }
    if {[info commands $command] eq ""} {
        error "$generator: the $kit device generators are not loaded (run inside Magic with the kit's magicrc)"
    }
}

# check a length in um: a number on the grid and at least the least value
proc okaweave::draw::length_check {generator key value least meaning} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$generator: -$key must be a length in um, got '$value'"
    }
    if {abs($value - [on_grid $value]) > 1e-9} {
        error "$generator: -$key $value um is off the 0.005 um grid"
    }
    if {$value < $least - 1e-9} {
        error "$generator: -$key $value um is below $meaning"
    }
}

# check that the kit draws a length exactly
# The kit draws each device centred on its origin, growing it by half of W
# and half of L under "snap internal". Magic rounds each half up onto the
# 0.005 um grid, so an odd multiple of 0.005 um is drawn 0.005 um longer.
# netgen's 1 % size tolerance hides this in LVS above 0.5 um.
proc okaweave::draw::kit_length_check {generator key value} {
    set hundredths [expr {$value * 100}]
    if {abs($hundredths - round($hundredths)) < 1e-6} {
        return
    }
    set below [format %.2f [expr {floor($hundredths) / 100.0}]]
    set above [format %.2f [expr {ceil($hundredths) / 100.0}]]
    error "$generator: -$key $value um would be drawn as $above um, because the kit centres each device on its origin (use $below or $above um)"
}
