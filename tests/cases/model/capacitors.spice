* capacitor test case for foyfront.capacitors, written by hand: unit MIMs and a few wiring capacitors of known size
.subckt bank tp tn fp fn dp dn
XCfp tp fp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCdp tp dp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCfn tn fn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCdn tn dn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends bank

.subckt mdac1_core vss s1p s1n out1p out1n amp1p amp1n s2p s2n out2p out2n dac2p dac2n
XCsa1p s1p hap sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCsa2p s1p hap sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCsb1p s1p hbp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCsb2p s1p hbp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCsa1n s1n han sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCsa2n s1n han sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCsb1n s1n hbn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCsb2n s1n hbn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xbka bka_tp bka_tn bka_fp bka_fn bka_dp bka_dn bank
Xbkb bkb_tp bkb_tn bkb_fp bkb_fn bkb_dp bkb_dn bank
* wiring: half a of the p side, bank A's top to its own output, a crossing, bank B's top to the DAC2 node
Cw1 s1p hap 10f
Cw2 bka_tp out1p 4f
Cw3 s1p han 2f
Cw4 bkb_tp dac2p 5f
Cw5 s1p vss 300f
.ends mdac1_core

.subckt mdac2 vss s2p s2n out2p out2n dac2p dac2n
Cws2p s2p out2p 3f
Cws2n s2n vss 50f
.ends mdac2
