#------------------------------------------------------------------------------
# constraint.sdc  Timing constraints of gruvic_control
#------------------------------------------------------------------------------
current_design gruvic_control

#------------------------------------------------------------------------------
# Clocks
#------------------------------------------------------------------------------
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Comparator clocks
# cclk is window & ~clk and leaves the block as a clock, so it is defined on
# the port, inverted and with a combinational source path. It rises with the
# falling edge of clk and carries no output delay.
foreach channel {a b} {
    create_generated_clock -name cclk_$channel -source [get_ports clk] \
        -divide_by 1 -invert -combinational [get_ports cclk_$channel]
}

#------------------------------------------------------------------------------
# Comparator clock gates
#------------------------------------------------------------------------------
# OpenSTA infers a clock gating check only where the gated clock reaches a
# register, and cclk reaches none inside the block. Each gate is therefore
# found from its port and given the check as a data check between its clock
# and enable pins: window must settle before the clock pin opens the gate and
# hold until it has closed it. The multicycle settings move both checks from
# the default zero-cycle edges onto those two edges.
proc clock_gate_pins {port} {
    set net [get_nets $port]
    while {1} {
        set driver {}
        foreach pin [get_pins -of_objects $net] {
            if {[string first / [get_full_name $pin]] >= 0
                && [get_property $pin direction] eq "output"} {
                set driver $pin
            }
        }
        if {$driver eq {}} {
            error "no cell drives $port"
        }
        set inputs [get_pins -of_objects [get_cells -of_objects $driver] \
                        -filter "direction == input"]
        if {[llength $inputs] == 1} {
            set net [get_nets -of_objects $inputs]
            continue
        }
        set clock_pins  {}
        set enable_pins {}
        foreach pin $inputs {
            if {[sta::is_clock $pin]} {
                lappend clock_pins $pin
            } else {
                lappend enable_pins $pin
            }
        }
        if {[llength $clock_pins] != 1 || [llength $enable_pins] != 1} {
            error "no two-input clock gate drives $port"
        }
        return [list $clock_pins $enable_pins]
    }
}

foreach channel {a b} {
    lassign [clock_gate_pins cclk_$channel] clock_pin enable_pin
    set_data_check -from $clock_pin -to $enable_pin -setup 0.10
    set_data_check -from $clock_pin -to $enable_pin -hold  0.10
    set_multicycle_path -setup  1 -through $enable_pin
    set_multicycle_path -hold  -1 -through $enable_pin
}

#------------------------------------------------------------------------------
# Derates
#------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

#------------------------------------------------------------------------------
# Drivers and loads
#------------------------------------------------------------------------------
set analog_outputs [get_ports {track_* chopen_* chop_a chop_b phigh_* nhigh_* dither_*}]
set core_outputs   [get_ports {code code_*}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n mode}]
set_input_transition 0.15 [get_ports {dec_a dec_b}]

set_load 0.020 $analog_outputs
set_load 0.015 [get_ports {cclk_a cclk_b}]
set_load 0.010 $core_outputs

set_max_fanout 8 [current_design]

#------------------------------------------------------------------------------
# Comparator decisions
#------------------------------------------------------------------------------
# A decision settles at most 3 ns after the comparator clock rises at the
# port, the specification's decision time, and the comparator's output latch
# holds it through reset. The next one moves it 0.3 ns after the next edge at
# the earliest.
foreach channel {a b} {
    set_input_delay -clock cclk_$channel -max 3.0 [get_ports dec_$channel]
    set_input_delay -clock cclk_$channel -min 0.3 [get_ports dec_$channel]
}

#------------------------------------------------------------------------------
# Outputs
#------------------------------------------------------------------------------
# DAC and sampler controls must reach the channel within 1.5 ns of the clock
# edge, which leaves the DAC at least 3.5 ns to settle before its comparison.
set_output_delay -clock clk -max 8.5 $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs

# Codes go to the core's registers on the next edge.
set_output_delay -clock clk -max 4.0 $core_outputs
set_output_delay -clock clk -min 0.0 $core_outputs

#------------------------------------------------------------------------------
# Asynchronous inputs
#------------------------------------------------------------------------------
# rst_n and mode pass through two-register synchronisers, so their paths get
# a bound on the wiring in place of a cycle, and no hold check. The zero input
# delay only gives the paths a start clock.
set_input_delay 0.0 -clock clk [get_ports {rst_n mode}]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {rst_n mode}]
set_false_path -hold -from [get_ports {rst_n mode}]
