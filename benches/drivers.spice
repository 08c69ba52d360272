* BENCH DRIVERS
* The dither bit comes from rtl/dither_lfsr.sv under Icarus, launched on the rising clock edge,
* and reaches the stage through a CMOS driver with a real edge.
.subckt pn_driver CLK RSTN OUT VDRV VSS
aclk [CLK RSTN] [dclk drstn] pn_in
.model pn_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
alfsr [dclk drstn] [dbit] pn_lfsr
.model pn_lfsr d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dither_lfsr.vvp"] delay=10p
abit [dbit] [bit] pn_out
.model pn_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
xinv1 bit bitb VDRV VSS bench_inv
xinv2 bitb OUT VDRV VSS bench_inv
.ends pn_driver

.subckt bench_inv A Y VDD VSS
xmp Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends bench_inv
