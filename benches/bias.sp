Operating point of the bias cell ldo_bias alone, its outputs held at the block's node voltages
* signoff supplies the models, the temperature, the cell and the
* parameter vdd.

VIN vin 0 dc {vdd}
xdut vin 0 itail isink ifvf irep ldo_bias

* Each output sinks its current from a source at the voltage that its load
* gives it in the block at tt with no load: the amplifier's tail node, the
* pass gate, and the FBPEC's FVF and replica bias nodes.
VTAIL itail 0 dc 0.356
VSINK isink 0 dc 0.917
VFVF ifvf 0 dc 0.712
VREP irep 0 dc 0.475

* R_t replica, to turn the drop across R_t into a current
xrt_replica replica replica_tap 0 0 ldo_rt
VREPLICA replica 0 dc 0.1

* The dead state, with no current anywhere, is a DC solution as well, so
* .op starts from the live one.
.nodeset v(xdut.nb)=0.19 v(xdut.pb)=0.87 v(xdut.pc)=0.52
+ v(xdut.nc)=0.44 v(xdut.su)=0.02 v(xdut.rt)=1.14

* The drop across R_t is 50 to 80 mV under a node at VIN
.options reltol=1e-5

.control
set num_threads=1
* A DC point that Newton's method cannot find is an error here, rather
* than the end of ngspice's fallback transient run.
optran 1 1 1 0 0 0
op
let dc_found = 0
let dc_found = length(v(vin)) gt 0
if dc_found = 0
  echo "error: .op found no DC point"
  quit 1
end

* The outputs' currents come from their own sources, so VIN carries the
* cell's own current only.
let bias_cell_ua = -i(VIN) * 1e6
let tail_ua = -i(VTAIL) * 1e6
let sink_ua = -i(VSINK) * 1e6
let fvf_ua = -i(VFVF) * 1e6
let rep_ua = -i(VREP) * 1e6
let r_t = -0.1 / i(VREPLICA)
let bias_ua = (v(vin) - v(xdut.rt)) / r_t * 1e6
echo "bias_cell_ua = $&bias_cell_ua"
echo "tail_ua = $&tail_ua"
echo "sink_ua = $&sink_ua"
echo "fvf_ua = $&fvf_ua"
echo "rep_ua = $&rep_ua"
echo "bias_ua = $&bias_ua"
.endc
.end
