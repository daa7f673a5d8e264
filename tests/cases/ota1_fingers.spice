* two devices drawn as fingers, in the form Magic extracts them
.subckt pair A B OUT VDDA VSS
X0 OUT A mid VSS sg13_lv_nmos ad=0.3p pd=2.6u as=0.5p ps=3.0u w=1u l=0.5u pre_layout=0
X1 mid A OUT VSS sg13_lv_nmos ad=0.5p pd=3.0u as=0.3p ps=2.6u w=1u l=0.5u pre_layout=0
X2 OUT A mid VSS sg13_lv_nmos ad=0.3p pd=2.6u as=0.5p ps=3.0u w=1u l=0.5u pre_layout=0
X3 OUT B VDDA VDDA sg13_lv_pmos ad=0.4p pd=2.8u as=0.6p ps=3.4u w=2u l=1u pre_layout=0
X4 OUT B VDDA VDDA sg13_lv_pmos ad=0.4p pd=2.8u as=0.6p ps=3.4u w=2u l=1u pre_layout=0
X5 mid VSS VSS rppd l=7.5u w=1u
X6 OUT mid cap_cmim l=10u w=10u
Cw0 A B 1.5e-17
Cw1 OUT VSS 2.25e-15
Cw2 mid VSS 4.1e-16
Rfloat0 net_1_2 0 1e15
.ends pair
