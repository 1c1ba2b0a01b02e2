Weytone en pin input capacitance, whole macro with its prescaler, en high and low

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice

* vdd comes from the corner header
.param en_level=1

vcc vcc 0 {vdd}
vccd vccd 0 {vdd}
iref 0 iref dc 100u
ciref iref 0 1p
vtune tune_drive 0 0.6
rtune tune_drive vtune 1k

* en driven straight from a source, so the pin's admittance is the source's current
ven en 0 dc {en_level*vdd} ac 1

x1 vcc vccd 0 vtune iref en outp outn divp divn weytone
rloadp outp 0 50
rloadn outn 0 50
rdivp divp 0 50
rdivn divn 0 50

.control
set num_threads=1
option method=gear reltol=1e-4

* one point a decade gives exactly 10 MHz, 100 MHz and 1 GHz
foreach level 1 0
  alterparam en_level=$level
  reset
  ac dec 1 10meg 1g
  let admittance = -ven#branch
  let farads = imag(admittance)/(2*pi*real(frequency))
  let siemens = real(admittance)
  let c10m = 1e15*farads[0]
  let c100m = 1e15*farads[1]
  let c1g = 1e15*farads[2]
  let g100m = 1e6*siemens[1]
  if $level = 1
    echo "en_high_cap_10mhz_ff = $&c10m"
    echo "en_high_cap_100mhz_ff = $&c100m"
    echo "en_high_cap_1ghz_ff = $&c1g"
    echo "en_high_conductance_100mhz_us = $&g100m"
  else
    echo "en_low_cap_10mhz_ff = $&c10m"
    echo "en_low_cap_100mhz_ff = $&c100m"
    echo "en_low_cap_1ghz_ff = $&c1g"
    echo "en_low_conductance_100mhz_us = $&g100m"
  end
  destroy all
end
.endc

.end
