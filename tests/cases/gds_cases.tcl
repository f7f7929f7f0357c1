# Small GDS files for the bounding-box tests

# encode a GDS eight-byte real
proc gds_case_real {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * pow(2, 56)))}]
    return [binary format cu [expr {$sign | ($exponent + 64)}]][string range [binary format W $mantissa] 1 end]
}

# one record: type, data type and body
proc gds_case_record {type datatype {body ""}} {
    return [binary format Sucucu [expr {4 + [string length $body]}] $type $datatype]$body
}

# padded string body
proc gds_case_string {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

# Write a GDS library in nanometre units. Each structure is a name and a
# list of elements:
#   boundary {x y ...}            closed polygon, points in nm
#   sref NAME x y ?STRANS ANGLE?  one placed cell
#   aref NAME COLUMNS ROWS {x0 y0 xc yc xr yr}
#   text x y                      a label
proc gds_case_write {file structures {units yes}} {
    set data [gds_case_record 0 2 [binary format S 600]]
    append data [gds_case_record 1 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [gds_case_record 2 6 [gds_case_string cases]]
    if {$units} {
        append data [gds_case_record 3 5 [gds_case_real 1e-3][gds_case_real 1e-9]]
    }
    foreach {name elements} $structures {
        append data [gds_case_record 5 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
        append data [gds_case_record 6 6 [gds_case_string $name]]
        foreach element $elements {
            set kind [lindex $element 0]
            switch -- $kind {
                boundary {
                    set points [lindex $element 1]
                    lappend points {*}[lrange $points 0 1]
                    append data [gds_case_record 8 0]
                    append data [gds_case_record 13 2 [binary format S 68]]
                    append data [gds_case_record 14 2 [binary format S 20]]
                    append data [gds_case_record 16 3 [binary format I* $points]]
                }
                sref {
                    lassign $element - child x y strans angle
                    append data [gds_case_record 10 0]
                    append data [gds_case_record 18 6 [gds_case_string $child]]
                    if {$strans ne ""} {
                        append data [gds_case_record 26 1 [binary format S $strans]]
                        append data [gds_case_record 28 5 [gds_case_real $angle]]
                    }
                    append data [gds_case_record 16 3 [binary format I* [list $x $y]]]
                }
                aref {
                    lassign $element - child columns rows points
                    append data [gds_case_record 11 0]
                    append data [gds_case_record 18 6 [gds_case_string $child]]
                    append data [gds_case_record 19 2 [binary format SS $columns $rows]]
                    append data [gds_case_record 16 3 [binary format I* $points]]
                }
                text {
                    lassign $element - x y
                    append data [gds_case_record 12 0]
                    append data [gds_case_record 13 2 [binary format S 68]]
                    append data [gds_case_record 22 2 [binary format S 0]]
                    append data [gds_case_record 16 3 [binary format I* [list $x $y]]]
                    append data [gds_case_record 25 6 [gds_case_string far]]
                }
            }
            append data [gds_case_record 17 0]
        }
        append data [gds_case_record 7 0]
    }
    append data [gds_case_record 4 0]
    set channel [open $file wb]
    puts -nonewline $channel $data
    close $channel
}
