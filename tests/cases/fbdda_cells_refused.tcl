# FBDDA cell that its generator refuses

namespace eval okaweave::fbdda {}

# One reference unit at 1:11 has no pattern with a shared centroid, which
# mirror_nfet finds only when it is called.
set okaweave::fbdda::design {
    cells {
        pair {count 1 call {pair_interdigitated -w 2 -l 0.5 -fingers 4 -ratio 2}}
        tail {count 2 call {mirror_nfet -w 4 -l 2 -fingers 2 -ratio 11}}
    }
}
