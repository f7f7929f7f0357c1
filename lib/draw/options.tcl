# Generator options

# parse and check the options that every generator shares
proc okaweave::draw::options {generator model defaults arguments} {
    set options [arguments $generator $defaults $arguments]

    kit_check $generator ::sky130::${model}_defaults $options
    set kit_defaults [::sky130::${model}_defaults]

    # lengths
    foreach {key limit} [list w [dict get $kit_defaults wmin] l [dict get $kit_defaults lmin]] {
        length_check $generator $key [dict get $options $key] $limit "the kit minimum $limit um for $model"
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
