# Library sizes

# Cell names are fixed by the library's limits. The small common-centroid
# pair holds four fingers a side, because two rows of the centroid need
# at least one unit of two fingers for each side in each row.
set okaweave::sizes {
    pair_interdigitated_small  {pair_interdigitated -w 2 -l 0.5 -fingers 4 -ratio 2}
    pair_interdigitated_medium {pair_interdigitated -w 5 -l 1 -fingers 8 -ratio 4}
    pair_interdigitated_large  {pair_interdigitated -w 10 -l 1 -fingers 8 -ratio 8}
    pair_centroid_small        {pair_centroid -w 2 -l 0.5 -fingers 4 -ratio 4}
    pair_centroid_medium       {pair_centroid -w 5 -l 1 -fingers 4 -ratio 4}
    pair_centroid_large        {pair_centroid -w 10 -l 1 -fingers 8 -ratio 8}
    ring_ptap_small            {ring_ptap -w 10 -l 10 -fingers 1}
    ring_ptap_medium           {ring_ptap -w 30 -l 20 -fingers 1}
    ring_ptap_large            {ring_ptap -w 60 -l 40 -fingers 2}
    ring_nwell_small           {ring_nwell -w 10 -l 10 -fingers 1}
    ring_nwell_medium          {ring_nwell -w 30 -l 20 -fingers 1}
    ring_nwell_large           {ring_nwell -w 60 -l 40 -fingers 2}
}
