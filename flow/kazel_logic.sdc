# ==============================================================================
# kazel_logic.sdc          Timing constraints of the KAZEL logic
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# Byte clock from clkbuf, 312.5 MHz at 2.5 Gb/s. The 2.0 Gb/s clocks are
# slower, so closing here holds that rate too.
create_clock -name clkb -period 3.200 -waveform {0.000 1.600} [get_ports clkb]

# Word clock, clkb divided by two in the clocks module
create_generated_clock -name clkw -source [get_ports clkb] -divide_by 2 \
    [get_pins {clocks.clkw$_DFF_PN0_/Q}]

# The flow reads this file again once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.100 [all_clocks]
set_clock_uncertainty -hold  0.050 [all_clocks]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set bytes    [get_ports {dm[*] dp[*]}]
set controls [get_ports {pu[*] pd[*] post[*] en apu[*] ahalf bpu[*] bpd[*] bhalf calsel rep_en}]
set host_in  [get_ports {word[*] reg_addr[*] reg_wdata[*] reg_we}]
set host_out [get_ports {reg_rdata[*] cal_timeout}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Byte ports
# ------------------------------------------------------------------------------

# The retimers capture each byte on the falling clkb edge 1.6 ns after the
# rising edge that launches it. The 0.4 ns output delay keeps the logic's
# clock insertion delay plus clock-to-output under 1.2 ns (1.6 ns at
# 2.0 Gb/s). The -min value is a retimer hold of 0.1 ns.
set_output_delay -clock clkb -clock_fall -max  0.400 $bytes
set_output_delay -clock clkb -clock_fall -min -0.100 $bytes

# ------------------------------------------------------------------------------
# Control ports
# ------------------------------------------------------------------------------

# ctlreg captures the controls on the rising clkb edge after the one that
# launches them. The 0.3 ns setup and 0.2 ns hold are allowances for its flop
# and for clkb skew between the logic and ctlreg.
set_output_delay -clock clkb -max  0.300 $controls
set_output_delay -clock clkb -min -0.200 $controls

# ------------------------------------------------------------------------------
# Host ports
# ------------------------------------------------------------------------------

# The word source and the register host run on word_clk, which is the
# divider's output, and delays against clkw count from that output. The
# host's own clock tree and flop change its outputs at least 0.3 ns later.
set_input_delay  -clock clkw -max 3.000 $host_in
set_input_delay  -clock clkw -min 0.300 $host_in

# Read data is registered, so reg_addr ends at a flop and reg_rdata starts
# at one, and 3 ns at each end leaves each path 3.4 ns of the 6.4 ns word.
set_output_delay -clock clkw -max 3.000 $host_out
set_output_delay -clock clkw -min 0.000 $host_out

# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

# The comparator decides within 2 ns of its strobe, which is launched on the
# word clock, so 4 ns leaves margin for the strobe and the wire, and 2.4 ns of
# the 6.4 ns word to the synchroniser.
set_input_delay -clock clkw -max 4.000 [get_ports cmp_out]
set_input_delay -clock clkw -min 0.000 [get_ports cmp_out]

# cmp_out goes to a two-flop synchroniser, so its first stage needs no hold
# check.
set_false_path -hold -from [get_ports cmp_out]

# The strobe clocks only the comparator, which has a whole word to decide
set_output_delay -clock clkw -max 4.000 [get_ports cmp_clk]
set_output_delay -clock clkw -min 0.000 [get_ports cmp_clk]

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

# clkbuf holds clkb low while rstb is low, so the release is timed for
# recovery only and gets no removal check.
set_input_delay -clock clkb -max 1.000 [get_ports rstb]
set_input_delay -clock clkb -min 0.000 [get_ports rstb]
set_false_path -hold -from [get_ports rstb]
