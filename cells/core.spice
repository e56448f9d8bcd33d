.subckt core VDDA VSS INP INN OUT VBP VBPC VBD VBDC VGZ VZR GZSTACK CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

xamp VDDA VSS INP INN OUT X Y VBP VBPC VGZ VZR GZSTACK CAL opamp
xdac VDDA VSS X Y VBD VBDC CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_dac

.ends core
