Operating point of ldo_fbpec at one load and enable setting
* signoff supplies the models, the temperature, the cells and the
* parameters vdd, iload and en.

VIN vin 0 dc {vdd}
VEN en 0 dc {en*vdd}
VREF vref 0 dc 0.5625
xdut vin 0 vout vout vref en ldo_fbpec

* Load sink with compliance: a mirror from a bench supply, so that .op
* cannot find VOUT below ground
VLOAD load_supply 0 dc 1.2
ILOAD load_supply load_ref dc {iload}
XLOAD_REF load_ref load_ref 0 0 sg13_lv_nmos w=40u l=0.5u ng=4
XLOAD vout load_ref 0 0 sg13_lv_nmos w=40u l=0.5u ng=4

* R_t replica, to turn the drop across R_t into a current
xrt_replica replica replica_tap 0 0 ldo_rt
VREPLICA replica 0 dc 0.1

.nodeset v(xdut.xbias.nb)=0.19 v(xdut.xbias.pb)=0.87 v(xdut.xbias.pc)=0.52
+ v(xdut.xbias.nc)=0.44 v(xdut.xbias.su)=0.02 v(xdut.xbias.rt)=1.14

* The drop across R_t is 50 to 80 mV under a node at VIN, so the default
* reltol would leave it some 0.3 percent off.
.options reltol=1e-5

.control
set num_threads=1
op

* bias core: the current in R_t
let r_t = -0.1 / i(VREPLICA)
let bias_ua = (v(vin) - v(xdut.xbias.rt)) / r_t * 1e6
echo "bias_ua = $&bias_ua"

* branch currents, summed over the fingers of each branch
let core_ua = @n.xdut.xbias.xn.xm1_1.nsg13_lv_nmos[ids] * 1e6
let pc_branch_ua = @n.xdut.xbias.xn.xm3_1.nsg13_lv_nmos[ids] * 1e6
let nc_branch_ua = @n.xdut.xbias.xp.xm3_1.nsg13_lv_pmos[ids] * 1e6
let tail_ua = 0
let sink_ua = 0
let finger = 1
while finger <= 4
  let tail_ua = tail_ua + @n.xdut.xbias.xn.xm4_{$&finger}.nsg13_lv_nmos[ids] * 1e6
  let sink_ua = sink_ua + @n.xdut.xbias.xsink.xm{$&finger}.nsg13_lv_nmos[ids] * 1e6
  let finger = finger + 1
end
let fbpec_bias_ua = (@n.xdut.xbias.xfbpec.xm1.nsg13_lv_nmos[ids] + @n.xdut.xbias.xfbpec.xm2.nsg13_lv_nmos[ids]) * 1e6
let startup_ua = (@n.xdut.xbias.xmb.xm1.nsg13_lv_pmos[ids] + @n.xdut.xbias.xmb.xm2.nsg13_lv_pmos[ids]) * 1e6
let inject_ua = (@n.xdut.xbias.xms1.xm1.nsg13_lv_nmos[ids] + @n.xdut.xbias.xms1.xm2.nsg13_lv_nmos[ids]) * 1e6
echo "core_ua = $&core_ua"
echo "pc_branch_ua = $&pc_branch_ua"
echo "nc_branch_ua = $&nc_branch_ua"
echo "tail_ua = $&tail_ua"
echo "sink_ua = $&sink_ua"
echo "fbpec_bias_ua = $&fbpec_bias_ua"
echo "startup_ua = $&startup_ua"
echo "inject_ua = $&inject_ua"

* The outputs are parked on VIN for now, so they are taken off its current.
let bias_cell_ua = -i(VIN) * 1e6 - tail_ua - sink_ua - fbpec_bias_ua
echo "bias_cell_ua = $&bias_cell_ua"

* Headroom (Vds minus Vdsat) of the cascodes and of the devices under them,
* then one bias_headroom_mv line for every device that carries a bias
* current. MD is left out because it sits in triode once the start-up is
* released, and MS1 because it is off.
let headroom_mp8_mv = (@n.xdut.xbias.xmp8.xm1.nsg13_lv_pmos[vds] - @n.xdut.xbias.xmp8.xm1.nsg13_lv_pmos[vdss]) * 1000
let headroom_mp7_mv = (@n.xdut.xbias.xp.xm2_1.nsg13_lv_pmos[vds] - @n.xdut.xbias.xp.xm2_1.nsg13_lv_pmos[vdss]) * 1000
let headroom_mn9_mv = (@n.xdut.xbias.xmn9.xm1.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmn9.xm1.nsg13_lv_nmos[vdss]) * 1000
let headroom_mn10_mv = (@n.xdut.xbias.xn.xm2_1.nsg13_lv_nmos[vds] - @n.xdut.xbias.xn.xm2_1.nsg13_lv_nmos[vdss]) * 1000
let headroom_sink_cascode_mv = (@n.xdut.xbias.xsink.xm1.nsg13_lv_nmos[vds] - @n.xdut.xbias.xsink.xm1.nsg13_lv_nmos[vdss]) * 1000
let headroom_sink_mv = (@n.xdut.xbias.xn.xm5_1.nsg13_lv_nmos[vds] - @n.xdut.xbias.xn.xm5_1.nsg13_lv_nmos[vdss]) * 1000
echo "headroom_mp8_mv = $&headroom_mp8_mv"
echo "headroom_mp7_mv = $&headroom_mp7_mv"
echo "headroom_mn9_mv = $&headroom_mn9_mv"
echo "headroom_mn10_mv = $&headroom_mn10_mv"
echo "headroom_sink_cascode_mv = $&headroom_sink_cascode_mv"
echo "headroom_sink_mv = $&headroom_sink_mv"

foreach device xp.xm1_1.nsg13_lv_pmos xp.xm2_1.nsg13_lv_pmos xp.xm3_1.nsg13_lv_pmos xmp8.xm1.nsg13_lv_pmos xmp6.xm1.nsg13_lv_pmos xmb.xm1.nsg13_lv_pmos xn.xm1_1.nsg13_lv_nmos xn.xm2_1.nsg13_lv_nmos xn.xm3_1.nsg13_lv_nmos xn.xm4_1.nsg13_lv_nmos xn.xm5_1.nsg13_lv_nmos xn.xm6_1.nsg13_lv_nmos xfbpec.xm1.nsg13_lv_nmos xmn9.xm1.nsg13_lv_nmos xmn11.xm1.nsg13_lv_nmos xsink.xm1.nsg13_lv_nmos
  let bias_headroom_mv = (@n.xdut.xbias.{$device}[vds] - @n.xdut.xbias.{$device}[vdss]) * 1000
  echo "bias_headroom_mv = $&bias_headroom_mv"
end
.endc
.end
