luzsensetrim model: DAC currents into X and Y at their operating levels

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
ibias 0 ibias 250n
rbias ibias 0 100meg
xbias vdda 0 ibias cal vbp vbpc vbd vbdc vgz vzr gzstack bias

* DAC
* X and Y are held at the levels read from the op-amp, and vx and vy read the currents.
xdac vdda 0 x y vbd vbdc cal trim5 trim4 trim3 trim2 trim1 trim0 trim_dac
vx x xs 0
vy y ys 0

* PATH
* Every code is a point on one DC sweep of vpath, with a half step between points, so each
* starts from its neighbour's solution. Solved from scratch, single codes with CAL low at
* ss_cold settled in false states. The bench adds bxs, bys, bcal and btrim5 to btrim0.
vpath path 0 0
