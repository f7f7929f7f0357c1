# FBDDA cell without a drawing

namespace eval okaweave::fbdda {}

# the second entry has a count alone
set okaweave::fbdda::design {
    cells {
        pair   {count 1 call {pair_interdigitated -w 2 -l 0.5 -fingers 4 -ratio 2}}
        lonely {count 1}
    }
}
