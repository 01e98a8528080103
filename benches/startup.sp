Start-up of ldo_fbpec: VIN from 0 over a ramp, then 200 us at the full supply
* signoff supplies the models, the temperature, the cells and the
* parameters vdd, ramp and en.

.csparam ramp={ramp}

VIN vin 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VEN en 0 dc {en*vdd} pwl(0 0 {ramp} {en*vdd})
VREF vref 0 dc 0.5625
xdut vin 0 vout vout vref en ldo_fbpec

* R_t replica, to turn the drop across R_t into a current
xrt_replica replica replica_tap 0 0 ldo_rt
VREPLICA replica 0 dc 0.1

* The reference operating point starts from the live state, because the
* dead state (no current anywhere) is a solution as well.
.nodeset v(xdut.xbias.nb)=0.19 v(xdut.xbias.pb)=0.87 v(xdut.xbias.pc)=0.52
+ v(xdut.xbias.nc)=0.44 v(xdut.xbias.su)=0.02 v(xdut.xbias.rt)=1.14

* The drop across R_t is 50 to 80 mV under a node at VIN, so the default
* reltol would leave it some 0.3 percent off.
.options reltol=1e-5

.control
set num_threads=1
* A DC point that Newton's method cannot find is an error here. ngspice
* would otherwise take the end of a 10 us transient run from zero, which
* the loop's microampere currents do not settle in, and it goes on to the
* next analysis after a failed .op. So each .op is followed by a check
* that its plot holds a node voltage, and the run ends with an error
* without one.
optran 1 1 1 0 0 0
op
let dc_found = 0
let dc_found = length(v(vin)) gt 0
if dc_found = 0
  echo "error: .op found no DC point"
  quit 1
end
let r_t = -0.1 / i(VREPLICA)
let bias_op_ua = (v(vin) - v(xdut.xbias.rt)) / r_t * 1e6
set r_t = $&r_t
set bias_op_ua = $&bias_op_ua
echo "bias_op_ua = $bias_op_ua"

* A reference outside 0.1 to 0.6 uA moves the final measure past the end
* of the run, so the measure fails and bias_ratio is never printed.
let run_end = ramp + 200e-6
let step = ramp / 100
let check_at = run_end
if bias_op_ua < 0.1 | bias_op_ua > 0.6
  echo "error: reference bias current $bias_op_ua uA is outside 0.1 to 0.6 uA"
  let check_at = 2 * run_end
end
set run_end = $&run_end
set step = $&step
set check_at = $&check_at

* The 1 us ramp is stepped at 0.1 us at most, so that tstart_us is good
* to 0.1 us.
let max_step = ramp / 10
if max_step gt 2e-6
  let max_step = 2e-6
end
set max_step = $&max_step

save vin vout vin#branch xdut.xbias.rt @n.xdut.xbias.xmb.xm1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmb.xm2.nsg13_lv_pmos[ids]
tran $step $run_end 0 $max_step
let drop = v(vin) - v(xdut.xbias.rt)
meas tran drop_end find drop at=$check_at
let bias_ua = drop_end / $r_t * 1e6
let bias_ratio = bias_ua / $bias_op_ua
let last = length(time) - 1
let release_ua = (@n.xdut.xbias.xmb.xm1.nsg13_lv_pmos[ids] + @n.xdut.xbias.xmb.xm2.nsg13_lv_pmos[ids])[last] * 1e6
echo "bias_ua = $&bias_ua"
echo "bias_ratio = $&bias_ratio"
echo "release_ua = $&release_ua"

* Regulator: VOUT at the end, VIN's current over the last 20 us, and the
* last sample at which VOUT was outside 0.9 V within 3 percent
let vout_v = v(vout)[last]
let iq_from = $run_end - 20e-6
meas tran iq_avg avg i(VIN) from=$&iq_from to=$run_end
let iq_ua = -iq_avg * 1e6
echo "vout_v = $&vout_v"
echo "iq_ua = $&iq_ua"
let outside = v(vout) lt 0.873 | v(vout) gt 0.927
if outside[last] = 0
  let tstart_us = vecmax(time * outside) * 1e6
  echo "tstart_us = $&tstart_us"
else
  echo "note: VOUT ends outside 0.873 to 0.927 V, so tstart_us is not printed"
end
.endc
.end
