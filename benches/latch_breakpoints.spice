* LATCH BREAKPOINTS
* Corners every 200 ps from before LATCH at ff to after DACEN at ss, after each falling CLK
* edge, which the including deck places at whole periods of tclk. Without them the step grows
* along the strobe delay until one step spans every latch decision, where the OSDI models run
* to NaN. The sources drive nothing, and each range delays the other's past any run.
vlatch_fast LATCH_FAST 0 pwl(0 0 2.6n 1m 2.8n 0 3.0n 1m 3.2n 0 3.4n 1m 3.6n 0 3.8n 1m
+ 4.0n 0 4.2n 1m 4.4n 0 4.6n 1m 4.8n 0 5.0n 1m 5.2n 0 5.4n 1m
+ 5.6n 0 5.8n 1m 6.0n 0 6.2n 1m 6.4n 0 6.6n 1m 6.8n 0 7.0n 1m
+ 7.2n 0 7.4n 1m 7.6n 0 7.8n 1m 8.0n 0 8.2n 1m 8.4n 0 8.6n 1m
+ 8.8n 0 9.0n 1m 9.2n 0 9.4n 1m 9.6n 0 9.8n 1m 10.0n 0 10.2n 1m
+ 10.4n 0 10.6n 1m 10.8n 0 11.0n 1m
+ {tclk} 0)
+ td={fast_range > 0.5 ? 0 : 1} r=0
rlatch_fast LATCH_FAST 0 1k
vlatch_slow LATCH_SLOW 0 pwl(0 0 9.0n 1m 9.2n 0 9.4n 1m 9.6n 0 9.8n 1m 10.0n 0 10.2n 1m
+ 10.4n 0 10.6n 1m 10.8n 0 11.0n 1m 11.2n 0 11.4n 1m 11.6n 0 11.8n 1m
+ 12.0n 0 12.2n 1m 12.4n 0 12.6n 1m 12.8n 0 13.0n 1m 13.2n 0 13.4n 1m
+ 13.6n 0 13.8n 1m 14.0n 0 14.2n 1m 14.4n 0 14.6n 1m 14.8n 0 15.0n 1m
+ 15.2n 0 15.4n 1m 15.6n 0 15.8n 1m 16.0n 0 16.2n 1m 16.4n 0 16.6n 1m
+ 16.8n 0 17.0n 1m 17.2n 0 17.4n 1m 17.6n 0 17.8n 1m 18.0n 0 18.2n 1m
+ 18.4n 0 18.6n 1m 18.8n 0 19.0n 1m 19.2n 0 19.4n 1m 19.6n 0 19.8n 1m
+ 20.0n 0 20.2n 1m 20.4n 0 20.6n 1m 20.8n 0 21.0n 1m 21.2n 0 21.4n 1m
+ 21.6n 0 21.8n 1m 22.0n 0 22.2n 1m 22.4n 0 22.6n 1m 22.8n 0 23.0n 1m
+ 23.2n 0 23.4n 1m 23.6n 0 23.8n 1m 24.0n 0
+ {tclk} 0)
+ td={fast_range > 0.5 ? 1 : 0} r=0
rlatch_slow LATCH_SLOW 0 1k
