Pendith dump op-amp loop in its own network

.include ../circuits/dump.sp

* supply
vsupply vdd 0 {vdd}

* bias unit
* A bench current into a diode unit stands in for pendith_bias here.
ibias vdd vbamp 5u
xmb vbamp vbamp 0 0 sg13_lv_nmos w=2u l=1u ng=1

* dump node with the unused DAC current as a sink
* cdump and rdump are the admittance of the dump node at 10 MHz, near the loop's crossover, taken
* from the extracted switches and array (tia_ac's circuit with the dump node held at vcm). Code 510
* reads 147 to 151 fF over the corners. At code 0 every bit line adds its capacitance through the
* switches that are on, 1.33, 2.21 and 2.34 pF with 44, 66 and 59 uS at slow, tt and fast, and
* the largest stands here at every corner.
vcm vcm 0 {0.46 * vdd}
idump dump 0 dc 0
cdump dump vcm 151f
rdump dump vcm 1e12

* follower with the loop broken at the op-amp output
* vinject and iinject are the two injections of the double-injection method, both zero at DC.
xdump vcm dump drive vbamp vdd 0 pendith_dump_loop
vinject dump drive dc 0 ac 0
iinject 0 dump dc 0 ac 0

.control
save v(drive) v(dump) vinject#branch
let pm_deg = 180

* run codes 0 and 510, where the follower sources 255 uA and nothing
foreach code 0 510
  let current = (510 - $code) * 0.5e-6
  alter idump dc = $&current
  if $code > 0
    alter cdump capacitance = 151e-15
    alter rdump resistance = 1e12
  else
    alter cdump capacitance = 2.34e-12
    alter rdump resistance = 15e3
  end
  op
  alter vinject acmag = 1
  alter iinject acmag = 0
  ac dec 50 1k 1g
  set voltageplot = $curplot
  let tv = -v(drive) / v(dump)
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
