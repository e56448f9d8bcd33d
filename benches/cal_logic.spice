* Calibration controller for the benches: cal_sar compiled by Verilator, with
* kit buffers on VDDD as its input cells. The output bridges drive the analog
* blocks' own gate inverters with 20 ns edges. The d_cosim vectors are listed
* MSB first, which is the order that the generated model reads them.
.subckt cal_logic VDDD VSS CLK EN DET TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL DET_EN DONE SAT

* INPUT CELLS
xbuf_clk clk_cell CLK VDDD VSS sg13g2_buf_1
xbuf_en en_cell EN VDDD VSS sg13g2_buf_1
xbuf_det det_cell DET VDDD VSS sg13g2_buf_1
xcw_clk clk_cell VSS cparasitic c=5f
xcw_en en_cell VSS cparasitic c=5f
xcw_det det_cell VSS cparasitic c=5f
aadc [det_cell en_cell clk_cell] [det_d en_d clk_d] logic_in
.model logic_in adc_bridge in_low={0.35*vddd} in_high={0.65*vddd} rise_delay=1n fall_delay=1n

* CONTROLLER
asar [det_d en_d clk_d] [sat_d done_d deten_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d] null controller
.model controller d_cosim simulation="$ROOT/build/cosim/cal_sar_cosim.so"

* OUTPUT BRIDGES
adac [sat_d done_d deten_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [SAT DONE DET_EN CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=20n t_fall=20n
.ends
