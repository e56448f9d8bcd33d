.subckt core VDDA VSS INP INN OUT VBP VBPC VBD VBDC VGZ VZR GZSTACK CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* OUT1, Z and COMMON are nets of the core, so the benches probe them by one name in the
* schematic and in the extracted netlist.
xamp VDDA VSS INP INN OUT X Y VBP VBPC VGZ VZR GZSTACK CAL OUT1 Z COMMON opamp
xdac VDDA VSS X Y VBD VBDC CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_dac

.ends core
