PSRR of ldo_fbpec by a 10 mV sine on VIN, held against .ac at the same point
* signoff supplies the models, the temperature, the cells and the
* parameters vdd and iload.

* The sine's gap to .ac at ss_cold with 1 mA grows with the square of its
* amplitude (0.007, 0.02 and 0.08 dB at 5, 10 and 20 mV and 1 kHz), so
* 10 mV is still small-signal.
VIN vin 0 dc {vdd} ac 1 sin({vdd} 10m 1k)
VREF vref 0 dc 0.5625
xdut vin 0 vout vout vref en ldo_fbpec

* EN is driven from VIN, as a logic gate in the VIN domain would drive it,
* so with the FBPEC on it carries VIN's ripple too. Gain 0 is off.
EEN en 0 vin 0 0

* Load sink with compliance
VLOAD load_supply 0 dc 1.2
ILOAD load_supply load_ref dc {iload}
XLOAD_REF load_ref load_ref 0 0 sg13_lv_nmos w=40u l=0.5u ng=4
XLOAD vout load_ref 0 0 sg13_lv_nmos w=40u l=0.5u ng=4

* live bias state, and the loop at tt with 1 mA
.nodeset v(xdut.xbias.nb)=0.19 v(xdut.xbias.pb)=0.87 v(xdut.xbias.pc)=0.52
+ v(xdut.xbias.nc)=0.44 v(xdut.xbias.su)=0.02 v(xdut.xbias.rt)=1.14
+ v(xdut.gate)=0.63 v(xdut.x)=0.84 v(vout)=0.9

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
let vin_op = v(vin)
set vdd = $&vin_op

* Each run starts from the operating point, so only the sine's own start
* has to die away. The slowest closed-loop time constant, read off the
* envelope of VOUT after a 1 mV step on VIN, is about 3 us (tt, 1 mA), so
* we wait 30 us and then take whole periods, at least 10 us of them. The
* time step is at most a hundredth of a period. At ss_cold with 1 mA,
* settling for 10 us or 60 us moved the figures by at most 0.002 dB, and
* 50 or 200 points a period by at most 0.01 dB.
set settle = 30e-6
set points = 100
set frequencies = ( 1e3 1e5 1e6 1e3 1e5 )
set enables = ( 1 1 1 0 0 )
set run = 0
save vin vout
foreach figure 1k_on_db 100k_on_db 1meg_on_db 1k_off_db 100k_off_db
  let next = $run + 1
  set run = $&next
  set frequency = $frequencies[$run]
  alter EEN gain = $enables[$run]

  * .ac at the same point
  ac lin 1 $frequency $frequency
  let psrr_ac = -db(v(vout) / v(vin))
  set ac_plot = $curplot

  * sine on VIN
  let period = 1 / $frequency
  let step = period / $points
  set step = $&step
  let periods = ceil(10e-6 / period)
  let stop = $settle + (periods + 0.01) * period
  set periods = $&periods
  set stop = $&stop
  alter @VIN[sin] = [ $vdd 0.01 $frequency ]
  tran $step $stop 0 $step

  * projection on sine and cosine over whole periods after the settling
  * time, on a uniform grid
  linearize vin vout
  let first = floor($settle / $step + 0.5)
  let last = first + $points * $periods - 1
  set first = $&first
  set last = $&last
  let time_window = time[$first,$last]
  let vin_window = v(vin)[$first,$last]
  let vout_window = v(vout)[$first,$last]
  let phase = 2 * pi * $frequency * time_window
  let vin_sine = mean((vin_window - mean(vin_window)) * sin(phase))
  let vin_cosine = mean((vin_window - mean(vin_window)) * cos(phase))
  let vout_sine = mean((vout_window - mean(vout_window)) * sin(phase))
  let vout_cosine = mean((vout_window - mean(vout_window)) * cos(phase))
  let psrr_tran = 10 * log10((vin_sine^2 + vin_cosine^2) / (vout_sine^2 + vout_cosine^2))
  let psrr_ac = {$ac_plot}.psrr_ac
  let xcheck = abs(psrr_ac - psrr_tran)

  * A slice past the end of the data is cut short without an error, so the
  * window's length is checked. A missing vector makes the test false too.
  if length(time_window) = $points * $periods
    if length(xcheck) = 1
      echo "psrr_ac_$figure = $&psrr_ac"
      echo "psrr_tran_$figure = $&psrr_tran"
      echo "xcheck_$figure = $&xcheck"
    end
  else
    echo "error: psrr_tran_$figure has no window of whole periods"
  end
end
.endc
.end
