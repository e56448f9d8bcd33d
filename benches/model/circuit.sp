luzsensetrim model comparison: whole circuit at DC, trim code forced, CAL low

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
ibias 0 ibias 250n
rbias ibias 0 100meg
cbias ibias 0 2p

* SHUNT
vshunt snsp_src 0 0.02
rsnsp snsp_src snsp 10
rsnsn snsn 0 10

* FORCED CODE, CALIBRATION OFF
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xdut vdda 0 snsp snsn ibias out det 0 0 trim5 trim4 trim3 trim2 trim1 trim0 sense_top
cload out 0 5p
