calibration switches on-resistance and leakage
.include cells/cal_switch.spice
.include cells/feedback.spice
.option method=gear reltol=1e-4

vsnsp snsp 0 0.1
vsnsn snsn 0 0
vtap tap 0 0.1
vlow low 0 0
vhigh high 0 {vdd}

* S1 AND S3 CLOSED, 1 MV ACROSS EACH
vddrun vddrun 0 {vdd}
vinprun inprun 0 0.101
vinnrun innrun 0 0.101
xrun vddrun 0 snsp snsn tap inprun innrun low cal_switch

* S2 AND S4 CLOSED, 1 MV ACROSS EACH
vddcal vddcal 0 {vdd}
vinpcal inpcal 0 1m
vinncal inncal 0 1m
xcal vddcal 0 snsp snsn tap inpcal inncal high cal_switch

* LEAKAGE IN NORMAL OPERATION
* INP sits on SNSP and INN 1 mV above it, the trimmed residual.
vinpleak inpleak 0 0.1
vinnleak innleak 0 0.101
vtapleak tapleak 0 0.101
xleak vdd 0 snsp snsn tapleak inpleak innleak low cal_switch
vdd vdd 0 {vdd}

* LEAKAGE IN CALIBRATION
vinpcleak inpcleak 0 0
vinncleak inncleak 0 0
xcleak vdd 0 snsp snsn tap inpcleak inncleak high cal_switch

* SWITCHING WITH THE DIVIDER ON TAP
* 0.5 pF on INP and INN stands in for the input pair gates.
vsnspt snspt 0 50m
voutt outt 0 0.4
vcalt calt 0 pwl(0 0 1u 0 1.02u {vdd} 5u {vdd} 5.02u 0)
xfbt outt tapt snsn 0 feedback
xtran vdd 0 snspt snsn tapt inpt innt calt cal_switch
cinpt inpt 0 0.5p
cinnt innt 0 0.5p

.control
set num_threads=1
op
let sw_ron_s1_kohm = 1m/(-i(vinprun))/1e3
let sw_ron_s3_kohm = 1m/(-i(vinnrun))/1e3
let sw_ron_s2_kohm = 1m/(-i(vinpcal))/1e3
let sw_ron_s4_kohm = 1m/(-i(vinncal))/1e3
* Off leaks are channel currents of the open devices. Net currents are all that the block pushes
* into the node, gate tunnelling of the closed switches included.
let sw_s2_off_pa = abs(@n.xleak.xn2b.nsg13_lv_nmos[ids])*1e12
let sw_s4_off_pa = abs(@n.xleak.xn4b.nsg13_lv_nmos[ids])*1e12
let sw_net_inp_pa = i(vinpleak)*1e12
let sw_net_inn_pa = (i(vinnleak)+i(vtapleak))*1e12
let sw_net_inn_shift_uv = sw_net_inn_pa*131e3*1e-6
let sw_s1_off_cal_pa = abs(@n.xcleak.xn1b.nsg13_lv_nmos[ids])*1e12
let sw_s3_off_cal_pa = abs(@n.xcleak.xn3.nsg13_lv_nmos[ids])*1e12
let sw_net_inn_cal_pa = i(vinncleak)*1e12
let sw_inn_cal_shift_uv = sw_net_inn_cal_pa*sw_ron_s4_kohm*1e-3
let sw_idd_run_na = -i(vddrun)*1e9
let sw_idd_cal_na = -i(vddcal)*1e9
print sw_ron_s1_kohm sw_ron_s3_kohm sw_ron_s2_kohm sw_ron_s4_kohm
print sw_s2_off_pa sw_s4_off_pa sw_net_inp_pa sw_net_inn_pa sw_net_inn_shift_uv
print sw_s1_off_cal_pa sw_s3_off_cal_pa sw_net_inn_cal_pa sw_inn_cal_shift_uv
print sw_idd_run_na sw_idd_cal_na

save v(inpt) v(innt) v(tapt)
tran 5n 9u
meas tran inp_cal find v(inpt) at=4.9u
meas tran inn_cal find v(innt) at=4.9u
meas tran inp_run find v(inpt) at=8.9u
meas tran inn_run find v(innt) at=8.9u
meas tran inn_settled when v(innt)=49.9m rise=1 from=5u
let sw_inp_cal_mv = inp_cal*1e3
let sw_inn_cal_mv = inn_cal*1e3
let sw_inp_run_mv = inp_run*1e3
let sw_inn_run_mv = inn_run*1e3
let sw_inn_settle_ns = (inn_settled - 5.01u)*1e9
print sw_inp_cal_mv sw_inn_cal_mv sw_inp_run_mv sw_inn_run_mv sw_inn_settle_ns
.endc
.end
