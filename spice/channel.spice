* ============================================================================
* channel.spice : readout channel macro with the control in d_cosim
* ============================================================================
* The conversion control runs as compiled SystemVerilog through d_cosim.
* Every control output is bridged to an ideal level and then buffered by a
* kit cell on VDDD, so the analog side sees real edges and real drive.
.subckt channel VDDA VDDD VSS IN INJ IBIAS ISHAPE CLK RST_N FORCE
+ BL4 BL3 BL2 BL1 BL0 SLOPE3 SLOPE2 SLOPE1 SLOPE0
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID BUSY

xcore VDDA VDDD VSS IN INJ IBIAS ISHAPE peak rrst rrun cmp
+ BL4 BL3 BL2 BL1 BL0 SLOPE3 SLOPE2 SLOPE1 SLOPE0 channel_core

* ----------------------------------------------------------------------------
* clock and input pins
* ----------------------------------------------------------------------------
xbuf_clk clk_b CLK VDDD VSS sg13g2_buf_1
abridge_in [clk_b RST_N cmp FORCE BL4 BL3 BL2 BL1 BL0 SLOPE3 SLOPE2 SLOPE1 SLOPE0]
+ [d_clk d_rst_n d_cmp d_force d_bl4 d_bl3 d_bl2 d_bl1 d_bl0 d_s3 d_s2 d_s1 d_s0] bridge_in

* ----------------------------------------------------------------------------
* conversion control
* ----------------------------------------------------------------------------
adut [d_clk d_rst_n d_cmp d_force d_bl4 d_bl3 d_bl2 d_bl1 d_bl0 d_s3 d_s2 d_s1 d_s0]
+ [d_peak d_rrst d_rrun d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_busy] control

* ----------------------------------------------------------------------------
* outputs through kit buffers
* ----------------------------------------------------------------------------
abridge_out [d_peak d_rrst d_rrun d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_busy]
+ [a_peak a_rrst a_rrun a_c7 a_c6 a_c5 a_c4 a_c3 a_c2 a_c1 a_c0 a_valid a_busy] bridge_out
xbuf_peak  peak  a_peak  VDDD VSS sg13g2_buf_1
xbuf_rrst  rrst  a_rrst  VDDD VSS sg13g2_buf_1
xbuf_rrun  rrun  a_rrun  VDDD VSS sg13g2_buf_1
xbuf_c7    CODE7 a_c7    VDDD VSS sg13g2_buf_1
xbuf_c6    CODE6 a_c6    VDDD VSS sg13g2_buf_1
xbuf_c5    CODE5 a_c5    VDDD VSS sg13g2_buf_1
xbuf_c4    CODE4 a_c4    VDDD VSS sg13g2_buf_1
xbuf_c3    CODE3 a_c3    VDDD VSS sg13g2_buf_1
xbuf_c2    CODE2 a_c2    VDDD VSS sg13g2_buf_1
xbuf_c1    CODE1 a_c1    VDDD VSS sg13g2_buf_1
xbuf_c0    CODE0 a_c0    VDDD VSS sg13g2_buf_1
xbuf_valid VALID a_valid VDDD VSS sg13g2_buf_1
xbuf_busy  BUSY  a_busy  VDDD VSS sg13g2_buf_1

* One threshold per bridge: a band lets Icarus see each clock edge twice.
.model bridge_in  adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vddd} out_undef=0
+ t_rise=200p t_fall=200p input_load=1f
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/control_bench.vvp"] delay=100p
.ends channel
