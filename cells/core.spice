.subckt core VDDA VSS INP INN OUT VBP VBPC VBD VBDC VGZ VZR GZSTACK CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

xamp VDDA VSS INP INN OUT X Y VBP VBPC VGZ VZR GZSTACK CAL opamp
xdac VDDA VSS X Y VBD VBDC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_dac

* WIRE LOADS
* X and Y run from the pair to the DAC array.
xcw_x X VSS cparasitic c=10f
xcw_y Y VSS cparasitic c=10f

.ends core
