%header
.include "%netlist"
%instance
vvdd vdd 0 %vdd
vvss vss 0 0
vreset_b reset_b 0 pulse(%vdd 0 %data_period %ramp %ramp %data_period %data_period)
vclk clk 0 pulse(0 %vdd %clock_delay %ramp %ramp %clock_width %clock_period)
vd d 0 pulse(%vdd %vdd 0 %ramp %ramp %data_period %data_period)
cload q 0 %load

.control
set wr_singlescale
set wr_vecnames
%cases
quit
.endc
.end
