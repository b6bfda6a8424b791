foyfront comparator offsets and capacitor units with mismatch, fixed seed
.include circuits/subadc.spice
.include circuits/ladder.spice

* Mismatch is switched on here, after the corner's models, with a seed of
* this bench's own, which the model bench puts ahead of the corner's. Each
* copy of the sub-ADC has its own ladder, so a copy's threshold error holds
* its comparator's offset and its ladder's.
.param MC_MM_SWITCH=1
.option seed=7

Vdd vdd 0 {vdd}
Vrp refp 0 1.2
Vrn refn 0 0.6

* comparator clock, rising at 1 ns
Vlat lat 0 pwl(0 0 1n 0 1.1n {vdd})

* copies 0 to 7 judge the high threshold, 8 to 15 the low one
* Each input is 0.9 V plus and minus half of its differential level, set by the search below.
Xl0 refp refn tp0 tn0 0 ladder
Xc0 vdd 0 inp0 inn0 tp0 tn0 lat ah0 al0 subadc
Vi0 inp0 0 0.9
Bi0 inn0 0 V = 1.8 - v(inp0)
Xl1 refp refn tp1 tn1 0 ladder
Xc1 vdd 0 inp1 inn1 tp1 tn1 lat ah1 al1 subadc
Vi1 inp1 0 0.9
Bi1 inn1 0 V = 1.8 - v(inp1)
Xl2 refp refn tp2 tn2 0 ladder
Xc2 vdd 0 inp2 inn2 tp2 tn2 lat ah2 al2 subadc
Vi2 inp2 0 0.9
Bi2 inn2 0 V = 1.8 - v(inp2)
Xl3 refp refn tp3 tn3 0 ladder
Xc3 vdd 0 inp3 inn3 tp3 tn3 lat ah3 al3 subadc
Vi3 inp3 0 0.9
Bi3 inn3 0 V = 1.8 - v(inp3)
Xl4 refp refn tp4 tn4 0 ladder
Xc4 vdd 0 inp4 inn4 tp4 tn4 lat ah4 al4 subadc
Vi4 inp4 0 0.9
Bi4 inn4 0 V = 1.8 - v(inp4)
Xl5 refp refn tp5 tn5 0 ladder
Xc5 vdd 0 inp5 inn5 tp5 tn5 lat ah5 al5 subadc
Vi5 inp5 0 0.9
Bi5 inn5 0 V = 1.8 - v(inp5)
Xl6 refp refn tp6 tn6 0 ladder
Xc6 vdd 0 inp6 inn6 tp6 tn6 lat ah6 al6 subadc
Vi6 inp6 0 0.9
Bi6 inn6 0 V = 1.8 - v(inp6)
Xl7 refp refn tp7 tn7 0 ladder
Xc7 vdd 0 inp7 inn7 tp7 tn7 lat ah7 al7 subadc
Vi7 inp7 0 0.9
Bi7 inn7 0 V = 1.8 - v(inp7)
Xl8 refp refn tp8 tn8 0 ladder
Xc8 vdd 0 inp8 inn8 tp8 tn8 lat ah8 al8 subadc
Vi8 inp8 0 0.9
Bi8 inn8 0 V = 1.8 - v(inp8)
Xl9 refp refn tp9 tn9 0 ladder
Xc9 vdd 0 inp9 inn9 tp9 tn9 lat ah9 al9 subadc
Vi9 inp9 0 0.9
Bi9 inn9 0 V = 1.8 - v(inp9)
Xl10 refp refn tp10 tn10 0 ladder
Xc10 vdd 0 inp10 inn10 tp10 tn10 lat ah10 al10 subadc
Vi10 inp10 0 0.9
Bi10 inn10 0 V = 1.8 - v(inp10)
Xl11 refp refn tp11 tn11 0 ladder
Xc11 vdd 0 inp11 inn11 tp11 tn11 lat ah11 al11 subadc
Vi11 inp11 0 0.9
Bi11 inn11 0 V = 1.8 - v(inp11)
Xl12 refp refn tp12 tn12 0 ladder
Xc12 vdd 0 inp12 inn12 tp12 tn12 lat ah12 al12 subadc
Vi12 inp12 0 0.9
Bi12 inn12 0 V = 1.8 - v(inp12)
Xl13 refp refn tp13 tn13 0 ladder
Xc13 vdd 0 inp13 inn13 tp13 tn13 lat ah13 al13 subadc
Vi13 inp13 0 0.9
Bi13 inn13 0 V = 1.8 - v(inp13)
Xl14 refp refn tp14 tn14 0 ladder
Xc14 vdd 0 inp14 inn14 tp14 tn14 lat ah14 al14 subadc
Vi14 inp14 0 0.9
Bi14 inn14 0 V = 1.8 - v(inp14)
Xl15 refp refn tp15 tn15 0 ladder
Xc15 vdd 0 inp15 inn15 tp15 tn15 lat ah15 al15 subadc
Vi15 inp15 0 0.9
Bi15 inn15 0 V = 1.8 - v(inp15)

* unit capacitors of the MIM array, each charged at 1 V a nanosecond
Vramp ramp 0 pwl(0 0 4n 4)
Vu0 ramp u0 0
XCu0 u0 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu1 ramp u1 0
XCu1 u1 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu2 ramp u2 0
XCu2 u2 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu3 ramp u3 0
XCu3 u3 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu4 ramp u4 0
XCu4 u4 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu5 ramp u5 0
XCu5 u5 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu6 ramp u6 0
XCu6 u6 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu7 ramp u7 0
XCu7 u7 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu8 ramp u8 0
XCu8 u8 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu9 ramp u9 0
XCu9 u9 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu10 ramp u10 0
XCu10 u10 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu11 ramp u11 0
XCu11 u11 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu12 ramp u12 0
XCu12 u12 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu13 ramp u13 0
XCu13 u13 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu14 ramp u14 0
XCu14 u14 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu15 ramp u15 0
XCu15 u15 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu16 ramp u16 0
XCu16 u16 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu17 ramp u17 0
XCu17 u17 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu18 ramp u18 0
XCu18 u18 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu19 ramp u19 0
XCu19 u19 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu20 ramp u20 0
XCu20 u20 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu21 ramp u21 0
XCu21 u21 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu22 ramp u22 0
XCu22 u22 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu23 ramp u23 0
XCu23 u23 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu24 ramp u24 0
XCu24 u24 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu25 ramp u25 0
XCu25 u25 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu26 ramp u26 0
XCu26 u26 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu27 ramp u27 0
XCu27 u27 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu28 ramp u28 0
XCu28 u28 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu29 ramp u29 0
XCu29 u29 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu30 ramp u30 0
XCu30 u30 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Vu31 ramp u31 0
XCu31 u31 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.control
set num_threads=1

* binary search of every threshold at once, to 0.125 mV in ten decisions
let high = vector(16) lt 8
let lo = high*0.086 - (1 - high)*0.214
let hi = high*0.214 - (1 - high)*0.086
repeat 10
  let mid = (lo + hi)/2
  let index = 0
  foreach source vi0 vi1 vi2 vi3 vi4 vi5 vi6 vi7 vi8 vi9 vi10 vi11 vi12 vi13 vi14 vi15
    let level = 0.9 + mid[index]/2
    alter $source dc = $&level
    let index = index + 1
  end
  tran 10p 3n
  let last = length(time) - 1
  let half = v(vdd)[last]/2
  let above = vector(16)*0
  let above[0] = v(ah0)[last] gt half
  let above[1] = v(ah1)[last] gt half
  let above[2] = v(ah2)[last] gt half
  let above[3] = v(ah3)[last] gt half
  let above[4] = v(ah4)[last] gt half
  let above[5] = v(ah5)[last] gt half
  let above[6] = v(ah6)[last] gt half
  let above[7] = v(ah7)[last] gt half
  let above[8] = v(al8)[last] gt half
  let above[9] = v(al9)[last] gt half
  let above[10] = v(al10)[last] gt half
  let above[11] = v(al11)[last] gt half
  let above[12] = v(al12)[last] gt half
  let above[13] = v(al13)[last] gt half
  let above[14] = v(al14)[last] gt half
  let above[15] = v(al15)[last] gt half
  let hi = above*mid + (1 - above)*hi
  let lo = (1 - above)*mid + above*lo
end

* thresholds, then unit capacitors from their charging current
let index = 0
repeat 16
  let threshold = (lo[index] + hi[index])/2
  echo "threshold $&index $&threshold"
  let index = index + 1
end
let unit = abs(i(vu0)[last])*1n
echo "unit 0 $&unit"
let unit = abs(i(vu1)[last])*1n
echo "unit 1 $&unit"
let unit = abs(i(vu2)[last])*1n
echo "unit 2 $&unit"
let unit = abs(i(vu3)[last])*1n
echo "unit 3 $&unit"
let unit = abs(i(vu4)[last])*1n
echo "unit 4 $&unit"
let unit = abs(i(vu5)[last])*1n
echo "unit 5 $&unit"
let unit = abs(i(vu6)[last])*1n
echo "unit 6 $&unit"
let unit = abs(i(vu7)[last])*1n
echo "unit 7 $&unit"
let unit = abs(i(vu8)[last])*1n
echo "unit 8 $&unit"
let unit = abs(i(vu9)[last])*1n
echo "unit 9 $&unit"
let unit = abs(i(vu10)[last])*1n
echo "unit 10 $&unit"
let unit = abs(i(vu11)[last])*1n
echo "unit 11 $&unit"
let unit = abs(i(vu12)[last])*1n
echo "unit 12 $&unit"
let unit = abs(i(vu13)[last])*1n
echo "unit 13 $&unit"
let unit = abs(i(vu14)[last])*1n
echo "unit 14 $&unit"
let unit = abs(i(vu15)[last])*1n
echo "unit 15 $&unit"
let unit = abs(i(vu16)[last])*1n
echo "unit 16 $&unit"
let unit = abs(i(vu17)[last])*1n
echo "unit 17 $&unit"
let unit = abs(i(vu18)[last])*1n
echo "unit 18 $&unit"
let unit = abs(i(vu19)[last])*1n
echo "unit 19 $&unit"
let unit = abs(i(vu20)[last])*1n
echo "unit 20 $&unit"
let unit = abs(i(vu21)[last])*1n
echo "unit 21 $&unit"
let unit = abs(i(vu22)[last])*1n
echo "unit 22 $&unit"
let unit = abs(i(vu23)[last])*1n
echo "unit 23 $&unit"
let unit = abs(i(vu24)[last])*1n
echo "unit 24 $&unit"
let unit = abs(i(vu25)[last])*1n
echo "unit 25 $&unit"
let unit = abs(i(vu26)[last])*1n
echo "unit 26 $&unit"
let unit = abs(i(vu27)[last])*1n
echo "unit 27 $&unit"
let unit = abs(i(vu28)[last])*1n
echo "unit 28 $&unit"
let unit = abs(i(vu29)[last])*1n
echo "unit 29 $&unit"
let unit = abs(i(vu30)[last])*1n
echo "unit 30 $&unit"
let unit = abs(i(vu31)[last])*1n
echo "unit 31 $&unit"
.endc
.end
