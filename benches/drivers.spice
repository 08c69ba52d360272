* BENCH DRIVERS
* A logic level from a bench PWL reaches the circuit through two CMOS inverters.
.subckt bench_buffer IN OUT VDRV VSS
xinv1 IN inb VDRV VSS bench_inv
xinv2 inb OUT VDRV VSS bench_inv
.ends bench_buffer

.subckt bench_inv A Y VDD VSS
xmp Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends bench_inv
