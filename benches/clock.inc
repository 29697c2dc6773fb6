* clock through 1 kOhm with 0.5 ns edges, at the clock_period that the bench sets
.param clock_delay=0.5u
vclk clk_s 0 pulse(0 {vdd} {clock_delay} 0.5n 0.5n {clock_period/2-0.5n} {clock_period})
rclk clk_s clk 1k

* step breakpoints at 0.25, 0.75, 1, 1.5 and 2 ns after each rising edge
* Without them ngspice took the flops through a clock edge in steps of 100 to 250 ps, and at
* about one edge in 500 a flop took data that changed after the edge (a count jumped by 16).
rstep step0 0 1k
vstep1 step1 step0 pulse(0 1 {clock_delay+0.25n} 0.25n 0.25n 0.25n {clock_period})
vstep2 step2 step1 pulse(0 1 {clock_delay+1.5n} 0.5n 0.5n {clock_period/2-2n} {clock_period})
rstep2 step2 0 1k
