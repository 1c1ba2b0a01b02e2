Weytone bias line noise at 1 MHz, macro enabled

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice
* weytone_open carries prescaler_input, which no cell of the deck names
.include ../build/netlist/prescaler.spice

.param vdd=3.3

vcc vcc 0 dc {vdd} ac 1
vccd vccd 0 {vdd}
iref 0 iref dc 100u
ciref iref 0 1p
ven en_drive 0 {vdd}
ren en_drive en 1k
vtune tune_drive 0 0.6
rtune tune_drive vtune 1k
x1 vcc vccd 0 vtune iref en outp outn tankp tankn tankp tankn emitp emitn weytone_open
rloadp outp 0 50
rloadn outn 0 50

.control
set num_threads=1
op

* densities at 1 MHz, point 5 of each sweep; vcc only names the input
noise v(x1.xvco.vvar) vcc dec 5 1e5 1e7
setplot noise1
let density = onoise_spectrum[5]*1e9
echo "vvar_nv_rthz = $&density"

noise v(x1.xvco.vvar_mid) vcc dec 5 1e5 1e7
setplot noise3
let density = onoise_spectrum[5]*1e9
echo "vvar_mid_nv_rthz = $&density"

noise v(x1.xvco.vvar_low) vcc dec 5 1e5 1e7
setplot noise5
let density = onoise_spectrum[5]*1e9
echo "vvar_low_nv_rthz = $&density"

* one gate of each segment, its feed's own noise on top of its level's
noise v(x1.xvco.xcore.vgp1) vcc dec 5 1e5 1e7
setplot noise7
let density = onoise_spectrum[5]*1e9
echo "gate_top_nv_rthz = $&density"

noise v(x1.xvco.xcore.vgp2) vcc dec 5 1e5 1e7
setplot noise9
let density = onoise_spectrum[5]*1e9
echo "gate_mid_nv_rthz = $&density"

noise v(x1.xvco.xcore.vgp3) vcc dec 5 1e5 1e7
setplot noise11
let density = onoise_spectrum[5]*1e9
echo "gate_low_nv_rthz = $&density"

noise v(x1.xvco.vb2, x1.xvco.vb1) vcc dec 5 1e5 1e7
setplot noise13
let density = onoise_spectrum[5]*1e9
echo "vb2_vb1_nv_rthz = $&density"

noise v(x1.xvco.vb1) vcc dec 5 1e5 1e7
setplot noise15
let density = onoise_spectrum[5]*1e9
echo "vb1_nv_rthz = $&density"

noise v(vtune) vcc dec 5 1e5 1e7
setplot noise17
let density = onoise_spectrum[5]*1e9
echo "vtune_nv_rthz = $&density"
.endc

.end
