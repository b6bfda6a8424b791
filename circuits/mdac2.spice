* foyfront stage-2 MDAC: OTA2 behind offset storage, summing-node reset, DAC2 levels

.subckt mdac2 vdd vss refp refn vcm ibias s2p s2n amp2p amp2n out2p out2n dac2p dac2n
+ phi1 phi1b phi2 phi2b az2 az2b rs2 rs2b
+ selp selpb sel0 sel0b seln selnb pre preb
+ bopp bopn bonp bonn gpp gpn gnp gnn

* amplifier
* p-side gate node on the inverting input, as in stage 1
* Its outputs amp2 are ports of their own, joined to the network side out2
* outside the cell, so a bench can open both the amplify and the autozero loop.
Xota vdd vss g2n g2p amp2p amp2n ibias vcm phi1 phi1b phi2 phi2b pre preb
+ bopp bopn bonp bonn gpp gpn gnp gnn ota2

* offset storage, 1.96 pF a side as two units
* Top plates on the gate side, so the bottom-plate load falls on s2, which is
* driven, and not on the floating gate node that holds the offset.
XCo1p g2p s2p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCo2p g2p s2p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCo1n g2n s2n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCo2n g2n s2n sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* autozero while idle, opened at tick 14.5 before the reset at 15
Xaz2p g2p out2p az2 az2b vdd vss tg_m
Xaz2n g2n out2n az2 az2b vdd vss tg_m

* summing-node reset to vcm
Xrs2p s2p vcm rs2 rs2b vdd vss tg_m
Xrs2n s2n vcm rs2 rs2b vdd vss tg_m

* DAC2 levels, a full Vref for one digit on the d half
Xdpp dac2p refp selp selpb vdd vss tg_m
Xd0p dac2p vcm sel0 sel0b vdd vss tg_m
Xdnp dac2p refn seln selnb vdd vss tg_m
Xdpn dac2n refn selp selpb vdd vss tg_m
Xd0n dac2n vcm sel0 sel0b vdd vss tg_m
Xdnn dac2n refp seln selnb vdd vss tg_m

* estimated wire loads
* s2 carries the two Cos bottom plates (40 fF) and the bank wiring
Cws2p s2p vss 50f
Cws2n s2n vss 50f
Cwg2p g2p vss 10f
Cwg2n g2n vss 10f
Cwd2p dac2p vss 20f
Cwd2n dac2n vss 20f
Cwa2p amp2p vss 15f
Cwa2n amp2n vss 15f
Cwo2p out2p vss 15f
Cwo2n out2n vss 15f
.ends mdac2
