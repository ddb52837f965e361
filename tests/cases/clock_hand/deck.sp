clock hand check case

vclk clk_in 0 pulse(0 1.2 5n 50p 50p 4950p 10n)
xclock clk clk_in clock_vdd 0 case_driver
xfirst clk a y vdd 0 wp_first_1
xsecond clk b z vdd 0 wp_second_1
xother a b w vdd 0 wp_first_1
.end
