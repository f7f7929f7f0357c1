# Drawn cell areas for tests/sizing.test, in the form cells.tcl writes
set okaweave::fbdda::drawn {
    input_pair {width_um 19.900 height_um 21.260 area_um2 423.074 count 2}
}
