PSRR of ldo_fbpec from VIN to VOUT by .ac, FBPEC off then on
* signoff supplies the models, the temperature, the cells and the
* parameters vdd and iload.

VIN vin 0 dc {vdd} ac 1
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

* FBPEC off
op
let dc_found = 0
let dc_found = length(v(vin)) gt 0
if dc_found = 0
  echo "error: .op found no DC point"
  quit 1
end
ac dec 20 100 10meg
let psrr_db = -db(v(vout) / v(vin))
meas ac psrr_1k_off_db find psrr_db at=1k
meas ac psrr_100k_off_db find psrr_db at=100k
meas ac psrr_1meg_off_db find psrr_db at=1meg
set off_plot = $curplot

* FBPEC on
alter EEN gain = 1
op
let dc_found = 0
let dc_found = length(v(vin)) gt 0
if dc_found = 0
  echo "error: .op found no DC point"
  quit 1
end
ac dec 20 100 10meg
let psrr_db = -db(v(vout) / v(vin))
meas ac psrr_1k_on_db find psrr_db at=1k
meas ac psrr_100k_on_db find psrr_db at=100k
meas ac psrr_1meg_on_db find psrr_db at=1meg

let gain_100k_db = psrr_100k_on_db - {$off_plot}.psrr_100k_off_db
if length(gain_100k_db) = 1
  echo "gain_100k_db = $&gain_100k_db"
end
.endc
.end
