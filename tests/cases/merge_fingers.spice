* two-finger pair, a swapped finger, a lone device, dummies and a capacitor
.subckt pair IN OUT TAIL VDD VSS
X0 OUT IN TAIL VDD sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=0.25u pre_layout=0
X1 TAIL IN OUT VDD sg13_lv_pmos ad=2p pd=6u as=1p ps=4u w=5u l=0.25u pre_layout=0
X2 OUT IN TAIL VDD sg13_lv_pmos ad=1p pd=4u as=3p ps=8u w=5u l=0.5u pre_layout=0
X3 VDD VDD VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=0.25u pre_layout=0
X4 VSS VSS cap_cmim l=7u w=7u
X5 OUT VSS cap_cmim l=7u w=7u
C0 OUT IN 1.5e-15
.ends pair
