current_design rx_logic

# four 2 GHz phases, 125 ps apart, and the word clock
set phase_period 500
create_clock -name ph0 -period $phase_period -waveform {0 250} [get_ports {ph_i[0]}]
create_clock -name ph1 -period $phase_period -waveform {125 375} [get_ports {ph_i[1]}]
create_clock -name ph2 -period $phase_period -waveform {250 500} [get_ports {ph_i[2]}]
create_clock -name ph3 -period $phase_period -waveform {375 625} [get_ports {ph_i[3]}]
create_clock -name clk_word -period [expr 4 * $phase_period] [get_ports clk_i]
# the monitor's clock, ph0 through its own buffer while no interpolator moves it
create_clock -name ckm -period $phase_period -waveform {0 250} [get_ports ckm_i]

# the divider that makes clk_i from ph_i[0] sits outside, so its delay is a source latency
set_clock_latency -source -early 20 [get_clocks clk_word]
set_clock_latency -source -late 60 [get_clocks clk_word]
set_clock_uncertainty 10 [all_clocks]

# slicer outputs, from the rising edge of their phase to q: the slicer bench's clk_to_q_ps spans 66 to 129 ps over
# the corners at 10 mV of overdrive, so a smaller input that resolves later eats the 100 ps left before capture
set slicer_late 150
set slicer_early 50
for {set k 0} {$k < 4} {incr k} {
  set bits [get_ports [list "d_i[[expr 3 * $k]]" "d_i[[expr 3 * $k + 1]]" "d_i[[expr 3 * $k + 2]]"]]
  set_input_delay -max $slicer_late -clock ph$k $bits
  set_input_delay -min $slicer_early -clock ph$k $bits
}
set_input_delay -max $slicer_late -clock ckm [get_ports mon_i]
set_input_delay -min $slicer_early -clock ckm [get_ports mon_i]

# register port and analog controls on the word clock, a fifth of its period outside
set word_io 400
set_input_delay $word_io -clock clk_word [get_ports {reg_*_i* rst_ni}]
set_output_delay $word_io -clock clk_word [get_ports {reg_rdata_o* vga_code_o* mute_o coarse_o boost_o* dac_code_o* mon_code_o* data_o*}]

# reset leaves the demultiplexer's phase stages untimed: the words they hold at release are discarded
set_false_path -from [get_ports rst_ni] -to [get_clocks {ph0 ph1 ph2 ph3 ckm}]

# every slicer output, register input and analog control sees a small buffer's drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
