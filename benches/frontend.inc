* foyfront whole-circuit bench environment, included by the ramp and power decks

* timing
* clk rises at 3.125 ns + n 6.25 ns, rst_n rises at 200 ns, and the first
* tick 0 after two synchroniser stages and the parked tick 14 is at 221.875 ns.
.param tick=6.25n
.param tconv=100n
.param tzero=221.875n

* supplies and references, 10 ohm and 1 nF at each reference pin
* Every source ramps up from zero in 20 ns and the run starts without an
* operating point, as the chip powers up; an operating point can land the
* switched-capacitor loops in states that no power-up reaches.
Vdd vddsrc 0 pwl(0 0 20n {vdd})
Rdd vddsrc vdd 0.1
Vrp refpsrc 0 pwl(0 0 20n 1.2)
Rrp refpsrc refp 10
Crp refp 0 1n
Vrn refnsrc 0 pwl(0 0 20n 0.6)
Rrn refnsrc refn 10
Crn refn 0 1n
Vcm vcmsrc 0 pwl(0 0 20n 0.9)
Rcm vcmsrc vcm 10
Ccm vcm 0 1n

* clock and reset, 50 ohm with 0.2 ns edges
Vclk clksrc 0 pulse(0 {vdd} 3.025n 0.2n 0.2n 2.925n {tick})
Rclk clksrc clk 50
Vrst rstsrc 0 pwl(0 0 200n 0 200.5n {vdd})
Rrst rstsrc rst_n 50

* input resistance, 25 ohm a side from the deck's vinpsrc and vinnsrc
Rvp vinpsrc vinp 25
Rvn vinnsrc vinn 25

* device under test
Xdut vdd 0 vinp vinn refp refn vcm clk rst_n resp resn be_sample
+ d1_1 d1_0 d2_1 d2_0 coarse_2 coarse_1 coarse_0 foyfront

* back end: 0.25 pF a side, bottom-plate sampled at the fall of be_sample
* The bottom plates leave vcm at the fall of be_sample and the top plates
* leave the residue two gate delays later, so the top switches' charge
* lands on floating plates and the held voltage is free of it.
XMb1p bd1 be_sample vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMb1n bd1 be_sample 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb2p bel bd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMb2n bel bd1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb3p belb bel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMb3n belb bel 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbtp resp betp bel belb vdd 0 tg_m
Xbtn resn betn bel belb vdd 0 tg_m
XCbp betp bebp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCbn betn bebn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XMbbp bebp be_sample vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMbbn bebn be_sample vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
