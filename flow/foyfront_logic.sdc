# foyfront_logic at 160 MHz, both clock edges used

source /opt/signoff/sdc.tcl

create_clock -name clk -period 6.25 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers
# The comparator buffers are 0.5/1 um inverters, about the size of inv_1.
set comparators [get_ports {above1_high above1_low above2_high above2_low}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $comparators

# loads
# Each control drives the gate of one inverter of the switch drivers, listed
# here by its width (nfet plus pfet, um) at 1.67 fF per um, the drivers' own
# figure of 60 fF for 36 um. The digits and cha go to logic inputs. Every
# output adds 10 fF of wire.
set gate_um {
    36 {phi1}
    30 {a2 ar b2 br}
    24 {phi1e phi2 a1b b1b}
    18 {phi1b phi1eb sel1p sel10 sel1n}
    15 {a2b arb b2b brb}
    12 {phi2b a1t b1t a1bb b1bb az2 rs2 sel2p sel20 sel2n}
    9 {sel1pb sel10b sel1nb beb}
    6 {a1tb b1tb az2b rs2b sel2pb sel20b sel2nb lat1b lat2b}
    3 {pre preb d1[*] d2[*] coarse[*] cha}
}
dict for {width ports} $gate_um {
    set_load [expr {0.010 + 0.00167 * $width}] [get_ports $ports]
}

# The drivers were sized with 0.1 ns input edges, so the outputs are held to 0.3 ns.
set_max_transition 0.3 [all_outputs]

# port budgets, from the mean clock arrival at the registers
# Every output settles within 2.5 ns of the edge that launched it, rising or
# falling, so an edge stays at least 0.6 ns ahead of the one half a tick later.
# The comparator clocks leave within 1.3 ns, and a comparator answers 0.5 ns
# later, through its driver (about 0.15 ns) and its decision (at most 0.34 ns in
# the sub-ADC bench), and no answer moves within 0.3 ns of a rising edge. The
# sub-ADC logic takes the answer at the falling edge half a tick after the one
# that raised lat.
set outside [at_mean_arrival clk]
set comparator_clocks [get_ports {lat1b lat2b}]
set others {}
foreach port [all_outputs] {
    if {[get_full_name $port] ni {lat1b lat2b}} { lappend others $port }
}
foreach edge {{} -clock_fall} {
    set_output_delay {*}$outside {*}$edge -max 0.625 -add_delay $others
    set_output_delay {*}$outside {*}$edge -max 1.825 -add_delay $comparator_clocks
    set_output_delay {*}$outside {*}$edge -min 0 -add_delay [all_outputs]
}
set_input_delay {*}$outside -max 1.8 $comparators
set_input_delay {*}$outside -min 0.3 $comparators

# A stage's digit changes only while its DAC phase is low (stage 1 at tick 7.5
# outside phi2, stage 2 at 11.5 outside phi1), so its DAC selects move only
# with the phase, and the digit registers have no timed path to them.
set digits [get_cells {vectors.stage1.high* vectors.stage1.low* vectors.stage2.high* vectors.stage2.low*}]
if {[llength $digits] != 4} { error "expected the four digit registers, found [llength $digits]" }
set_false_path -from $digits -to [get_ports {sel1* sel2*}]

# The release of rst_n is untimed. It reaches the counter and the phases through
# the two-register synchroniser, and until then every register's next state
# equals its reset value, so the release may land at any point of the clock.
set_false_path -from [get_ports rst_n]
