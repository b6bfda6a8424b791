* foyfront top level
* The sequencer and the sub-ADC logic run in Icarus through d_cosim. The deck
* that includes this file defines the model seqcosim with the path of the
* compiled sequencer, because only the deck knows where the project root is.

.subckt foyfront vdd vss vinp vinn refp refn vcm clk rst_n resp resn be_sample
+ d1_1 d1_0 d2_1 d2_0 coarse_2 coarse_1 coarse_0

* sequencer
* Logic-side nets carry the seq_ prefix, away from the analog net names.
Ain [clk rst_n c1h c1l c2h c2l] [dclk drst c1hd c1ld c2hd c2ld] logic_in
Aseq [dclk drst c1hd c1ld c2hd c2ld] [qphi1 qphi1e qphi2 qa1t qa1b qa2 qar qb1t qb1b qb2
+ qbr qaz2 qrs2 qpre qsel1p qsel10 qsel1n qsel2p qsel20 qsel2n qphi1b qphi1eb qphi2b
+ qa1tb qa1bb qa2b qarb qb1tb qb1bb qb2b qbrb qaz2b qrs2b qpreb qsel1pb qsel10b qsel1nb
+ qsel2pb qsel20b qsel2nb qlat1b qlat2b qbeb qcha qd11 qd10 qd21 qd20 qc2 qc1 qc0] seqcosim
Actl [qphi1 qphi1e qphi2 qa1t qa1b qa2 qar qb1t qb1b qb2 qbr qaz2 qrs2 qpre qsel1p
+ qsel10 qsel1n qsel2p qsel20 qsel2n qphi1b qphi1eb qphi2b qa1tb qa1bb qa2b qarb qb1tb
+ qb1bb qb2b qbrb qaz2b qrs2b qpreb qsel1pb qsel10b qsel1nb qsel2pb qsel20b qsel2nb
+ qlat1b qlat2b qbeb qcha]
+ [seq_phi1 seq_phi1e seq_phi2 seq_a1t seq_a1b seq_a2 seq_ar seq_b1t seq_b1b seq_b2
+ seq_br seq_az2 seq_rs2 seq_pre seq_sel1p seq_sel10 seq_sel1n seq_sel2p seq_sel20
+ seq_sel2n seq_phi1b seq_phi1eb seq_phi2b seq_a1tb seq_a1bb seq_a2b seq_arb seq_b1tb
+ seq_b1bb seq_b2b seq_brb seq_az2b seq_rs2b seq_preb seq_sel1pb seq_sel10b seq_sel1nb
+ seq_sel2pb seq_sel20b seq_sel2nb seq_lat1b seq_lat2b seq_beb cha] logic_out
Adig [qd11 qd10 qd21 qd20 qc2 qc1 qc0] [d1_1 d1_0 d2_1 d2_0 coarse_2 coarse_1 coarse_0] logic_out
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1f)

* switch drivers
Xdrv vdd vss seq_phi1 seq_phi1e seq_phi2 seq_a1t seq_a1b seq_a2 seq_ar seq_b1t seq_b1b
+ seq_b2 seq_br seq_az2 seq_rs2 seq_pre seq_sel1p seq_sel10 seq_sel1n seq_sel2p
+ seq_sel20 seq_sel2n seq_phi1b seq_phi1eb seq_phi2b seq_a1tb seq_a1bb seq_a2b seq_arb
+ seq_b1tb seq_b1bb seq_b2b seq_brb seq_az2b seq_rs2b seq_preb seq_sel1pb seq_sel10b
+ seq_sel1nb seq_sel2pb seq_sel20b seq_sel2nb seq_lat1b seq_lat2b seq_beb
+ phi1 phi1e phi2 a1t a1b a2 ar b1t b1b b2 br az2 rs2 pre sel1p sel10 sel1n sel2p sel20
+ sel2n phi1b phi1eb phi2b a1tb a1bb a2b arb b1tb b1bb b2b brb az2b rs2b preb sel1pb
+ sel10b sel1nb sel2pb sel20b sel2nb lat1 lat2 be_sample drivers

* bias and thresholds
Xbias vdd vss ib1 ib2 bias
Xlad refp refn tp tn vss ladder

* stage 1
Xsub1 vdd vss vinp vinn tp tn lat1 c1h c1l subadc
Xmdac1 vdd vss vinp vinn refp refn vcm ib1
+ out1p out1n out1p out1n s2p s2n resp resn dac2p dac2n
+ phi1 phi1b phi1e phi1eb phi2 phi2b
+ a1t a1tb a1b a1bb a2 a2b ar arb
+ b1t b1tb b1b b1bb b2 b2b br brb
+ sel1p sel1pb sel10 sel10b sel1n sel1nb pre preb
+ g1pp g1pn g1np g1nn g1pp g1pn g1np g1nn mdac1_core

* stage 2
Xsub2 vdd vss out1p out1n tp tn lat2 c2h c2l subadc
Xmdac2 vdd vss refp refn vcm ib2 s2p s2n resp resn resp resn dac2p dac2n
+ phi1 phi1b phi2 phi2b az2 az2b rs2 rs2b
+ sel2p sel2pb sel20 sel20b sel2n sel2nb pre preb
+ g2pp g2pn g2np g2nn g2pp g2pn g2np g2nn mdac2
.ends foyfront
