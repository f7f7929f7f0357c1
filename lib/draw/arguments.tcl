# Option words

# merge -name value words into a generator's defaults
# A word that is itself an option name is taken as a missing value, so
# "-w -l 10" blames -w. A negative number is still a value.
proc okaweave::draw::arguments {generator defaults arguments} {
    set known [lmap option [dict keys $defaults] {string cat - $option}]
    set options $defaults
    for {set index 0} {$index < [llength $arguments]} {incr index 2} {
        set name [lindex $arguments $index]
        if {$name ni $known} {
            error "$generator: unknown option $name (expected [join $known {, }])"
        }
        if {$index + 1 >= [llength $arguments] || [lindex $arguments $index+1] in $known} {
            error "$generator: missing value for $name"
        }
        dict set options [string range $name 1 end] [lindex $arguments $index+1]
    }
    return $options
}
