luzsensetrim model: op-amp noise and small-signal gain, loop closed at DC alone

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
ibias 0 ibias 250n
rbias ibias 0 100meg
cbias ibias 0 2p
xbias vdda 0 ibias 0 vbp vbpc vbd vbdc vgz vzr gzstack bias

* OP-AMP AND DAC, CODE 100000, IN OPERATION
xamp vdda 0 inp inn out x y vbp vbpc vgz vzr gzstack 0 out1 z common opamp
xdac vdda 0 x y vbd vbdc 0 trim5 0 0 0 0 0 trim_dac
vtrim5 trim5 0 {vdd}
xfb out tap 0 0 feedback
cload out 0 5p
vinp inp 0 0.05

* The servo closes the loop through 1 GH at DC and opens it above a few millihertz, so the
* noise at OUT is referred to INN alone.
lservo tap inn 1g
cdrive inn drive 1
vdrive drive 0 dc 0 ac 1
