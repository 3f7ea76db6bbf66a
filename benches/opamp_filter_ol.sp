Pendith filter op-amp loop in its own network

.include ../circuits/rf.sp
.include ../circuits/filter.sp

* supply
vsupply vdd 0 {vdd}

* bias unit
* A bench current into a diode unit stands in for pendith_bias here.
ibias vdd vbamp 5u
xmb vbamp vbamp 0 0 sg13_lv_nmos w=2u l=1u ng=1

* TIA output level
* The DAC current through the kit's Rf from vcm sets the level of each code, and the buffer
* stands in for the TIA's low output impedance.
vcm vcm 0 {0.46 * vdd}
idac 0 level dc 0
xrf level vcm 0 pendith_rf
ebuffer vtia 0 level 0 1

* filter with the loop broken at the op-amp output
* vinject and iinject are the two injections of the double-injection method, both zero at DC.
xfilter vtia out drive vbamp vdd 0 pendith_filter_loop
vinject out drive dc 0 ac 0
iinject 0 out dc 0 ac 0

* rated load
cload out 0 10p
rload out 0 100k

.control
save v(drive) v(out) vinject#branch
let pm_deg = 180

* run codes 0, 256 and 510, 0.5 uA a code
foreach code 0 256 510
  let current = $code * 0.5e-6
  alter idac dc = $&current
  op
  alter vinject acmag = 1
  alter iinject acmag = 0
  ac dec 50 1k 1g
  set voltageplot = $curplot
  let tv = -v(drive) / v(out)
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

* report the worst code
let pm_deg = const.pm_deg
print pm_deg
.endc

.end
