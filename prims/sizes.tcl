# Library sizes

# Cell names are fixed by the library's limits. The small common-centroid
# pair holds four fingers a side, because two rows of the centroid need
# at least one unit of two fingers for each side in each row. The small
# mirrors have four reference fingers, because a lone reference unit at
# 1:1 can't share the output's centroid. The edge cells draw each pair at
# its least W and L, at its greatest W, and at the longest row and most
# rows that the generators accept, and each mirror at the longest row.
# The pfet pairs are the FBDDA's floating pfet and first-stage load, each
# in an n-well tied to its source. The pair blocks hold two pairs about
# one centre in one ring: the smallest, the FBDDA's input pairs, and the
# longest rows at the most rows that the generators accept.
# The MIM cells _cc and _ccm are the FBDDA's Miller and CMFB capacitors,
# drawn without dummy units, because they need no matching to each other.
# The _bare cells are the same capacitors without the substrate ring, for
# the FBDDA block, which lays them over its own circuits and their taps.
set okaweave::sizes {
    pair_interdigitated_small  {pair_interdigitated -w 2 -l 0.5 -fingers 4 -ratio 2}
    pair_interdigitated_medium {pair_interdigitated -w 5 -l 1 -fingers 8 -ratio 4}
    pair_interdigitated_large  {pair_interdigitated -w 10 -l 1 -fingers 8 -ratio 8}
    pair_centroid_small        {pair_centroid -w 2 -l 0.5 -fingers 4 -ratio 4}
    pair_centroid_medium       {pair_centroid -w 5 -l 1 -fingers 4 -ratio 4}
    pair_centroid_large        {pair_centroid -w 10 -l 1 -fingers 8 -ratio 8}
    pair_centroid_medium_ring  {pair_centroid -w 5 -l 1 -fingers 4 -ratio 4 -ring 1}
    pair_interdigitated_least  {pair_interdigitated -w 0.42 -l 0.26 -fingers 2 -ratio 2}
    pair_interdigitated_widest {pair_interdigitated -w 25 -l 0.26 -fingers 2 -ratio 2}
    pair_interdigitated_most   {pair_interdigitated -w 1 -l 0.5 -fingers 40 -ratio 80}
    pair_centroid_least        {pair_centroid -w 0.42 -l 0.26 -fingers 4 -ratio 4}
    pair_centroid_widest       {pair_centroid -w 25 -l 0.26 -fingers 4 -ratio 4}
    pair_centroid_most         {pair_centroid -w 1 -l 0.5 -fingers 40 -ratio 80}
    pair_interdigitated_pfet   {pair_interdigitated -device pfet_01v8_lvt -w 12 -l 1 -fingers 8 -ratio 4}
    pair_centroid_pfet         {pair_centroid -device pfet_01v8 -w 9 -l 2 -fingers 24 -ratio 24}
    pair_quad_small            {pair_quad -w 2 -l 0.5 -fingers 4 -ratio 4 -ring 1}
    pair_quad_input            {pair_quad -w 10 -l 1 -fingers 8 -ratio 8 -ring 1}
    pair_quad_most             {pair_quad -w 1 -l 0.5 -fingers 40 -ratio 40 -ring 1}
    mirror_nfet_small          {mirror_nfet -w 2 -l 1 -fingers 4 -ratio 1}
    mirror_nfet_medium         {mirror_nfet -w 4 -l 1 -fingers 2 -ratio 2}
    mirror_nfet_large          {mirror_nfet -w 4 -l 1 -fingers 2 -ratio 8}
    mirror_pfet_small          {mirror_pfet -w 2 -l 1 -fingers 4 -ratio 1}
    mirror_pfet_medium         {mirror_pfet -w 4 -l 1 -fingers 2 -ratio 2}
    mirror_pfet_large          {mirror_pfet -device pfet_01v8_lvt -w 2.5 -l 1 -fingers 2 -ratio 8}
    mirror_nfet_most           {mirror_nfet -w 1 -l 0.5 -fingers 4 -ratio 9}
    mirror_pfet_most           {mirror_pfet -w 1 -l 0.5 -fingers 4 -ratio 9}
    ring_ptap_small            {ring_ptap -w 10 -l 10 -fingers 1}
    ring_ptap_medium           {ring_ptap -w 30 -l 20 -fingers 1}
    ring_ptap_large            {ring_ptap -w 60 -l 40 -fingers 2}
    ring_nwell_small           {ring_nwell -w 10 -l 10 -fingers 1}
    ring_nwell_medium          {ring_nwell -w 30 -l 20 -fingers 1}
    ring_nwell_large           {ring_nwell -w 60 -l 40 -fingers 2}
    mim_array_small            {mim_array -w 5 -l 5 -fingers 2 -rows 2}
    mim_array_medium           {mim_array -w 5 -l 5 -fingers 4 -rows 4 -ratio 4}
    mim_array_large            {mim_array -w 6 -l 6 -fingers 6 -rows 6 -ratio 12}
    mim_array_cc               {mim_array -w 28.5 -l 28.5 -fingers 2 -rows 2 -dummies 0}
    mim_array_ccm              {mim_array -w 10 -l 10 -fingers 1 -rows 1 -dummies 0}
    mim_array_cc_bare          {mim_array -w 28.5 -l 28.5 -fingers 2 -rows 2 -dummies 0 -ring 0}
    mim_array_ccm_bare         {mim_array -w 10 -l 10 -fingers 1 -rows 1 -dummies 0 -ring 0}
    res_array_small            {res_array -w 1.41 -l 5 -fingers 4}
    res_array_medium           {res_array -w 0.69 -l 10 -fingers 8 -ratio 2}
    res_array_large            {res_array -w 0.35 -l 20 -fingers 16 -ratio 8}
    pnp_array_small            {pnp_array -w 0.68 -l 0.68 -ratio 8}
    pnp_array_medium           {pnp_array -w 3.40 -l 3.40 -ratio 8}
    pnp_array_large            {pnp_array -w 3.40 -l 3.40 -ratio 8 -dummies 1}
}
