Transconductance of the FBPEC alone into a held pass gate, with its bias cell
* signoff supplies the models, the temperature, the cells and the
* parameters vdd, iload and en.

* The FBPEC and its bias cell on supplies of their own, so that the FBPEC's
* current is VIN's. The bias cell's tail and sink outputs are parked on its
* own supply.
VIN vin 0 dc {vdd} ac 0
VBIAS vbias 0 dc {vdd}
VEN en 0 dc {en*vdd}
xbias vbias 0 vbias vbias ifvf irep ldo_bias
xdut vin 0 sense gate en ifvf irep fbpec

* VSENSE sits at VOUT's level, and the gate side is held at the pass gate's
* DC voltage for this corner and load, which the control section finds on a
* replica of the pass array carrying iload and the divider's 4 uA.
VSENSE sense 0 dc 0.9 ac 1
VGATE gate 0 dc 0.8 ac 0
VPASS vpass 0 dc {vdd}
VPGATE pgate 0 dc 0.8
VPDRAIN pdrain 0 dc 0.9
xpass pdrain pgate vpass vpass ldo_mp
VTARGET target 0 dc {iload + 4u}

.control
set num_threads=1
* A DC point that Newton's method cannot find is an error here. ngspice
* would otherwise take the end of a 10 us transient run from zero, which
* the loop's microampere currents do not settle in, and it goes on to the
* next analysis after a failed .op. So each .op is followed by a check
* that its plot holds a node voltage, and the run ends with an error
* without one.
optran 1 1 1 0 0 0

* Pass gate from a sweep of the replica's gate: the last point, from the
* top, where the replica carries less than the target, then a linear step
* to the target. A sweep continues from point to point, which is much
* faster than an op for each guess.
dc VPGATE 0.1 1.4 5m
let pass_ua = i(VPDRAIN) * 1e6
let target_ua = v(target) * 1e6
let k = length(pass_ua) - 1
while (k gt 0) & (pass_ua[k] lt target_ua[k])
  let k = k - 1
end
if pass_ua[k] lt target_ua[k]
  echo "error: the pass array replica does not reach the load's current"
end
let share = (pass_ua[k] - target_ua[k]) / (pass_ua[k] - pass_ua[k + 1])
let gate_dc = v(pgate)[k] + share * (v(pgate)[k + 1] - v(pgate)[k])
alter VPGATE dc = gate_dc
alter VGATE dc = gate_dc
set gate_text = $&gate_dc
op
let dc_found = 0
let dc_found = length(v(vin)) gt 0
if dc_found = 0
  echo "error: .op found no DC point"
  quit 1
end
echo "gate_v = $gate_text"

* DC figures
let fbpec_ua = -i(VIN) * 1e6
let gate_dc_na = abs(i(VGATE)) * 1e9
echo "fbpec_ua = $&fbpec_ua"
echo "gate_dc_na = $&gate_dc_na"
echo "node_b_v = $&v(xdut.b)"
echo "node_a_v = $&v(xdut.a)"
let headroom_fvf_in_mv = (@n.xdut.xmp1.xm1.nsg13_lv_pmos[vds] - @n.xdut.xmp1.xm1.nsg13_lv_pmos[vdss]) * 1000
let headroom_fvf_shunt_mv = (@n.xdut.xmirror.xm1_1.nsg13_lv_pmos[vds] - @n.xdut.xmirror.xm1_1.nsg13_lv_pmos[vdss]) * 1000
let gm_diode_us = (@n.xdut.xmirror.xm1_1.nsg13_lv_pmos[gm] + @n.xdut.xmirror.xm1_2.nsg13_lv_pmos[gm]) * 1e6
echo "headroom_fvf_in_mv = $&headroom_fvf_in_mv"
echo "headroom_fvf_shunt_mv = $&headroom_fvf_shunt_mv"
echo "gm_diode_us = $&gm_diode_us"

* Resistances of the two weak-inversion devices, node A's bias and the
* servo's, at Vds = 0
let input_r_mohm = 1 / (@n.xdut.xmra.xm1.nsg13_lv_pmos[gds] + @n.xdut.xmra.xm2.nsg13_lv_pmos[gds]) / 1e6
let servo_r_mohm = 1 / (@n.xdut.xmrs.xm1.nsg13_lv_nmos[gds] + @n.xdut.xmrs.xm2.nsg13_lv_nmos[gds]) / 1e6
let load_gm_us = (@n.xdut.xmn3.xm1.nsg13_lv_nmos[gm] + @n.xdut.xmn3.xm2.nsg13_lv_nmos[gm]) * 1e6
echo "input_r_mohm = $&input_r_mohm"
echo "servo_r_mohm = $&servo_r_mohm"
echo "load_gm_us = $&load_gm_us"

* Transconductance from VSENSE into the gate side. The current that the
* FBPEC pushes into the gate flows into VGATE's positive terminal. The
* grid holds 10 kHz, 100 kHz, 1 MHz and 10 MHz at indices 40, 60, 80 and
* 100.
ac dec 20 100 100meg
let gm = abs(i(vgate)) * 1e6
let logf = ln(real(frequency))
let last = length(gm) - 1
let gm_10k_us = gm[40]
let gm_100k_us = gm[60]
let gm_1meg_us = gm[80]
let gm_10meg_us = gm[100]
let gm_100k_deg = ph(i(vgate)[60]) * 180 / pi
let coupling_100k = abs(v(xdut.a)[60])
echo "gm_10k_us = $&gm_10k_us"
echo "gm_100k_us = $&gm_100k_us"
echo "gm_1meg_us = $&gm_1meg_us"
echo "gm_10meg_us = $&gm_10meg_us"
echo "gm_100k_deg = $&gm_100k_deg"
echo "coupling_100k = $&coupling_100k"

* Largest transconductance from 100 kHz to 10 MHz, and the band's edges,
* 3 dB under the 100 kHz value on either side, interpolated in log f. An
* FBPEC with under 1 uS at 100 kHz has no band and gets no edges.
let gm_peak_us = 0
let k = 60
while k le 100
  if gm[k] gt gm_peak_us
    let gm_peak_us = gm[k]
  end
  let k = k + 1
end
echo "gm_peak_us = $&gm_peak_us"
let edge = gm[60] / sqrt(2)
if gm[60] ge 1
  let k = 60
  while (k gt 0) & (gm[k] ge edge)
    let k = k - 1
  end
  if gm[k] lt edge
    let share = (edge - gm[k]) / (gm[k + 1] - gm[k])
    let corner_khz = exp(logf[k] + share * (logf[k + 1] - logf[k])) / 1000
    echo "corner_khz = $&corner_khz"
  else
    echo "no low edge above 100 Hz"
  end
  let k = 60
  while (k lt last) & (gm[k] ge edge)
    let k = k + 1
  end
  if gm[k] lt edge
    let share = (gm[k - 1] - edge) / (gm[k - 1] - gm[k])
    let pole_mhz = exp(logf[k - 1] + share * (logf[k] - logf[k - 1])) / 1e6
    echo "pole_mhz = $&pole_mhz"
  else
    echo "no high edge under 100 MHz"
  end
end

* Transadmittance from VIN into the gate side
alter VSENSE ac = 0
alter VIN ac = 1
ac dec 1 1k 100k
let vin_1k_us = abs(i(vgate)[0]) * 1e6
let vin_10k_us = abs(i(vgate)[1]) * 1e6
let vin_100k_us = abs(i(vgate)[2]) * 1e6
echo "vin_1k_us = $&vin_1k_us"
echo "vin_10k_us = $&vin_10k_us"
echo "vin_100k_us = $&vin_100k_us"

* Load on the gate side at 1 MHz, as a capacitance. The whole admittance
* counts, so a resistive part reads as capacitance too.
alter VIN ac = 0
alter VGATE ac = 1
ac lin 1 1meg 1meg
let cgate_pf = abs(i(vgate)) / (2 * pi * 1e6) * 1e12
echo "cgate_pf = $&cgate_pf"
.endc
.end
