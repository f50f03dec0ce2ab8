# ----------------------------------------------------------------------
# clkgate.sdc  constraints of the clock gate
# ----------------------------------------------------------------------
current_design clkgate

# ---- clocks -------------------------------------------------------------
create_clock -name clk -period 100 [get_ports CLK]

# REQ is the gate of the two flag latches, so it is declared as a clock to
# time the hold from one flag into the other. It is created only once the
# tree is built, because the tree builder crashed (signal 11) while
# balancing its latency. The comparator runs without a relation to CLK,
# so the two clocks form asynchronous groups.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_clock -name req -period 100 [get_ports REQ]
    set_clock_groups -asynchronous -group clk -group req
    set_propagated_clock [all_clocks]
}

# ---- derates ------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- clock gating AND ---------------------------------------------------
# The stock timer infers no gating check for a gate whose output leaves the
# block, so the request latch's output is checked against the AND gate's
# clock input by hand: settled before CLK rises, held until CLK has fallen.
set gate [get_cells -filter "ref_name =~ sky130_fd_sc_hd__and2*"]
if {[llength $gate] != 1} {
    error "clkgate.sdc: [llength $gate] AND gates found where one drives GCLK"
}
foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
    if {[get_full_name [get_nets -of_objects $pin]] eq "pass"} {
        set gate_enable $pin
    } else {
        set gate_clock $pin
    }
}
set_data_check -rise_from $gate_clock -to $gate_enable -setup 0.1
set_data_check -fall_from $gate_clock -to $gate_enable -hold  0.1

# A data check is timed as a zero-cycle check. The setup is moved to the
# next CLK rise and the hold kept on the CLK fall that opens the latch.
set_multicycle_path -setup  1 -through $gate_enable
set_multicycle_path -hold  -1 -through $gate_enable

# ---- ports --------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.008 [get_ports GCLK]
set_load 0.080 [get_ports ENR]

# EN is asynchronous to CLK and clears every latch directly, so its paths
# are false. A release close to a CLK rise can start the first GCLK pulse
# late, and the plate clock generator's runt filter removes such a pulse
# if it is shorter than the filter delay.
set_false_path -from [get_ports EN]
