Pendith filter response and loop gain

.include ../circuits/bias.sp
.include ../circuits/dac.sp
.include ../circuits/tia.sp
.include ../circuits/filter.sp
.include ../circuits/dump.sp

vsupply vdd 0 {vdd}

* reference current with its source impedance
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

xbias iref vbu vbamp vcm vdd 0 pendith_bias

* code inputs
* Bits 0 to 6 of both channels follow one bench level and bit 7 of each channel has its own,
* each bit through its own 1 kohm, so the alters step through codes 0, 128, 256, 382 and 510.
vlow low 0 0
vhigha higha 0 0
vhighb highb 0 0
ra0 low a0 1k
ra1 low a1 1k
ra2 low a2 1k
ra3 low a3 1k
ra4 low a4 1k
ra5 low a5 1k
ra6 low a6 1k
ra7 higha a7 1k
rb0 low b0 1k
rb1 low b1 1k
rb2 low b2 1k
rb3 low b3 1k
rb4 low b4 1k
rb5 low b5 1k
rb6 low b6 1k
rb7 highb b7 1k

xdac a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vbu iout dump vdd 0 pendith_dac
xdump vcm dump vbamp vdd 0 pendith_dump

* AC stimulus at the summing node
* The current source has no DC and sits beside the DAC's own output, so it acts as a small code step.
istimulus 0 iout dc 0 ac 0

xtia iout vcm vtia vbamp vdd 0 pendith_tia

* filter with the loop broken at the op-amp output
* vinject and iinject are the two injections of the double-injection method, both zero at DC.
xfilter vtia out drive vbamp vdd 0 pendith_filter_loop
vinject out drive dc 0 ac 0
iinject 0 out dc 0 ac 0

* rated load
cload out 0 10p
rload out 0 100k

* Start every operating point with the dump node at vcm, where the follower holds it at every code.
.nodeset v(dump)={0.46*vdd}

* Solve the operating points by source stepping
* Newton's first try fails at each of the 12 operating points (5 by op, 7 under ac), and with
* dynamic gmin stepping a run at tt took 3.2 minutes, against 32 s by source stepping.
.options gminsteps=0

.control
save v(drive) v(out) v(vtia) v(vdd) vinject#branch
let pm_deg = 180
let error_low = 1
let error_high = -1
let vtia0 = 0
let vtia510 = 0

* keep the supply for the high levels, and vtia at code 0 for the LSB
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
let const.vtia0 = v(vtia)

* step through the codes, with the response at code 256 and the loop gain at 0, 256 and 510
foreach code 0 128 256 382 510
  if $code = 128
    alter vhigha dc = $vhigh
  end
  if $code = 256
    alter vhighb dc = $vhigh
  end
  if $code = 382
    alter vhighb dc = 0
    alter vlow dc = $vhigh
  end
  if $code = 510
    alter vhighb dc = $vhigh
  end
  op
  let error = v(out) - v(vtia)
  if error < const.error_low
    let const.error_low = error
  end
  if error > const.error_high
    let const.error_high = error
  end
  let const.vtia510 = v(vtia)

  * run the response from the TIA output
  if $code = 256
    alter istimulus acmag = 1e-6
    ac dec 50 1k 100meg
    let response = vdb(out) - vdb(vtia)
    meas ac dcgain_db find response at=1k
    let corner = response - dcgain_db + 3
    meas ac f3db_hz when corner=0 fall=1
    let f3db_khz = f3db_hz / 1e3
    print dcgain_db f3db_khz

    * write the response for the datasheet
    set wr_singlescale
    set wr_vecnames
    wrdata filter_response.txt response
    alter istimulus acmag = 0
  end

  * inject a voltage, then a current
  if $code = 0 or $code = 256 or $code = 510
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
    alter iinject acmag = 0
  end
end

* report the tracking over the codes and the worst loop
* The LSB is the bench's own vtia step over the 510 codes, so the figure holds at every corner.
let vtia510 = const.vtia510
let lsb_mv = (vtia510 - const.vtia0) / 510 * 1e3
let track_mv = (const.error_high - const.error_low) * 1e3
let track_lsb = track_mv / lsb_mv
let pm_deg = const.pm_deg
print vtia510 lsb_mv track_mv track_lsb pm_deg
.endc

.end
