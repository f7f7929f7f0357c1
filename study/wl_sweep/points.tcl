# Input-pair study points

# Each point is one input device of fingers times w by l um, carrying the
# sizing's 12 uA. The L = 1 um points step the ratio W/L geometrically
# from 3 to 166, with today's 80/1 added, and the L = 2 and 3 um points
# repeat two ratios. Each takes the fewest fingers, in fours, that keep a
# finger at most 12 um wide. The pair cell draws them in two rows.
set okaweave::study::points {
    r3_l1    {ratio 3    l 1 w 0.75   fingers 4}
    r5_l1    {ratio 5.2  l 1 w 1.3    fingers 4}
    r10_l1   {ratio 9.6  l 1 w 2.4    fingers 4}
    r17_l1   {ratio 16.8 l 1 w 4.2    fingers 4}
    r30_l1   {ratio 30   l 1 w 7.5    fingers 4}
    r53_l1   {ratio 52.8 l 1 w 6.6    fingers 8}
    r80_l1   {ratio 80   l 1 w 10     fingers 8}
    r94_l1   {ratio 94.4 l 1 w 11.8   fingers 8}
    r166_l1  {ratio 166.1 l 1 w 10.38  fingers 16}
    r30_l2   {ratio 30   l 2 w 7.5    fingers 8}
    r94_l2   {ratio 94.4 l 2 w 11.8   fingers 16}
    r30_l3   {ratio 30   l 3 w 11.25  fingers 8}
    r94_l3   {ratio 94.4 l 3 w 11.8   fingers 24}
}
