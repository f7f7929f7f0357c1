# FBDDA capacitor past the kit's size

namespace eval okaweave::fbdda {}

# the kit's MIM units stop at 30 um
set okaweave::fbdda::design {
    cells {
        pair {count 1 call {pair_interdigitated -w 2 -l 0.5 -fingers 4 -ratio 2}}
        cc   {count 2 mim {-w 31 -l 20 -fingers 2 -rows 2}}
    }
}
