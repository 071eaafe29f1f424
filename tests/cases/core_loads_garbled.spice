* core_loads.spice with a letter O in a value
.subckt core vdd vss out azs
X0 xamp_xgm_fa xamp_xgm_g1n tail tail sg13_hv_pmos w=10u l=4u
X1 out xamp_xgm_o1 vss vss sg13_hv_nmos w=5u l=1u
Cw0 xamp_xgm_fa vss 20f
Cw1 xamp_xgm_fa xamp_xgm_fb 5e-15
Cw2 azs xamp_xgm_fa 1.5f
Cw3 xamp_xgm_fb vss 0.01p
Cw4 xamp_xgm_ca vss 4O.0f
Cw5 xamp_xgm_ca xamp_xgm_o1 2f
Cw6 xamp_xgm_o1 vss 8.5f
Cw7 out vss 30f
Cw8 azs out 3f
Cw9 out xamp_xgm_g1n 1f
c10 xamp_xgm_g1n vss 60F
Rfloat0 tail 0 1e15
.ends core
