# twill_cfg timing: SPI mode 0 at 50 MHz
current_design twill_cfg

set sclk_period 20.0

# clocks
create_clock -name sclk -period $sclk_period [get_ports sclk]

# CSN is the load clock and also data to the SCLK registers. The host moves it 2 to 5 ns after a falling
# SCLK edge, so its clock rises 2 ns after one falling edge and falls 2 ns after the next, with twice the
# SCLK period. We avoid a source latency range, because OpenSTA would then launch and capture one CSN edge
# at opposite ends of it and fail the pins' hold.
create_clock -name csn -period [expr {2 * $sclk_period}] \
    -waveform [list [expr {$sclk_period / 2 + 2.0}] [expr {1.5 * $sclk_period + 2.0}]] [get_ports csn]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built]} {
    set_propagated_clock [all_clocks]
}

# host drive and board load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# SDI and CSN change 2 to 5 ns after falling SCLK, RSTN 2 to 5 ns after rising SCLK
set_input_delay -clock sclk -clock_fall -min 2.0 [get_ports {sdi csn}]
set_input_delay -clock sclk -clock_fall -max 5.0 [get_ports {sdi csn}]
set_input_delay -clock sclk -min 2.0 [get_ports rstn]
set_input_delay -clock sclk -max 5.0 [get_ports rstn]

# the host samples SDO on rising SCLK with 5 ns setup and 1 ns hold
set_output_delay -clock sclk -min -1.0 [get_ports sdo]
set_output_delay -clock sclk -max 5.0 [get_ports sdo]

# the current pins and the tap code must settle within 5 ns of CSN rising
set_output_delay -clock csn -min 0.0 [get_ports {p0[*] p1[*] p2[*] p3[*] tap[*]}]
set_output_delay -clock csn -max [expr {2 * $sclk_period - 5.0}] [get_ports {p0[*] p1[*] p2[*] p3[*] tap[*]}]
