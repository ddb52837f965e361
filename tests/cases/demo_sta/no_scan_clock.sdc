current_design weftpad_demo

create_clock -name CLK -period 10 -waveform {0 5} [get_ports CLK]
