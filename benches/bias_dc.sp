Weytone bias generator: line values, droop, supply current and enable edges
.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.include ../build/netlist/bias.spice

* unloaded copy, also used for the enable edges
vcc0 vcc0 0 {vdd}
iref0 0 iref0 100u
ciref0 iref0 0 1p
ven en_drive 0 pulse(0 {vdd} 1n 50p 50p 2n 10n)
ren0 en_drive en0 1k
x0 vcc0 0 iref0 en0 vb1_0 vb2_0 vvar_0 vvar_mid_0 vvar_low_0 vbf_0 vbc_0 en_core0 en_buf0 idiv0 bias
ridiv0 vcc0 idiv0 1.57k
ccore0 en_core0 0 0.5p
cbuf0 en_buf0 0 0.5p

* copy at full load
vcc1 vcc1 0 {vdd}
iref1 0 iref1 100u
ciref1 iref1 0 1p
ren1 en_drive en1 1k
x1 vcc1 0 iref1 en1 vb1_1 vb2_1 vvar_1 vvar_mid_1 vvar_low_1 vbf_1 vbc_1 en_core1 en_buf1 idiv1 bias
ridiv1 vcc1 idiv1 1.57k
ccore1 en_core1 0 0.5p
cbuf1 en_buf1 0 0.5p

* base currents at beta 100, varactor gates through 250 ohm
iload_vb1 vb1_1 0 200u
iload_vb2 vb2_1 0 200u
iload_vbf vbf_1 0 50u
iload_vbc vbc_1 0 100u
rvar_p vvar_1 var_gate_p 250
rvar_n vvar_1 var_gate_n 250
cvar_p var_gate_p 0 0.1p
cvar_n var_gate_n 0 0.1p
rmid_p vvar_mid_1 mid_gate_p 250
rmid_n vvar_mid_1 mid_gate_n 250
cmid_p mid_gate_p 0 0.1p
cmid_n mid_gate_n 0 0.1p
rlow_p vvar_low_1 low_gate_p 250
rlow_n vvar_low_1 low_gate_n 250
clow_p low_gate_p 0 0.15p
clow_n low_gate_n 0 0.15p

.control
set num_threads=1
option method=gear reltol=1e-4
set failed=0

* operating point, en low
let vb1_v = -1
op
let vcc_v = v(vcc0)
let vb1_v = v(vb1_0)
let vb2_v = v(vb2_0)
let vvar_v = v(vvar_0)
let vvar_mid_v = v(vvar_mid_0)
let vvar_low_v = v(vvar_low_0)
let vbf_v = v(vbf_0)
let vbc_v = v(vbc_0)
let vb2_from_vcc = v(vcc0) - v(vb2_0)
let vbf_from_vcc = v(vcc0) - v(vbf_0)
let vbc_from_vcc = v(vcc0) - v(vbc_0)
let vb1_droop_mv = 1e3 * (v(vb1_0) - v(vb1_1))
let vb2_droop_mv = 1e3 * (v(vb2_0) - v(vb2_1))
let vvar_droop_mv = 1e3 * (v(vvar_0) - v(vvar_1))
let vbf_droop_mv = 1e3 * (v(vbf_0) - v(vbf_1))
let vbc_droop_mv = 1e3 * (v(vbc_0) - v(vbc_1))
let idd_op_ma = -1e3 * i(vcc0)
let idd_loaded_ma = -1e3 * i(vcc1)

* npn13G2 stress: QR1 to QR3, QB1 and QB2 are diodes with Vcb = 0, QV is the vvar
* multiplier and QF1 the vb1 follower
let vce_qf1 = v(x0.col1) - v(vb1_0)
let vce_qf1_loaded = v(x1.col1) - v(vb1_1)
let vcb_qf1 = v(x0.col1) - v(x0.ref1)
let vcb_qf1_loaded = v(x1.col1) - v(x1.ref1)
let vce_max = v(x0.ref1) - v(x0.mid1)
let vce_max = (vce_max + v(x0.low1) + abs(vce_max - v(x0.low1))) / 2
let vce_max = (vce_max + v(x0.vmul) + abs(vce_max - v(x0.vmul))) / 2
let vce_qr3 = v(x0.top2) - v(x0.low2)
let vce_max = (vce_max + vce_qr3 + abs(vce_max - vce_qr3)) / 2
let vce_qb1 = v(x0.topf) - v(x0.midf)
let vce_max = (vce_max + vce_qb1 + abs(vce_max - vce_qb1)) / 2
let vce_max = (vce_max + v(x0.lowf) + abs(vce_max - v(x0.lowf))) / 2
let vce_max = (vce_max + vce_qf1 + abs(vce_max - vce_qf1)) / 2
let vce_max = (vce_max + vce_qf1_loaded + abs(vce_max - vce_qf1_loaded)) / 2
let vce_min = (vce_qf1 + vce_qf1_loaded - abs(vce_qf1 - vce_qf1_loaded)) / 2
let vcb_max = (vcb_qf1 + vcb_qf1_loaded + abs(vcb_qf1 - vcb_qf1_loaded)) / 2
let vcb_qv = v(x0.vmul) - v(x0.vbv)
let vcb_max = (vcb_max + vcb_qv + abs(vcb_max - vcb_qv)) / 2
let vcb_max = (vcb_max + abs(vcb_max)) / 2

if vb1_v < 0
  set failed=1
end
echo "vcc $&vcc_v"
echo "vb1 $&vb1_v"
echo "vb2 $&vb2_v"
echo "vvar $&vvar_v"
echo "vvar_mid $&vvar_mid_v"
echo "vvar_low $&vvar_low_v"
echo "vbf $&vbf_v"
echo "vbc $&vbc_v"
echo "vcc_minus_vb2 $&vb2_from_vcc"
echo "vcc_minus_vbf $&vbf_from_vcc"
echo "vcc_minus_vbc $&vbc_from_vcc"
echo "vb1_droop_mv $&vb1_droop_mv"
echo "vb2_droop_mv $&vb2_droop_mv"
echo "vvar_droop_mv $&vvar_droop_mv"
echo "vbf_droop_mv $&vbf_droop_mv"
echo "vbc_droop_mv $&vbc_droop_mv"
echo "idd_op_ma $&idd_op_ma"
echo "idd_loaded_ma $&idd_loaded_ma"
echo "npn_vce_max $&vce_max"
echo "npn_vcb_max $&vcb_max"
echo "qf1_vce_min $&vce_min"

* enable edges
tran 2p 5n
let t_en_rise = -1
let t_en_fall = -1
let t_src_rise = -1
let t_src_fall = -1
meas tran t_en_rise when v(en0)=1.65 rise=1
meas tran t_en_fall when v(en0)=1.65 fall=1
meas tran t_src_rise when v(en_drive)=1.65 rise=1
meas tran t_src_fall when v(en_drive)=1.65 fall=1
let idd_off_ma = -1
let idd_on_ma = -1
meas tran idd_off_ma avg i(vcc0) from=0.5n to=0.95n
meas tran idd_on_ma avg i(vcc0) from=2.5n to=2.95n
let idd_off_ma = -1e3 * idd_off_ma
let idd_on_ma = -1e3 * idd_on_ma
if t_en_rise < 0 or t_en_fall < 0 or t_src_rise < 0 or t_src_fall < 0 or idd_off_ma < 0 or idd_on_ma < 0
  set failed=1
end

echo "idd_off_ma $&idd_off_ma"
echo "idd_on_ma $&idd_on_ma"

foreach out en_core0 en_buf0
  let r10 = -1
  let r50 = -1
  let r90 = -1
  let f90 = -1
  let f50 = -1
  let f10 = -1
  meas tran r10 when v($out)=0.33 rise=1
  meas tran r50 when v($out)=1.65 rise=1
  meas tran r90 when v($out)=2.97 rise=1
  meas tran f90 when v($out)=2.97 fall=1
  meas tran f50 when v($out)=1.65 fall=1
  meas tran f10 when v($out)=0.33 fall=1
  if r10 < 0 or r50 < 0 or r90 < 0 or f90 < 0 or f50 < 0 or f10 < 0
    set failed=1
  end
  let rise_delay_ps = 1e12 * (r50 - t_en_rise)
  let rise_time_ps = 1e12 * (r90 - r10)
  let rise_t90_ps = 1e12 * (r90 - t_en_rise)
  let rise_t90_src_ps = 1e12 * (r90 - t_src_rise)
  let fall_delay_ps = 1e12 * (f50 - t_en_fall)
  let fall_time_ps = 1e12 * (f10 - f90)
  let fall_t10_ps = 1e12 * (f10 - t_en_fall)
  let fall_t10_src_ps = 1e12 * (f10 - t_src_fall)
  echo "$out rise_delay_ps $&rise_delay_ps"
  echo "$out rise_time_ps $&rise_time_ps"
  echo "$out rise_t90_ps $&rise_t90_ps"
  echo "$out rise_t90_from_source_ps $&rise_t90_src_ps"
  echo "$out fall_delay_ps $&fall_delay_ps"
  echo "$out fall_time_ps $&fall_time_ps"
  echo "$out fall_t10_ps $&fall_t10_ps"
  echo "$out fall_t10_from_source_ps $&fall_t10_src_ps"
end


if $failed = 1
  echo "FAIL: a measurement is missing"
  quit 1
end
quit 0
.endc
.end
