* ---------------------------------------------------------------------------
* el_top.spice   escort-lock core, blocks connected
* ---------------------------------------------------------------------------

.subckt el_top vdd vss vdd_hv ref_i_p ref_i_n ref_q_p ref_q_n tank_p tank_n vctrl en
+ band0 band1 band2 div_rst ota_en beatf beatq clk_ref

* ---------------------------------------------------------------------------
* VCO and divider chain
* ---------------------------------------------------------------------------

xvco  tank_p tank_n vctrl band0 band1 band2 en vdd vss el_vco
* Stage 1 takes the tank inverted, which brings the settled restart edge
* half a VCO cycle earlier, nearer the locked 90 degrees.
xdiv1 tank_n tank_p div_rst_ret d1_i_p d1_i_n d1_q_p d1_q_n vdd vss el_div2 itail=1.6
xdiv2 d1_i_p d1_i_n div_rst_ret d2_i_p d2_i_n d2_q_p d2_q_n vdd vss el_div2 itail=0.9
xdiv3 d2_i_p d2_i_n div_rst_ret d3_i_p d3_i_n d3_q_p d3_q_n vdd vss el_div2 itail=0.6

* ---------------------------------------------------------------------------
* Converters
* ---------------------------------------------------------------------------

xc2c_ref_i ref_i_p ref_i_n clk_ref ref_ib vdd vss el_c2c
xc2c_ref_q ref_q_p ref_q_n ref_q ref_qb vdd vss el_c2c
xc2c_div_i d3_i_p  d3_i_n  div_i div_ib vdd vss el_c2c
xc2c_div_q d3_q_p  d3_q_n  div_q div_qb vdd vss el_c2c

* ---------------------------------------------------------------------------
* Detector, OTA and filter
* ---------------------------------------------------------------------------

xqxor clk_ref ref_ib ref_q ref_qb div_i div_ib div_q div_qb pd_p pd_n beatf beatq vdd vss el_qxor
xota  pd_p pd_n vf ota_en vdd vdd_hv vss el_ota
xlf   vf vctrl vss el_loop_filter

* ---------------------------------------------------------------------------
* Divider restart retiming
* ---------------------------------------------------------------------------

* div_rst is released from a kit flop on the ref I converter edge, so the
* restart phase does not depend on the logic's clock tree. The first div I
* edge then follows about 0.6 ns later, which is near the locked 90 degrees.
xret div_rst_ret div_rst_retb clk_ref div_rst vdd vdd vss sg13g2_dfrbp_1


* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* about 0.1 fF/um of Metal2 over the routes between blocks
cw_div_i  div_i  vss 8f
cw_div_ib div_ib vss 8f
cw_div_q  div_q  vss 8f
cw_div_qb div_qb vss 8f
cw_ref_i  clk_ref vss 8f
cw_ref_ib ref_ib vss 8f
cw_ref_q  ref_q  vss 8f
cw_ref_qb ref_qb vss 8f
cw_pd_p   pd_p   vss 5f
cw_pd_n   pd_n   vss 5f
cw_vctrl  vctrl  vss 15f
cw_vf     vf     vss 10f
cw_d3_i_p d3_i_p vss 5f
cw_d3_i_n d3_i_n vss 5f
cw_d3_q_p d3_q_p vss 5f
cw_d3_q_n d3_q_n vss 5f
.ends el_top
