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

* Each run starts from the operating point, and only the sine's own start
* has to die away. Its first half period has a mean, which kicks the
* slowest nodes: the input coupling of the FBPEC (about 90 us) and node
* B's servo (1.4, 2.3 and 0.22 ms at tt, ss_cold and ff_hot). A kick that
* is still decaying leaks into the projection as about twice its slope over
* the angular frequency, so it matters most at 1 kHz and little at 1 MHz.
* With EN high at tt and no load, 30 us, 0.3 ms and 1 ms of settling left
* 1 kHz at 0.45, 0.017 and 0.002 dB from .ac, and 100 kHz at 0.019, 0.008
* and 0.009 dB. So 1 kHz waits 2 ms, 100 kHz 100 us and 1 MHz 30 us,
* which is ten of the loop's own time constants. Waits of 4 ms, 200 us and
* 200 us with a 20 us window moved no figure by more than 0.027 dB at the
* three corners and both loads.
* The window is at least 10 us of whole periods, and the time step at
* most a hundredth of a period. Before the FBPEC was in the block, 50 or
* 200 points a period moved the figures at ss_cold with 1 mA by at most
* 0.01 dB.
set points = 100
set frequencies = ( 1e3 1e5 1e6 1e3 1e5 )
set enables = ( 1 1 1 0 0 )
set settles = ( 2e-3 100e-6 30e-6 2e-3 100e-6 )
set window = 10e-6
set probe_in = vin
set probe_out = vout
set run = 0
save $probe_in $probe_out
foreach figure 1k_on_db 100k_on_db 1meg_on_db 1k_off_db 100k_off_db
  let next = $run + 1
  set run = $&next
  set frequency = $frequencies[$run]
  set settle = $settles[$run]
  alter EEN gain = $enables[$run]

  * .ac at the same point
  ac lin 1 $frequency $frequency
  let psrr_ac = -db(v($probe_out) / v($probe_in))
  set ac_plot = $curplot

  * sine on VIN
  let period = 1 / $frequency
  let step = period / $points
  set step = $&step
  let periods = ceil($window / period)
  let stop = $settle + (periods + 0.01) * period
  set periods = $&periods
  set stop = $&stop
  alter @VIN[sin] = [ $vdd 0.01 $frequency ]
  tran $step $stop 0 $step

  * Both nodes must be there. A missing vector leaves the flag at 0.
  let have_nodes = 0
  let have_nodes = (length(v($probe_in)) gt 0) & (length(v($probe_out)) gt 0)
  if have_nodes = 0
    echo "error: psrr_tran_$figure has no $probe_in or $probe_out"
    quit 1
  end

  * projection on sine and cosine over whole periods after the settling
  * time, on a uniform grid
  linearize $probe_in $probe_out
  let first = floor($settle / $step + 0.5)
  let last = first + floor($points * $periods + 0.5) - 1
  set first = $&first
  set last = $&last
  let time_window = time[$first,$last]
  let vin_window = v($probe_in)[$first,$last]
  let vout_window = v($probe_out)[$first,$last]

  * A slice past the end of the data is cut short without an error, so
  * the window's length is checked, and its span must be whole periods.
  let samples = length(time_window)
  let span = samples * $step * $frequency
  if (samples ne $last - $first + 1) | (abs(span - floor(span + 0.5)) gt 1e-6) | (span lt 0.5)
    echo "error: psrr_tran_$figure has a window of $&span periods"
    quit 1
  end

  let phase = 2 * pi * $frequency * time_window
  let vin_sine = mean((vin_window - mean(vin_window)) * sin(phase))
  let vin_cosine = mean((vin_window - mean(vin_window)) * cos(phase))
  let vout_sine = mean((vout_window - mean(vout_window)) * sin(phase))
  let vout_cosine = mean((vout_window - mean(vout_window)) * cos(phase))
  let psrr_tran = 10 * log10((vin_sine^2 + vin_cosine^2) / (vout_sine^2 + vout_cosine^2))
  let psrr_ac = {$ac_plot}.psrr_ac
  let xcheck = abs(psrr_ac - psrr_tran)

  * With VOUT still, .ac has no finite figure, and xcheck is missing.
  let have_figure = 0
  let have_figure = length(xcheck) eq 1
  if have_figure = 0
    echo "error: psrr_tran_$figure has no figure"
    quit 1
  end
  echo "psrr_ac_$figure = $&psrr_ac"
  echo "psrr_tran_$figure = $&psrr_tran"
  echo "xcheck_$figure = $&xcheck"
end
.endc
.end
