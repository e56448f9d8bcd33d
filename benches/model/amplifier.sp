luzsensetrim model: op-amp and DAC at mid-scale, held at an output level by a servo

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
ibias 0 ibias 250n
rbias ibias 0 100meg
xbias vdda 0 ibias cal vbp vbpc vbd vbdc vgz vzr gzstack bias

* OP-AMP AND DAC, CODE 100000
xamp vdda 0 inp inn out x y vbp vbpc vgz vzr gzstack cal out1 z common opamp
xdac vdda 0 x y vbd vbdc cal trim5 0 0 0 0 0 trim_dac
vtrim5 trim5 0 {vdd}
xload out tap 0 0 feedback

* PATH
* Every condition is a point on one DC sweep of vpath, from operation at 20 mV through 80 mV
* to calibration, so each point starts from its neighbour's solution. Solved from scratch, the
* calibration point sometimes settled with X and Y tens of mV apart and no gain. The bench
* adds binp, btarget, bcal and binj, the input, OUT target, CAL and current against vpath.
vpath path 0 0

* SERVO
* Near balance INN = INP + (OUT - target) / 8, a divider of 8 around the target, as the feedback
* network closes the loop in operation. The drive is bounded to 15 mV, below the input that
* steers enough tail current to one side to outrun its folding sink. An unbounded servo let the
* operating point settle with a folding node collapsed and OUT at a rail.
binn inn 0 v = v(inp) + 0.015 * tanh((v(out) - v(target)) / 0.12)

* DIFFERENTIAL CURRENT INTO X AND Y
* The current of binj enters X, and fy draws the same current from Y.
vsense injx x 0
fy y 0 vsense 1
