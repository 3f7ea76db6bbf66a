Pendith TIA op-amp loop in its own network

.include ../circuits/rf.sp
.include ../circuits/filter.sp
.include ../circuits/opamp_filter.sp

* supply
vsupply vdd 0 {vdd}

* bias unit
* A bench current into a diode unit stands in for pendith_bias here.
ibias vdd vbamp 5u
xmb vbamp vbamp 0 0 sg13_lv_nmos w=2u l=1u ng=1

* summing node with the DAC current as a sink
* csum and rsum are the admittance of iout at 10 MHz, near the loop's crossover, taken from the
* extracted switches and array (tia_ac's circuit with iout held at vcm) with pendith_dac's 300 fF
* wire estimate. Code 0 reads 447 to 451 fF over the corners. At code 510 the bit lines add their
* capacitance through the switches that are on, 1.63, 2.51 and 2.64 pF with 44, 66 and 59 uS at
* slow, tt and fast, and the largest stands here at every corner.
vcm inp 0 {0.46 * vdd}
isum inn 0 dc 0
csum inn inp 451f
rsum inn inp 1e12

* TIA with the loop broken at the op-amp output
* vinject and iinject are the two injections of the double-injection method, both zero at DC.
xamp inp inn drive vbamp vdd 0 pendith_opamp_tia
vinject vtia drive dc 0 ac 0
iinject 0 vtia dc 0 ac 0
xrf vtia inn 0 pendith_rf

* filter with its rated load
xfilter vtia out vbamp vdd 0 pendith_filter
cload out 0 10p
rload out 0 100k

.control
save v(drive) v(vtia) vinject#branch
let pm_deg = 180

* run codes 0 and 510, 0.5 uA a code
foreach code 0 510
  let current = $code * 0.5e-6
  alter isum dc = $&current
  if $code > 0
    alter csum capacitance = 2.64e-12
    alter rsum resistance = 15e3
  end
  op
  alter vinject acmag = 1
  alter iinject acmag = 0
  ac dec 50 1k 1g
  set voltageplot = $curplot
  let tv = -v(drive) / v(vtia)
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 50 1k 1g
  let ti = vinject#branch / (1 - vinject#branch)
  let tv = {$voltageplot}.tv
  let loopgain = (tv * ti - 1) / (tv + ti + 2)
  let gain = vdb(loopgain)
  let phase = 180 / pi * cph(loopgain)
  meas ac ugf_hz when gain=0
  meas ac phase_ugf find phase when gain=0
  let pm_code = 180 + phase_ugf
  let ugf_mhz = ugf_hz / 1e6
  echo "pm{$code}_deg = $&pm_code"
  echo "ugf{$code}_mhz = $&ugf_mhz"
  if pm_code < const.pm_deg
    let const.pm_deg = pm_code
  end
end

* report the worse code
let pm_deg = const.pm_deg
print pm_deg
.endc

.end
