* core, extracted by Magic
.subckt core VDDA VSS OUT OUT1 X Y VBN
X0 x VBN VSS VSS sg13_lv_nmos ad=0.238p pd=2.08u as=0.133p ps=1.08u w=0.7u l=20u pre_layout=0
X1 VSS VBN x VSS sg13_lv_nmos ad=0.133p pd=1.08u as=0.3p ps=2.5u w=0.7u l=20u pre_layout=0
X2 x VBN VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=0.7u l=20u pre_layout=0
X3 VDDA VDDA VDDA VDDA sg13_lv_pmos ad=0.19p pd=1.38u as=0.60612n ps=4.82155m w=1u l=8u pre_layout=0
X4 OUT OUT1 VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X5 y VBN VSS VSS sg13_lv_nmos ad=0.238p pd=2.08u as=0.133p ps=1.08u w=0.7u l=20u pre_layout=0
X6 OUT OUT1 VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X7 z OUT cap_cmim l=26u w=26u
Cw0 OUT VSS 1.5e-14
Cw1 x y 2.0e-16
.ends core
