# FBDDA cell of an unknown generator

namespace eval okaweave::fbdda {}

# the second entry calls a generator that the library lacks
set okaweave::fbdda::design {
    cells {
        pair  {count 1 call {pair_interdigitated -w 2 -l 0.5 -fingers 4 -ratio 2}}
        bogus {count 1 call {pair_diagonal -w 2 -l 0.5}}
    }
}
