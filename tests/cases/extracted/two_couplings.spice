* two differential couplings of different size; the test swaps them
.subckt mdac1_core s1p s1n s2p s2n hap han hbp hbn vss bka_tp bka_tn bkb_tp bkb_tn bkb_dp bkb_dn
C1 hap bkb_tp 0.3f
C2 bka_tn bkb_dp 0.4f
C3 bkb_dp vss 180f
C4 bkb_dn vss 180f
* every charge net to ground, alike on both sides
Cg1 s1p vss 290f
Cg2 s1n vss 290f
Cg3 s2p vss 95f
Cg4 s2n vss 95f
Cg5 hap vss 210f
Cg6 han vss 210f
Cg7 hbp vss 200f
Cg8 hbn vss 200f
Cg9 bka_tp vss 190f
Cg10 bka_tn vss 190f
Cg11 bkb_tp vss 190f
Cg12 bkb_tn vss 190f
.ends mdac1_core
