luzsensetrim input-referred noise of the gain-8 loop at 1 kHz

.include cells/core.spice
.include cells/sense_top.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias 0 ibias 250n
rbias ibias 0 100meg
cbias ibias 0 2p
vshunt snsp_src 0 dc 0.05 ac 1
rsnsp snsp_src snsp 10

xdut vdda 0 snsp 0 ibias out det 0 0 vddd 0 0 0 0 0 sense_top
cload out 0 5p

.option method=gear reltol=1e-4
.control
* One point a summary gives each device's output noise in noise1. Its nets come from
* the expanded listing, because the extracted core numbers its devices.
noise v(out) vshunt dec 1 1k 1k 1
setplot noise1
print all > noise_print.txt
listing expand > noise_listing.txt
let density_nv = inoise_spectrum * 1e9
echo "density_nv = $&density_nv"
.endc
.end
