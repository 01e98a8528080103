Off-leakage of the pass array ldo_mp, gate on source at VIN, drain at 0.9 V
* signoff supplies the models, the temperature, the cell and the
* parameter vdd. Vsd is VIN less 0.9 V, 0.42 V at ff_hot, where the
* leakage has to stay under the divider's 4 uA floor.

VIN vin 0 dc {vdd}
VDRAIN drain 0 dc 0.9
xmp drain vin vin vin ldo_mp

.control
set num_threads=1
op
let pass_leak_ua = i(VDRAIN) * 1e6
echo "pass_leak_ua = $&pass_leak_ua"
.endc
.end
