* three fingers of one device, the middle one drawn the other way round, a series device,
* a shorted dummy of each kind and the extractor's wiring
.subckt pair VDD VSS IN OUT
X0 OUT IN mid VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 mid IN OUT VSS sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.5u pre_layout=0
X2 OUT IN mid VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0 m=2
X3 mid IN VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X5 VSS VSS VSS rppd l=9.4u w=2u b=0
X6 OUT VDD VSS rppd l=9.4u w=2u b=0
Cw0 OUT VSS 1.5e-15
Rfloat0 stub 0 1e15
.ends pair
