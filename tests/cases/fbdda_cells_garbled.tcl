# FBDDA design cut short

namespace eval okaweave::fbdda {}

# the design's brace is never closed
set okaweave::fbdda::design {
    cells {
        pair {count 1 call {pair_interdigitated -w 2 -l 0.5 -fingers 4 -ratio 2}}
