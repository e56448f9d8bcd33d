.subckt sense_top VDDA VSS SNSP SNSN IBIAS OUT DET CAL DET_EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xbias VDDA VSS IBIAS CAL VBP VBPC VBD VBDC VGZ VZR GZSTACK bias
xcore VDDA VSS INP INN OUT VBP VBPC VBD VBDC VGZ VZR GZSTACK CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 core
xfeedback OUT TAP SNSN VSS feedback
xswitch VDDA VSS SNSP SNSN TAP INP INN CAL cal_switch
xdetector VDDA VSS OUT DET DET_EN detector

* WIRE LOADS BETWEEN BLOCKS
* bias lines cross the core, the rest are short local routes
xcw_vbp VBP VDDA cparasitic c=20f
xcw_vbpc VBPC VSS cparasitic c=15f
xcw_vbd VBD VDDA cparasitic c=25f
xcw_vbdc VBDC VSS cparasitic c=15f
xcw_vgz VGZ VSS cparasitic c=10f
xcw_vzr VZR VSS cparasitic c=10f
xcw_inp INP VSS cparasitic c=10f
xcw_inn INN VSS cparasitic c=10f
xcw_tap TAP VSS cparasitic c=10f
xcw_out OUT VSS cparasitic c=30f
xcw_cal CAL VSS cparasitic c=20f
.ends
