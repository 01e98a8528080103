Off-leakage of the pass array ldo_mp, gate on source at VIN, drain at 0.9 V
* signoff supplies the models, the temperature, the cell and the
* parameter vdd. Vsd is VIN less 0.9 V, 0.42 V at ff_hot, where the
* leakage has to stay under the divider's 4 uA floor.

VIN vin 0 dc {vdd}
VDRAIN drain 0 dc 0.9
xmp drain vin vin vin ldo_mp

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
let pass_leak_ua = i(VDRAIN) * 1e6
echo "pass_leak_ua = $&pass_leak_ua"
.endc
.end
