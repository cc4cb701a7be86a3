* review case 4: energy an ideal clock source puts into a 10 fF pin over whole cycles
VCLK clk 0 PULSE(0 1.2 1n 100p 100p 12.4n 25n)
C1 clk 0 10f
.tran 1p 101n
.control
run
let p = -v(clk)*i(VCLK)
meas tran e_src integ p from=0 to=101n
let ipos = -i(VCLK)*(-i(VCLK) gt 0)
meas tran q_pos integ ipos from=0 to=101n
.endc
.end
