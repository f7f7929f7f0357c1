# FBDDA cells that are not a dict

namespace eval okaweave::fbdda {}

# the last cell name has no entry
set okaweave::fbdda::design {
    cells {
        pair {count 1 call {pair_interdigitated -w 2 -l 0.5 -fingers 4 -ratio 2}}
        lonely
    }
}
