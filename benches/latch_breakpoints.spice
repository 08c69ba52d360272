* LATCH BREAKPOINTS
* Corners every 100 ps from before LATCH at ff to after DACEN at ss, after each falling CLK
* edge, which the including deck places at whole periods of tclk. Without them the step grows
* along the strobe delay until one step spans every latch decision, where the OSDI models run
* to NaN. The sources drive nothing, and each range delays the other's past any run.
vlatch_fast LATCH_FAST 0 pwl(0 0 2.5n 1m 2.6n 0 2.7n 1m 2.8n 0 2.9n 1m 3.0n 0 3.1n 1m
+ 3.2n 0 3.3n 1m 3.4n 0 3.5n 1m 3.6n 0 3.7n 1m 3.8n 0 3.9n 1m
+ 4.0n 0 4.1n 1m 4.2n 0 4.3n 1m 4.4n 0 4.5n 1m 4.6n 0 4.7n 1m
+ 4.8n 0 4.9n 1m 5.0n 0 5.1n 1m 5.2n 0 5.3n 1m 5.4n 0 5.5n 1m
+ 5.6n 0 5.7n 1m 5.8n 0 5.9n 1m 6.0n 0 6.1n 1m 6.2n 0 6.3n 1m
+ 6.4n 0 6.5n 1m 6.6n 0 6.7n 1m 6.8n 0 6.9n 1m 7.0n 0 7.1n 1m
+ 7.2n 0 7.3n 1m 7.4n 0 7.5n 1m 7.6n 0 7.7n 1m 7.8n 0 7.9n 1m
+ 8.0n 0 8.1n 1m 8.2n 0 8.3n 1m 8.4n 0 8.5n 1m 8.6n 0 8.7n 1m
+ 8.8n 0 8.9n 1m 9.0n 0 9.1n 1m 9.2n 0 9.3n 1m 9.4n 0 9.5n 1m
+ 9.6n 0 9.7n 1m 9.8n 0 9.9n 1m 10.0n 0 10.1n 1m 10.2n 0 10.3n 1m
+ 10.4n 0 10.5n 1m 10.6n 0 10.7n 1m 10.8n 0 10.9n 1m 11.0n 0 {tclk} 0)
+ td={fast_range > 0.5 ? 0 : 1} r=0
rlatch_fast LATCH_FAST 0 1k
vlatch_slow LATCH_SLOW 0 pwl(0 0 9.0n 1m 9.1n 0 9.2n 1m 9.3n 0 9.4n 1m 9.5n 0 9.6n 1m
+ 9.7n 0 9.8n 1m 9.9n 0 10.0n 1m 10.1n 0 10.2n 1m 10.3n 0 10.4n 1m
+ 10.5n 0 10.6n 1m 10.7n 0 10.8n 1m 10.9n 0 11.0n 1m 11.1n 0 11.2n 1m
+ 11.3n 0 11.4n 1m 11.5n 0 11.6n 1m 11.7n 0 11.8n 1m 11.9n 0 12.0n 1m
+ 12.1n 0 12.2n 1m 12.3n 0 12.4n 1m 12.5n 0 12.6n 1m 12.7n 0 12.8n 1m
+ 12.9n 0 13.0n 1m 13.1n 0 13.2n 1m 13.3n 0 13.4n 1m 13.5n 0 13.6n 1m
+ 13.7n 0 13.8n 1m 13.9n 0 14.0n 1m 14.1n 0 14.2n 1m 14.3n 0 14.4n 1m
+ 14.5n 0 14.6n 1m 14.7n 0 14.8n 1m 14.9n 0 15.0n 1m 15.1n 0 15.2n 1m
+ 15.3n 0 15.4n 1m 15.5n 0 15.6n 1m 15.7n 0 15.8n 1m 15.9n 0 16.0n 1m
+ 16.1n 0 16.2n 1m 16.3n 0 16.4n 1m 16.5n 0 16.6n 1m 16.7n 0 16.8n 1m
+ 16.9n 0 17.0n 1m 17.1n 0 17.2n 1m 17.3n 0 17.4n 1m 17.5n 0 17.6n 1m
+ 17.7n 0 17.8n 1m 17.9n 0 18.0n 1m 18.1n 0 18.2n 1m 18.3n 0 18.4n 1m
+ 18.5n 0 18.6n 1m 18.7n 0 18.8n 1m 18.9n 0 19.0n 1m 19.1n 0 19.2n 1m
+ 19.3n 0 19.4n 1m 19.5n 0 19.6n 1m 19.7n 0 19.8n 1m 19.9n 0 20.0n 1m
+ 20.1n 0 20.2n 1m 20.3n 0 20.4n 1m 20.5n 0 20.6n 1m 20.7n 0 20.8n 1m
+ 20.9n 0 21.0n 1m 21.1n 0 21.2n 1m 21.3n 0 21.4n 1m 21.5n 0 21.6n 1m
+ 21.7n 0 21.8n 1m 21.9n 0 22.0n 1m 22.1n 0 22.2n 1m 22.3n 0 22.4n 1m
+ 22.5n 0 22.6n 1m 22.7n 0 22.8n 1m 22.9n 0 23.0n 1m 23.1n 0 23.2n 1m
+ 23.3n 0 23.4n 1m 23.5n 0 23.6n 1m 23.7n 0 23.8n 1m 23.9n 0 24.0n 1m
+ {tclk} 0)
+ td={fast_range > 0.5 ? 1 : 0} r=0
rlatch_slow LATCH_SLOW 0 1k
