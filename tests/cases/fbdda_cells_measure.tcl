# FBDDA cells to measure

namespace eval okaweave::fbdda {}

# the smallest interdigitated pair and two Miller capacitors
set okaweave::fbdda::design {
    cells {
        pair    {count 1 call {pair_interdigitated -w 2 -l 0.5 -fingers 4 -ratio 2}}
        cc      {count 2 mim {-w 20 -l 20 -fingers 2 -rows 2}}
        cc_wide {count 1 mim {-w 6 -l 5 -fingers 3 -rows 2}}
    }
}
