luzsensetrim model: detector threshold

vdda vdda 0 {vdd}
vout out 0 0
vhigh high 0 {vdd}
xdet vdda 0 out det high detector
cdet det 0 5f
