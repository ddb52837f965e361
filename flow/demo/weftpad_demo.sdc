current_design weftpad_demo

# SCLK pulses 1 ns after CLK falls and ends 2 ns before CLK rises. The clocks are not declared
# asynchronous, so that operands launched by SCLK meet the setup and hold of wp_gpn_1 to CLK.
create_clock -name CLK -period 10 -waveform {0 5} [get_ports CLK]
create_clock -name SCLK -period 10 -waveform {6 8} [get_ports SCLK]

set_input_delay 2 -clock SCLK [get_ports {SE SI RESET_B}]
set_output_delay 2 -clock SCLK [get_ports SO]
