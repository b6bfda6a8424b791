* charge nets of the core with the crossed bank coupling of the layout at commit f5d8487
.subckt mdac1_core s1p s1n s2p s2n hap han hbp hbn vinp vinn refp refn vss
+ bka_tp bka_tn bka_fp bka_fn bka_dp bka_dn bkb_tp bkb_tn bkb_dp bkb_dn xota_refp xota_refn
C1 bka_tp bkb_dp 0.518f
C2 bka_tp bkb_dn 1.445f
C3 bka_tn bkb_dp 1.218f
C4 bka_tn bkb_dn 0.472f
* excluded: own plates, switched nets and the booster references
C5 s1p hap 86.3f
C6 bka_tp bka_fp 43.1f
C7 hap vinp 20.4f
C8 bkb_tp s2p 8.5f
C9 bka_tp xota_refp 5f
* a small one that counts
C10 hbp out2p 0.1f
C13 out2p vss 30f
C14 out2n vss 30f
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
