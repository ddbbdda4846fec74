* WHOLE-CIRCUIT NUMERICS AND CLOCK
* Shared by the decks that simulate the sequencer as transistors.

* The kit's PSP model has no Newton voltage limiting. On a long trial step across a clock edge the
* iterates on the stacked inner nodes of sg13g2_dfrbpq_1 can run away to 1e15 V, where JUNCAP takes
* the square root of a negative number; ngspice then retries every shorter step from the NaN and
* stops with "timestep too small". The clock is therefore drawn as a 1 ns ramp with a corner every
* 0.2 ns, so every edge is crossed in short steps. That makes the stop rare, not impossible.
* The current tolerance is 100 pA, and the plain operating-point iteration is skipped with 10 TOhm
* from every node to ground (0.2 pA on hold), because the operating point failed at ss and -40 C.
.option method=gear abstol=1e-10 noopiter rshunt=1e13 klu

* 20 MHz, 1 ns edges through 200 Ohm, first rising edge at 25 ns
vclk clk_src 0 pwl(0n 0 0.2n {vddl / 5} 0.4n {2 * vddl / 5} 0.6n {3 * vddl / 5} 0.8n {4 * vddl / 5} 1n {vddl}
+ 25n {vddl} 25.2n {4 * vddl / 5} 25.4n {3 * vddl / 5} 25.6n {2 * vddl / 5} 25.8n {vddl / 5} 26n 0
+ 50n 0 r=0 td=25n)
rclk clk_src clk 200
