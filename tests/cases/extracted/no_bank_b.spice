* the bank-B top plates are missing
.subckt mdac1_core s1p s1n s2p s2n hap han hbp hbn vss bka_tp bka_tn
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
.ends mdac1_core
