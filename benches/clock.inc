* clock 1 MHz through 1 kOhm, 0.5 ns edges
vclk clk_s 0 pulse(0 {vdd} 0.5u 0.5n 0.5n 0.4995u 1u)
rclk clk_s clk 1k

* step breakpoints at 0.25, 0.75, 1, 1.5 and 2 ns after each rising edge
* Without them ngspice took the flops through a clock edge in steps of 100 to 250 ps, and at
* about one edge in 500 a flop took data that changed after the edge (a count jumped by 16).
rstep step0 0 1k
vstep1 step1 step0 pulse(0 1 0.50025u 0.25n 0.25n 0.25n 1u)
vstep2 step2 step1 pulse(0 1 0.5015u 0.5n 0.5n 498n 1u)
rstep2 step2 0 1k
