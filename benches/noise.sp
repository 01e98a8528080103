Output noise of ldo_fbpec from 100 Hz to 100 kHz
* signoff supplies the models, the temperature, the cells and the
* parameters vdd, iload and en.

VIN vin 0 dc {vdd} ac 1
VEN en 0 dc {en*vdd}
VREF vref 0 dc 0.5625
xdut vin 0 vout vout vref en ldo_fbpec

* Load sink with compliance
VLOAD load_supply 0 dc 1.2
ILOAD load_supply load_ref dc {iload}
XLOAD_REF load_ref load_ref 0 0 sg13_lv_nmos w=40u l=0.5u ng=4
XLOAD vout load_ref 0 0 sg13_lv_nmos w=40u l=0.5u ng=4

.nodeset v(xdut.xbias.nb)=0.19 v(xdut.xbias.pb)=0.87 v(xdut.xbias.pc)=0.52
+ v(xdut.xbias.nc)=0.44 v(xdut.xbias.su)=0.02 v(xdut.xbias.rt)=1.14
+ v(xdut.gate)=0.63 v(xdut.x)=0.84 v(vout)=0.9

.options reltol=1e-5

.control
set num_threads=1
* As in the other benches, a DC point that Newton's method cannot find
* ends the run with an error.
optran 1 1 1 0 0 0
op
let dc_found = 0
let dc_found = length(v(vin)) gt 0
if dc_found = 0
  echo "error: .op found no DC point"
  quit 1
end

* The last argument asks for every generator's density. Its totals in
* the second plot are not used: for one PMOS of the amplifier's load at tt
* ngspice gave 2.38 mV there, where the integral of the same density is
* 22.8 uV. scripts/noise_parts.tcl integrates the densities written below.
noise v(vout) VIN dec 20 100 100k 1
let have_total = 0
let have_total = length(onoise_total) eq 1
if have_total = 0
  echo "error: .noise gave no output noise"
  quit 1
end
let vnoise_uvrms = onoise_total * 1e6
echo "vnoise_uvrms = $&vnoise_uvrms"

* densities for the datasheet, in nV per root hertz
setplot noise1
foreach frequency 100 1000 10000 100000
  let index = floor(20 * log10($frequency / 100) + 0.5)
  if abs(frequency[index] / $frequency - 1) lt 1e-6
    let density = onoise_spectrum[index] * 1e9
    echo "density_nv_$frequency = $&density"
  else
    echo "error: no point of the noise run at $frequency Hz"
    quit 1
  end
end

set filetype=ascii
write noise_spectra.raw
.endc
.end
