Loop gain of ldo_fbpec broken at VSENSE by an inductor and an injection capacitor, at 0 and 20 pF on the rail
* signoff supplies the models, the temperature, the cells and the
* parameters vdd, iload and en.

VIN vin 0 dc {vdd}
VEN en 0 dc {en*vdd}
VREF vref 0 dc 0.5625
xdut vin 0 vout sense vref en ldo_fbpec

* Loop break. LBREAK closes the loop at DC and is open (6 GOhm at 1 Hz)
* in the sweep, and CINJECT holds VSENSE on VINJECT. T = -v(vout)/v(sense)
* then leaves out the load that the divider puts on VOUT (its 225 kOhm
* from VSENSE to ground), because VOUT drives nothing of the sense side
* here. The rail capacitance sits on VOUT so that it stays in the loop.
LBREAK vout sense 1g
CINJECT inject sense 1
VINJECT inject 0 dc 0 ac 1
CRAIL vout 0 0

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

  ac dec 50 1 1g
  let t = -v(vout) / v(sense)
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

  * gain at 1 and 100 kHz
  if (pass = 0) & sense_ok
    foreach point 1k 100k
      let target = ln($point)
      let k = 0
      while logf[k + 1] lt target
        let k = k + 1
      end
      let share = (target - logf[k]) / (logf[k + 1] - logf[k])
      let gain = tdb[k] + share * (tdb[k + 1] - tdb[k])
      echo "t{$point}_db = $&gain"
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

* The amplifier's gain with the loop open, at 10 mHz, far under its
* dominant pole: from the divider's tap to X, and from X to the gate.
* It runs last, because vectors belong to the plot of their own analysis.
ac lin 1 10m 10m
let amp1_gain_db = db(v(xdut.x) / v(xdut.fb))
let amp2_gain_db = db(v(xdut.gate) / v(xdut.x))
let amp_gain_db = amp1_gain_db + amp2_gain_db
echo "amp1_gain_db = $&amp1_gain_db"
echo "amp2_gain_db = $&amp2_gain_db"
echo "amp_gain_db = $&amp_gain_db"
.endc
.end
