Flattening of a small pump slice
.LIB /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib"
.include blocks/slice.sp
.param vdd=1.2

VSUP VDD 0 {vdd}
XPUMP VDD GND VOUT CLK slice ; the pump slice
+ gain=2
xload vout 0 cparasitic c=5f $ estimated wire load
Rload vout 0 140k

.control
set num_threads=1
tran 50p 20u
echo "stress = $&stress"
.endc
.end
