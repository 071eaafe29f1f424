* seq_drive: the sequencer in d_cosim (Icarus) between analog nodes, kit buffers on its outputs
* The including deck names the d_cosim model seq_rtl, and so picks the build of the short.
* Until the first rising clock edge Icarus reports no output and every output reads 0, the safe
* level: hold rst_n low over at least two edges. The bridges' levels are taken from node 0.

.subckt seq_drive vddl vss clk rst_n start range_in azs azi drv p1 p2 n1 n2 rng busy
* Inputs: one threshold at vddl/2, so no input is ever unknown.
aseq_in [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(range_in vss)]
+ [d_clk d_rst_n d_start d_range_in] seq_adc
.model seq_adc adc_bridge in_low={vddl/2} in_high={vddl/2}

aseq [d_clk d_rst_n d_start d_range_in]
+ [d_azs d_azi d_drv d_p1 d_p2 d_n1 d_n2 d_rng d_busy] seq_rtl

* Outputs: levels of the vddl rail, 1 ns edges; an unknown reads mid-rail.
aseq_out [d_azs d_azi d_drv d_p1 d_p2 d_n1 d_n2 d_rng d_busy]
+ [a_azs a_azi a_drv a_p1 a_p2 a_n1 a_n2 a_rng a_busy] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1n t_fall=1n

* The kit's smallest buffer drives each output, as the synthesised logic's output cells will.
xb_azs azs a_azs vddl vss sg13g2_buf_1
xb_azi azi a_azi vddl vss sg13g2_buf_1
xb_drv drv a_drv vddl vss sg13g2_buf_1
xb_p1 p1 a_p1 vddl vss sg13g2_buf_1
xb_p2 p2 a_p2 vddl vss sg13g2_buf_1
xb_n1 n1 a_n1 vddl vss sg13g2_buf_1
xb_n2 n2 a_n2 vddl vss sg13g2_buf_1
xb_rng rng a_rng vddl vss sg13g2_buf_1
xb_busy busy a_busy vddl vss sg13g2_buf_1
.ends seq_drive
