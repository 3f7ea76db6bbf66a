Pendith filter on a clean 50 kHz tone

.include ../circuits/bias.sp
.include ../circuits/filter.sp

vsupply vdd 0 {vdd}

* reference current with its source impedance
ireference 0 iref 10u
rreference iref 0 10meg
creference iref 0 1p

xbias iref vbu vbamp vcm vdd 0 pendith_bias

* tone of the whole circuit at the TIA output
* 255 codes peak to peak around code 255, at the nominal 0.59 mV a code. The 5 ohm
* source stands for the TIA's closed-loop output impedance (4.5 ohm at 50 kHz, tt).
.param lsb = {0.5u * 1.18k}
vtone source 0 dc {0.46 * vdd + 255 * lsb} sin({0.46 * vdd + 255 * lsb} {127.5 * lsb} 50k)
rsource source vtia 5

xfilter vtia out vbamp vdd 0 pendith_filter

* rated load
cload out 0 10p
rload out 0 100k

* Settle 20 us from the tone's start, then run two 20 us periods.
* The start leaves a transient near 30 mV that decays with the filter's poles
* (1.5 us at tt, 1.8 us at slow), so it is below 1 uV when the earlier period starts.
.control
set num_threads=1
save v(out)
tran 1n 60u 0 10n
let out = v(out)
set wr_singlescale
set wr_vecnames
wrdata filter_tone.txt out
.endc

.end
