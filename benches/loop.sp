Loop gain of ldo_fbpec by a Tian probe between VOUT and VSENSE, at 0 and 20 pF on the rail
* signoff supplies the models, the temperature, the cells and the
* parameters vdd, iload and en.

VIN vin 0 dc {vdd}
VEN en 0 dc {en*vdd}
VREF vref 0 dc 0.5625
xdut vin 0 vout sense vref en ldo_fbpec

* Tian probe, after "Striving for small-signal stability" (IEEE Circuits
* and Devices Magazine, 2001). VPROBE closes the loop at DC from VOUT (the
* driving side) to VSENSE, and the two runs inject either a voltage in
* series or a current into VSENSE.
VPROBE sense vout dc 0 ac 1
IPROBE 0 sense dc 0 ac 0
CRAIL sense 0 0

* Load sink with compliance, as in the operating point bench
VLOAD load_supply 0 dc 1.2
ILOAD load_supply load_ref dc {iload}
XLOAD_REF load_ref load_ref 0 0 sg13_lv_nmos w=40u l=0.5u ng=4
XLOAD vout load_ref 0 0 sg13_lv_nmos w=40u l=0.5u ng=4

.nodeset v(xdut.xbias.nb)=0.19 v(xdut.xbias.pb)=0.87 v(xdut.xbias.pc)=0.52
+ v(xdut.xbias.nc)=0.44 v(xdut.xbias.su)=0.02 v(xdut.xbias.rt)=1.14
+ v(xdut.gate)=0.85 v(xdut.x)=0.84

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
* The loop's own vectors go to the const plot, which every later plot sees
setplot const
let pass = 0
while pass lt 2
  if pass = 0
    set tag = ""
    set rail = 0
    alter crail = 0
  else
    set tag = "_20p"
    set rail = 20
    alter crail = 20p
  end

  * voltage run, then current run
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 50 1 1g
  set voltage_run = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 50 1 1g

  * loop gain from the two runs
  let v1 = {$voltage_run}.v(sense)
  let i2 = -i(vprobe)
  let tv = (1 - v1) / v1
  let ti = -i2 / (1 + i2)
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  let logf = ln(real(frequency))
  let last = length(tdb) - 1

  * The phase is unwrapped from its value at the bottom of the sweep, so
  * it is only on the right branch when T is positive there. A loop that
  * is not negative feedback at 1 Hz gets no figures.
  let sense_ok = real(t[0]) gt 0
  if sense_ok = 0
    echo "error: loop gain at $rail pF is not positive at the bottom of the sweep"
  end

  * Crossings are interpolated linearly in log frequency, by hand rather
  * than by meas, because meas prints its own "name = value" lines.

  * gain and return difference 1 + T at 1 and 100 kHz
  if (pass = 0) & sense_ok
    let rdb = db(1 + t)
    foreach point 1k 100k
      let target = ln($point)
      let k = 0
      while logf[k + 1] lt target
        let k = k + 1
      end
      let share = (target - logf[k]) / (logf[k + 1] - logf[k])
      let gain = tdb[k] + share * (tdb[k + 1] - tdb[k])
      let return = rdb[k] + share * (rdb[k + 1] - rdb[k])
      echo "t{$point}_db = $&gain"
      echo "return_{$point}_db = $&return"
    end
  end

  * The FBPEC's band in the closed loop, at 0 pF only. The current
  * through C_B into the gate is read across the series resistor of each
  * of its two cap_cmim units. Over the ripple at VSENSE in the voltage
  * run it is fbpec_icb. That current also carries the gate's own ripple
  * through C_B, so the two runs are solved together for
  * I = Y_f v(sense) + Y_g v(gate), and Y_f is the FBPEC's
  * transconductance with the gate held, as its cell bench measures it
  * (fbpec_gm). At EN 0 they read the little that C_B draws with its
  * switch open.
  if pass = 0
    let r_unit1 = @r.xdut.xfbpec.xcb.xc1.r1[resistance]
    let r_unit2 = @r.xdut.xfbpec.xcb.xc2.r1[resistance]
    let cb_v = ({$voltage_run}.v(xdut.xfbpec.xcb.xc1.1) - {$voltage_run}.v(xdut.gate)) / r_unit1 + ({$voltage_run}.v(xdut.xfbpec.xcb.xc2.1) - {$voltage_run}.v(xdut.gate)) / r_unit2
    let cb_i = (v(xdut.xfbpec.xcb.xc1.1) - v(xdut.gate)) / r_unit1 + (v(xdut.xfbpec.xcb.xc2.1) - v(xdut.gate)) / r_unit2
    let sense_v = {$voltage_run}.v(sense)
    let gate_v = {$voltage_run}.v(xdut.gate)
    let sense_i = v(sense)
    let gate_i = v(xdut.gate)
    let icb_us = abs(cb_v / sense_v) * 1e6
    let gm_us = abs((cb_v * gate_i - cb_i * gate_v) / (sense_v * gate_i - sense_i * gate_v)) * 1e6
    foreach point 10k 100k 1meg 10meg
      let target = ln($point)
      let k = 0
      while logf[k + 1] lt target
        let k = k + 1
      end
      let share = (target - logf[k]) / (logf[k + 1] - logf[k])
      let icb = icb_us[k] + share * (icb_us[k + 1] - icb_us[k])
      let gm = gm_us[k] + share * (gm_us[k + 1] - gm_us[k])
      echo "fbpec_icb_{$point}_us = $&icb"
      echo "fbpec_gm_{$point}_us = $&gm"
    end
  end

  * phase margin at the first fall through 0 dB
  let crossing = -1
  let k = 0
  while (k lt last) & sense_ok
    if (tdb[k] ge 0) & (tdb[k + 1] lt 0)
      let crossing = k
      break
    end
    let k = k + 1
  end
  if crossing ge 0
    let k = crossing
    let share = tdb[k] / (tdb[k] - tdb[k + 1])
    let ugf = exp(logf[k] + share * (logf[k + 1] - logf[k]))
    let pm = 180 + tph[k] + share * (tph[k + 1] - tph[k])
    echo "pm{$tag}_deg = $&pm"
    echo "ugf{$tag}_hz = $&ugf"
  else
    echo "no unity gain crossing at $rail pF"
  end

  * gain margin at the first fall through -180 deg, for a loop that has a
  * unity gain crossing at all
  let search = (pass = 0) & (crossing ge 0)
  let crossing = -1
  let k = 0
  while (k lt last) & search
    if (tph[k] ge -180) & (tph[k + 1] lt -180)
      let crossing = k
      break
    end
    let k = k + 1
  end
  if crossing ge 0
    let k = crossing
    let share = (tph[k] + 180) / (tph[k] - tph[k + 1])
    let gm = -(tdb[k] + share * (tdb[k + 1] - tdb[k]))
    echo "gm_db = $&gm"
  end

  let pass = pass + 1
end
.endc
.end
