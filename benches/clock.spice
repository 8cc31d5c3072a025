* 4 mhz clock with real edges
vclock clock 0 pulse(0 {vdd} 125n 2n 2n 123n 250n)
rclock clock clk 1k
