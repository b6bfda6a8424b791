* every charge net with its mirror; one coupling breaks the balance by 0.7 f
.subckt mdac1_core s1p s1n out1p out1n amp1p amp1n s2p s2n hap han hbp hbn vinp vinn phi1e vss
+ bka_tp bka_tn bkb_tp bkb_tn
C1 s1p out1p 0.1f
C2 s1n out1n 0.1f
C3 s2p phi1e 1.2f
C4 s2n phi1e 0.5f
C5 hap vinp 3f
C6 han vinn 3f
C7 bka_tp bkb_tn 2f
C8 bka_tn bkb_tp 2f
C9 hbp vss 40f
C10 hbn vss 40f
C11 s1p phi1e 0.3f
C12 s1n phi1e 0.3f
.ends mdac1_core
