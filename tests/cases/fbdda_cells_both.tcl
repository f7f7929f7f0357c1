# FBDDA cell with two drawings

namespace eval okaweave::fbdda {}

# the second entry has a call and a mim
set okaweave::fbdda::design {
    cells {
        pair  {count 1 call {pair_interdigitated -w 2 -l 0.5 -fingers 4 -ratio 2}}
        twice {count 1 call {ring_ptap -w 10 -l 10} mim {-w 5 -l 5 -fingers 1 -rows 1}}
    }
}
