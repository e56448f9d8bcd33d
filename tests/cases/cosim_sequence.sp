cal_sar through d_cosim with the detector held at one level

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vddd=1.2
.param det_level=0
.include benches/cal_logic.spice

vddd vddd 0 {vddd}
vclock clk 0 pulse(0 {vddd} 0 20n 20n 4.98u 10u)
venable en 0 pwl(0 0 50u 0 50.02u {vddd})
vdetector det 0 {det_level}
xlogic vddd 0 clk en det trim5 trim4 trim3 trim2 trim1 trim0 cal det_en done sat cal_logic

.control
set num_threads=1
tran 100n 1.2m
let code = (v(trim5) gt 0.6)*32 + (v(trim4) gt 0.6)*16 + (v(trim3) gt 0.6)*8
+ + (v(trim2) gt 0.6)*4 + (v(trim1) gt 0.6)*2 + (v(trim0) gt 0.6)
meas tran code_reset find code at=40u
meas tran cal_reset find v(cal) at=40u
meas tran code_first find code at=100u
meas tran code_second find code at=250u
meas tran cal_time when v(cal)=0.6 rise=1
meas tran cal_first_end when v(cal)=0.6 fall=1
meas tran cal_last_time when v(cal)=0.6 rise=6
meas tran cal_end when v(cal)=0.6 fall=6
meas tran deten_time when v(det_en)=0.6 rise=1
meas tran deten_end when v(det_en)=0.6 fall=1
meas tran done_time when v(done)=0.6 rise=1
meas tran code_final find code at=1.19m
meas tran sat_final find v(sat) at=1.19m
.endc
.end
